# bitrue library build

PYTHON := .venv/bin/python
BITRUE := .venv/bin/bitrue
VENV := .venv/.installed
DRAWN := bt_a21oi_1 bt_o21ai_1 bt_nand4_1 bt_nor4_1 bt_a22oi_1 bt_o22ai_1
CENTRAL := bt_a21oi_1 bt_o21ai_1 bt_nand4_1 bt_nor4_1
KIT_CELLS := sg13g2_a21oi_1 sg13g2_o21ai_1 sg13g2_nand4_1 sg13g2_nor4_1 sg13g2_a22oi_1
LAYOUT_SOURCES := src/bitrue/cli.py src/bitrue/netlist.py src/bitrue/rules.py src/bitrue/layout/generate.py \
	src/bitrue/layout/template.py src/bitrue/layout/draw.py $(wildcard src/bitrue/layout/solve/*.py)
CHARACTERISE_SOURCES := src/bitrue/spice.py src/bitrue/catalogue.py src/bitrue/timing/characterise.py \
	src/bitrue/timing/delay.py src/bitrue/timing/mismatch.py src/bitrue/timing/liberty.py
EXTRACTED := $(DRAWN:%=build/extracted/%.spice)
KIT_EXTRACTED := $(KIT_CELLS:%=build/extracted/%.spice)
SET_SOURCES := src/bitrue/spice.py src/bitrue/single_event/study.py src/bitrue/timing/extracted.py \
	src/bitrue/timing/characterise.py src/bitrue/timing/delay.py
LIBERTY := lib/bitrue_typ_1p20V_25C.lib lib/bitrue_slow_1p08V_125C.lib
VIEWS := $(DRAWN:%=lef/%.lef) $(LIBERTY) $(DRAWN:%=verilog/%.v)

.PHONY: library solve extract characterise test unit sizing pins crosscheck compare views envelope \
	check-envelope hardening hardening-check hardening-deck block tracks set set-kit harder libdiff clean

# One CP-SAT worker solves each cell and pytest runs on one core, so
# independent targets run side by side on every core the build is given.
MAKEFLAGS += --jobs=$(shell nproc)
.DELETE_ON_ERROR:
.SECONDARY:

$(VENV): pyproject.toml
	python3 -m venv .venv
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e '.[test]'
	touch $@

# solve, draw and abstract each cell
build/gds/%.gds: cells/%.cdl rules/hardening.toml rules/kit_envelope.toml $(LAYOUT_SOURCES) | $(VENV)
	$(BITRUE) solve $*

build/lef/%.lef: build/gds/%.gds cells/%.cdl src/bitrue/layout/lef.py | $(VENV)
	$(BITRUE) lef $*

# the netlists that signoff simulates, which characterisation must use too
$(EXTRACTED) &: $(DRAWN:%=build/lef/%.lef)
	signoff extract signoff/bitrue.toml $(DRAWN)

# every arc of every drawn cell at both corners, in one pool of workers
build/characterise/records: $(EXTRACTED) $(CHARACTERISE_SOURCES) | $(VENV)
	$(BITRUE) characterise $(DRAWN) --corner tt --corner ss
	touch $@

build/lib/bitrue_typ_1p20V_25C.lib: build/characterise/records $(DRAWN:%=build/lef/%.lef)
	$(BITRUE) liberty $(DRAWN) --corner tt

build/lib/bitrue_slow_1p08V_125C.lib: build/characterise/records $(DRAWN:%=build/lef/%.lef)
	$(BITRUE) liberty $(DRAWN) --corner ss

build/verilog/%.v: build/lib/bitrue_typ_1p20V_25C.lib src/bitrue/timing/verilog.py
	$(BITRUE) verilog $*

solve: $(DRAWN:%=build/lef/%.lef)

extract: $(EXTRACTED)

characterise: build/characterise/records

library: $(VIEWS:%=build/%)

$(KIT_EXTRACTED) &: signoff/bitrue.toml
	signoff extract signoff/bitrue.toml $(KIT_CELLS)

# post-layout mismatch and slower edge beside the extracted kit cells
compare: library $(KIT_EXTRACTED)
	$(BITRUE) compare $(DRAWN)
	$(BITRUE) liberty --against-kit $(DRAWN)

# each committed Liberty table at every grid point against an earlier commit's (make libdiff BEFORE=commit)
libdiff: | $(VENV)
	$(BITRUE) libdiff $(BEFORE) $(LIBERTY)

# copy the rebuilt views into the committed ones
views: library
	mkdir -p lef lib verilog
	cp $(DRAWN:%=build/lef/%.lef) lef/
	cp $(LIBERTY:%=build/%) lib/
	cp $(DRAWN:%=build/verilog/%.v) verilog/

sizing: | $(VENV)
	$(BITRUE) sizing report $(DRAWN)

envelope: | $(VENV)
	$(BITRUE) envelope --out rules/kit_envelope.toml

check-envelope: | $(VENV)
	$(BITRUE) envelope --out build/kit_envelope.toml
	cmp rules/kit_envelope.toml build/kit_envelope.toml

# OpenROAD's pin access on each abstract, in both row orientations
pins: library
	$(BITRUE) pins $(DRAWN)

unit: | $(VENV)
	$(PYTHON) -m pytest -m "not extracted and not drawn and not block"

# the mismatch bench and the Liberty figures against separately written decks
crosscheck: compare
	$(PYTHON) -m pytest -m extracted

# every drawn cell abutted with the kit's cells, never committed
build/hardening/mixed_row.gds: $(DRAWN:%=build/gds/%.gds) src/bitrue/hardening/mixedrow.py rules/kit_envelope.toml | $(VENV)
	$(BITRUE) mixedrow $(DRAWN:%=build/gds/%.gds) --out $@

# the independent checker and the hardening deck on every drawn cell and the mixed row
hardening-check: build/hardening/mixed_row.gds
	$(BITRUE) check $(DRAWN:%=build/gds/%.gds) $< --figures build/hardening/check.json

hardening-deck: build/hardening/mixed_row.gds
	$(BITRUE) deck $(DRAWN:%=build/gds/%.gds) $< --out build/hardening/deck

hardening: hardening-check hardening-deck
	$(PYTHON) -m pytest -m drawn

# the frame-word detector through OpenROAD-flow-scripts, with the track check after the floorplan
BLOCK_RESULTS := build/block/results/ihp-sg13g2/frame_word_detector/base
BLOCK_LOGS := build/block/logs/ihp-sg13g2/frame_word_detector/base
BLOCK_SOURCES := block/config.mk block/frame_word_detector.sdc block/frame_word_detector.v \
	block/make_tracks.tcl block/dont_touch.tcl
ORFS = $(MAKE) --no-print-directory --jobs=1 -C build/block -f $(FLOW_HOME)/Makefile \
	DESIGN_CONFIG=$(CURDIR)/block/config.mk WORK_HOME=$(CURDIR)/build/block

build/block/6_final.odb build/block/6_final.gds &: $(DRAWN:%=build/lef/%.lef) $(DRAWN:%=build/gds/%.gds) \
		$(LIBERTY:%=build/%) $(BLOCK_SOURCES) src/bitrue/block/flow.py | $(VENV)
	rm -rf build/block
	mkdir -p build/block
	$(ORFS) floorplan
	$(BITRUE) block floorplan $(BLOCK_RESULTS)/2_floorplan.odb
	$(ORFS) finish
	$(BITRUE) block final $(BLOCK_RESULTS)/6_final.odb --summary build/block/summary.json \
		--route-metrics $(BLOCK_LOGS)/5_2_route.json
	cp $(BLOCK_RESULTS)/6_final.odb $(BLOCK_RESULTS)/6_final.gds build/block/

build/block/skew/tt.json build/block/skew/ss.json &: build/block/6_final.odb src/bitrue/block/skew.py
	$(BITRUE) skew

block: build/block/skew/tt.json build/block/skew/ss.json
	$(PYTHON) -m pytest -m block

# the single-event study of the kit counterparts, which the library's stands beside
build/set/kit.done: $(KIT_EXTRACTED) $(SET_SOURCES) | $(VENV)
	$(BITRUE) set $(KIT_CELLS) --corner tt --corner ss
	touch $@

set-kit: build/set/kit.done

# By hand this runs the whole study. Within make test the library's study has
# run in signoff's benches, so only its records are read from there.
set: build/set/kit.done $(EXTRACTED) $(DRAWN:%=build/gds/%.gds) src/bitrue/single_event/report.py \
		src/bitrue/hardening/spacing.py
ifeq ($(SET_FROM),signoff)
	$(BITRUE) set-report $(DRAWN) --signoff build/signoff/bitrue
else
	$(BITRUE) set $(DRAWN) --corner tt --corner ss
	$(BITRUE) set-report $(DRAWN)
endif

# critical charge, mismatch and slower edge with the output stage as drawn and doubled
harder: | $(VENV)
	$(BITRUE) harder $(CENTRAL)

# rewrite the block's track file from the rule table
tracks: | $(VENV)
	$(BITRUE) block tracks

test: unit check-envelope sizing library pins crosscheck compare hardening block set-kit
	signoff run signoff/bitrue.toml
	$(MAKE) --no-print-directory set SET_FROM=signoff

clean:
	rm -rf build
