# Range crossings, outside CI: each block's shortest bench once, without mismatch, at every crossing that
# applies. A run is BENCH.CORNER.VDD, and the supply is forced because the rows name their own. Every run's
# output lands in build/crossings/; the summary lists the rows missed.
CROSSINGS_DIR := build/crossings
ACTIVE_CORNERS := ss_cold_0v75.0.75 ff_hot_0v6.0.6 ff_hot_passives_high.0.75 ss_cold_passives_low.0.6
ACTIVE_BENCHES := column_read write_far periphery_wake control_smoke
CROSSING_RUNS := $(foreach bench,$(ACTIVE_BENCHES),$(foreach corner,$(ACTIVE_CORNERS),$(bench).$(corner))) \
                 hold_snm.ff_hot_0v4.0.4 retention.ff_hot_0v4.0.4 \
                 array_rows.ff_hot_passives_high.0.75 array_rows.ss_cold_passives_low.0.6

.PHONY: crossings

crossings: all
	@mkdir -p $(CROSSINGS_DIR)
	@for run in $(CROSSING_RUNS); do \
	  bench=$${run%%.*}; rest=$${run#*.}; corner=$${rest%%.*}; supply=$${rest#*.}; \
	  config=corners/crossings.toml; \
	  if [ $$bench = array_rows ]; then config=corners/crossings_array.toml; fi; \
	  echo "== $$bench at $$corner, vdd = $$supply"; \
	  signoff sim $$config $$bench --corner $$corner --at vdd=$$supply --samples 0 \
	    > $(CROSSINGS_DIR)/$$bench.$$corner.log 2>&1; \
	  grep -E "^row |error" $(CROSSINGS_DIR)/$$bench.$$corner.log; \
	done
	@echo "== rows missed"; grep -h "missed" $(CROSSINGS_DIR)/*.log || echo "none"
