# Comparator layout: Magic on the PDK's device generators, output in build/layout

LAYOUT_OUT := build/layout
LAYOUT_RC := $(or $(PDK_ROOT),/opt/pdk)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout layout-plot

layout: $(LAYOUT_OUT)/glevo_comparator.gds

$(LAYOUT_OUT)/glevo_comparator.gds: layout/glevo_comparator.tcl
	mkdir -p $(LAYOUT_OUT)
	LAYOUT_OUT=$(LAYOUT_OUT) magic -dnull -noconsole -rcfile $(LAYOUT_RC) $< > $(LAYOUT_OUT)/magic.log 2>&1
	@grep -q 'Generating output for cell glevo_comparator$$' $(LAYOUT_OUT)/magic.log || \
		{ echo "layout: magic did not write glevo_comparator"; tail -20 $(LAYOUT_OUT)/magic.log; exit 1; }
	@if grep -n '^Error\|error:' $(LAYOUT_OUT)/magic.log; then echo "layout: magic reported errors"; exit 1; fi

# klayout's Python module lives in the EDA environment's interpreter
layout-plot: $(LAYOUT_OUT)/glevo_comparator.gds
	$(or $(PYTHON_EXE),python3) scripts/layout_plot.py $< doc/plots/comparator_layout.png
