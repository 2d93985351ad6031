PYTHON ?= python3
VENV := build/venv
RTL := rtl/sar_controller.sv

.PHONY: all rtl layout sim test unit logic clean soak misuse model-linearity

all: rtl layout

rtl: build/rtl/sar_cosim.vvp

build/rtl/sar_cosim.vvp: $(RTL) rtl/sar_cosim.sv
	mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

build/rtl/%.vvp: tests/rtl/%.sv $(RTL)
	mkdir -p $(@D)
	iverilog -g2012 -o $@ $(RTL) $<

# the kit's pcells are found through KLAYOUT_PATH
layout: build/gds/comparator_core.gds

build/gds/comparator_core.gds: layout/comparator_core.py
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r $<

$(VENV)/bin/pytest:
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --no-cache-dir pytest

# whole adc at tt: calibration, then the five inputs rising and falling
sim: rtl
	signoff sim signoff/jurel_gauge.toml adc --corner tt

# the controller's schedule test; signoff's logic bench runs the reset test and the
# bench around the model (tests/rtl/logic.sh)
logic: build/rtl/tb_sar_controller.vvp
	vvp -n build/rtl/tb_sar_controller.vvp

unit: rtl $(VENV)/bin/pytest
	$(VENV)/bin/pytest -q tests

# The main configuration starts first, because its whole-ADC runs set CI's wall time. The
# comparator core's short configuration runs beside it on one core.
test: unit logic layout
	mkdir -p build/ci; status=0; \
	signoff run signoff/comparator_core.toml -j 1 > build/ci/comparator_core.log 2>&1 & core=$$!; \
	signoff run signoff/jurel_gauge.toml || status=1; \
	wait $$core || status=1; cat build/ci/comparator_core.log; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

# runs too long for ci, results under build/outside_ci
LONG_RUNS := signoff/outside_ci/long_runs.toml
LONG_JOBS ?= 5

soak: rtl layout
	nice -n 10 signoff sim $(LONG_RUNS) soak --corner ss_cold --samples 5 -j $(LONG_JOBS) --out build/outside_ci/soak

misuse: rtl layout
	nice -n 10 signoff sim $(LONG_RUNS) misuse --corner tt,ff_hot -j 2 --out build/outside_ci/misuse

model-linearity: layout
	status=0; for corner in tt ss_cold ff_hot; do \
	  nice -n 10 signoff sim $(LONG_RUNS) model_linearity --corner $$corner --samples 30 -j $(LONG_JOBS) \
	    --out build/outside_ci/model_linearity/$$corner || status=1; \
	done; exit $$status

include make/outside_ci.mk
include make/figures.mk

clean:
	rm -rf build
