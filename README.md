# bitrue

bitrue generates a radiation-hardened gate library for the IHP SG13G2 process. Its cells sit in the kit's 3.78 um rows beside sg13g2_stdcell cells and use the same pin names. Every diffusion island is enclosed by its own guard ring, and every gate is sized for equal rise and fall delay, because the cells serve the matched parallel paths of an optical-terminal output driver.

Each cell starts from a hand-written CDL netlist in cells/. A CP-SAT model chooses the transistor order, the vertical template, the guard contacts and the Metal1 and Metal2 wiring, and KLayout writes the layout. A staged cell, built from several simple gates, is solved one gate at a time and then as a row of the solved gates (the two-level model). The LEF abstract is read back from the drawn GDS. The design rules and the template are described in doc/spec.rst.

## Setting up a fresh machine

You need the IHP SG13G2 kit under `$PDK_ROOT` (`$PDK_ROOT/ihp-sg13g2`), ngspice, KLayout, Magic, Netgen, OpenROAD with OpenSTA and Yosys, OpenROAD-flow-scripts with its ihp-sg13g2 platform under `$FLOW_HOME`, and `signoff`, the sign-off command installed on the machine. Icarus Verilog compiles the models in the tests. Python 3.11 or newer is needed for the project's own virtual environment, which the Makefile creates in .venv with OR-Tools, klayout, liberty-parser and pytest.

Two commands build and test everything:

```
make library
make test
```

Both run their independent targets side by side on every core that the machine gives them. `make library` solves and draws every drawn cell into build/gds, writes its LEF into build/lef and extracts it with `signoff extract`. It then characterises each extracted netlist at tt and ss on the kit's Liberty grid and writes the Liberty files into build/lib and a Verilog model of each cell into build/verilog. `make test` runs the unit tests, checks the kit edge envelope, runs the pre-layout sizing bench, builds the library, checks the pin access of every abstract with OpenROAD, compares the extracted cells with the extracted kit cells, checks the mismatch bench and the Liberty figures against separately written decks, runs the hardening checks, places and routes the frame-word detector, runs the single-event study of the kit counterparts and then runs `signoff run signoff/bitrue.toml`. Last, it writes the single-event report from signoff's run (`make set SET_FROM=signoff`).

## Sign-off

`signoff` judges the library: the kit's DRC on each cell and on abutted cells, LVS against the CDL, the extraction, the LEF against the layout, originality against the kit's cells, the Verilog models and Liberty files against fresh ngspice runs of the extracted netlists, and the committed views against rebuilt ones. It also plants each fault of tests/faults/ in a copy of the project and requires the hardening checks, or for the faults of the single-event study its known-answer test, to catch it. It holds the routed frame-word detector to the kit's DRC and to LVS. It also runs the project's mismatch bench (`bitrue mismatch CELL`) on each extracted netlist at tt and ss, at the reference load and at half and twice that load, and holds the worst rise/fall mismatch to the specification's limit. Its set_CELL benches run the single-event study (`bitrue set CELL`) on each extracted netlist at tt and ss, which is the only place where CI runs the library's study, and hold the agreement of its two bisections to the specification's tolerance. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending with its reason, and the library is not signed off.

## Other targets

| Target | What it does |
|---|---|
| `make sizing` | prints the pre-layout mismatch, spread and drive of the drawn cells at tt and ss, at half, once and twice the reference load |
| `make compare` | prints the same figures for the extracted cells beside the extracted kit cells, and each cell's slowest Liberty delays at the reference point beside its kit cell's |
| `make crosscheck` | compares the mismatch bench and the Liberty figures with separately written ngspice decks on extracted netlists |
| `make hardening` | runs the independent checker (`bitrue check`) and the hardening deck (rules/hardening.drc) on every drawn cell and on a mixed row of drawn and kit cells, which it builds in build/hardening |
| `make block` | places and routes the frame-word detector of block/ with OpenROAD-flow-scripts in build/block, checks its tracks and cells, and writes its per-path skew report at tt and ss (doc/block.rst) |
| `make tracks` | writes the block's track file, block/make_tracks.tcl, from the rule table again |
| `make set` | runs the single-event study of the drawn cells and of their kit counterparts at tt and ss into build/set, measures the node spacings from the drawn layouts and writes the report, build/set/report.txt (doc/set_study.rst) |
| `make set-kit` | runs the single-event study of the kit counterparts only |
| `make harder` | finds the critical charge of Y, the mismatch and the slower edge of each central cell's schematic with its output stage as drawn and doubled, beside the kit cell (doc/spec.rst, Cost of a harder cell) |
| `make pins` | places each drawn cell in both row orientations and counts OpenROAD's access points on every pin |
| `make views` | copies the rebuilt LEF, Liberty and Verilog files into lef/, lib/ and verilog/, which `signoff` compares with fresh ones |
| `make solve`, `make extract`, `make characterise` | run the stages of `make library` up to that point |
| `make libdiff BEFORE=commit` | compares every grid point of the committed Liberty tables with those of an earlier commit, within the tolerances of doc/spec.rst (Run length), after a change to the characteriser |
| `make envelope` | measures the kit edge envelope again into rules/kit_envelope.toml |
| `make unit` | runs the unit tests only |

## The bitrue command

Every job of the flow is a verb of one command, `bitrue`, which the project's virtual environment installs as .venv/bin/bitrue. The Makefile and signoff/bitrue.toml call the verbs, and `bitrue VERB --help` gives the arguments of each. The verbs follow the flow:

| Verb | What it does |
|---|---|
| `solve CELL` | solves one cell's layout model and draws it into build/gds, with its solve report in build/solve; `--model flat` draws a staged cell with the flat model |
| `lef CELL` | writes the LEF abstract of one drawn cell from its GDS into build/lef |
| `pins CELL...` | counts OpenROAD's access points on every pin of drawn cells |
| `envelope` | measures the kit edge envelope from the kit's GDS |
| `sizing report CELL...`, `sizing search CELL` | the pre-layout sizing bench, or a sweep of finger sets |
| `mismatch CELL` | the mismatch bench on the netlist and corner that signoff gives |
| `compare CELL...` | mismatch, spread and slower edge of extracted cells beside their extracted kit cells; `--inner-wiring` and `--wiring-budget` rescale the wiring of a staged cell's inner nets first (doc/spec.rst, Inner-net wiring) |
| `characterise CELL... --corner C` | simulates every arc and input state of extracted cells on the kit's Liberty grid |
| `liberty CELL... --corner C` | writes one corner's Liberty file, or with `--against-kit` compares it with the kit's |
| `verilog CELL...` | writes each cell's Verilog model from the typical Liberty file |
| `libdiff COMMIT LIB...` | compares every grid point of committed Liberty tables with an earlier commit's |
| `check GDS...` | the independent checker |
| `deck GDS...` | the hardening deck (rules/hardening.drc) |
| `mixedrow GDS...` | abuts drawn cells with the kit's cells in every flip |
| `mutate --seed N --count K` | draws K single-shape mutants of the drawn cells, runs both hardening judges on each and prints the survivors |
| `spacing CELL...` | node spacings of drawn cells |
| `set CELL...` | the single-event study, in signoff's bench or with `--corner` at a given corner |
| `set-report CELL...` | the single-event report beside the kit counterparts |
| `harder CELL...` | critical charge, mismatch and slower edge with the output stage as drawn and doubled |
| `detector` | writes the frame-word detector's structural Verilog into block/ |
| `block tracks`, `block floorplan ODB`, `block final ODB` | the block's track file and its checks after the floorplan and after routing |
| `skew` | the per-path skew report of the routed frame-word detector |

A verb that takes cells fails with the cell's name when one is missing. One cell can be built on its own with `.venv/bin/bitrue solve bt_a21oi_1` and `.venv/bin/bitrue lef bt_a21oi_1`. The mutants of `bitrue mutate` are a score for reviews and are not part of `make test`.
