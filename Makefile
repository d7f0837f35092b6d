# sram16x16 build and checks

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists cosim layout test signoff check clean

all: netlists cosim layout

netlists:
	$(PYTHON) tools/gen_netlists.py --check

-include mk/cosim.mk
-include mk/layout.mk
-include mk/crossings.mk

test:
	$(PYTHON) -m pytest -q tests

signoff: all
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

check: all test signoff

clean:
	rm -rf build
