PYTHON := .venv/bin/python
# klayout.db is not in the project's venv; the design machines' Python has it.
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIGS := $(wildcard signoff/*.toml)
RUNS := $(filter-out %.limits.toml,$(CONFIGS))
RAMP_DIR := build/signoff/quantizer.sim.ramp/spec/ramp/tt
ENCODER_VVP := build/encoder/encoder.vvp
INPUT_RANGE_DIR := build/input_range

.PHONY: demo check test signoff datasheet encoder csref layout layout-image clean input-range

$(PYTHON): requirements.txt
	python3 -m venv .venv
	$(PYTHON) -m pip install --no-cache-dir --quiet -r requirements.txt
	touch -h $(PYTHON)

# RAMP AT TYPICAL, CODES PRINTED
demo: $(PYTHON) layout encoder
	@echo "The ramp takes about 15 minutes on one core and prints nothing until it ends."
	signoff sim signoff/quantizer.toml ramp --corner tt --samples 0
	$(PYTHON) -m measure.ramp --codes --raw $(RAMP_DIR)/ramp.raw

test: $(PYTHON)
	$(PYTHON) -m pytest -q tests

# Each configuration is run whole, all of them side by side: the string's drawn checks hold a
# core or two for a few minutes while the quantizer's benches start. The verdict is the last
# line of each log.
signoff: $(PYTHON) layout encoder
	@mkdir -p build/ci
	@for config in $(RUNS); do \
		name=$$(basename $$config .toml); \
		echo "signoff run $$config"; \
		rm -f build/ci/$$name.status; \
		( signoff run $$config > build/ci/$$name.log 2>&1; echo $$? > build/ci/$$name.status ) & \
	done; wait; \
	status=0; \
	for config in $(RUNS); do \
		name=$$(basename $$config .toml); \
		echo; echo "== signoff run $$config"; tail -n 40 build/ci/$$name.log; \
		code=$$(cat build/ci/$$name.status 2>/dev/null || echo 1); \
		[ "$$code" -eq 0 ] || status=$$code; \
	done; exit $$status

check: test signoff

# THRESHOLD ERROR WITH THE INPUT'S COMMON MODE 10 MV OFF VCM
# 30 mismatch samples at ss_cold for each side, two simulations at a time, about an hour of
# CPU. Outside CI: no row reads these benches.
input-range: $(PYTHON) layout
	@echo "60 searches with mismatch at ss_cold, two at a time; about 30 minutes."
	signoff sim signoff/quantizer.toml input_low input_high --corner ss_cold --samples 30 \
		-j 2 --out $(INPUT_RANGE_DIR)
	$(PYTHON) -m measure.input --range $(INPUT_RANGE_DIR)/spec/input_low \
		$(INPUT_RANGE_DIR)/spec/input_high

# TABLES AND PLOTS OF doc/datasheet.md FROM THE WHOLE RUN IN build/signoff
datasheet: $(PYTHON)
	$(PYTHON) scripts/datasheet.py

# ENCODER FOR THE RAMP'S CO-SIMULATION
encoder: $(ENCODER_VVP)

$(ENCODER_VVP): rtl/encoder.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $<

# GDS of the drawn string, with its unit map in doc/
layout:
	$(LAYOUT_PYTHON) layout/csref.py --map doc/csref_map.md

layout-image: layout
	GDS=build/layout/csref.gds PNG=doc/csref_layout.png klayout -zz -r layout/csref_png.py

csref:
	python3 scripts/gen_csref.py

clean:
	rm -rf build
