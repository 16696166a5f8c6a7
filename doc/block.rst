Frame-word detector
===================

The frame-word detector is a small block that places and routes every drawn cell (bt_a21oi_1, bt_o21ai_1, bt_nand4_1, bt_nor4_1, bt_a22oi_1 and bt_o22ai_1) beside the kit's flip-flops with OpenROAD-flow-scripts. It shows that the cells work in a real flow, and its skew report gives OpenSTA's figures, from the Liberty tables, for how well parallel paths built from them match after routing. Its constraints are given in doc/spec.rst (Frame-word detector).

Design
------

The block searches an OC-192 stream for the A1A2 boundary, the 16 bits F6 28 hex where the last A1 byte meets the first A2 byte. A 1:16 demultiplexer delivers the stream as 16-bit words at 622.08 MHz, with data[15] the first bit received. The block keeps the last two words and compares every one of the 16 alignments of the frame word across them in each cycle. Alignment k compares bits k+15 down to k of the 32-bit pair (previous word above, current word below).

Each alignment is detected twice, by two detectors of different cell forms, and each form has its own word and control registers, so the two share nothing but the input ports:

.. list-table::
   :header-rows: 1
   :widths: 12 25 25 38

   * - Form
     - First level
     - Second level
     - Gate
   * - oai
     - four bt_nand4_1, each low when its four bits match
     - bt_nor4_1, high when all 16 bits match
     - bt_o21ai_1 at alignments 0 to 7 and bt_o22ai_1 at alignments 8 to 15, low when the match is enabled
   * - aoi
     - four bt_nor4_1, each high when its four bits match
     - bt_nand4_1, low when all 16 bits match
     - bt_a21oi_1 at alignments 0 to 7 and bt_a22oi_1 at alignments 8 to 15, high when the match is enabled

A match is enabled while the framer hunts (hunt high) or when it has locked to that alignment (lock[k] high). At alignments 8 to 15 the gate's fourth input takes force_found, which reports an enabled alignment as found whatever the stream holds. You use it to test a framer's response to a detection without a stream that carries the frame word.

The two-pair gates take the place of the old gates at half of the alignments, because signoff's routed check holds the block to every drawn cell, and the first two levels form a 16-bit AND in which an AND-OR cell has no place. Each form keeps its own family (bt_o22ai_1 beside bt_o21ai_1, bt_a22oi_1 beside bt_a21oi_1), and the match enters both gates at B1, so the launch groups that span alignments 7 and 8 compare the old gate with the new one at the same place in the path. A byte-tolerant lock, in which a locked alignment also accepts the frame word with either byte intact, would need the two-pair cell on the second level as well as at the gate. That puts two staged cells in series on every byte path. In a trial ``make block`` of that design the worst setup slack at ss was -542 ps, against -182 ps for this one (Results, below), and a byte path ran 278 ps at tt behind the mean of its launch group.

Every path from a stored bit into the detection register passes exactly three bitrue cells, and every path from hunt, lock or force_found passes one, so each drawn cell sits in groups of parallel paths of equal depth. The registers are sg13g2_dfrbp_1 flip-flops, whose Q and Q_N give both polarities of a stored bit. A stored bit is held in as many flip-flops as it needs so that no Q or Q_N drives more than four pins. ``bitrue detector`` writes the structural netlist, block/frame_word_detector.v.

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - word clock, 622.08 MHz
   * - rst_n
     - input
     - asynchronous reset of every register, active low
   * - data[15:0]
     - input
     - one word of the stream, with data[15] the earliest bit
   * - hunt
     - input
     - report every alignment
   * - lock[15:0]
     - input
     - report alignment k while lock[k] is high
   * - force_found
     - input
     - report every enabled alignment from 8 to 15 as found, with or without a match
   * - found_oai[15:0], found_aoi[15:0]
     - output
     - high in the cycle after the frame word was found or forced at alignment k of the two stored words, from the oai and the aoi detector

The block holds 192 bitrue cells (80 bt_nand4_1, 80 bt_nor4_1, 8 bt_o21ai_1, 8 bt_o22ai_1, 8 bt_a21oi_1 and 8 bt_a22oi_1) and 188 flip-flops.

Flow
----

``make block`` runs OpenROAD-flow-scripts on the ihp-sg13g2 platform in build/block, with block/config.mk as its design file, and writes build/block/6_final.odb and build/block/6_final.gds. bitrue's LEF, GDS and slow Liberty are added through ADDITIONAL_LEFS, ADDITIONAL_GDS and ADDITIONAL_LIBS. The netlist holds only library cells, so it goes to the floorplan without synthesis. The flow places, sizes and routes at the ss corner, where the compare paths are longest.

* The block supplies its own track file, block/make_tracks.tcl, which ``make tracks`` writes from the pitches of rules/hardening.toml (Metal1 and the other horizontal layers on 0.42 um in y, Metal2 and the other vertical layers on 0.48 um in x). The core origin is (20.16, 22.68) um, on that grid.
* block/dont_touch.tcl connects the supplies and then marks every bitrue instance and every net with a bitrue pin dont_touch, so the resizer can neither swap a bitrue cell for a kit cell nor put a buffer into a compare path.
* Fill is sg13g2_fill_1 and sg13g2_fill_2 only, because the decap cells' Metal1 breaks M1.b beside the rails.

Two checks run inside ``make block``. After the floorplan, ``bitrue block floorplan`` reads the database and fails if a track, a row or the core origin lies off the rule table's grid. After the last step, ``bitrue block final`` fails if an instance of the netlist is missing or has another cell, if a bitrue instance is not dont_touch, or if a cell that the flow added sits on a net with a bitrue pin. It lists every added cell in build/block/summary.json. The flow's own ``make lvs`` does not run as installed, so the block's LVS is signoff's. ``signoff run`` holds build/block/6_final.gds to the kit's KLayout DRC and to LVS against the routed netlist (the routed check).

Skew report
-----------

``bitrue skew`` (run by ``make block``) times every path into the detection register with OpenSTA at tt and at ss. It reads the kit's and bitrue's Liberty of the corner, the routed netlist, the SPEF that OpenRCX extracted and the block's SDC, with propagated clocks and rst_n held high.

* A path starts at its first bitrue input pin, so the difference between the kit flip-flop's CLK-to-Q and CLK-to-Q_N stays out. Its delay is the arrival at the detection flip-flop's D pin less the arrival at that first pin. The edge of a path is the edge at its first pin. A path is named by the bitrue pins it passes and its D pin.
* Paths are grouped by launch pin (one Q or Q_N). A path's skew is its delay less the mean delay of its group, for the same edge and side state. A group of one path has no skew.
* A path's rise/fall difference is its delay for a rising first edge less its delay for a falling one.
* Every path is timed in the worst state, where OpenSTA takes the slowest ``when`` arc, and in each side state of the gate that ends it, set with set_case_analysis on the gate's other pins. A side state is a state of the gate's other pins in which the path's pin switches the output, and the Liberty has an arc for each. It is named by the signals asserted on those pins. Where a pin has more than one side state, OpenSTA's default arcs are disabled so that only the ``when`` arc times the gate.
* Each bitrue stage's rise/fall mismatch is |tpLH - tpHL| over the mean for the two input edges of one path, at the load and slew that the routed block gives it.
* The worst setup slack at the 1.6075 ns period is read for the whole block and for the compare paths.
* The skew, rise/fall and slack figures are also given over the paths through each drawn cell.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Path through
     - Side states
     - Other pins
   * - B1 (match) of every gate
     - hunt, hunt_lock, lock
     - hunt, lock[k] or both asserted, and force_found not asserted on the two-pair gates
   * - B2 (force_found) of bt_o22ai_1 and bt_a22oi_1
     - hunt, hunt_lock, lock
     - hunt, lock[k] or both asserted, and B1 at no match
   * - A1 (hunt) or A2 (lock) of bt_o21ai_1 and bt_a21oi_1
     - match
     - the other enable not asserted and B1 at a match
   * - A1 (hunt) or A2 (lock) of bt_o22ai_1 and bt_a22oi_1
     - match, force, match_force
     - the other enable not asserted, and B1 at a match, force_found asserted or both

build/block/skew/tt.json and ss.json hold every path, edge and side state with its stage delays, slews and loads.

Note that the Liberty tables are characterised with linear input ramps (doc/spec.rst, Characterisation). Transistor-level runs of the compare paths driven by the flip-flops' own edges give larger rise/fall differences than the report, and on some paths of the other sign, so the report's rise/fall figures understate the pulse-width error of the paths. No make target runs such a bench, so the block's figures below are the report's only.

Results
~~~~~~~

The figures below come from ``make block`` on the tree of commit 495667a, with the library views that ``make library`` built from it, on an 8-core host shared with other runs. Commits 481d49d and 495667a drew the NMOS stacks of bt_nand4_1 and bt_a21oi_1 as reversed pairs (doc/spec.rst, Stack forms). OpenROAD-flow-scripts runs with the fixed seed OR_SEED = 1. The run of commit ba49d20, with the old stacks, is given beside it.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Figure
     - Value
   * - Cells
     - 556, of which 192 are bitrue cells and 364 kit cells (fill not counted)
   * - Cells added by the flow
     - 49 clock buffers and 4 dummy clock loads, 35 input and 32 output buffers, 39 buffers from placement repair and 17 hold delay cells, none of them on a compare net
   * - Core area
     - 34,673 um\ :sup:`2` (187.20 um by 185.22 um), 62.5 % used
   * - Routed wire length
     - 28,815 um
   * - Sign-off
     - ``signoff run`` passes the routed check on the same build, with no DRC violation, and 9,140 devices match in LVS

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - tt, 495667a (ba49d20)
     - ss, 495667a (ba49d20)
     - Path of the 495667a figure
   * - Paths, launch groups
     - 592, 246 (592, 246)
     - 592, 246 (592, 246)
     -
   * - Largest skew to the group mean
     - 164.9 ps (153.9 ps)
     - 281.3 ps (261.1 ps)
     - aoi8_g3/D through bt_nand4_1 pin A and bt_a22oi_1, hunt_lock, falling, at both corners
   * - Largest rise/fall difference
     - 48.0 ps (56.0 ps)
     - 72.0 ps (94.7 ps)
     - aoi2_g2/D through bt_a21oi_1, hunt_lock, at both corners
   * - Mean rise/fall difference, and its mean size
     - 5.9 ps, 11.6 ps (5.0 ps, 13.9 ps)
     - 12.1 ps, 16.8 ps (10.1 ps, 19.4 ps)
     -
   * - Worst setup slack at 1.6075 ns
     - 440.7 ps, on a compare path (454.5 ps, and 497.3 ps on the compare paths)
     - -261.9 ps on the aoi form and -229.0 ps on the oai form (-182.0 ps, -173.6 ps)
     -
   * - Worst stage mismatch, bt_a21oi_1
     - 23.1 % (A1, match), (26.2 % (B1, hunt_lock))
     - 23.2 % (A1, match), (24.2 % (B1, hunt_lock))
     -
   * - Worst stage mismatch, bt_o21ai_1
     - 3.7 % (A1, match), (5.0 %)
     - 3.8 % (A2, match), (4.4 %)
     -
   * - Worst stage mismatch, bt_a22oi_1
     - 2.5 % (B2, hunt), (4.2 %)
     - 2.4 % (A2, match_force), (2.7 %)
     -
   * - Worst stage mismatch, bt_o22ai_1
     - 4.2 % (A1, force), (3.2 %)
     - 4.6 % (A1, force), (3.7 %)
     -
   * - Worst stage mismatch, bt_nand4_1
     - 12.1 % (A, hunt), (13.7 % (A, hunt))
     - 10.7 % (C, hunt), (13.1 % (A, hunt))
     -
   * - Worst stage mismatch, bt_nor4_1
     - 19.1 % (D, hunt), (21.3 %)
     - 19.6 % (D, hunt), (20.7 %)
     -

The paths that end in each gate, with every side state, give these figures at commit 495667a. The skew is taken against the whole launch group, so a group that spans alignments 7 and 8 holds paths through both gates of its form.

.. list-table::
   :header-rows: 1
   :widths: 16 10 18 18 18 20

   * - Gate
     - Paths
     - Largest skew, tt and ss
     - Largest rise/fall difference, tt and ss
     - Mean rise/fall difference, tt and ss
     - Least setup slack, tt and ss
   * - bt_o21ai_1
     - 144
     - -93.0 ps, -153.9 ps
     - -22.9 ps, 29.3 ps
     - -3.6 ps, 1.6 ps
     - 513.3 ps, -156.6 ps
   * - bt_o22ai_1
     - 152
     - 66.0 ps, 110.7 ps
     - -28.3 ps, 32.4 ps
     - -1.2 ps, 4.7 ps
     - 468.7 ps, -229.0 ps
   * - bt_a21oi_1
     - 144
     - -162.8 ps, -272.0 ps
     - 48.0 ps, 72.0 ps
     - 19.7 ps, 30.7 ps
     - 497.5 ps, -173.2 ps
   * - bt_a22oi_1
     - 152
     - 164.9 ps, 281.3 ps
     - 35.8 ps, 45.3 ps
     - 9.0 ps, 12.2 ps
     - 440.7 ps, -261.9 ps

The balanced stacks halve no skew in this block. The largest skew of the block is not that of a stack position. Its launch group, aoi_prev4_0/Q_N in hunt_lock, holds three paths through bt_a21oi_1 (385 to 402 ps at tt) and one through the staged bt_a22oi_1 (611 ps), at alignments 5 to 8. On average the gate stage takes 424 ps in bt_a22oi_1 against 183 ps in bt_a21oi_1 at ss, and 447 ps in bt_o22ai_1 against 358 ps in bt_o21ai_1, which no stack form changes. At tt the first-level bt_nand4_1 takes 161 to 174 ps on average from its four pins, while bt_nor4_1, which keeps its stack, takes 171 ps from A and 133 ps from D (283 and 220 ps at ss). Over the 1,352 groups of more than one path in one state and edge, the median spread between the slowest and the fastest path is 62 ps at tt and 102 ps at ss.

The block moves between runs more than the stack forms move it. Commit 481d49d had the same netlist and the same forms, with bt_nand4_1 and bt_a21oi_1 drawn as other layouts of equal cost in the model (doc/spec.rst, Choosing the stack form), and its ``make block`` gave a largest skew of 171.2 and 287.8 ps, a largest rise/fall difference of 46.6 and 73.0 ps, a median group spread of 47 and 78 ps and a worst setup slack at ss of -207.6 ps, at tt and ss. Placement, and with it the routed loads of every first-level output, changes with the cells' abstracts, so a difference of a few tens of picoseconds between two runs is not a difference between the forms.

The stage mismatch at routed loads of bt_nand4_1, bt_nor4_1 and bt_a21oi_1 is far above the 10 % that holds at the reference point, because the first stage sees edges from a flip-flop that drives up to four pins and their wires, and the stages see loads of 2 to 16 fF. The two-pair gates stay within 4.6 % on every arc. The B1 arc of bt_o21ai_1 is the same in every side state, because B1 has a first stage of its own. The B1 arcs of bt_o22ai_1 and bt_a22oi_1 change by at most 2 ps at tt and 4 ps at ss between side states, because the side state only sets which transistors of the other first-stage gate hold its output.

The compare paths miss the period at ss, and the two-pair gates set the miss, which is -261.9 ps on the aoi form and -229.0 ps on the oai form in this run. The slowest path (aoi_prev5_1 to found_aoi11) spends 368 ps in bt_nor4_1, 388 ps in bt_nand4_1 and 446 ps in the staged bt_a22oi_1, besides the kit flip-flop's CLK-to-Q and setup. The miss is listed in signoff/pending. The flow's clock tree also drives 16 branch buffers from its root buffer, twice the kit Liberty's default_max_fanout of 8, on a net that no compare path uses. That is listed too.

Hand check
~~~~~~~~~~

tests/test_block.py checks one path at each corner by hand, the path of largest rise/fall difference in the hunt state. For each stage it looks up the cell's Liberty table (the ``when`` arc of the hunt state for the gate) at the input slew that the report gives at that pin and at the load of the output net, which is the SPEF's wire capacitance plus the Liberty capacitance of every pin on the net for the edge that reaches it. The loads agree with OpenSTA's within 1 %. The sum of the stage delays must lie within 1 % plus 2 ps of the reported delay, which leaves out only the wire delays between the stages, and the same sum with the edges swapped must lie more than twice that far away. In the run above the chosen path at both corners, aoi2_g2/D through bt_a21oi_1 to found_aoi2, gave 436.0 ps by hand against 437.0 ps reported for a rising edge at tt (413.7 ps with the edges swapped) and 397.1 ps against 398.0 ps for a falling one (412.6 ps swapped). At ss it gave 726.8 ps against 728.0 ps for a rising edge (693.3 ps swapped) and 669.0 ps against 670.0 ps for a falling one (691.5 ps swapped).
