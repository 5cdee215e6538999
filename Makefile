# reef-delay

VENV := .venv
PYTHON := $(VENV)/bin/python
export PATH := $(abspath $(VENV))/bin:$(PATH)
export PDK ?= ihp-sg13g2
CONFIG := signoff/reef_delay.toml
SEC4 := signoff/sec4.toml
CORNER ?= tt
REV ?= 2

.PHONY: venv sim test check signoff osdi records banks decks blocks gm sections dcchart levels crossings revision3 rev3sim clean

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

# the Verilog-A model, compiled by OpenVAF into build/osdi
VA := $(wildcard model/*.va)
OSDI := $(patsubst model/%.va,build/osdi/%.osdi,$(VA))

build/osdi/%.osdi: model/%.va
	mkdir -p build/osdi
	openvaf $< -o $@

osdi: $(OSDI)

# unit tests of the measurement package
test: $(PYTHON)
	$(PYTHON) -m pytest -q tests

# the test command: unit tests, then sec4's own sign-off (drawn, extracted, its row and
# its layout fault), then the whole filter's sign-off run
check: test layout osdi
	signoff run $(SEC4)
	signoff run $(CONFIG)

signoff: $(PYTHON) layout osdi
	signoff run $(SEC4)
	signoff run $(CONFIG)

# long records from the model (outside CI): the model bench at each corner, then HD3
# against amplitude and frequency and the two-tone IIP3, into doc/model_records.rst and
# doc/hd3_amplitude.png; make -j4 records runs the corners side by side
RECORD_CORNERS := tt ss_cold ss_hot ff_cold

build/records/%/done: $(PYTHON) layout osdi
	rm -rf build/records/$*
	signoff sim $(CONFIG) model --corner $* --out build/records/$*
	touch $@

records: $(foreach c,$(RECORD_CORNERS),build/records/$(c)/done)
	$(PYTHON) tools/model_records.py $(foreach c,$(RECORD_CORNERS),build/records/$(c)/spec/model/$(c))

# regenerate the tuning banks
banks:
	python3 tools/gen_banks.py
	python3 tools/gen_banks.py --revision 3

# regenerate the stability and positive-feedback decks
decks:
	python3 tools/gen_stability.py

# block benches (design aids, no rows): make gm CORNER=ss_cold
blocks: gm sections dcchart

gm sections dcchart b2 hd3sec gain node2 node2mc sec1 outstage: $(PYTHON)
	$(PYTHON) tools/blocks.py $@ --corner $(CORNER) --revision $(REV)

# level table at the five corners of the level plan, into doc/levels_table.rst
levels: $(PYTHON)
	$(PYTHON) tools/blocks.py levels $(if $(filter 3,$(REV)),--revision 3)

# the revision-3 blocks of cells/rev3, each in its own bench at every corner and crossing,
# into doc/revision3_blocks.rst (outside CI)
revision3: $(PYTHON)
	$(PYTHON) tools/blocks.py revision3

# a sign-off bench on the revision-3 filter, schematic netlists, outside CI: a copy of the
# project in build/rev3tree with cells/rev3 in place of the cells of the same name, then
# signoff sim there (make rev3sim BENCH=trim CORNER=ss_cold); only the command benches that
# build their filter from cells/ (trim, function, hd3) are wired for revision 3
BENCH ?= trim
rev3sim: $(PYTHON)
	rm -rf build/rev3tree
	rsync -a --exclude build --exclude .venv --exclude .git ./ build/rev3tree/
	cp cells/rev3/*.spice build/rev3tree/cells/
	cd build/rev3tree && signoff sim signoff/reef_delay.toml $(BENCH) --corner $(CORNER) --schematic -j 1

# block benches and the trim at ss_cold and the crossings of signoff/crossings.toml,
# into doc/crossings.rst (outside CI)
crossings: $(PYTHON) layout
	$(PYTHON) tools/blocks.py crossings

clean:
	rm -rf build

# sec4 drawn from the kit's PCells into build/gds/sec4.gds, with its picture in doc/
.PHONY: layout
layout:
	mkdir -p build/gds
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -rd out=build/gds/sec4.gds -rd png=doc/sec4_layout.png -r tools/sec4_layout.py

# revision-3 sec4 (the cells of cells/rev3) drawn into build/gds/sec4_rev3.gds, no picture
.PHONY: layout3
layout3:
	mkdir -p build/gds
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -rd rev=3 -rd out=build/gds/sec4_rev3.gds -r tools/sec4_layout.py
