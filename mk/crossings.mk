# make crossings: the blocks' benches once at the crossings of the specification's ranges,
# outside CI. Each run's log is build/crossings/CROSSING/BENCH.log; a failed run is reported
# and the others go on (make -k), and the summary lists every figure and every failure.

CROSS_CONFIG  := crossings/solway_crossings.toml
CROSS_DIR     := build/crossings
CROSS_BENCHES := gm startup loops cmfb trim testmode

# crossing: corner and --at settings
CROSS_fast_1v08 := --corner fast --at vdd=1.08
CROSS_ss_bcs    := --corner ss_bcs
CROSS_ff_wcs    := --corner ff_wcs
CROSS_tt_cold   := --corner tt --at temp=-20
CROSS_tt_hot    := --corner tt --at temp=85
CROSSINGS       := fast_1v08 ss_bcs ff_wcs tt_cold tt_hot

CROSS_LOGS := $(foreach c,$(CROSSINGS),$(foreach b,$(CROSS_BENCHES),$(CROSS_DIR)/$(c)/$(b).log))

.PHONY: crossings
crossings: venv logic layout
	@rm -rf $(CROSS_DIR)
	@$(MAKE) --no-print-directory -k -j $(or $(JOBS),6) $(CROSS_LOGS); \
	python3 scripts/crossings_summary.py $(CROSS_DIR) $(CROSSINGS) -- $(CROSS_BENCHES)

$(CROSS_DIR)/%.log:
	@mkdir -p $(dir $@)
	@crossing=$(word 1,$(subst /, ,$*)); bench=$(word 2,$(subst /, ,$*)); \
	echo "start $$crossing $$bench"; \
	if signoff sim $(CROSS_CONFIG) $$bench $(CROSS_$(word 1,$(subst /, ,$*))) \
	    --out $(CROSS_DIR)/$*.run > $@ 2>&1; then \
	  echo "end   $$crossing $$bench: done"; \
	else echo "end   $$crossing $$bench: FAILED (exit $$?, $@)"; exit 1; fi
