# Encoder benches in Icarus and the encoder's OpenROAD flow, outside signoff

.PHONY: encoder-bench encoder-reset encoder-flow logic

logic: encoder-bench encoder-reset encoder-flow

encoder-bench:
	$(PYTHON) -m glevo.logic_bench encoder_bench

# the reset test also runs on the synthesised netlist
encoder-reset: encoder
	$(PYTHON) -m glevo.logic_bench encoder_reset

encoder-flow:
	$(PYTHON) -m glevo.logic_bench flow

# eclk against latch at the two ends of the comparators' decision time, schematic
ENCODER_CLOCK_CORNERS := slow_cold fast_hot
encoder_clock_slow_cold := ss -40 1.62
encoder_clock_fast_hot := ff 125 1.98
encoder_clock_dir := build/logic/clock

.PHONY: encoder-clock
encoder-clock: $(foreach corner,$(ENCODER_CLOCK_CORNERS),$(encoder_clock_dir)/$(corner).log)

$(encoder_clock_dir)/%.log: benches/logic/encoder_clock.sp cells/glevo_clock_buffer.spice cells/glevo_comparator.spice benches/blocks/track_hold_bank.sp
	@test -n "$(encoder_clock_$*)" || { echo "encoder-clock: unknown corner $*"; exit 1; }
	@rm -rf $(encoder_clock_dir)/$* && mkdir -p $(encoder_clock_dir)/$*
	@set -- $(encoder_clock_$*); \
	printf '.lib %s %s\n.temp %s\n.param supply=%s\n' $(COMPARATOR_MODELS) $$1 $$2 $$3 > $(encoder_clock_dir)/$*/corner.sp
	@printf 'set num_threads=1\n' > $(encoder_clock_dir)/$*/.spiceinit
	cd $(encoder_clock_dir)/$* && ngspice -b $(CURDIR)/benches/logic/encoder_clock.sp > ngspice.log 2>&1
	@if grep -n 'Error\|failed' $(encoder_clock_dir)/$*/ngspice.log; then echo "encoder-clock: $* failed"; exit 1; fi
	@grep '^latch_after_eclk_ns\|^eclk_rise_ns' $(encoder_clock_dir)/$*/ngspice.log > $@ || \
		{ echo "encoder-clock: $* printed no timing"; exit 1; }
	@echo "$*: $$(cat $@)"
