# reef-delay

VENV := .venv
PYTHON := $(VENV)/bin/python
export PATH := $(abspath $(VENV))/bin:$(PATH)
export PDK ?= ihp-sg13g2
CONFIG := signoff/reef_delay.toml
CORNER ?= tt

.PHONY: venv sim test check signoff banks decks blocks gm sections dcchart levels clean

# virtual environment with the measurement package's dependencies
$(PYTHON): requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --no-cache-dir --quiet -r requirements.txt
	touch $(PYTHON)

venv: $(PYTHON)

# typical-corner filter: trim, response, group delay and a plot
sim: $(PYTHON)
	signoff sim $(CONFIG) trim --corner tt
	$(PYTHON) tools/plot_response.py build/signoff/reef_delay.sim.trim/spec/trim/tt doc/response_tt.png

# unit tests of the measurement package
test: $(PYTHON)
	$(PYTHON) -m pytest -q tests

# the test command: unit tests, then the whole sign-off run
check: test
	signoff run $(CONFIG)

signoff: $(PYTHON)
	signoff run $(CONFIG)

# regenerate the tuning banks
banks:
	python3 tools/gen_banks.py

# regenerate the stability and positive-feedback decks
decks:
	python3 tools/gen_stability.py

# block benches (design aids, no rows): make gm CORNER=ss_cold
blocks: gm sections dcchart

gm sections dcchart: $(PYTHON)
	$(PYTHON) tools/blocks.py $@ --corner $(CORNER)

# level table at the five corners of the level plan, into doc/levels_table.rst
levels: $(PYTHON)
	$(PYTHON) tools/blocks.py levels

clean:
	rm -rf build
