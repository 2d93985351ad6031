# datasheet plots from runs that are kept, so this target starts no simulation
VENV ?= build/venv
FIGURES_MODEL ?= build/outside_ci/model_linearity/tt
FIGURES_OFFSET ?= build/signoff/jurel_gauge
FIGURES_SAMPLES ?= 30
# --drop-failed leaves out offset runs whose log reports an ngspice error
FIGURES_OPTIONS ?=

.PHONY: figures

$(VENV)/.matplotlib: $(VENV)/bin/pytest
	$(VENV)/bin/pip install --quiet --no-cache-dir matplotlib
	touch $@

figures: $(VENV)/.matplotlib build/gds/comparator_core.gds
	$(VENV)/bin/python doc/figures.py --model $(FIGURES_MODEL) --offset $(FIGURES_OFFSET) \
	  --samples $(FIGURES_SAMPLES) $(FIGURES_OPTIONS) --out doc/figures
