# Comparator block benches, logs in build/blocks/comparator/<run>/ngspice.log

COMPARATOR_OUT := build/blocks/comparator
COMPARATOR_MODELS := $(or $(PDK_ROOT),/opt/pdk)/sky130A/libs.tech/combined/sky130.lib.spice
COMPARATOR_CELLS := cells/glevo_comparator.spice cells/glevo_bias.spice
# the comparator netlist that the decks include; the extracted runs below swap it
COMPARATOR_NETLIST ?= cells/glevo_comparator.spice
COMPARATOR_EXTRACTED := build/extracted/glevo_comparator.spice

comparator_section_typical := tt
comparator_section_slow_cold := ss
comparator_section_fast_hot := ff
comparator_temp_typical := 27
comparator_temp_slow_cold := -40
comparator_temp_fast_hot := 125
comparator_supply_typical := 1.8
comparator_supply_slow_cold := 1.62
comparator_supply_fast_hot := 1.98

.PHONY: comparator $(addprefix comparator-,typical slow_cold fast_hot)
.PHONY: $(addprefix comparator-mismatch-,typical slow_cold fast_hot)
.PHONY: $(addprefix comparator-mismatch-extracted-,typical slow_cold fast_hot)

comparator: comparator-typical comparator-slow_cold comparator-fast_hot comparator-mismatch-typical comparator-mismatch-slow_cold

# $(1) run folder, $(2) .lib section, $(3) corner, $(4) deck, $(5) line that a good run prints
# The slow_cold sections keep the passives at nominal, since the plain .lib sections
# do not move res_high_po and the MIM capacitor with the transistors.
define comparator_run
	rm -rf $(COMPARATOR_OUT)/$(1)
	mkdir -p $(COMPARATOR_OUT)/$(1)
	cp $(COMPARATOR_NETLIST) $(COMPARATOR_OUT)/$(1)/comparator.spice
	printf '.lib %s %s\n.temp %s\n.param supply=%s\n' '$(COMPARATOR_MODELS)' $(2) \
		$(comparator_temp_$(3)) $(comparator_supply_$(3)) > $(COMPARATOR_OUT)/$(1)/corner.sp
	printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' > $(COMPARATOR_OUT)/$(1)/.spiceinit
	cd $(COMPARATOR_OUT)/$(1) && ngspice -b $(CURDIR)/benches/blocks/$(4) > ngspice.log 2>&1
	@if grep -n 'FAIL\|Error' $(COMPARATOR_OUT)/$(1)/ngspice.log; then \
		echo "comparator run $(1) failed"; exit 1; fi
	@grep -q '$(5)' $(COMPARATOR_OUT)/$(1)/ngspice.log || \
		{ echo "comparator run $(1) did not finish"; exit 1; }
endef

$(addprefix comparator-,typical slow_cold fast_hot): comparator-%: $(COMPARATOR_CELLS) benches/blocks/comparator.sp benches/blocks/comparator_parts.sp
	$(call comparator_run,$*,$(comparator_section_$*),$*,comparator.sp,^bench ok)

$(addprefix comparator-mismatch-,typical slow_cold fast_hot): comparator-mismatch-%: $(COMPARATOR_CELLS) benches/blocks/comparator_mismatch.sp benches/blocks/comparator_bank.sp
	$(call comparator_run,mismatch_$*,$(comparator_section_$*)_mm,$*,comparator_mismatch.sp,^bad *= 0)

# the same mismatch run on the comparator extracted from the layout
$(addprefix comparator-mismatch-extracted-,typical slow_cold fast_hot): comparator-mismatch-extracted-%: layout benches/blocks/comparator_mismatch.sp benches/blocks/comparator_bank.sp
	signoff extract signoff/glevo_comparator.toml glevo_comparator
	$(MAKE) --no-print-directory comparator-mismatch-run-$* COMPARATOR_NETLIST=$(COMPARATOR_EXTRACTED) \
		COMPARATOR_RUN=mismatch_extracted_$*

COMPARATOR_RUN ?= mismatch
comparator-mismatch-run-%:
	$(call comparator_run,$(COMPARATOR_RUN),$(comparator_section_$*)_mm,$*,comparator_mismatch.sp,^bad *= 0)
