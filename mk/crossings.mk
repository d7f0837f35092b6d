# Range crossings, outside CI: each block's shortest bench once at every crossing that applies.
# Every run's output lands in build/crossings/BENCH.CORNER.log; the summary lists the rows missed.
CROSSINGS_DIR := build/crossings
CROSSING_CONFIG := corners/crossings.toml
ACTIVE_CORNERS := ss_cold_0v75 ff_hot_0v6 ff_hot_passives_high ss_cold_passives_low
ACTIVE_BENCHES := column_read write_far periphery_wake control_smoke
CROSSING_RUNS := $(foreach bench,$(ACTIVE_BENCHES),$(foreach corner,$(ACTIVE_CORNERS),$(bench).$(corner))) \
                 hold_snm.ff_hot_0v4 retention.ff_hot_0v4 array_rows.ff_hot_passives_high array_rows.ss_cold_passives_low

.PHONY: crossings

crossings: all
	@mkdir -p $(CROSSINGS_DIR)
	@for run in $(CROSSING_RUNS); do \
	  bench=$${run%%.*}; corner=$${run#*.}; config=$(CROSSING_CONFIG); \
	  if [ $$bench = array_rows ]; then config=corners/crossings_array.toml; fi; \
	  echo "== $$bench at $$corner"; \
	  signoff sim $$config $$bench --corner $$corner > $(CROSSINGS_DIR)/$$run.log 2>&1; \
	  grep -E "^row |error" $(CROSSINGS_DIR)/$$run.log; \
	done
	@echo "== rows missed"; grep -h "missed" $(CROSSINGS_DIR)/*.log || echo "none"
