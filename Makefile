# sram16x16 build and checks

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists cosim layout test signoff check clean function

all: netlists cosim layout

netlists:
	$(PYTHON) tools/gen_netlists.py --check

-include mk/cosim.mk
-include mk/layout.mk
-include mk/crossings.mk

test:
	$(PYTHON) -m pytest -q tests

# The first configuration runs in the foreground and the others beside it, each into its own log, which
# is printed once it ends. Together they keep the machine busy while the longest whole-macro runs finish.
# A whole-macro run takes about 1.6 GB, so the two configurations that run them are held to 6 and 4 runs at
# once: at most 10 in flight on any machine, which leaves room in 24 GB for the other configurations' checks.
# Eight cores run flat out with fewer, and two cores give each configuration two.
WHOLE_MACRO_JOBS := sram16x16=6 sram_array=4
signoff: all
	@mkdir -p build; set -- $(CONFIGS); first=$$1; shift; pids=""; cores=$$(nproc); \
	jobs() { name=$$(basename $$1 .toml); limit=$$cores; \
	  for pair in $(WHOLE_MACRO_JOBS); do [ "$${pair%%=*}" = "$$name" ] && limit=$${pair#*=}; done; \
	  [ $$limit -lt $$cores ] && echo $$limit || echo $$cores; }; \
	for config in "$$@"; do \
	  signoff run -j $$(jobs $$config) $$config > build/$$(basename $$config .toml).signoff.log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; echo "== signoff run $$first"; signoff run -j $$(jobs $$first) $$first || status=1; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in "$$@"; do \
	  echo "== signoff run $$config"; cat build/$$(basename $$config .toml).signoff.log; \
	done; \
	exit $$status

check: all test signoff

# The macro's main job at the typical corner: every row written and read back on the extracted array
function: all
	signoff sim signoff/sram16x16.toml function --corner tt

clean:
	rm -rf build
