PLOT_RUNS ?= $(BUILD)/signoff/vilcor/spec
PLOT_ENV := $(BUILD)/plotenv

.PHONY: plots

$(PLOT_ENV)/bin/python:
	python3 -m venv $(PLOT_ENV)
	$(PLOT_ENV)/bin/pip install --quiet matplotlib

# datasheet plots from the run folders of a whole sign-off run; doc/core_layout.png comes from make layout-picture
plots: $(PLOT_ENV)/bin/python
	$(PLOT_ENV)/bin/python scripts/plots.py $(PLOT_RUNS) doc/model-linearity.md doc/plots
