# Each block's shortest bench at the crossings of the operating ranges, run once outside CI (make -j3 crossings)

CROSSINGS := ss_cold_hv ff_hot_lv ss_cold_low_r ff_hot_high_r
# block: core tempco, mirror psrr, vi vi_loop, ota loop, dac trim, latch comparator, startup startup,
# filter noise, buffer buffer_loop
CROSSING_BENCHES := tempco psrr vi_loop loop trim comparator startup noise buffer_loop
CROSSING_RUNS := $(foreach corner,$(CROSSINGS),$(foreach bench,$(CROSSING_BENCHES),build/crossings/$(corner)/$(bench).log))

.PHONY: crossings

crossings: $(CROSSING_RUNS)
	@for log in $(CROSSING_RUNS); do echo "== $$log"; grep -E '^[a-z_0-9]+ [a-z_0-9]+: |rror|failed' $$log || echo "no figure"; done

# A failed run is kept as its log, so that one failure does not stop the others.
build/crossings/%.log: rtl model
	@mkdir -p $(@D)
	-$(SIGNOFF) sim signoff/crossings.toml $(notdir $*) --corner $(patsubst %/,%,$(dir $*)) --samples 0 \
	  $(if $(filter startup,$(notdir $*)),--at ramp_us=10) --out build/crossings/$*.run > $@ 2>&1
