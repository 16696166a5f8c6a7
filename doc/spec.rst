Specification
=============

bitrue cells are combinational gates for the IHP SG13G2 process. They are placed in the kit's rows beside sg13g2_stdcell cells, and each one can replace its kit counterpart in a netlist without renaming a pin. Every transistor diffusion is enclosed by a guard ring of its own, and every gate is sized so that its rising and falling delays match, because the gates serve matched parallel paths whose pulse width must be kept.

This document states every number that the generator, its tests and the sign-off rely on. A number that comes from a solved cell names the make target and the commit that produced it.

Row template
------------

A cell is drawn between two rails that are identical to the kit's, so rails, taps and wells merge when a cell abuts another bitrue cell or any kit cell.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Item
     - Value
     - Reason
   * - Cell height
     - 3.78 um
     - the kit's CoreSite
   * - Cell width
     - a multiple of 0.48 um
     - the kit's CoreSite
   * - Rails
     - Metal1, 0.44 um wide, centred on y = 0 (VSS) and y = 3.78 um (VDD), full width
     - identical to sg13g2_stdcell
   * - Rail taps
     - Activ 0.30 um wide on each rail, Cont at x = 0.24 + 0.48 k um
     - the kit's phase, so contacts line up across a junction
   * - pSD over the VSS tap
     - y = -0.18 to 0.18 um, 0.07 um beyond each edge
     - pSD.c1 at the edge, as in the kit
   * - NWell
     - from the solved edge (table below) to 4.17 um, 0.24 um beyond each edge; never below 1.75 um
     - NW.e at the VDD tap; no lower than the highest kit NWell bottom, so the part beyond the edge keeps NW.d to any kit n-diffusion
   * - Metal1 tracks
     - horizontal, y = 0.42 j um
     - rules/hardening.toml; the block's own track file
   * - Metal2 tracks
     - vertical, x = 0.48 i um from the left edge
     - rules/hardening.toml; every in-cell trunk lies on one
   * - Pins
     - Metal1 bars with at least two access points
     - see Pins below

Guard rings
~~~~~~~~~~~

The substrate ring around the NMOS row is p+ Activ under pSD, tied to VSS. Its outer side is the VSS rail tap, its inner side a strip between the rows, and its legs run up both sides of the cell. The NWell ring around the PMOS row is n+ Activ in NWell, tied to VDD, built the same way under the VDD rail. A Metal1 strap 0.16 um wide runs along the contact row of every strip and leg and joins its rail, so the ring metal is a closed loop too.

The legs are set in from the cell edge far enough that the kit's own rules hold beside any kit cell. The insets come from the kit edge envelope (rules/kit_envelope.toml, written by ``make envelope``), which records how close each layer of every sg13g2_stdcell cell comes to its edges.

.. list-table::
   :header-rows: 1
   :widths: 30 15 55

   * - Inset from the cell edge
     - Value
     - Reason
   * - Substrate ring legs
     - 0.54 um
     - kit NWell reaches 0.30 um past its edge (sg13g2_dlhq_1, sg13g2_slgcp_1), plus NW.f (0.24 um)
   * - NWell ring legs
     - 0.19 um
     - kit pSD reaches 0.16 um past its edge (sg13g2_buf_2, sg13g2_buf_8, sg13g2_decap_4, sg13g2_slgcp_1), plus pSD.d1 (0.03 um)
   * - Metal1 other than the rails
     - 0.075 um
     - kit Metal1 comes to 0.105 um of its edge, and M1.b is 0.18 um

Hardening rules
---------------

These rules are the project's own. They live in rules/hardening.toml, which the model reads.

.. list-table::
   :header-rows: 1
   :widths: 28 12 60

   * - Rule
     - Value
     - Reason
   * - Ring width (Activ)
     - 0.30 um minimum, every side
     - one contact with the kit's Activ enclosure; a narrower ring can't be contacted
   * - Guard contact pitch
     - 0.48 um maximum, along every side of every ring
     - a contact at every site keeps the ring's resistance to its rail low
   * - NMOS-to-PMOS diffusion spacing
     - 2.00 um minimum
     - separates the two wells' collecting junctions; set above the 1.96 um that the two inner strips and their gate-contact bands force
   * - Ring connectivity
     - every guard contact under a Metal1 strap joined to its rail
     - a floating ring collects no charge

The model draws every ring at exactly 0.30 um and places its contacts at spacings between 0.34 um (Cont plus Cnt.b) and 0.48 um, so both rules bind in every cell. After the width, the model maximises the NMOS-to-PMOS spacing, because a larger spacing is the better design. In the central cells the NMOS and PMOS fingers fill the height budget, so the pSD rules alone (pSD.j under the NMOS gate, pSD.i above the PMOS gate) set the spacing to 2.00 um, equal to the rule. The rule therefore coincides with the pSD bounds there and cuts nothing off. It refuses any netlist whose fingers need more height: tests/cases/model_np198.cdl has fingers of 0.37 and 0.47 um, which leave 1.98 um, and the model refuses it. Without the rule the same model draws the 1.98 um layout (tests/test_model.py).

Vertical template
~~~~~~~~~~~~~~~~~

The vertical positions are variables of the model. The NMOS gate can't start below 0.48 um (pSD.j from the VSS tap's pSD) and the PMOS gate can't end above 3.30 um (pSD.i and pSD.d1 from the VDD tap). Between them the two gate-contact bands (0.44 um each), the two inner strips (0.30 um each) and the well spacing (NW.f plus NW.e, 0.48 um) take 1.96 um. With the 2.00 um rule this leaves 0.82 um for one NMOS finger plus one PMOS finger.

The table gives the solved template of each drawn cell in um, as written to build/solve/NAME.json by ``make library`` at commit 33bcdce. The NWell edge follows the NMOS finger width (1.46 um plus the finger).

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Item
     - bt_a21oi_1
     - bt_o21ai_1
   * - NMOS finger, PMOS finger
     - 0.38, 0.44
     - 0.49, 0.33
   * - NMOS diffusion
     - 0.48 to 0.86
     - 0.48 to 0.97
   * - NMOS via lane (centre)
     - 0.505
     - 0.735
   * - NMOS gate contacts (centre)
     - 1.08
     - 1.19
   * - Substrate ring strip
     - 1.30 to 1.60
     - 1.41 to 1.71
   * - Pin lane (centre)
     - 1.855
     - 1.965
   * - NWell edge
     - 1.84
     - 1.95
   * - NWell ring strip
     - 2.08 to 2.38
     - 2.19 to 2.49
   * - PMOS gate contacts (centre)
     - 2.64
     - 2.75
   * - PMOS diffusion
     - 2.86 to 3.30
     - 2.97 to 3.30
   * - PMOS via lane (centre)
     - 3.095
     - 3.205
   * - NMOS-to-PMOS spacing
     - 2.00
     - 2.00
   * - Widest guard contact step, strips
     - 0.48
     - 0.48
   * - Widest guard contact step, legs (substrate, NWell)
     - 0.43, 0.455
     - 0.48, 0.427

The guard contact pitch is the distance between contact centres. The step of a leg's first contact is measured to the nearest rail contact, which can lie up to half a site aside, so the model keeps that contact within 0.415 um of the rail (0.479 um at the full half site).

Transistor rows and wiring
~~~~~~~~~~~~~~~~~~~~~~~~~~

Each row is one diffusion island in which every neighbouring pair of fingers shares a diffusion. A shared node that joins exactly two series fingers is left without a contact. Every other diffusion is contacted. Supply contacts are strapped to the rail. The others are joined in one of two ways, chosen by the model for each net and row: a Metal2 segment over Via1 in the row's via lane, or Metal1 stubs into the gate-contact band and a bar there.

All gates of one input in a row are joined by a poly bar in the band, which carries one contact under the input's trunk. Each input, the output and any net that spans both rows has one vertical Metal2 trunk on a Metal2 track. In-cell Metal2 is an obstruction in the LEF.

Pins
~~~~

No gate-contact band can sit on a Metal1 track within the height budget, so a pin is a Metal1 bar in one of three lanes: the NMOS band, the PMOS band, or the lane between the two inner ring straps. Its access points are Metal2 tracks at the bar's centre line. Every pin covers at least two tracks that carry no in-cell trunk, with 0.145 um of bar beyond each, and each such track is free of in-cell Metal2 either above or below the pin, so a router can reach it from outside the cell. Every Metal1 shape that is not a pin is an obstruction in the LEF.

``make pins`` places each drawn cell in a row of the block's tracks, in both row orientations, and runs OpenROAD's pin access on one pin at a time. Every pin must get at least two Via1 access points. At commit 57c767c every pin of bt_a21oi_1 got 2 to 5 and every pin of bt_o21ai_1 got 2 or 3, the same in both orientations.

Reference point and mismatch
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Item
     - Value
   * - Corners
     - tt: mos_tt, 1.20 V, 25 C; ss: mos_ss, 1.08 V, 125 C
   * - Reference point
     - input transition 0.1 ns, load 10 fF for drive 1 and 20 fF for drive 2
   * - Mismatch
     - abs(tpLH - tpHL) over their mean, for every input and side state; the worst is reported
   * - Mismatch limit
     - 10% at tt and at ss, for every cell
   * - Per-input spread
     - largest minus smallest delay over the inputs for one edge, over their mean; 15% is a goal, not a limit

Sizes
~~~~~

Every NMOS finger of a cell has one width and every PMOS finger another, and the two add up to 0.82 um. Drive comes from parallel fingers (the CDL's m). The sizing bench (``make sizing``) simulates the hand-written CDL at both corners for every input and side state with the kit's models, and ``python -m bitrue.sizing search CELL`` sweeps finger counts and the split of the 0.82 um. A parallel pair in series with another input is sized about three times its partner, and each cell is balanced at the geometric mean of its tt and ss rise/fall ratios at its worst input and side state. The input transition is a linear ramp whose 20% to 80% part lasts 0.1 ns, as in the kit's Liberty, and delays run from 50% to 50%.

The table gives the pre-layout figures, from ``make sizing`` at commit 33bcdce. The last column compares the slower edge with that of the kit counterpart at the same point (below 1 is faster than the kit).

.. list-table::
   :header-rows: 1
   :widths: 14 24 8 22 10 10 12

   * - Cell
     - Fingers (wn, wp in um)
     - Corner
     - Worst mismatch
     - tpLH / tpHL (ps)
     - Spread
     - Slower edge against kit
   * - bt_a21oi_1
     - NMOS B1 x1, A1 x2, A2 x2; PMOS A1 x5, A2 x5, B1 x2 (0.38, 0.44)
     - tt
     - 9.5% (B1, A1=1 A2=0)
     - 114.5 / 104.1
     - 13.1%
     - 0.87
   * -
     -
     - ss
     - 9.6% (B1, A1=0 A2=0)
     - 132.3 / 145.7
     - 19.5%
     - 0.90
   * - bt_o21ai_1
     - NMOS A1 x3, A2 x3 at Y, B1 x1 at VSS; PMOS A1 x4, A2 x4, B1 x2 (0.49, 0.33)
     - tt
     - 10.5% (A2, A1=0 B1=1), misses
     - 120.1 / 108.1
     - 29.3%
     - 0.90
   * -
     -
     - ss
     - 11.5% (B1, A1=1 A2=0), misses
     - 192.8 / 216.3
     - 28.6%
     - 0.94
   * - bt_nand4_1
     - NMOS A to D x2 each; PMOS x1 each (0.40, 0.42)
     - tt
     - 6.7% (A, B=C=D=1)
     - 142.6 / 133.3
     - 22.5%
     - 0.94
   * -
     -
     - ss
     - 4.8% (C, A=B=D=1)
     - 242.4 / 254.2
     - 24.8%
     - 0.89
   * - bt_nor4_1
     - NMOS x1 each; PMOS A to D x4 each (0.33, 0.49)
     - tt
     - 2.9% (A, B=C=D=0)
     - 162.9 / 167.6
     - 30.3%
     - 0.68
   * -
     -
     - ss
     - 5.6% (A, B=C=D=0)
     - 242.6 / 256.5
     - 34.4%
     - 0.69

bt_o21ai_1 misses the 10% limit before layout, and it is listed in signoff/pending. The search tried every finger set within the height budget in both stack orders, and its best was 11.5% (12.1% with the kit's stack order). In one side state of each series input, the inner node of the opposite network hangs on the output and adds 9 to 12% to one edge only. bt_a21oi_1 has the same effect and meets the limit by 0.4%.

In bt_o21ai_1 the NMOS stack is the reverse of the kit's: the A pair is at the output and B1 at VSS. The pin order still follows the kit.

Sizing study of bt_a22oi_1 and bt_o22ai_1
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each of these cells has two parallel pairs in series, so the branch-ratio rule can't favour one pair without moving the spread to the other. The study compares the single-stage gate with a two-stage form (NAND2 or NOR2 input stages, a combining gate and an output inverter), with the sizing bench at commit 33bcdce (``python -m bitrue.sizing search`` with the finger sets listed in build/study). The single-stage figures cover only the finger sets named below, not every set within the budget.

.. list-table::
   :header-rows: 1
   :widths: 22 48 30

   * - Form
     - Finger sets tried
     - Best worst mismatch over tt and ss
   * - bt_a22oi_1, one stage
     - NMOS pairs x1 or x2 each; PMOS pairs x1/x1, x2/x2, x3/x3, x4/x4, x3/x1, x6/x2
     - 17.5% (NMOS x2, PMOS x3/x3), misses
   * - bt_o22ai_1, one stage
     - PMOS pairs x1 or x2 each; NMOS pairs x1/x1, x2/x2, x3/x3, x3/x1, x6/x2
     - 30.1% (NMOS x2/x2, PMOS x2/x2), misses
   * - bt_a22oi_1, two stages
     - the eight cheapest sets
     - 6.4% tt, 4.8% ss, every device x1
   * - bt_o22ai_1, two stages
     - the eight cheapest sets
     - 3.0% tt, 2.0% ss, every device x1

A single-stage bt_a22oi_1 or bt_o22ai_1 misses the 10% limit in every set tried, so both cells will be built in the two-stage form. That form costs delay: at tt the two-stage bt_a22oi_1 has a tpLH of 209 ps in its worst-mismatch state, while the slower edge of sg13g2_a22oi_1 is 154 ps at the same reference point (the kit cell simulated with the same bench).

Cells
-----

The drawn cells, from ``make library`` at commit 33bcdce. The solve figures were taken on an 8-core machine with one CP-SAT worker, seed 7 and a limit of 200,000 conflicts a width. Every narrower width was proven infeasible.

.. list-table::
   :header-rows: 1
   :widths: 16 22 12 18 16 16

   * - Cell
     - Function
     - Width
     - Nearest kit cell
     - Conflicts, branches
     - Wall time
   * - bt_a21oi_1
     - Y = !((A1 & A2) | B1)
     - 18 sites (8.64 um)
     - sg13g2_a21oi_1, 5 sites
     - 9154, 42524
     - 2.0 s
   * - bt_o21ai_1
     - Y = !((A1 | A2) & B1)
     - 21 sites (10.08 um)
     - sg13g2_o21ai_1, 5 sites
     - 73502, 371025
     - 12.4 s

bt_nand4_1 and bt_nor4_1 have their schematics and sizes (cells/) but are not part of the drawn library yet, so no check has judged a layout of them.
