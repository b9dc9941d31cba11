# Track-and-hold block bench

TRACK_HOLD_CORNERS ?= typical slow_cold fast_hot
TRACK_HOLD_RUNS ?= /tmp/track_hold
PDK_ROOT ?= /opt/pdk

track_hold_lib := $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice
track_hold_dir := build/blocks/track_hold

# section, temperature, supply, period
track_hold_typical := tt 27 1.8 4n
track_hold_slow_cold := ss -40 1.62 4n
track_hold_fast_hot := ff 125 1.98 4n
track_hold_slow_cold_400 := ss -40 1.62 2.5n
track_hold_fast_hot_low_supply := ff 125 1.62 4n

track_hold_sources := benches/blocks/track_hold.sp benches/blocks/track_hold_bank.sp \
	cells/glevo_track_hold.spice cells/glevo_clock_buffer.spice cells/glevo_comparator.spice

.PHONY: track-hold
track-hold: $(foreach corner,$(TRACK_HOLD_CORNERS),$(track_hold_dir)/$(corner).pass)

# The deck prints "failures N". A missing line counts as a failure, and the log is kept either way.
$(track_hold_dir)/%.pass: $(track_hold_sources)
	@test -n "$(track_hold_$*)" || { echo "track-hold: unknown corner $*"; exit 1; }
	@mkdir -p $(track_hold_dir) $(TRACK_HOLD_RUNS)/$*
	@rm -f $@
	@set -- $(track_hold_$*); \
	printf '.lib %s %s\n.temp %s\n.param supply=%s\n.param period=%s\n' \
		$(track_hold_lib) $$1 $$2 $$3 $$4 > $(TRACK_HOLD_RUNS)/$*/corner.sp
	@printf 'set num_threads=1\n' > $(TRACK_HOLD_RUNS)/$*/.spiceinit
	cd $(TRACK_HOLD_RUNS)/$* && ngspice -b $(CURDIR)/benches/blocks/track_hold.sp \
		> $(CURDIR)/$(track_hold_dir)/$*.log 2>&1 || true
	@grep -E '^(timing|settle|feedthrough|level|ron_max|gain|pedestal|static_error|fit_residual|hold_node|trkb?_load|cell_supply|stress|check|failures)' \
		$(track_hold_dir)/$*.log || true
	@grep -qx 'failures 0' $(track_hold_dir)/$*.log || { echo "track-hold: $* failed, see $(track_hold_dir)/$*.log"; exit 1; }
	@touch $@
