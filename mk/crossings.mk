# Block benches at the crossings of the specification's ranges, outside CI
# Each run leaves its log and a status line; the report in doc/crossings.md lists failures too.

CROSSINGS := slow_hot_low fast_cold_low fast_hot_low slow_cold_passives_low fast_hot_passives_high
CROSSING_BENCHES := track_hold comparator decision wake

# process, resistor and capacitor corner, temperature, supply
crossing_slow_hot_low := ss high 125 1.62
crossing_fast_cold_low := ff low -40 1.62
crossing_fast_hot_low := ff low 125 1.62
crossing_slow_cold_passives_low := ss low -40 1.62
crossing_fast_hot_passives_high := ff high 125 1.98

crossings_dir := build/crossings
crossing_runs := $(foreach crossing,$(CROSSINGS),$(foreach bench,$(CROSSING_BENCHES),$(crossings_dir)/$(crossing)/$(bench).status))

.PHONY: crossings
crossings: $(crossing_runs)
	$(PYTHON) scripts/crossings_report.py $(crossings_dir) mk/crossing_corners.toml doc/crossings.md

# $(1) crossing, $(2) deck under benches/blocks, $(3) extra corner parameters, $(4) line of a good run,
# $(5) the start-up lines of that block's own make target, $(6) the comparator netlist it includes
define crossing_block
	@test -n "$(crossing_$(1))" || { echo "crossings: unknown crossing $(1)"; exit 1; }
	@rm -rf $(crossings_dir)/$(1)/$(2) && mkdir -p $(crossings_dir)/$(1)/$(2)
	$(if $(6),cp $(6) $(crossings_dir)/$(1)/$(2)/comparator.spice)
	$(PYTHON) scripts/corner_models.py $(crossing_$(1)) $(3) > $(crossings_dir)/$(1)/$(2)/corner.sp
	printf '$(5)' > $(crossings_dir)/$(1)/$(2)/.spiceinit
	@cd $(crossings_dir)/$(1)/$(2) && ngspice -b $(CURDIR)/benches/blocks/$(2).sp > ngspice.log 2>&1; \
		code=$$?; \
		if [ $$code -ne 0 ]; then echo "fail ngspice exit $$code" > ../$(2).status; \
		elif grep -q 'FAIL\|Error\|check .* failed' ngspice.log; then echo "fail $$(grep -m1 'FAIL\|Error\|check .* failed' ngspice.log)" > ../$(2).status; \
		elif grep -qx '$(4)' ngspice.log; then echo "pass" > ../$(2).status; \
		else echo "fail the run did not print '$(4)'" > ../$(2).status; fi
	@cat $@
endef

$(crossings_dir)/%/track_hold.status: $(track_hold_sources) scripts/corner_models.py
	$(call crossing_block,$*,track_hold,--param period=4n,failures 0,set num_threads=1\n)

# The block deck probes the schematic's devices by name, so it takes the schematic, and the
# decision deck below takes the drawn cell.
$(crossings_dir)/%/comparator.status: $(COMPARATOR_CELLS) benches/blocks/comparator.sp scripts/corner_models.py
	$(call crossing_block,$*,comparator,,bench ok,set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n,cells/glevo_comparator.spice)

# $(1) crossing, $(2) configuration, $(3) bench, $(4) row
define crossing_sim
	@test -n "$(crossing_$(1))" || { echo "crossings: unknown crossing $(1)"; exit 1; }
	@rm -rf $(crossings_dir)/$(1)/$(3) && mkdir -p $(crossings_dir)/$(1)
	@signoff sim $(2) $(3) --corner $(1) --out $(crossings_dir)/$(1)/$(3) > $(crossings_dir)/$(1)/$(3).log 2>&1; \
		code=$$?; \
		if [ $$code -ne 0 ]; then echo "fail signoff sim exit $$code" > $@; \
		elif grep -q '^row $(4), met' $(crossings_dir)/$(1)/$(3).log; then echo "pass" > $@; \
		else echo "fail $$(grep -m1 '^row $(4)' $(crossings_dir)/$(1)/$(3).log)" > $@; fi
	@cat $@
endef

# the drawn comparator's decision time
$(crossings_dir)/%/decision.status: layout mk/comparator_crossings.toml mk/crossing_corners.toml
	$(call crossing_sim,$*,mk/comparator_crossings.toml,decision,decision_time)

# the whole converter wakes the ladder, bias and encoder
$(crossings_dir)/%/wake.status: build mk/crossings.toml mk/crossing_corners.toml
	$(call crossing_sim,$*,mk/crossings.toml,wake,wake)
