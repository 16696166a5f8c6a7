Frame-word detector
===================

The frame-word detector is a small block that places and routes the central cells (bt_a21oi_1, bt_o21ai_1, bt_nand4_1 and bt_nor4_1) beside the kit's flip-flops with OpenROAD-flow-scripts. It shows that the cells work in a real flow, and its skew report shows how well parallel paths built from them match after routing. Its constraints are given in doc/spec.rst (Frame-word detector).

Design
------

The block searches an OC-192 stream for the A1A2 boundary, the 16 bits F6 28 hex where the last A1 byte meets the first A2 byte. A 1:16 demultiplexer delivers the stream as 16-bit words at 622.08 MHz, with data[15] the first bit received. The block keeps the last two words and compares every one of the 16 alignments of the frame word across them in each cycle. Alignment k compares bits k+15 down to k of the 32-bit pair (previous word above, current word below).

Each alignment is detected twice, by two detectors of different cell forms, and each form has its own word and control registers, so the two share nothing but the input ports:

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Form
     - First level
     - Second level
     - Gate
   * - oai
     - four bt_nand4_1, each low when its four bits match
     - bt_nor4_1, high when all 16 bits match
     - bt_o21ai_1, low when the match is enabled
   * - aoi
     - four bt_nor4_1, each high when its four bits match
     - bt_nand4_1, low when all 16 bits match
     - bt_a21oi_1, high when the match is enabled

A match is enabled while the framer hunts (hunt high) or when it has locked to that alignment (lock[k] high). Every path from a stored bit into the detection register passes exactly three bitrue cells, and every path from hunt or lock passes one, so each central cell sits in groups of parallel paths of equal depth. The registers are sg13g2_dfrbp_1 flip-flops, whose Q and Q_N give both polarities of a stored bit. A stored bit is held in as many flip-flops as it needs so that no Q or Q_N drives more than four pins. ``bitrue detector`` writes the structural netlist, block/frame_word_detector.v.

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
   * - found_oai[15:0], found_aoi[15:0]
     - output
     - high in the cycle after the frame word was found at alignment k of the two stored words, from the oai and the aoi detector

The block holds 192 bitrue cells (80 bt_nand4_1, 80 bt_nor4_1, 16 bt_o21ai_1 and 16 bt_a21oi_1) and 184 flip-flops.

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

* A path starts at its first bitrue input pin, so the difference between the kit flip-flop's CLK-to-Q and CLK-to-Q_N stays out. Its delay is the arrival at the detection flip-flop's D pin less the arrival at that first pin. The edge of a path is the edge at its first pin.
* Paths are grouped by launch pin (one Q or Q_N). A path's skew is its delay less the mean delay of its group, for the same edge and side state. A group of one path has no skew.
* A path's rise/fall difference is its delay for a rising first edge less its delay for a falling one.
* Every path is timed in the worst state, where OpenSTA takes the slowest ``when`` arc, and in each side state of the gate that ends it, set with set_case_analysis on the gate's other pins and with OpenSTA's default arcs disabled. A path through B1 has three side states: hunt (hunt high, lock[k] low), hunt_lock (both high) and lock (hunt low, lock[k] high). A path through A1 or A2 has one, called match (the other enable low and B1 at a match).
* Each bitrue stage's rise/fall mismatch is |tpLH - tpHL| over the mean for the two input edges of one path, at the load and slew that the routed block gives it.
* The worst setup slack at the 1.6075 ns period is read for the whole block and for the compare paths.

build/block/skew/tt.json and ss.json hold every path, edge and side state with its stage delays, slews and loads.

Results
~~~~~~~

The figures below come from ``make block`` at commit e5aae30, run on six cores of an 8-core host. OpenROAD-flow-scripts runs with the fixed seed OR_SEED = 1, and a run of the same netlist and configuration on all eight cores, as well as the two-core ``.ci/run`` of the same commit, gave the same figures.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Figure
     - Value
   * - Cells
     - 558, of which 192 are bitrue cells and 366 kit cells (fill not counted)
   * - Cells added by the flow
     - 49 clock buffers and 8 dummy clock loads, 34 input and 32 output buffers, 41 buffers on rst_n and 18 hold delay cells on the lock and data inputs, none of them on a compare net
   * - Core area
     - 34,673 um\ :sup:`2` (187.20 um by 185.22 um), 61.0 % used
   * - Routed wire length
     - 28,062 um
   * - Sign-off
     - ``signoff run`` routed passes with no DRC violation, and 8,608 devices match in LVS

.. list-table::
   :header-rows: 1
   :widths: 46 27 27

   * - Figure
     - tt
     - ss
   * - Paths, launch groups
     - 576, 242
     - 576, 242
   * - Largest skew to the group mean
     - -96.6 ps (aoi11_g3/D, lock, falling)
     - -159.7 ps (aoi11_g3/D, lock, falling)
   * - Largest rise/fall difference
     - 51.9 ps (aoi7_g2/D, hunt_lock)
     - 86.2 ps (aoi6_g3/D, hunt_lock)
   * - Worst setup slack at 1.6075 ns
     - 470.0 ps
     - -124.7 ps on the oai form and -62.7 ps on the aoi form
   * - Worst stage mismatch, bt_a21oi_1
     - 26.4 % (B1, hunt_lock)
     - 24.2 % (B1, hunt_lock)
   * - Worst stage mismatch, bt_o21ai_1
     - 10.3 % (A1, match)
     - 10.2 % (A2, match)
   * - Worst stage mismatch, bt_nand4_1
     - 14.4 % (A, hunt)
     - 14.2 % (A, hunt)
   * - Worst stage mismatch, bt_nor4_1
     - 23.1 % (D, hunt)
     - 22.1 % (D, hunt)

Within a launch group the paths enter their first and second cells at different pins, and the position in the series stack moves a stage's delay more than anything else. At tt the first-level bt_nand4_1 takes about 130 ps on average from pin A and 170 ps from pin D, and bt_nor4_1 about 160 ps from A and 120 ps from D. This is the per-input spread that the stretch rows spread_bt_nand4_1 and spread_bt_nor4_1 already miss at the reference point (doc/spec.rst). The other part is the routed load of each first-level output, which lies between 3.5 and 14 fF. The median spread of a group is 43 ps at tt and 75 ps at ss.

The stage mismatch at routed loads is far above the 10 % that holds at the reference point, because the first stage sees edges of 26 to 167 ps at tt (42 to 254 ps at ss) from a flip-flop that drives up to four pins and their wires, and the stages see loads of 1.7 to 14.4 fF. The side states show both signs, as review row C3 expected. On the aoi form the mean rise/fall difference is 25 ps in hunt, 31 ps in hunt_lock and 15 ps in lock at tt, while the worst state, which takes the lock arcs, shows 14 ps. The oai form's B1 arc is the same in every side state, because in the staged bt_o21ai_1 B1 has a path of its own.

The compare paths miss the period at ss. The slowest path (oai_cur15_0 to found_oai3) spends 0.42 ns in the kit flip-flop's CLK-to-Q, 0.33 ns in bt_nand4_1, 0.31 ns in bt_nor4_1 and 0.40 ns in the staged bt_o21ai_1, and the kit flip-flop's setup time is 0.21 ns. The miss is listed in signoff/pending. The flow's clock tree also drives 16 branch buffers from its root buffer, twice the kit Liberty's default_max_fanout of 8, on a net that no compare path uses. That is listed too.

Hand check
~~~~~~~~~~

tests/test_block.py checks one path at each corner by hand, the path of largest rise/fall difference in the hunt state. For each stage it looks up the cell's Liberty table (the ``when`` arc of the hunt state for the gate) at the input slew that the report gives at that pin and at the load of the output net, which is the SPEF's wire capacitance plus the Liberty capacitance of every pin on the net for the edge that reaches it. The loads agree with OpenSTA's within 1 %. The sum of the stage delays must lie within 1 % plus 2 ps of the reported delay, which leaves out only the wire delays between the stages, and the same sum with the edges swapped must lie more than twice that far away. At commit e5aae30 the chosen path, aoi8_g2/D to found_aoi8, gave 386.6 ps by hand against 387.1 ps reported for a rising edge at tt (357.1 ps with the edges swapped) and 639.3 ps against 640.0 ps at ss (595.0 ps swapped). The falling edge gave 339.4 ps against 340.2 ps at tt and 568.5 ps against 569.0 ps at ss.
