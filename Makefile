# bitrue library build

PYTHON := .venv/bin/python
VENV := .venv/.installed
DRAWN := bt_a21oi_1 bt_o21ai_1 bt_nand4_1 bt_nor4_1
CENTRAL := bt_a21oi_1 bt_o21ai_1 bt_nand4_1 bt_nor4_1
KIT_CELLS := sg13g2_a21oi_1 sg13g2_o21ai_1 sg13g2_nand4_1 sg13g2_nor4_1
SOURCES := $(wildcard src/bitrue/*.py src/bitrue/solve/*.py)

.PHONY: library test unit sizing pins crosscheck compare views envelope check-envelope clean
.DELETE_ON_ERROR:
.SECONDARY:

$(VENV): pyproject.toml
	python3 -m venv .venv
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e '.[test]'
	touch $@

# solve, draw and abstract each cell
build/gds/%.gds: cells/%.cdl rules/hardening.toml rules/kit_envelope.toml $(SOURCES) | $(VENV)
	$(PYTHON) -m bitrue.cli solve $*

build/lef/%.lef: build/gds/%.gds cells/%.cdl | $(VENV)
	$(PYTHON) -m bitrue.cli lef $*

library: $(DRAWN:%=build/lef/%.lef)
	signoff extract signoff/bitrue.toml

# post-layout mismatch and slower edge beside the extracted kit cells
compare: library
	signoff extract signoff/bitrue.toml $(KIT_CELLS)
	$(PYTHON) -m bitrue.postlayout $(CENTRAL)

# copy rebuilt abstracts into the committed views
views: library
	cp $(DRAWN:%=build/lef/%.lef) lef/

sizing: | $(VENV)
	$(PYTHON) -m bitrue.sizing report $(CENTRAL)

envelope: | $(VENV)
	$(PYTHON) -m bitrue.envelope --out rules/kit_envelope.toml

check-envelope: | $(VENV)
	$(PYTHON) -m bitrue.envelope --out build/kit_envelope.toml
	cmp rules/kit_envelope.toml build/kit_envelope.toml

# OpenROAD's pin access on each abstract, in both row orientations
pins: library
	$(PYTHON) -m bitrue.pins $(DRAWN)

unit: | $(VENV)
	$(PYTHON) -m pytest -m "not extracted"

# the mismatch bench against a hand-built deck on extracted netlists
crosscheck: compare
	$(PYTHON) -m pytest -m extracted

test: unit check-envelope sizing library pins crosscheck compare
	signoff run signoff/bitrue.toml

clean:
	rm -rf build
