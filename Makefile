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
# A whole-macro run takes about 1.6 GB and any other run about 0.45 GB, so the configurations that run whole
# macros are held to 8 (sram16x16), 2 (sram_array) and 2 (sram16x16_top, the drawn macro's) runs at once and every
# other one to 1, each also to the machine's core count. At most 12 whole-macro runs (19 GB) are then in flight on
# any machine, with the other configurations' single runs beside them. sram16x16 sets the length of the run, so it
# keeps eight, while the array_rows runs and the short block configurations finish beside it.
CONFIG_JOBS := sram16x16=8 sram_array=2 sram16x16_top=2
OTHER_JOBS := 1
signoff: all
	@mkdir -p build; set -- $(CONFIGS); first=$$1; shift; pids=""; cores=$$(nproc); \
	jobs() { name=$$(basename $$1 .toml); limit=$(OTHER_JOBS); \
	  for pair in $(CONFIG_JOBS); do [ "$${pair%%=*}" = "$$name" ] && limit=$${pair#*=}; done; \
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
