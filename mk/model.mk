# Long records on the real-number model, outside CI

MODEL_PARAMETERS ?= model/parameters/typical.txt
MODEL_OUT ?= build/model/$(basename $(notdir $(MODEL_PARAMETERS)))

.PHONY: model-sndr model-spectrum model-sweep model-ramp model-records model-plots

model-sndr:
	$(PYTHON) -m glevo.model_sim $(MODEL_PARAMETERS) $(MODEL_OUT)/sndr

model-spectrum:
	$(PYTHON) -m glevo.model_records spectrum $(MODEL_PARAMETERS) $(MODEL_OUT)/spectrum

model-sweep:
	$(PYTHON) -m glevo.model_records sweep $(MODEL_PARAMETERS) $(MODEL_OUT)/sweep

model-ramp:
	$(PYTHON) -m glevo.model_records ramp $(MODEL_PARAMETERS) $(MODEL_OUT)/ramp

model-records: model-sndr model-spectrum model-sweep model-ramp

# needs matplotlib, and the spectrum and sweep of the same parameters
model-plots:
	$(PYTHON) scripts/model_plots.py $(MODEL_OUT) doc/plots/model_spectrum.png
