# Icarus images of the bench driver for d_cosim, one per operations file
COSIM_DIR := build/cosim
COSIM_SOURCES := rtl/sequencer.sv benches/cosim/access_driver.sv
COSIM_CASES := $(patsubst tests/cases/%.ops,%,$(wildcard tests/cases/*.ops))

.PHONY: cosim $(COSIM_CASES:%=cosim-%)

cosim: $(COSIM_CASES:%=$(COSIM_DIR)/%.vvp)

$(COSIM_CASES:%=cosim-%): cosim-%: $(COSIM_DIR)/%.vvp

# The driver opens its operations file when ngspice starts it, from whatever
# folder the run uses, so the path is compiled in whole.
$(COSIM_DIR)/%.vvp: tests/cases/%.ops $(COSIM_SOURCES)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s access_driver -DOPS_FILE='"$(abspath $<)"' -o $@ $(COSIM_SOURCES)
