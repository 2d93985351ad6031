PYTHON ?= python3
VENV := build/venv
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RTL := rtl/sar_controller.sv

.PHONY: all rtl layout sim test unit logic clean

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

# whole adc at tt: calibration, then the five inputs twice each
sim: rtl
	signoff sim signoff/jurel_gauge.toml adc --corner tt

# the reset test runs as signoff's logic bench
logic: build/rtl/tb_sar_controller.vvp
	vvp -n build/rtl/tb_sar_controller.vvp

unit: rtl $(VENV)/bin/pytest
	$(VENV)/bin/pytest -q tests

test: unit logic layout
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

clean:
	rm -rf build
