PYTHON := .venv/bin/python
CONFIGS := $(wildcard signoff/*.toml)
RUNS := $(filter-out %.limits.toml,$(CONFIGS))
RAMP_DIR := build/signoff/quantizer.sim.ramp/spec/ramp/tt

.PHONY: demo check test signoff csref clean

$(PYTHON): requirements.txt
	python3 -m venv .venv
	$(PYTHON) -m pip install --no-cache-dir --quiet -r requirements.txt
	touch -h $(PYTHON)

# RAMP AT TYPICAL, CODES PRINTED
demo: $(PYTHON)
	signoff sim signoff/quantizer.toml ramp --corner tt --samples 0
	$(PYTHON) -m measure.ramp --codes --raw $(RAMP_DIR)/ramp.raw

test: $(PYTHON)
	$(PYTHON) -m pytest -q tests

# Each configuration is run whole; the verdict is the last line of its log.
signoff: $(PYTHON)
	@mkdir -p build/ci
	@for config in $(RUNS); do \
		name=$$(basename $$config .toml); \
		echo "signoff run $$config"; \
		signoff run $$config > build/ci/$$name.log 2>&1; status=$$?; \
		tail -n 40 build/ci/$$name.log; \
		[ $$status -eq 0 ] || exit $$status; \
	done

check: test signoff

csref:
	python3 scripts/gen_csref.py

clean:
	rm -rf build
