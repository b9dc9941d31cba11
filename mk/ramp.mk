# Encoder of the ramp bench: the RTL compiled for d_cosim, behind the kit cells' input load

RAMP_DIR := build/ramp

.PHONY: ramp-encoder
build: ramp-encoder
ramp-encoder: $(RAMP_DIR)/glevo_encoder.vvp $(RAMP_DIR)/glevo_encoder_cosim.spice

$(RAMP_DIR)/glevo_encoder.vvp: benches/ramp_encoder.sv rtl/glevo_encoder.sv
	mkdir -p $(RAMP_DIR)
	iverilog -g2012 -Wall -Wno-timescale -s ramp_encoder -o $@ $^

$(RAMP_DIR)/glevo_encoder_cosim.spice: build/encoder/glevo_encoder.spice scripts/encoder_cosim_spice.py
	mkdir -p $(RAMP_DIR)
	$(PYTHON) scripts/encoder_cosim_spice.py $< $(KIT_CELLS)/spice/sky130_fd_sc_hd.spice $(ENCODER_LIB) \
		'$$ROOT/$(RAMP_DIR)/glevo_encoder.vvp' $@
