# Glevo build, tests and benches

PYTHON ?= python3
CORNER ?= typical
JOBS ?= $(shell nproc)
KIT_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
ENCODER_LIB := $(KIT_CELLS)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CONFIG := signoff/glevo.toml
BENCHES := sndr sndr_400 ramp wake powerdown ladder_wake offset_tail offset_mc

.PHONY: all build encoder test signoff blocks plots $(addprefix bench-,$(BENCHES))

all: build

build: encoder layout

# encoder as kit cells
encoder: build/encoder/glevo_encoder.spice

build/encoder/glevo_encoder.json: rtl/glevo_encoder.sv synth/encoder.tcl
	mkdir -p build/encoder
	ENCODER_LIB=$(ENCODER_LIB) ENCODER_OUT=build/encoder TMPDIR=/tmp yosys -q -l build/encoder/yosys.log -c synth/encoder.tcl

build/encoder/glevo_encoder.spice: build/encoder/glevo_encoder.json scripts/encoder_spice.py
	$(PYTHON) scripts/encoder_spice.py $< $(KIT_CELLS)/spice/sky130_fd_sc_hd.spice $@

test:
	$(PYTHON) -m pytest -q tests

# one bench at one corner, for example: make bench-sndr CORNER=slow_cold
$(addprefix bench-,$(BENCHES)): bench-%: build
	signoff sim $(CONFIG) $* --corner $(CORNER) --out build/bench/$*/$(CORNER)

# every configuration, the converter's and the drawn comparator's
signoff: build
	signoff run -j $(JOBS) signoff/glevo.toml
	signoff run -j $(JOBS) signoff/glevo_comparator.toml

-include mk/*.mk

# block benches at their corners, outside the sign-off
blocks: comparator track-hold

# datasheet plots from the last sign-off run and `make powerup` (needs matplotlib), committed
plots: layout-plot
	$(PYTHON) scripts/plots.py build/signoff/glevo/spec build/powerup/slow_cold/spec/powerup/slow_cold
