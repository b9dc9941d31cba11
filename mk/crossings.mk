# Block benches at the crossings of the specification's ranges, outside CI
# Each run leaves its log and a status line; the report in doc/crossings.md lists failures too.

CROSSINGS := slow_hot_low fast_cold_low fast_hot_low slow_cold_passives_low fast_hot_passives_high
CROSSING_BENCHES := track_hold comparator wake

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
	$(PYTHON) scripts/crossings_report.py $(crossings_dir) mk/crossings.toml doc/crossings.md

# $(1) crossing, $(2) deck under benches/blocks, $(3) extra corner parameters, $(4) line of a good run,
# $(5) the start-up lines of that block's own make target
define crossing_block
	@test -n "$(crossing_$(1))" || { echo "crossings: unknown crossing $(1)"; exit 1; }
	@rm -rf $(crossings_dir)/$(1)/$(2) && mkdir -p $(crossings_dir)/$(1)/$(2)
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

$(crossings_dir)/%/comparator.status: $(COMPARATOR_CELLS) benches/blocks/comparator.sp scripts/corner_models.py
	$(call crossing_block,$*,comparator,,bench ok,set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n)

# the whole converter wakes the ladder, bias and encoder
$(crossings_dir)/%/wake.status: build mk/crossings.toml
	@test -n "$(crossing_$*)" || { echo "crossings: unknown crossing $*"; exit 1; }
	@rm -rf $(crossings_dir)/$*/wake && mkdir -p $(crossings_dir)/$*
	@signoff sim mk/crossings.toml wake --corner $* --out $(crossings_dir)/$*/wake > $(crossings_dir)/$*/wake.log 2>&1; \
		code=$$?; \
		if [ $$code -ne 0 ]; then echo "fail signoff sim exit $$code" > $@; \
		elif grep -q '^row wake, met' $(crossings_dir)/$*/wake.log; then echo "pass" > $@; \
		else echo "fail $$(grep -m1 '^row wake' $(crossings_dir)/$*/wake.log)" > $@; fi
	@cat $@
