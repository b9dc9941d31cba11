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
