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

The model draws every ring at exactly 0.30 um and places its contacts at spacings between 0.34 um (Cont plus Cnt.b) and 0.48 um, so both rules bind in every cell. After the width, the model maximises the NMOS-to-PMOS spacing, because a larger spacing is the better design. In the central cells the NMOS and PMOS fingers fill the height budget, so the pSD rules alone (pSD.j under the NMOS gate, pSD.i above the PMOS gate) set the spacing to 2.00 um, equal to the rule. The rule therefore coincides with the pSD bounds there and cuts nothing off. It refuses any netlist whose fingers need more height: tests/cases/model_np198.cdl has fingers of 0.37 and 0.47 um, which leave 1.98 um, and the model refuses it. With the constraint deleted (the planted fault np_spacing_deleted, below) the same model draws the 1.98 um layout, and the checker fails it.

Checking the hardening rules
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Two judges check the rules on the drawn GDS, and neither shares code with the model or the drawing code. The independent checker (``bitrue check``) is Python on KLayout's database module. It reads the layer numbers from the kit's sg13g2.lyp and the values from rules/hardening.toml, the kit's rule table and the kit edge envelope. The hardening deck (rules/hardening.drc) is a KLayout DRC deck in Ruby. It takes rules/hardening.toml and the kit's rule table on its command line and writes a report database and a file of figures. ``make hardening`` runs both on every drawn cell and on the mixed row (below), and ``make test`` runs ``make hardening``.

Both judge the shapes inside the PR boundary of every cell whose name begins with bt\_, widened by half the rail tap above and below. A diffusion is an Activ shape that GatPoly crosses. Activ without GatPoly is a tap. A substrate ring is tap under pSD outside NWell, and an NWell ring is tap in NWell without pSD, so a kit shape that puts NWell over a substrate ring or pSD over an NWell ring breaks that ring.

.. list-table::
   :header-rows: 1
   :widths: 24 52 24

   * - Rule
     - What is measured
     - Judge
   * - ring_closure, ring_own
     - Every NMOS diffusion lies in a hole of a substrate ring and every PMOS diffusion in a hole of an NWell ring, alone.
     - both
   * - ring_width
     - The width of every ring, measured by KLayout's width check with Euclidean distances, is at least 0.30 um.
     - both
   * - guard_contact_pitch, guard_contact_missing
     - The step between the centres of neighbouring guard contacts along every side, at most 0.48 um (below).
     - both
   * - ring_connection
     - Every guard contact lies wholly under a Metal1 shape that carries the label of its rail (VSS for a substrate ring, VDD for an NWell ring).
     - both
   * - np_spacing
     - Every NMOS diffusion is at least 2.00 um from every PMOS diffusion of the library cells, abutted library cells included.
     - both
   * - island_well
     - No diffusion crosses the NWell edge.
     - both
   * - junction_activ, junction_nwell, junction_psd, junction_poly
     - No other Activ comes within Act.b (0.21 um) of a ring, no NWell within NW.f (0.24 um) of a substrate ring, no pSD within pSD.d1 (0.03 um) of an NWell ring and no GatPoly within Gat.d (0.07 um) of a ring. These are the rules from which the leg insets were derived, applied to whatever stands beside the ring.
     - deck
   * - template_outline, template_rail, template_rail_tap, template_tap_phase, template_psd, template_nwell, template_pin
     - The row template of a drawn cell: height 3.78 um and a width of whole sites, full-width rails and rail taps, tap contacts at x = 0.24 + 0.48 k um and nowhere else on the rails, pSD beyond the edges only in the band of the VSS tap, NWell one rectangle 0.24 um beyond each edge and 0.39 um above the top with its bottom at 1.75 um or higher, and every pin a labelled Metal1.pin shape on Metal1 with no pin shape on another layer.
     - checker, on single cells

Each violation is printed with the cell, the rule, the place in um and the measured value. A layout that can't be read, a cell without exactly one PR boundary box, a rule file that can't be read, a deck that ends with an error and a report that lacks a rule's section all fail the run.

The guard contact step is measured along the sides of each ring. The sides are found from the ring's shape: removing every part narrower than 1.2 um in x leaves the horizontal sides (the rail tap and the inner strip), and removing every part narrower than 1.2 um in y leaves the legs. The contacts whose centres lie in a side, in order along it, form its chain. Where a side ends inside another side and the chain's last contact is not shared with it, the chain runs on to the nearest contact of that side, which is how a leg's first contact is measured to the nearest rail contact. Where a side ends at the edge of the library cell, its last contact must lie within half the pitch of that edge (0.24 um), so that the step to the neighbour's first tap contact stays within the pitch.

The mixed row is built in build/hardening by ``bitrue mixedrow`` and never committed. Each drawn cell stands in rows of its own in each of the flips N, FN, FS and S, alternating with 50 kit cells so that each kit cell abuts it once on the left and once on the right: every fill and decap cell of sg13g2_stdcell (sg13g2_fill_1, fill_2, fill_4, fill_8, decap_4 and decap_8), every cell that sets the edge envelope, sg13g2_nand2_1 and sg13g2_dfrbpq_1. The kit cells take N in the rows of N and FN and FS in the rows of FS and S, so every edge of a kit cell meets every edge of the library cell. Four more rows abut every ordered pair of drawn cells, one row for each flip. The rows stand 5 um apart and share no rail.

``make hardening`` at commit 0f4e206 passed both judges on the four drawn cells and on the mixed row. The checker's and the deck's figures agree with each other and with the solve reports to the last digit of the solve reports (tests/test_hardening.py): the NMOS-to-PMOS spacing is 2.00 um in every cell, and the widest guard contact steps are those of the template table below. The least ring width is 0.30 um.

The NMOS-to-PMOS rule is stated for the diffusions of library cells. In the mixed row a kit diffusion of the other type comes to 1.606 um of a library diffusion across a junction (the NMOS of sg13g2_and3_2 and of sg13g2_nor4_2 beside the PMOS of bt_nor4_1), which both judges print as junction_np_least_um. Keeping 2.00 um there would move library diffusions up to about 0.6 um further from the cell edge (row H1 of the design review).

Planted faults
~~~~~~~~~~~~~~

Each planted fault is a patch in tests/faults/ and a [[fault]] entry of signoff/bitrue.toml. ``signoff run`` applies each patch to a copy of the project, runs its build and its command there, and requires the command to fail with the named rule where it passes on the unpatched copy.

.. list-table::
   :header-rows: 1
   :widths: 24 44 32

   * - Fault
     - Patch
     - Caught by
   * - guard_contact_dropped
     - The drawing code leaves the fourth contact of the substrate strip of bt_a21oi_1 out.
     - the hardening deck on the redrawn bt_a21oi_1 (guard_contact_pitch)
   * - ring_width_under
     - The drawing code draws every ring leg one 5 nm grid step narrower than ring_width.
     - the checker on the redrawn bt_a21oi_1 (ring_width)
   * - np_spacing_deleted
     - The model loses its NMOS-to-PMOS spacing constraint.
     - tests/test_model.py::test_np198_case_is_refused, which passes only when the vertical model proves tests/cases/model_np198.cdl infeasible. On the patched copy the model draws the case with 1.98 um, and the checker fails it (np_spacing).

The commands set PYTHONPATH=src, so that the copy's own sources run and not those from which the virtual environment was installed. No rule can be switched off in the product: a fault exists only as its patch.

Vertical template
~~~~~~~~~~~~~~~~~

The vertical positions are variables of the model. The NMOS gate can't start below 0.48 um (pSD.j from the VSS tap's pSD) and the PMOS gate can't end above 3.30 um (pSD.i and pSD.d1 from the VDD tap). Between them the two gate-contact bands (0.44 um each), the two inner strips (0.30 um each) and the well spacing (NW.f plus NW.e, 0.48 um) take 1.96 um. With the 2.00 um rule this leaves 0.82 um for one NMOS finger plus one PMOS finger.

The table gives the solved template of each drawn cell in um, as written to build/solve/NAME.json by ``make library`` at commit 0fa6c72, and for bt_nor4_1 at commit 62457be. The NWell edge follows the NMOS finger width (1.46 um plus the finger).

.. list-table::
   :header-rows: 1
   :widths: 32 17 17 17 17

   * - Item
     - bt_a21oi_1
     - bt_o21ai_1
     - bt_nand4_1
     - bt_nor4_1
   * - NMOS finger, PMOS finger
     - 0.38, 0.44
     - 0.46, 0.36
     - 0.40, 0.42
     - 0.32, 0.50
   * - NMOS diffusion
     - 0.48 to 0.86
     - 0.48 to 0.94
     - 0.48 to 0.88
     - 0.48 to 0.80
   * - NMOS via lane (centre)
     - 0.505
     - 0.705
     - 0.645
     - 0.565
   * - NMOS gate contacts (centre)
     - 1.08
     - 1.16
     - 1.10
     - 1.02
   * - Substrate ring strip
     - 1.30 to 1.60
     - 1.38 to 1.68
     - 1.32 to 1.62
     - 1.24 to 1.54
   * - Lane between the rings (centre)
     - 1.855
     - 1.895
     - 1.875
     - 1.795
   * - NWell edge
     - 1.84
     - 1.92
     - 1.86
     - 1.78
   * - NWell ring strip
     - 2.08 to 2.38
     - 2.20 to 2.50
     - 2.10 to 2.40
     - 2.02 to 2.32
   * - PMOS gate contacts (centre)
     - 2.64
     - 2.72
     - 2.66
     - 2.58
   * - PMOS diffusion
     - 2.86 to 3.30
     - 2.94 to 3.30
     - 2.88 to 3.30
     - 2.80 to 3.30
   * - PMOS via lane (centre)
     - 3.095
     - 3.175
     - 3.115
     - 3.035
   * - NMOS-to-PMOS spacing
     - 2.00
     - 2.00
     - 2.00
     - 2.00
   * - Widest guard contact step, strips
     - 0.48
     - 0.48
     - 0.48
     - 0.48
   * - Widest guard contact step, legs (substrate, NWell)
     - 0.43, 0.455
     - 0.48, 0.422
     - 0.45, 0.435
     - 0.37, 0.48

The guard contact pitch is the distance between contact centres. The step of a leg's first contact is measured to the nearest rail contact, which can lie up to half a site aside, so the model keeps that contact within 0.415 um of the rail (0.479 um at the full half site).

Transistor rows and wiring
~~~~~~~~~~~~~~~~~~~~~~~~~~

Each row is one diffusion island in which every neighbouring pair of fingers shares a diffusion, unless no finger order allows it, in which case a ring leg breaks the row. A shared node that joins exactly two series fingers is left without a contact. Every other diffusion is contacted. Supply contacts are strapped to the rail. The others are joined in one of two ways, chosen by the model for each net and row: a Metal2 segment over Via1 in the row's via lane, or Metal1 stubs into the gate-contact band and a bar there.

All gates of one net in a row are joined by a poly bar in the band, which carries one contact under the net's vertical Metal2. A net that gates several devices in one row, as each input of a balanced stack does (Stack forms, above), gets a poly bar for each device instead, each with its own contact, Via1 and riser on a track of its own. The risers of such a net are joined by one wire in one of five lanes, chosen by the model: Metal1 in the lane between the ring straps or in either gate-contact band, or Metal2 in either via lane, with every riser of the net run on to that lane. Bars and Metal1 shapes of different nets keep their spaces, and two shapes of one net either overlap into one or keep the same space. A pad's Metal1 is 0.43 um long to meet the Metal1 area rule, so the pads of two nets can't sit on neighbouring tracks and lie two tracks (0.96 um) apart, where a series stack has 0.31 um between gates. Gates that each carry a bar of their own are therefore spread apart, and the diffusions between them grow. In the reversed-pair bt_nand4_1 of commit 495667a the drain of Y in the NMOS row is 1.31 um long and the longest inner node 1.96 um, where the old stack's contacted diffusions were 0.38 um. The template has one gate-contact band for each row, because below the NMOS row and above the PMOS row the rail tap leaves 0.33 um, where a gate contact needs 0.44 um from the diffusion to the tap, so the pads can't be staggered into a second band. A cell in which no net gates two devices in one row gets exactly the model that it had before. The six cells drawn before this change were solved again from their old CDLs with the model of commit 481d49d, and the four of them that kept their form again with that of commit 495667a, and gave byte-identical GDS files, so their widths and the conflicts of every step are unchanged.

Each input, the output and every net that spans both rows has vertical Metal2 on the Metal2 tracks. A port has one trunk on one track, except an input that gates several devices in a row. An inner net of a staged cell may instead use two tracks, one for the risers to its diffusion contacts in both rows and one for the risers to its gates in both rows, joined by a Metal1 bar with a Via1 at each track in the lane between the rings. A staged cell needs this, because the series pair of a two-input stage takes both of its inputs from inner nets and drives a third, and one trunk for each net can't reach all three from the two ends of that pair. Without it the model of bt_o21ai_1 was infeasible at every width from 12 to 30 sites and at 34 and 40 sites, the widths that were tried. Risers of different nets never share a track. In-cell Metal2 is an obstruction in the LEF.

The model is solved in steps, each with one CP-SAT worker, seed 7 and a limit of 500,000 conflicts. The width is searched upward from a lower bound, and each width is a feasibility solve. At the first feasible width the model then maximises the NMOS-to-PMOS spacing, minimises the in-cell Metal2 length, minimises the Metal1 length and minimises the length of the transistor rows, in that order. Each step must end with a proven optimum, which is fixed before the next step. A solve that ends otherwise fails the build with the cell's name and the model's status. A layout and its mirror image score the same, so the model keeps the first riser in the left half of the cell.

Staged cells
~~~~~~~~~~~~

A cell of more than one stage is drawn by a two-level model. Its stages are the channel-connected groups of its transistors, each a simple gate with one output. Each stage is first solved as a cell of its own, with the same steps, limit and seed as above: its columns, its guard contacts, its risers and the joins of its contacts. All stages share one vertical template, the one with the widest NMOS-to-PMOS spacing and then the shortest risers. The cell-level model then places the solved stages side by side in both rows, each as solved or mirrored, with each stage's columns, flips, gate pitch, riser tracks and band choices fixed relative to its own origin. Where two stages meet, one ring leg separates them, or they share a supply diffusion where their end nets allow it. The cell-level model chooses the order, mirroring and origin of the stages and the legs between them, routes the inter-stage nets and the pins, and places the guard contacts of the merged rings. It is solved in the same steps, from the width upward. The width is therefore proven optimal within the two-level model, not over every layout of the cell.

Each inner net between stages has its contact risers on a track of the driving stage and its gate risers on a track of the receiving stage. The two tracks are joined by a Metal1 bar in the lane between the ring straps, or by Metal2 in one of the rows' via lanes with the gate riser run on to that lane. The second way is needed because a stage that takes two inner nets and drives a third, such as the combining NOR2 of bt_o21ai_1, has three neighbours, and in a row of stages one of its nets must pass over a third stage, where the lane between the straps is already taken.

Each inner net between stages is held to a wiring budget, as a constraint of the cell-level model under which the width is still minimised. The model counts the wire of a net as the length of its risers from lane to lane, of its segments and of its Metal1 bars. The budget is given as a capacitance in rules/hardening.toml, and the model divides it by the extracted wiring capacitance per um of that wire (Inner-net wiring, below).

The flat model stays in the product for one-stage cells, and ``bitrue solve CELL --model flat`` still draws a staged cell with it. The table compares the two on bt_o21ai_1. Both were solved on an 8-core machine with one CP-SAT worker, and the wiring is the sum of the Cw elements on each net in the netlist of ``signoff extract``. The flat figures are those of commit 62da6d5's build, solved again with the same result, and the two-level figures are those of ``make library`` at commit ba49d20. The slower edge is from ``make compare`` at 10 fF, against the extracted sg13g2_o21ai_1.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - bt_o21ai_1
     - Flat model
     - Two-level model
   * - Width
     - 25 sites (12.00 um)
     - 26 sites (12.48 um)
   * - Largest step
     - Metal2, 179,689 conflicts (36% of the limit)
     - width, 84 conflicts (under 0.1%)
   * - CP-SAT time, summed over the steps
     - 136.8 s
     - 12.3 s
   * - Wiring of xa, xb and z
     - 3.00, 2.95 and 4.07 fF
     - 3.21, 1.87 and 3.58 fF
   * - Slower edge against the kit at tt and ss
     - 1.81 and 1.97
     - 1.66 and 1.78
   * - Worst mismatch at 10 fF, tt and ss
     - 7.8% and 8.5%
     - 3.2% and 5.6%

The two-level model draws bt_o21ai_1. It costs one site, and it gives 1.4 fF less inner wiring, a faster cell with less rise/fall mismatch, and a solve that uses a small part of the limit, where the flat model's Metal2 step used over a third of it. It loses input matching: the per-input spread at 10 fF is 15.7% at tt and 18.5% at ss, against 6.7% and 7.3% in the flat layout, over the goal of 15% (After extraction, below). The sizing bench, with the same budget on xa and xb, predicts 9.0% and 11.4%.

Pins
~~~~

No gate-contact band can sit on a Metal1 track within the height budget, so a pin is a Metal1 bar in one of three lanes: the NMOS band, the PMOS band, or the lane between the two inner ring straps. Its access points are Metal2 tracks at the bar's centre line. Every pin covers at least two tracks that carry no in-cell Metal2 trunk, with 0.145 um of bar beyond each, and each such track is free of in-cell Metal2 either above or below the pin, so a router can reach it from outside the cell. The lane between the ring straps holds one row of Metal1, which the pins placed there share with the joins of split nets. Every Metal1 shape that is not a pin is an obstruction in the LEF.

``make pins`` places each drawn cell in a row of the block's tracks, in both row orientations, and runs OpenROAD's pin access on one pin at a time. Every pin must get at least two Via1 access points. At commit 0fa6c72 every pin got 3 to 5 in bt_a21oi_1, 2 or 3 in bt_o21ai_1, 3 in bt_nand4_1 and 3 to 6 in bt_nor4_1, the same in both orientations. At commit ba49d20 every pin of the two-level bt_o21ai_1 and bt_a22oi_1 got 2 or 3 and every pin of bt_o22ai_1 got 3, in both orientations. At commit 495667a every pin of the balanced bt_a21oi_1 got 2 to 5 and every pin of the balanced bt_nand4_1 got 3 to 5, in both orientations.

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
   * - Load range
     - half, once and twice the reference load (5, 10 and 20 fF for drive 1)
   * - Mismatch
     - abs(tpLH - tpHL) over their mean, for every input and side state; the worst is reported
   * - Mismatch limit
     - 10% at tt and at ss, at the reference point, for every cell
   * - Mismatch at half and twice the reference load
     - 10% is a goal, printed on every run, not a limit
   * - Per-input spread
     - largest minus smallest delay over the inputs for one edge, each input at its slowest side state, over their mean; 15% is a goal, not a limit

The limit holds at the reference point. A fanout-one net in a block is lighter than 10 fF (3 to 6 fF with its wire), so every cell is also sized for the worst of the three loads, and ``signoff run`` prints the rows mismatch_loads_CELL at half and twice the reference load and spread_CELL at the reference point on every run. Those rows are marked stretch in the locked limits, so a miss there is reported in this document and gates nothing.

The mismatch bench (``bitrue mismatch CELL``) is a [[bench]] command of signoff/bitrue.toml. Signoff runs it at each corner on the netlist that ``signoff extract`` writes, with the load it sets in SIGNOFF_CLOAD or, without one, the reference load. It prints worst_pct, spread_pct and slowest_ps. The input transition is a linear ramp whose 20% to 80% part lasts 0.1 ns, as in the kit's Liberty, and delays run from 50% to 50%. Each input edge is simulated in a run of its own from the DC operating point. The same code drives the sizing bench and ``make compare``. ``make crosscheck`` runs separately written decks with a PWL source and .measure cards, one for each edge, and the bench must agree with them within 0.5% on each edge: on the extracted bt_nand4_1 and sg13g2_nand4_1 with input A at tt and 5 fF, and on the extracted bt_nor4_1 with input B at tt and 10 fF. At commit 62457be they agreed within 0.01 ps (tpLH and tpHL of 114.10 and 102.40 ps for bt_nand4_1, 70.72 and 113.75 ps for sg13g2_nand4_1, 182.51 and 168.79 ps for bt_nor4_1).

Cell form
~~~~~~~~~

A cell is first sized as one stage. An input of a one-stage AOI or OAI gate that meets a parallel pair in series has more than one sensitising side state, and on one edge its delay moves with the number of conducting devices in the pair while the other edge does not. A cell whose best one-stage finger set misses the limit after extraction is built in staged form from inverters and two-input NAND or NOR gates, with the same number of stages from every input to Y.

.. list-table::
   :header-rows: 1
   :widths: 16 24 60

   * - Cell
     - Form
     - Reason
   * - bt_a21oi_1
     - one stage, the NMOS A1-A2 stack as a reversed pair
     - meets the limit after extraction, and the pair gives A1 and A2 one delay (Choosing the stack form)
   * - bt_o21ai_1
     - three stages: xa = NOR2(A1, A2) and xb = INV(B1), z = NOR2(xa, xb), Y = INV(z)
     - the one-stage form misses the limit after extraction (below)
   * - bt_nand4_1
     - one stage, the NMOS stack as a reversed pair
     - meets the limit after extraction, and the pair brings the spread within its bound (Choosing the stack form)
   * - bt_nor4_1
     - one stage, the PMOS stack of four-finger devices
     - meets the limit after extraction; the cyclic form can't be drawn in the row template (Choosing the stack form)
   * - bt_a22oi_1
     - three stages: xa = NAND2(A1, A2) and xb = NAND2(B1, B2), z = NAND2(xa, xb), Y = INV(z)
     - no one-stage set tried meets the limit before layout (Sizing study of bt_a22oi_1 and bt_o22ai_1, below)
   * - bt_o22ai_1
     - three stages: xa = NOR2(A1, A2) and xb = NOR2(B1, B2), z = NOR2(xa, xb), Y = INV(z)
     - no one-stage set tried meets the limit before layout (below)

The one-stage bt_o21ai_1 (NMOS A1 x3 and A2 x3 at Y, B1 x1 at VSS, PMOS A1 x4, A2 x4, B1 x2, fingers 0.49 and 0.33 um) was drawn at commit bfd0c59, and its extracted netlist was simulated with the deck that the mismatch bench now uses. It reached 11.4% at tt and 12.2% at ss at the reference point, and 12.8% and 14.1% at 5 fF. Before layout it reached 10.5% and 11.5% (``make sizing`` at commit 33bcdce), and the search of that commit tried every finger set within the height budget in both stack orders and found none better than 11.5%. In one side state of each series input, the inner node of the opposite network hangs on the output and adds 9 to 12% to one edge only. The staged form has one sensitising side state for each input at each stage, and its stages alternate the edge, so each output edge sees one slow and one fast NOR2 edge.

Stack forms
~~~~~~~~~~~

A balanced series stack is drawn as single-finger chains, each with inner nets of its own, in place of one stack of multi-finger devices. The gate order of every chain is listed below, read from Y towards the rail, and tests/test_chains.py checks each committed CDL against this table. In a reversed pair the second chain is the first one reversed. In a cyclic set every chain is a cyclic shift of the others, so every input takes every position once.

.. list-table::
   :header-rows: 1
   :widths: 16 10 18 56

   * - Cell
     - Row
     - Form
     - Chain orders from Y
   * - bt_nand4_1
     - NMOS
     - reversed pair
     - A B C D; D C B A
   * - bt_a21oi_1
     - NMOS
     - reversed pair
     - A1 A2; A2 A1

Choosing the stack form
~~~~~~~~~~~~~~~~~~~~~~~

Three forms of each series stack were measured for bt_nand4_1, bt_nor4_1 and bt_a21oi_1: the stack of multi-finger devices that the cells had (its inner nodes contacted and joined in Metal1), a tapered stack and the balanced form. A row has one finger width, so the taper grows the finger count from Y towards the rail (``bitrue sizing search bt_nand4_1_taper`` and ``bt_nor4_1_taper``, which keep the counts non-decreasing and the larger row within two fingers of the old one). Every form was drawn by the layout model of commit 481d49d, and the chosen forms again by that of commit 495667a, extracted by ``signoff extract`` and run on ``make compare``'s bench beside the same extracted kit cell. The tapered forms and the reversed pair of bt_a21oi_1 with its old fingers were drawn in a separate checkout of commit 481d49d with only the CDL changed. The largest step is the step of the solve with the most conflicts, against the limit of 500,000. The old forms' figures are those of commits 62457be (compare) and ba49d20 (solve and single-event study), and the chosen forms' those of commit 495667a (``make compare`` and ``make set``). Commit 481d49d drew the same balanced cells before two shapes of one net were held to their spacing, and its layout of bt_nand4_1 is given too.

.. list-table::
   :header-rows: 1
   :widths: 12 20 10 20 20 8 10

   * - Cell
     - Form
     - Width in sites (largest step)
     - Spread at 5, 10, 20 fF, tt and ss
     - Worst mismatch at 5, 10, 20 fF, tt and ss
     - Slower edge against kit at 10 fF, tt and ss
     - Least critical charge of an inner node, tt and ss
   * - bt_nand4_1
     - A to D x2 each (old)
     - 22 (13,558)
     - 30.7, 23.5, 15.9%; 34.1, 25.3, 16.7%
     - 10.8, 7.2, 3.5%; 5.7, 6.2, 7.2%
     - 1.07, 1.05
     - 17.7, 13.9 fC (net1)
   * -
     - taper A x2, B x2, C x3, D x3 (0.36, 0.46)
     - 21 (17,786)
     - 24.2, 20.3, 15.4%; 27.2, 21.2, 15.8%
     - 5.4, 4.5, 2.8%; 8.2, 9.0, 10.2%
     - 1.07, 1.04
     - not run
   * -
     - reversed pair (chosen)
     - 24 (100,470)
     - 10.9, 8.5, 5.9%; 12.3, 9.4, 6.4%
     - 7.5, 5.3, 2.6%; 6.0, 6.7, 7.8%
     - 1.05, 1.06
     - 17.8, 14.0 fC (n1b)
   * -
     - reversed pair, first layout (commit 481d49d)
     - 24 (100,246)
     - 5.1, 4.1, 2.9%; 5.8, 4.5, 3.1%
     - 6.7, 4.7, 2.3%; 4.3, 5.6, 7.2%
     - 1.04, 1.03
     - 17.9, 14.1 fC (n1a)
   * - bt_nor4_1
     - A to D x4 each (old, kept)
     - 29 (43,346)
     - 36.7, 29.5, 21.1%; 38.3, 30.3, 21.3%
     - 6.4, 7.8, 10.2%; 5.1, 5.7, 7.2%
     - 0.80, 0.79
     - 23.3, 17.7 fC (net3)
   * -
     - taper D x4, C x4, B x4, A x6 from Y (0.34, 0.48)
     - 31 (41,117)
     - 30.6, 24.9, 19.9%; 33.5, 28.0, 21.7%
     - 6.4, 7.9, 10.5%; 5.7, 6.4, 8.5%
     - 0.74, 0.74
     - not run
   * -
     - cyclic
     - infeasible from 15 to 40 sites
     - before layout 0.0% at every point
     - before layout 0.8, 2.0, 6.0%; 2.0, 0.1, 3.0%
     - before layout 0.59, 0.58
     - not drawn
   * - bt_a21oi_1
     - A1 x2, A2 x2 (old)
     - 18 (4,989)
     - 10.3, 8.2, 4.9%; 17.4, 13.2, 8.1%
     - 8.1, 8.7, 9.3%; 8.9, 9.8, 10.6%
     - 0.94, 0.96
     - 20.6, 15.5 fC (net1)
   * -
     - taper A1 x2, A2 x3 (0.38, 0.44)
     - 18 (11,096)
     - 9.9, 8.1, 10.5%; 10.5, 8.3, 10.3%
     - 15.9, 18.6, 22.5%; 15.2, 17.2, 20.0%
     - 0.96, 0.97
     - not run
   * -
     - reversed pair, old fingers (0.38, 0.44)
     - 18 (24,243)
     - 10.3, 8.4, 5.4%; 16.5, 13.0, 8.3%
     - 5.4, 5.4, 6.6%; 8.6, 9.4, 10.3%
     - 0.97, 0.99
     - not run
   * -
     - reversed pair, PMOS A x6 (0.39, 0.43, chosen)
     - 20 (25,671)
     - 11.6, 9.7, 6.6%; 18.1, 14.5, 9.7%
     - 4.1, 5.2, 6.6%; 7.0, 7.8, 8.5%
     - 0.95, 0.98
     - 20.7, 15.7 fC (n1a, n1b)

bt_nand4_1 takes the reversed pair. It is the only form that brings the spread within 15%, and below the kit's (15.2%, 11.5% and 7.6% at tt, 18.4%, 13.4% and 8.7% at ss), at every load and corner. It costs two sites and a Metal1 step of 100,470 conflicts, a fifth of the limit. Its two layouts, of equal cost in the model, differ in spread by a factor of two (4.5% and 9.4% at ss and 10 fF), because the model's objective sees wire and diffusion lengths but not whether the two chains are drawn alike. This is listed as layout:balanced:chain_symmetry. Tapering leaves the spread above 15% at every point and pushes the mismatch at ss and 20 fF past 10%.

bt_nor4_1 keeps its old stack. The cyclic form, for which the bench gives no spread at all, can't be drawn: each input gates one device in each of the four chains and needs a wire across all of them, and so does Y for its PMOS contacts, but the PMOS gate band is full of the chains' pads, which leaves four lanes for five wires. The model finds no layout at any width from 15 to 40 sites (a listed miss, tests/test_model.py). A reversed pair of two-finger chains would need the chains' inner nodes contacted and joined in metal again, with more wires across the row. The taper gains up to 6 points of spread (none at ss and 20 fF), too little for its two sites, and raises the mismatch at tt and 20 fF.

bt_a21oi_1 takes the reversed pair with six PMOS fingers on each A input. The pair gives A1 and A2 the same delay on every edge (116.1 ps at tt and 10 fF before layout), so paths that enter the gate on A1 and on A2 match, and with the resized PMOS the cell meets 10% at every load and corner. Its spread is that of B1 against the A inputs, which no stack form moves, and it stays above 15% at ss and 5 fF. The taper that was tried (not searched) misses the limit on the A2 arc.

The two-input stages of the staged cells show little spread from stack position. On ``make compare``'s bench at ss and 10 fF (commit 481d49d), A1 and A2 of bt_o21ai_1 differ by 2.0% on the falling output and 4.4% on the rising one, B1 and B2 of bt_a22oi_1 by 3.3%, and the pairs of bt_o22ai_1 by 2.5% at most. Only the NOR2 PMOS stack of bt_o21ai_1 has two fingers a device and could be drawn as a reversed pair, and its cell's spread (18.5%) is that of B1 against the A inputs, so the staged cells keep their stages.

Sizes
~~~~~

Every NMOS finger of a cell has one width and every PMOS finger another, and the two add up to 0.82 um. Drive comes from parallel fingers (the CDL's m). The sizing bench (``make sizing``) simulates the hand-written CDL at both corners and at the three loads for every input and side state with the kit's models, and ``bitrue sizing search CELL`` sweeps finger counts and the split of the 0.82 um, scoring each set by its worst mismatch over both corners and the three loads. A parallel pair in series with another input is sized about three times its partner, and each cell is balanced at the geometric mean of its tt and ss rise/fall ratios at its worst input and side state.

The search was run again with the three loads while commit 0fa6c72 was prepared. For bt_a21oi_1 and bt_nand4_1 the committed finger sets and widths stayed the best, at 10.6% and 10.3% worst over the six points. No one-stage set of bt_a21oi_1 in today's stack met 10% at all six points. With the A1-A2 stack as a reversed pair, ``bitrue sizing search bt_a21oi_1_pair`` found six PMOS fingers on each A input at 0.39 and 0.43 um, which meets it with 8.8% worst. For the staged bt_o21ai_1 the cheapest set that met the limit (one finger per device but two in the NOR2 PMOS of both stages, 8.6% worst) was passed over for the next (also two output PMOS fingers, 3.7% worst), which leaves more room for the parasitics and drives harder.

Every bench measures each edge in a run of its own that starts from the DC operating point. Until commit e368f68 the falling input followed the rising one 1.5 ns later in the same run. The inner nodes of a series stack had not settled by then, so the second edge was fast: the rising output of bt_nor4_1 from input B came out 11% fast at tt and 10 fF after extraction, and its worst mismatch read 5.9% where it is 11.6%. The other three cells moved by at most 0.9 points. bt_nor4_1 kept its fingers and moved its split from 0.33 and 0.49 um to 0.32 and 0.50 um. That set misses 10% before layout at 5 fF (10.9% at tt, 11.4% at ss, the falling output slower), but layout slows the rising output by about 3.5 points, and after extraction it meets the limit with 7.8% at tt. The search was not run again on the corrected bench.

The sizing bench of a staged cell puts the wiring budget (3.6 fF, Inner-net wiring below) from each inner net between stages to VSS, so that its figures stand for the drawn cell. bt_a22oi_1 and bt_o22ai_1 were sized with ``bitrue sizing search bt_a22oi_2s`` and ``bt_o22ai_2s`` with a budget of 1.35 fF, which chose one finger in every stage at 0.32 and 0.50 um as the cheapest set that meets the limit at every load and corner. That set still meets it with 3.6 fF. The table gives the pre-layout figures from ``make sizing`` at commit 481d49d for bt_a21oi_1 and bt_nand4_1, at commit 62457be for bt_nor4_1 and at commit ba49d20, with the budget, for the staged cells. The slower edge is compared with that of the kit counterpart's schematic at the same point (below 1 is faster than the kit). bt_o22ai_1 is compared with sg13g2_o21ai_1, because the kit has no o22ai.

.. list-table::
   :header-rows: 1
   :widths: 14 26 8 22 12 18

   * - Cell
     - Fingers (wn, wp in um)
     - Corner
     - Worst mismatch at 5, 10, 20 fF
     - Spread at 10 fF
     - Slower edge against kit at 10 fF
   * - bt_a21oi_1
     - NMOS B1 x1, A1 and A2 as two single-finger chains; PMOS A1 x6, A2 x6, B1 x2 (0.39, 0.43)
     - tt
     - 5.2%, 5.9%, 7.2%
     - 12.3%
     - 0.83
   * -
     -
     - ss
     - 7.1%, 8.0%, 8.8%
     - 17.9%
     - 0.85
   * - bt_o21ai_1
     - first stage NMOS x1, NOR2 PMOS x2, inverter PMOS x1; second stage NMOS x1, PMOS x2; output NMOS x1, PMOS x2 (0.46, 0.36)
     - tt
     - 1.7%, 0.7%, 1.1%
     - 9.0%
     - 1.69
   * -
     -
     - ss
     - 3.0%, 1.7%, 1.4%
     - 11.4%
     - 1.83
   * - bt_nand4_1
     - NMOS two single-finger chains, A B C D and D C B A from Y; PMOS x1 each (0.40, 0.42)
     - tt
     - 7.7%, 5.8%, 3.2%
     - 3.9%
     - 0.86
   * -
     -
     - ss
     - 3.3%, 4.6%, 6.4%
     - 4.2%
     - 0.83
   * - bt_nor4_1
     - NMOS x1 each; PMOS A to D x4 each (0.32, 0.50)
     - tt
     - 10.9%, 4.6%, 7.6%
     - 37.3%
     - 0.68
   * -
     -
     - ss
     - 11.4%, 5.3%, 4.7%
     - 38.8%
     - 0.67
   * - bt_a22oi_1
     - every device x1 (0.32, 0.50)
     - tt
     - 2.4%, 4.1%, 6.1%
     - 4.2%
     - 1.96
   * -
     -
     - ss
     - 1.2%, 2.4%, 3.6%
     - 4.6%
     - 2.10
   * - bt_o22ai_1
     - every device x1 (0.32, 0.50)
     - tt
     - 3.9%, 2.8%, 3.4%
     - 5.0%
     - 2.03
   * -
     -
     - ss
     - 4.6%, 3.0%, 2.7%
     - 5.3%
     - 2.21

After extraction
~~~~~~~~~~~~~~~~

The table gives the figures that ``make compare`` printed at commit 495667a, in which bt_a21oi_1 and bt_nand4_1 have their NMOS stacks drawn as reversed pairs (Stack forms, above), and the staged cells are drawn by the two-level model. The other four cells gave the same figures as at commits 62457be and ba49d20, whose layouts are unchanged. The bench is the one that ``signoff run`` calls for its spec rows, on the same extracted netlists. The kit's spread and slower edge are from the kit counterpart's netlist extracted by ``signoff extract``, on the same bench at the same points. The pre-layout worst at 10 fF is that of ``make sizing`` at the same commit.

.. list-table::
   :header-rows: 1
   :widths: 12 6 18 18 18 8 12 8

   * - Cell
     - Corner
     - Worst mismatch at 5, 10, 20 fF
     - Spread at 5, 10, 20 fF
     - Kit's spread at 5, 10, 20 fF
     - Pre-layout worst at 10 fF
     - Slower edge at 10 fF (kit)
     - Against kit
   * - bt_a21oi_1
     - tt
     - 4.1%, 5.2%, 6.6%
     - 11.6%, 9.7%, 6.6%
     - 31.1%, 31.4%, 37.1%
     - 5.9%
     - 123.9 ps (130.6 ps)
     - 0.95
   * -
     - ss
     - 7.0%, 7.8%, 8.5%
     - 18.1%, 14.5%, 9.7%
     - 37.9%, 41.4%, 45.3%
     - 8.0%
     - 185.6 ps (189.3 ps)
     - 0.98
   * - bt_o21ai_1
     - tt
     - 3.1%, 3.2%, 1.6%
     - 17.2%, 15.7%, 13.3%
     - 44.4%, 47.1%, 51.5%
     - 0.7%
     - 253.2 ps (152.5 ps)
     - 1.66
   * -
     - ss
     - 5.5%, 5.6%, 4.2%
     - 20.4%, 18.5%, 15.7%
     - 53.4%, 55.5%, 57.6%
     - 1.7%
     - 391.5 ps (219.6 ps)
     - 1.78
   * - bt_nand4_1
     - tt
     - 7.5%, 5.3%, 2.6%
     - 10.9%, 8.5%, 5.9%
     - 15.2%, 11.5%, 7.6%
     - 5.8%
     - 181.3 ps (172.4 ps)
     - 1.05
   * -
     - ss
     - 6.0%, 6.7%, 7.8%
     - 12.3%, 9.4%, 6.4%
     - 18.4%, 13.4%, 8.7%
     - 4.6%
     - 285.8 ps (269.4 ps)
     - 1.06
   * - bt_nor4_1
     - tt
     - 6.4%, 7.8%, 10.2% (misses)
     - 36.7%, 29.5%, 21.1%
     - 18.0%, 13.1%, 8.3%
     - 4.6%
     - 187.5 ps (235.6 ps)
     - 0.80
   * -
     - ss
     - 5.1%, 5.7%, 7.2%
     - 38.3%, 30.3%, 21.3%
     - 19.3%, 13.6%, 8.5%
     - 5.3%
     - 283.4 ps (358.9 ps)
     - 0.79
   * - bt_a22oi_1
     - tt
     - 5.7%, 7.0%, 8.7%
     - 4.8%, 4.3%, 3.5%
     - 16.8%, 13.1%, 9.0%
     - 4.1%
     - 292.8 ps (144.8 ps)
     - 2.02
   * -
     - ss
     - 4.8%, 5.6%, 6.3%
     - 6.2%, 5.5%, 4.6%
     - 20.0%, 15.1%, 10.5%
     - 2.4%
     - 456.7 ps (211.1 ps)
     - 2.16
   * - bt_o22ai_1
     - tt
     - 1.1%, 1.3%, 2.9%
     - 5.3%, 4.8%, 4.0%
     - 44.4%, 47.1%, 51.5%
     - 2.8%
     - 301.5 ps (152.5 ps)
     - 1.98
   * -
     - ss
     - 1.5%, 1.0%, 1.7%
     - 6.4%, 5.8%, 4.8%
     - 53.4%, 55.5%, 57.6%
     - 3.0%
     - 474.2 ps (219.6 ps)
     - 2.16

Every drawn cell meets the 10% limit at the reference point. One stretch point misses 10%: bt_nor4_1 at tt and 20 fF (10.2%, the rising output slower). The reversed pairs brought bt_nand4_1's spread from 34.1%, 25.3% and 16.7% at ss to 12.3%, 9.4% and 6.4%, below the kit's at every load and corner, and moved its mismatch at tt and 5 fF from 10.8% to 7.5%. bt_a21oi_1 meets 10% at every load now (8.5% at ss and 20 fF, where it had 10.6%), because its resized PMOS (six fingers on each A input) comes with the pair. Its spread is B1 against the A inputs, which the pair does not touch, and at ss and 5 fF it is 18.1% against the stretch bound of 15%, below the kit's 37.9%. The spread of bt_nor4_1 misses its 15% bound at every load and lies above the kit's (Choosing the stack form, above). The staged bt_o21ai_1 misses it at every load but lies far below the kit's. The kit counterparts reach 25% to 114% worst mismatch on the same bench over the same points.

The staged cells cost delay. After extraction their slower edge is 1.66 to 2.02 times the kit's at tt and 1.78 to 2.16 times at ss, at 10 fF, against the goal of 1.5 and 1.65 (Inner-net wiring, below). The spread of the two-level bt_o21ai_1 misses its goal, because its B1 path passes xb, which carries 1.9 fF of wiring, where the A paths pass xa with 3.2 fF. The flat layout had 6.7% and 7.3%, with 3.0 fF on both nets.

Inner-net wiring
~~~~~~~~~~~~~~~~

The inner nets of a staged cell carry wiring that its schematic does not have, and a larger stage only brings more of it. ``bitrue compare bt_o21ai_1 --inner-wiring 0,0.3,0.5,0.7,1 --wiring-budget 1.35`` scales every wiring capacitor on the inner nets of the extracted netlist and measures the slower edge against the extracted sg13g2_o21ai_1 at 10 fF. It was run on the flat layout of commit 62da6d5 (xa 3.00, xb 2.95 and z 4.07 fF).

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Inner wiring
     - xa, xb, z
     - Slower edge at tt (against kit)
     - Slower edge at ss (against kit)
   * - none
     - 0, 0, 0 fF
     - 180.7 ps (1.19)
     - 279.8 ps (1.27)
   * - 0.3 of the drawn
     - 0.90, 0.88, 1.22 fF
     - 210.9 ps (1.38)
     - 326.7 ps (1.49)
   * - 0.5 of the drawn
     - 1.50, 1.47, 2.04 fF
     - 230.1 ps (1.51)
     - 357.3 ps (1.63)
   * - 0.7 of the drawn
     - 2.10, 2.06, 2.85 fF
     - 248.7 ps (1.63)
     - 387.5 ps (1.76)
   * - as drawn
     - 3.00, 2.95, 4.07 fF
     - 275.9 ps (1.81)
     - 432.2 ps (1.97)
   * - 1.35 fF on every inner net
     - 1.35, 1.35, 1.35 fF
     - 227.6 ps (1.49)
     - 352.2 ps (1.60)

The goal of 1.5 times the kit's slower edge at tt and 1.65 at ss needs about 1.4 fF or less on every inner net, and tt binds. The two-level model can't hold the longest inner net of a cell near that. Every inner net needs a riser across the 2.00 um between the NMOS and PMOS diffusions in its driving stage and another in its receiving stage, and in a row of stages the net that passes over a third stage also needs a bar across that stage. A separate run of the cell-level model that minimised the longest inner net at each width (not part of the build) found no layout below 7.7 um of wire for bt_o21ai_1 (at 28 sites, 8.31 um at its 26), 9.63 um for bt_a22oi_1 and 9.25 um for bt_o22ai_1 (9.73 um at its 23).

The budget is therefore 3.6 fF, the least under which no staged cell grows. With the extracted wiring capacitance of 0.37 fF for each um of the model's wire, a least-squares fit over the nine inner nets of the three staged cells (0.29 to 0.47 fF/um for single nets), it allows 9.73 um. Without the budget the longest inner nets of bt_a22oi_1 and bt_o22ai_1 took 12.0 um, with it 9.725 um. The extracted wiring of every inner net stays within the budget:

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Cell
     - xa
     - xb
     - z
   * - bt_o21ai_1
     - 3.21 fF (6.87 um)
     - 1.87 fF (6.48 um)
     - 3.58 fF (8.31 um)
   * - bt_a22oi_1
     - 3.06 fF (9.73 um)
     - 2.52 fF (7.06 um)
     - 3.25 fF (7.20 um)
   * - bt_o22ai_1
     - 2.71 fF (7.33 um)
     - 2.90 fF (9.73 um)
     - 3.06 fF (7.20 um)

The sizing bench puts the whole budget on every inner net, so its slower edge is 6% to 10% above the extracted one (275.3 against 253.2 ps for bt_o21ai_1 at tt, 311.9 against 292.8 ps for bt_a22oi_1, 330.5 against 301.5 ps for bt_o22ai_1). The goal is missed by every staged cell, at 1.66 and 1.78 (bt_o21ai_1), 2.02 and 2.16 (bt_a22oi_1) and 1.98 and 2.16 (bt_o22ai_1) times the kit's slower edge at tt and ss, and each miss has a row in signoff/pending. bt_a22oi_1 and bt_o22ai_1 have one finger in every stage. Two output PMOS fingers brought bt_a22oi_1 to 1.47 and 1.54 before layout with 1.35 fF, but they were not drawn. ``make crosscheck`` compares every inner net's extracted wiring with the budget, and the bench's capacitor on xa of bt_a22oi_1 with its extracted value within 25%.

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

The drawn cells, from ``make library`` at commit 0fa6c72, solved on an 8-core machine with one CP-SAT worker per cell. bt_nor4_1 was solved again with its new widths at commit 62457be, with the same width and conflict counts in 54.5 s. The staged cells were drawn by the two-level model in ``make library`` at commit ba49d20, which solved the one-stage cells again to the same layouts. bt_a21oi_1 and bt_nand4_1 were drawn again with their NMOS stacks as reversed pairs (Stack forms, above) by the layout model of commit 495667a. Only the largest step of each was recorded from that solve (below), and its totals were not kept. Every narrower width was proven infeasible. The conflicts and the CP-SAT time are summed over the vertical template, every width tried and every step, and for a staged cell over its stages too. Until the two-level model came, the report left out the vertical template and the infeasible widths, which add no conflicts to the one-stage cells.

.. list-table::
   :header-rows: 1
   :widths: 16 22 16 18 14 14

   * - Cell
     - Function
     - Width
     - Nearest kit cell
     - Conflicts
     - Solve time
   * - bt_a21oi_1
     - Y = !((A1 & A2) | B1)
     - 20 sites (9.60 um)
     - sg13g2_a21oi_1, 5 sites
     - not kept
     - not kept
   * - bt_o21ai_1
     - Y = !((A1 | A2) & B1)
     - 26 sites (12.48 um)
     - sg13g2_o21ai_1, 5 sites
     - 767
     - 12.3 s
   * - bt_nand4_1
     - Y = !(A & B & C & D)
     - 24 sites (11.52 um)
     - sg13g2_nand4_1, 6 sites
     - not kept
     - not kept
   * - bt_nor4_1
     - Y = !(A | B | C | D)
     - 29 sites (13.92 um)
     - sg13g2_nor4_1, 6 sites
     - 90,179
     - 53.5 s
   * - bt_a22oi_1
     - Y = !((A1 & A2) | (B1 & B2))
     - 23 sites (11.04 um)
     - sg13g2_a22oi_1, 6 sites
     - 33,397
     - 65.6 s
   * - bt_o22ai_1
     - Y = !((A1 | A2) & (B1 | B2))
     - 23 sites (11.04 um)
     - none in the kit; sg13g2_o21ai_1, 5 sites
     - 32,804
     - 52.3 s

In each staged cell every inner net between stages uses two tracks. The largest single step of each cell, against the limit of 500,000 conflicts, was the Metal2 step of bt_a21oi_1 (25,671), the width step of bt_o21ai_1's cell level (84), the Metal1 step of bt_nand4_1 (100,470), the Metal1 step of bt_nor4_1 (43,346) and the Metal1 steps of the cell levels of bt_a22oi_1 (11,680) and bt_o22ai_1 (12,055). build/solve/NAME.json gives every step's count. The count is the one that CP-SAT reports, which can pass the limit by the work of the last search pass. The count also depends on the net names: a renamed copy of bt_o21ai_1 drew the same layout with up to 294,652 conflicts in its Metal2 step (row V2 of the design review).

Characterisation
----------------

``make library`` characterises every drawn cell after extraction. The netlist is the one that ``signoff extract`` writes (build/extracted/CELL.spice), because signoff simulates that netlist again, and it is simulated with the kit's MOS models and .spiceinit at tt and at ss. ``bitrue characterise`` runs one ngspice process for the arcs of each cell at each corner and one for its leakage. The process sweeps every input and side state over the whole grid in its control block, so the models load once, and it runs with one thread in its own folder under build/characterise. As many processes run at once as the machine gives the build cores, and the processes with the most transistors times arcs start first. ``bitrue liberty`` then writes lib/bitrue_typ_1p20V_25C.lib and lib/bitrue_slow_1p08V_125C.lib, and ``bitrue verilog`` writes verilog/CELL.v from the typical file. ``make views`` copies the Liberty and Verilog files into the committed folders with the LEF files, and signoff's rebuilt check compares the committed views with fresh ones.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Item
     - Definition
   * - Grid
     - the index values of the kit's TIMING_DELAY_7x7ds1 and POWER_7x7ds1 templates, read from the sg13g2_stdcell Liberty of the same corner at run time (input transition 0.0186 to 2.5074 ns, load 0.001 to 0.3 pF)
   * - Units and thresholds
     - the kit's, and checked against the kit's file at run time: 1 ns, 1 pF, 1 V, 1 pW for leakage and pJ for energy; delays from 50% to 50%, transitions from 20% to 80%
   * - Input edge
     - a linear ramp from rail to rail that lasts the table's transition divided by 0.6
   * - Delay arcs
     - one arc with ``when`` and ``sdf_cond`` for every side state in which the input switches the output; an input with more than one such state also gets a default arc, which takes at each grid point and for each output edge the delay, transition and energy of the slowest side state
   * - Pin capacitance
     - the charge that the input's source gives over the swing, at the reference point, for each input edge; the largest over the pin's side states is written as rise_capacitance and fall_capacitance, and their mean as capacitance
   * - Leakage
     - a DC operating point in every input state; the power of every source, so the gate current of a high input counts; cell_leakage_power is the mean over the states
   * - Internal energy
     - the energy that VDD gives in the run of one output edge, less the leakage of the state after the edge over the run and, on a rising output, less the charge that the load takes up to the level the output reaches, times VDD
   * - Other attributes
     - area from the LEF; max_capacitance and max_transition are the largest grid values
   * - Verilog model
     - a continuous assignment of the function and one specify path for each Liberty arc, with ``if`` for a side state and ``ifnone`` for the default arc; each delay is the table value at the reference point, interpolated linearly in both indices

Each input edge is simulated in a run of its own that starts from the DC operating point, because the inner nodes of a series stack settle far more slowly than the output (row K1 of the design review). A run ends as soon as three conditions hold together: the input ramp is over, the output has passed 90% of its swing, and the cell's own supply current is below 1 uA. On a rising output the cell's own current is the supply's less the load's, which a zero-volt source in series with the load measures. A run that never meets the conditions lasts its whole window (0.4 ns plus 40 ns a pF of load after the input ramp), and a point then fails unless the output ends within 2% of its rail. The longest time step is 1/100 of that window and at most 10 ps plus 250 ps a pF of load, because a fixed 20 ps step put the output transition 3 ps high under 1 fF. On three arcs (bt_o21ai_1 from B1 at ss, bt_nor4_1 from B and bt_a21oi_1 from A1 at tt) these steps gave delays within 0.8%, transitions within 2.1% (1.2 ps) and energies within 0.9 fJ of runs whose steps were a quarter to a third as long. Any failed measure, ngspice error, missing point or run that ends before its input ramp stops the build with the cell's name.

Run length
~~~~~~~~~~

Before commit 4910ff8 every run lasted its whole window. The time went as follows, read with ngspice's rusage on one arc each of bt_nor4_1 and bt_o21ai_1 at tt and ss:

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Part
     - Share of an arc's time
   * - ngspice start, deck and model loading
     - 0.3 s a process, 3 to 4% of an 8 to 12 s arc
   * - 100 DC operating points
     - about 0.6 s, 5 to 7%
   * - the 100 transients
     - about 85%, of which 90% is loading the devices (the PSP model); about 2.7 Newton iterations a time point
   * - meas, alter and destroy, and reading the results
     - the rest; Python reads a log in a few ms

A run takes its window divided by its longest step, plus a few points at each corner of the input ramp: 120 to 475 time points, and as many for the rising as for the falling edge, because the step limit and not the truncation error sets the step. The slowest input transitions cost most, because their ramp alone is up to 4.2 ns at a 10 ps step under 1 fF. The three candidate methods measured as follows:

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Method
     - Result
   * - End each run once the cell is quiet
     - chosen. Delays and transitions are those of the whole window within 0.09 ps, and the four cells took 31% less time on two cores.
   * - Seven loads in one transient
     - rejected. Seven instances of bt_nor4_1 cost 6.1 times one instance for the same 475 time points, and a shared run must take the smallest load's step over the largest load's window.
   * - Tighter windows and longer steps
     - rejected as a fixed rule. Four times the longest step made an arc 2.5 times slower (the truncation error then forces many short steps) and put transitions up to 22% off, and 1/70 of the window instead of 1/100 was slower too. Ending a run early gives the tight window of each point without a rule.

The conditions for the end were chosen by measurement. A run may not end before the input ramp is over, because the ramp keeps drawing charge through the gate capacitance to VDD after the output has switched (about 0.6 uA on bt_a21oi_1 at tt under a 2.5 ns transition), and ending at the output's settling alone lost up to 1.1 fJ of that. Below the 1 uA limit the inner nodes of a stack still draw a slow tail of charge, so a run that ends earlier loses some of it. A whole window of today's length does not hold all of that tail either: a window three times as long gave bt_nor4_1 about 12% more fall energy. A limit of 0.1 uA still lost 0.83 fJ and cost more time, and ending at 85% of the swing lost up to 1.6 fJ, so the limit is 1 uA at 90%. The figures below are from ``make views`` and ``make libdiff BEFORE=a59041c`` at commit 4910ff8, which compare every grid point of both Liberty files with those of the whole windows.

.. list-table::
   :header-rows: 1
   :widths: 22 34 44

   * - Table kind
     - Tolerance
     - Largest difference, tt and ss
   * - cell_rise
     - 0.5% or 0.5 ps
     - 0.054 ps, 0.079 ps
   * - cell_fall
     - 0.5% or 0.5 ps
     - 0.030 ps, 0.038 ps
   * - rise_transition
     - 0.5% or 0.5 ps
     - 0.046 ps, 0.090 ps
   * - fall_transition
     - 0.5% or 0.5 ps
     - 0.047 ps, 0.053 ps
   * - rise_power
     - 10% or 1 fJ
     - 1.13 fJ (9.7%), 0.92 fJ (9.5%), both bt_nor4_1 at 0.3 or 0.18 pF
   * - fall_power
     - 10% or 1 fJ
     - 0.59 fJ, 0.48 fJ, both bt_nor4_1 from A under the slowest transitions

A grid point agrees when it is within either bound of its kind. ``bitrue libdiff`` applies these tolerances, and ``signoff run --only arcs,liberty,rebuilt`` passed on the rebuilt files, with every energy within 4% of signoff's. The characterisation of the four cells at both corners (``python -m bitrue.characterise``, as ``make library`` runs it) took 159.8 s at commit a59041c and 110.8 s at commit 4910ff8 on two cores of the same host, held with ``taskset -c 0,1``. That is 31% less time, so the characteriser runs 1.44 times as fast. Sharing one process among the arcs of a cell and reading only the header of the kit's Liberty file (which had taken 5 s) are part of the saving. A limit of 85% of the swing made the same run 3% shorter, at the energy cost above.

Cross-checks
~~~~~~~~~~~~

``make crosscheck`` compares each kind of figure once with a second calculation, on the extracted bt_a21oi_1 at tt, with decks that tests/test_liberty_crosscheck.py writes card by card and that share no code with the characteriser. B1 with A1 high and A2 low is used where an edge could be swapped, because its edges differ most, and at the reference point the test also checks that the tables of that case, swapped, would fall outside the 3% tolerance. The figures below are from the run at commit 495667a, with bt_a21oi_1's NMOS stack drawn as a reversed pair.

.. list-table::
   :header-rows: 1
   :widths: 22 38 20 20

   * - Figure
     - Second calculation
     - Liberty
     - Second
   * - Delay at 0.174 ns, 39 fF
     - transient with a PULSE source and .measure cards (must agree within 1%)
     - 287.4 ps rise, 270.6 ps fall
     - 287.6 ps, 270.8 ps
   * - Transition at the same point
     - the same transient
     - 292.7 ps rise, 257.1 ps fall
     - 292.6 ps, 256.9 ps
   * - Internal rise energy at 0.0966 ns and 23.4 fF
     - supply energy over the characteriser's run of that point (0.588 ns, read from its record) less the load's charge up to the level reached, times VDD (within 5%)
     - 7.28 fJ
     - 7.32 fJ
   * - Pin capacitance of B1 (rise)
     - the time that 10 uA takes to charge B1 to VDD (within 10%)
     - 3.552 fF
     - 3.412 fF
   * - Leakage with A1 and A2 high, B1 low
     - DC operating point of every source (within 1%)
     - 273.97 pW
     - 273.97 pW
   * - Delays at the reference point
     - the mismatch bench at 0.1 ns and 10 fF, every input and side state (within 3%, the tables interpolated)
     - 116.6 ps rise, 110.2 ps fall (B1, A1 high)
     - 117.7 ps, 111.7 ps

Liberty against the kit
~~~~~~~~~~~~~~~~~~~~~~~

The table gives each cell's slowest delay over every arc at the reference point, read from the Liberty files by ``make compare`` (``bitrue liberty --against-kit``) at commit 04a33b4 for the one-stage cells and at commit ba49d20 for the staged cells, beside the same figure of its nearest kit cell from sg13g2_stdcell's own Liberty file of that corner. The last column is the slower of the two edges over the kit cell's slower edge.

.. list-table::
   :header-rows: 1
   :widths: 16 18 10 14 14 14 14

   * - Cell
     - Kit cell
     - Corner
     - Rise, fall
     - Kit rise, fall
     - Slower edge
     - Against kit
   * - bt_a21oi_1
     - sg13g2_a21oi_1
     - tt
     - 122.2, 118.5 ps
     - 138.9, 115.0 ps
     - 122.2 ps
     - 0.88
   * -
     -
     - ss
     - 180.3, 178.2 ps
     - 200.7, 167.9 ps
     - 180.3 ps
     - 0.90
   * - bt_o21ai_1
     - sg13g2_o21ai_1
     - tt
     - 250.0, 246.8 ps
     - 160.9, 115.7 ps
     - 250.0 ps
     - 1.55
   * -
     -
     - ss
     - 388.6, 381.1 ps
     - 229.7, 171.2 ps
     - 388.6 ps
     - 1.69
   * - bt_nand4_1
     - sg13g2_nand4_1
     - tt
     - 182.9, 179.0 ps
     - 99.4, 182.5 ps
     - 182.9 ps
     - 1.00
   * -
     -
     - ss
     - 265.0, 282.3 ps
     - 133.0, 283.2 ps
     - 282.3 ps
     - 1.00
   * - bt_nor4_1
     - sg13g2_nor4_1
     - tt
     - 187.3, 174.7 ps
     - 249.4, 92.6 ps
     - 187.3 ps
     - 0.75
   * -
     -
     - ss
     - 283.1, 270.7 ps
     - 375.8, 125.8 ps
     - 283.1 ps
     - 0.75
   * - bt_a22oi_1
     - sg13g2_a22oi_1
     - tt
     - 287.9, 273.7 ps
     - 146.5, 120.7 ps
     - 287.9 ps
     - 1.97
   * -
     -
     - ss
     - 448.6, 440.1 ps
     - 212.1, 176.6 ps
     - 448.6 ps
     - 2.11
   * - bt_o22ai_1
     - sg13g2_o21ai_1
     - tt
     - 299.4, 292.9 ps
     - 160.9, 115.7 ps
     - 299.4 ps
     - 1.86
   * -
     -
     - ss
     - 470.8, 460.2 ps
     - 229.7, 171.2 ps
     - 470.8 ps
     - 2.05

The kit's Liberty comes from its own characterisation, so this comparison mixes two benches. ``make compare`` also prints the comparison on one bench, the mismatch bench on both extracted netlists (After extraction, above).

Single-event transient study
----------------------------

A particle that crosses a drain diffusion leaves a charge that the junction collects as a short current pulse. If the pulse moves the output Y past VDD/2, a transient reaches the next gate, and in the matched paths of the output driver it shows up as jitter. The single-event study (``bitrue set``) finds, for every node of a cell, the least charge that upsets Y and the width of the transient that a fixed charge leaves at Y. It runs on the netlist that ``signoff extract`` writes, and the same code runs on the extracted kit counterparts, so every figure stands beside the kit's. Results are in doc/set_study.rst.

Strike and search
~~~~~~~~~~~~~~~~~

Every inner net and Y is a node. A node gets a strike of each kind of drain diffusion that the netlist gives it. An nmos strike draws the pulse from the node to VSS and is applied in every input state in which the node is high. A pmos strike drives the pulse from VDD into the node and is applied in every state in which the node is low. A node's DC level in each state comes from an operating point, and Y's level must match the cell's function. The critical charge of a node, kind and state is the least charge for which Y crosses VDD/2 away from its DC level. Only the least over states is reported.

For each node, one ngspice process screens every state that a strike applies to at the screening charge and ranks the states by Y's excursion. The two states with the largest excursion are bisected, and so is every other state in which Y already crossed VDD/2 at the screening charge, because the excursion can't rank states that all upset. Each bisection runs in one ngspice process with its steps in the control loop, so the models load once. Its upper end starts at the node's capacitance times VDD and doubles until Y upsets or the cap is reached. A node whose strike does not upset Y at the cap is reported as "no upset below the cap". The bracket is then halved a fixed number of times, and the critical charge is the middle of the last bracket. The node's capacitance is the imaginary part of its small-signal admittance at 10 GHz, divided by 2 pi f.

A second bisection repeats the weakest state of every node and kind at tt, and the weakest node and kind of each cell at ss, with a 1 ps step and a bracket from 0.8 to 1.25 times the first result. If that bracket does not hold the crossing, its lower end halves until Y does not upset (at most 8 times, else the study fails) and its upper end doubles as in the first bisection. The two results must agree within the tolerance. The transient width is the time that Y spends beyond VDD/2 after a strike of the reference charge, for every node and kind in its weakest state. Each process runs with one thread in its own folder, and as many run side by side as the build has cores.

.. list-table::
   :header-rows: 1
   :widths: 24 20 56

   * - Setting
     - Value
     - Reason
   * - Strike current
     - I0 (exp(-t/50 ps) - exp(-t/5 ps)), carrying I0 x 45 ps
     - the double exponential of a junction's collection current, with a drift component of a few picoseconds and a diffusion tail of tens of picoseconds in a bulk process of this node
   * - Strike time
     - 50 ps after the operating point
     - every run starts from the DC levels of its state
   * - Run length
     - 450 ps after the strike, and 225 ps more for each stage between the struck node's own stage and Y
     - the shortest run in which Y is not still moving away at the end in any run of the one-stage cells or their kit counterparts. A run that does not upset Y and ends with Y's deviation more than 1 % of VDD above its deviation at three quarters of the run fails the study. 350 ps failed on bt_o21ai_1's inner node xa at ss, and 450 ps on the first-stage node xb of bt_o22ai_1 at ss, whose excursion passes two more stages. The stages are the channel-connected groups of the extracted netlist.
   * - Width run length
     - 1.5 ns after the strike
     - more than twice the longest width seen (671 ps, sg13g2_nor4_1 at ss). A run whose Y has not come back fails the study.
   * - Cap
     - 200 fC
     - more than twice the largest critical charge found (85.8 fC, sg13g2_nor4_1's inner net3 at tt) and about ten times the least charges of the cells (9 to 21 fC). It is about the charge that an ion of 20 MeV cm2/mg leaves along 1 um of silicon.
   * - Screening charge
     - 5 fC
     - below the least critical charge of every node of the drawn cells and their kit counterparts (9.1 fC, bt_o22ai_1's inner net z at ss), so Y's excursion grows with the weakness of the state without reaching the rail
   * - Reference charge for the width
     - 50 fC
     - above the critical charge of all but one node (sg13g2_nor4_1's inner net3), so the widths of most nodes can be compared at one charge
   * - Load on Y
     - the reference load (10 fF for drive 1, 20 fF for drive 2)
     - the load of the mismatch limit's reference point
   * - Bisection steps
     - 8, in both bisections
     - the first bracket is a factor of 2 wide, so its last bracket is 0.4 % of the charge, and the second bracket's last is 0.18 %
   * - Simulator steps
     - 2 ps in the screening, the first bisection and the widths, 1 ps in the second bisection
     - a step well below the strike's 5 ps rise and the cells' edges, and half that for the check
   * - Tolerance of the second bisection
     - 1 %
     - more than three times the largest difference that the two bisections' resolution allows (0.2 % and 0.09 %, half of each last bracket), so a larger difference comes from the step or the bracket

``signoff run`` runs the study of each drawn cell as the bench set_CELL (``bitrue set CELL``) on its own extracted netlist at tt and at ss. The bench prints the least critical charge of each kind and over both (least_nmos_fc, least_pmos_fc, least_fc), the width of the weakest node at the reference charge (width_ps) and the largest difference between the two bisections (disagreement_pct), and writes the whole record to set.json in its folder. A kind that does not upset Y below the cap is printed in words, and a difference where only one bisection upsets Y is printed as 100 %. The rows set_agreement_CELL of signoff/bitrue.toml hold disagreement_pct to the tolerance. In CI the library's study runs only there. ``make test`` builds the kit counterparts' study with ``make set-kit`` beside the other targets, and after ``signoff run`` it runs ``make set SET_FROM=signoff``, which reads the library's records from signoff's run, checks them against signoff's spec/values.csv and writes the report (build/set/report.txt) with the node spacings. Run by hand, ``make set`` runs the whole study into build/set and writes the same report.

Node spacings
~~~~~~~~~~~~~

``bitrue spacing CELL`` measures three distances for each node and kind from the drawn GDS. KLayout's LayoutToNetlist extracts the layout with the kit's MOS devices (sg13_lv_nmos, sg13_lv_pmos), and the source and drain regions of each device give the node's diffusions, so the solver's own record of the layout is never used. Labelled nets are matched to the extracted netlist by name and inner nets by the devices around them.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Spacing
     - Least edge-to-edge distance from the node's diffusions of one kind to
   * - Ring
     - the inner edge of the guard ring that encloses them
   * - Opposite
     - any transistor diffusion of the other kind
   * - Same
     - a transistor diffusion of the same kind that belongs to another node (VDD and VSS are not nodes), or "none" where there is none

Cost of a harder cell
~~~~~~~~~~~~~~~~~~~~~

The cells are sized for equal rise and fall delay, not for charge. ``make harder`` (``bitrue harder``) shows what a harder output would cost. On each central cell's schematic it finds the least critical charge of Y, the worst mismatch and the slower edge at the reference point, with the output stage as drawn and with the m of every output-stage transistor doubled, beside the kit counterpart's schematic. The output stage is every transistor that reaches Y through source and drain without passing a supply, which is the whole cell in a one-stage cell and the last inverter of bt_o21ai_1. The width of the doubled form is an estimate: the drawn width times the fingers of the fuller row after doubling over those as drawn, in whole sites. The scale at which Y's critical charge reaches 1.5 times the kit's weaker kind is found on the line through the two points. The figures below are from ``make harder`` at commit e542eab, and the drawn widths in parentheses are those of that commit's layouts.

.. list-table::
   :header-rows: 1
   :widths: 14 8 14 14 16 16 18

   * - Cell
     - Corner
     - Y as drawn, kit's
     - Y doubled, kit's
     - Scale for 1.5 times
     - Width at that scale
     - Slower edge, kit's, drawn and there
   * - bt_a21oi_1
     - tt
     - 1.03
     - 1.60
     - 1.82
     - 15.84 um (8.64 um)
     - 0.87, 0.72
   * -
     - ss
     - 1.01
     - 1.51
     - 1.98
     - 17.28 um
     - 0.88, 0.70
   * - bt_o21ai_1
     - tt
     - 1.10
     - 1.72
     - 1.64
     - 13.44 um (12.00 um)
     - 1.21, 1.23
   * -
     - ss
     - 1.05
     - 1.56
     - 1.88
     - 14.40 um
     - 1.27, 1.29
   * - bt_nand4_1
     - tt
     - 0.86
     - 1.29
     - 2.49, beyond the doubled form
     - 26.40 um (10.56 um)
     - 0.94, 0.63
   * -
     - ss
     - 0.86
     - 1.25
     - 2.65, beyond the doubled form
     - 28.32 um
     - 0.89, 0.53
   * - bt_nor4_1
     - tt
     - 1.21
     - 1.89
     - 1.43
     - 20.16 um (13.92 um)
     - 0.68, 0.63
   * -
     - ss
     - 1.10
     - 1.66
     - 1.71
     - 24.00 um
     - 0.67, 0.58

A critical charge of 1.5 times the kit's at Y therefore costs about 1.8 to 2 times the width of bt_a21oi_1, 1.4 to 1.7 times that of bt_nor4_1 and 2.5 to 2.7 times that of bt_nand4_1, whose four-transistor stack must grow past the doubled form. bt_o21ai_1 gets there for 1.1 to 1.2 times its width, because only its output inverter grows, but the larger inverter loads the middle stage, so the slower edge gets 2 to 3 % slower, and its inner nodes xa, xb and z keep their critical charges of 13.1 to 16.6 fC, so the cell's least charge does not move. In the one-stage cells the larger stage drives the reference load faster, so the slower edge improves, but the mismatch at the reference point grows to 10.3 to 11.4 % in the doubled forms of bt_nand4_1 (tt), bt_nor4_1 and bt_o21ai_1 (ss), past the 10 % limit, so a harder cell must be sized again and is not a doubled copy.

Frame-word detector
-------------------

The frame-word detector in block/ places and routes every drawn cell beside the kit's flip-flops, so that the library is seen in a real block (doc/block.rst). Its constraints are stated here, in block/frame_word_detector.sdc and in block/config.mk. At ss its compare paths miss the period (doc/block.rst), and signoff/pending lists the miss.

.. list-table::
   :header-rows: 1
   :widths: 24 24 52

   * - Item
     - Value
     - Reason
   * - Clock period
     - 1.6075 ns (622.08 MHz)
     - the word clock of a 1:16 demultiplexer on a 9.95328 Gb/s OC-192 stream
   * - Input budget
     - 0.40 ns after the clock edge
     - the demultiplexer's clock-to-output time and its wires
   * - Output budget
     - 0.40 ns before the next edge
     - the framer logic that reads the detection register
   * - Clock uncertainty
     - 0.05 ns
     - jitter of the word clock
   * - Corners
     - tt and ss of the specification
     - the flow places, sizes and routes at ss, where the compare paths are longest
   * - Loads on a flip-flop output
     - at most 4 input pins
     - at the kit Liberty's own limit of 8, the CLK-to-Q of sg13g2_dfrbp_1 at ss grows to 0.52 ns with a 0.34 ns edge
   * - Cells of the compare logic
     - bitrue cells only, marked dont_touch with their nets
     - the resizer may not swap a bitrue cell for a kit cell or put a buffer into a compare path

Package and command
-------------------

The Python package (src/bitrue) is grouped by job in the order of the flow. The rule table (rules), the cell catalogue (catalogue), the CDL reader (netlist), the ngspice runner and measure reader (spice) and the command (cli) sit at the top. A group imports only the top-level modules and the groups above it in the table below, and the command imports a group only to run one of its verbs. tests/test_layers.py walks the package and fails on any import that goes the other way.

.. list-table::
   :header-rows: 1
   :widths: 16 52 32

   * - Group
     - Modules
     - Verbs of ``bitrue``
   * - layout
     - template, solve (the CP-SAT model and its two-level form for staged cells), generate, draw, lef, pins, envelope
     - solve, lef, pins, envelope
   * - timing
     - delay, sizing, mismatch, extracted, postlayout, characterise, liberty, verilog, libdiff
     - sizing, mismatch, compare, characterise, liberty, verilog, libdiff
   * - hardening
     - check, deck, mixedrow, mutate, spacing
     - check, deck, mixedrow, mutate, spacing
   * - single_event
     - study, report, harder
     - set, set-report, harder
   * - block
     - detector, flow, skew
     - detector, block, skew

The layout group holds one module more than the plan lists. generate runs the solve verb, which solves a cell, draws it and writes its solve report, so that the command holds no step of the flow itself. The datasheet module is not written yet.

Figures that were recorded before the package was grouped name the command that made them in its old form, ``python -m bitrue.MODULE``. Each such module is now the verb of the same name, except ``python -m bitrue.cli solve`` and ``lef`` (now ``bitrue solve`` and ``bitrue lef``), ``bitrue.postlayout`` (now ``bitrue compare``) and ``bitrue.set_report`` (now ``bitrue set-report``).

The grouping changed no figure. A clean ``.ci/run`` of commit 6013b06 drew the same GDS, extracted the same netlists, wrote the same characterisation records and gave the same 25 figures in signoff's report, the same single-event report and the same skew reports as one of commit 25fe37c. The committed LEF files are unchanged, and the Liberty, Verilog, track, detector and envelope files differ only in their first line, which names the new verb.

Build time
----------

CI must finish within 60 minutes on a two-core machine. The table gives the time of each stage of ``make test`` at commit a3a2ff3, with the six drawn cells, each target run by itself on a clean clone with an empty HOME and held to two cores of an 8-core machine with ``taskset -c 2,3``. Every target runs its independent parts side by side on the cores it is given. The whole ``.ci/run`` of commit 685d8cd, which has the same sources, took 2025 s (33 min 45 s) on a clean clone held to two cores with ``taskset -c 0,1``, while other runs used the other six cores. The stages add up to 2229 s, so running independent targets side by side saved about 3.4 minutes.

.. list-table::
   :header-rows: 1
   :widths: 26 14 14 46

   * - Stage
     - Six cells
     - Release 1
     - Basis of the release figure
   * - Unit tests, with the virtual environment
     - 467 s
     - 9.5 min
     - the same cases plus the balanced-stack cases of commit 481d49d (94 s on one core for the reversed-pair bt_nand4_1 and one width of the cyclic bt_nor4_1); 4 min of it is the flat model's staged a22oi case, which is held as a listed miss, and 1.5 min the two-level model's cases
   * - Sizing bench and kit edge envelope
     - 72 s
     - 2 min
     - by cell count
   * - Solve and draw
     - 119 s
     - 4.5 min
     - the reversed pairs of commit 495667a add 50 s of CP-SAT time (bt_nand4_1 46 s against 16 s, bt_a21oi_1 25 s against 5 s), and a balanced bt_nand3_2 is counted like bt_nand4_1; a staged bt_a221oi_1 is not counted (below)
   * - Extraction, Liberty and Verilog
     - 39 s
     - 1 min
     - by cell count
   * - Characterisation
     - 267 s
     - 11.5 min
     - by transistors times arcs, 634 at each corner now and about 1,640 in release 1 (0.21 s on two cores for each)
   * - Pin access, post-layout comparison and cross-checks
     - 183 s
     - 5 min
     - by cell count
   * - Hardening checks (``make hardening``)
     - 69 s
     - 2 min
     - by cell count, because the mixed row grows with the cells
   * - Frame-word detector block
     - 317 s
     - 7 min
     - by the block's cell count, with about 35 % more cells for the last four
   * - Single-event study of the kit counterparts (``make set-kit``)
     - 74 s
     - 2 min
     - by kit counterparts, five now and nine in release 1
   * - ``signoff run``
     - 621 s
     - 17 min
     - its spec check (574 s) runs the mismatch and single-event benches of every cell, about 96 s a cell on two cores, and the other checks run beside it; the balanced stacks add inner nodes (bt_nand4_1 strikes eight node-kinds where it struck five)
   * - Single-event report from signoff's records (``make set SET_FROM=signoff``)
     - under 10 s
     - under 0.5 min
     - reads records and runs no simulation
   * - Skew report's kit column
     - not built
     - 0.5 min
     - estimate: a second OpenSTA run at each corner on the same netlist and SPEF, as long as the library's (under 15 s each)
   * - Datasheets (text forms before ``signoff run``, pages after it)
     - not built
     - 2 min
     - estimate: the kit counterparts' mismatch benches, half the runs of the post-layout comparison, and one page for each of the ten cells
   * - Sum of the stages
     - 2229 s
     - 63 min
     -

The release comes to about 63 minutes by the sum of its stages and about 60 minutes with the saving of running targets side by side, over the 55 minutes that the release aims for and at the 60-minute limit. The figure holds only if bt_a221oi_1 solves quickly. A six-stage bt_a221oi_1 written under the plan's rules took 1,295 s on one core in a review of the two-level model (row W4 of the design review), because the cell level searches every width from the flat lower bound. The two staged cells cost more than the plan's projection at every stage that runs benches: the single-event benches of a staged cell strike seven nodes with runs up to twice as long, and its characterisation has 12 arcs. The release's two-core time stays open in signoff/pending until every stage is built and measured.

The balanced stacks were measured at commit adf2a93 in the same way. The whole ``.ci/run`` took 1972 s (32 min 52 s) on a clean clone held to two cores with ``taskset -c 0,1``, while ``make set`` and a sizing search used four of the other cores, so the balanced forms moved the whole run by less than the host's own spread. ``make set`` (the whole study of the six cells and the five kit counterparts, the spacings and the report, from an empty build/set) took 440 s held to two cores with ``taskset -c 2,3``, and in that ``.ci/run`` the six set_CELL benches ran from 255 s to 571 s of the 574 s of signoff's spec check, about 316 s.

Before the two-level model, the same table gave the time of each stage of ``make test`` with four cells at commit 04a33b4, each target run by itself on a clean clone with an empty HOME, held to two cores of an 8-core machine with ``taskset -c 0,1``. Every target runs its independent parts side by side on the cores it is given (the four solves two at a time, the characterisation's ngspice runs two at a time). The whole ``make test``, in which independent targets also run side by side, took 834 s (13 min 54 s) on a second clean clone under the same limit. The host is a virtual machine whose speed varies: the same ``make test`` took 678 s at commit 10d2425, with benches that ran both edges in one transient, and 865 s with two make jobs a core at commit 0855164, which is why the build keeps one job a core. The unit tests and the hardening checks were measured again at commit 4e34a14 in the same way, after the checker, the deck and their tests were added, and the whole ``.ci/run`` of that commit, which also builds the virtual environment, took 1016 s (16 min 56 s) on a clean clone under the same limit. The other stages are those of commit 04a33b4. The frame-word detector was measured at commit e5aae30 in the same way: ``make block`` took 303 s and ``signoff run --only routed`` 147 s, and the whole ``.ci/run`` of that commit took 1107 s (18 min 27 s) on a clean clone under the same limit. The single-event study was measured at commit badfba1 in the same way: ``make set`` (the whole study of the four cells and their kit counterparts, the spacings and the report) took 171 s, and the set_CELL benches took 129 s of the 158 s of ``signoff run --only spec``. The whole ``.ci/run`` of commit 9201a0c, which runs the library's study in signoff and the kit counterparts' in ``make set-kit``, took 1273 s (21 min 13 s) on a clean clone under the same limit. After the package was grouped by job, the whole ``.ci/run`` of commit 6013b06 took 1302 s (21 min 42 s) on a clean clone under the same limit, while a second clean clone ran on the other six cores for its first 13 minutes.

The stage budgets on two cores below add up to 54 minutes. The projected release is over two of them: ``signoff run`` with the library's single-event study comes to 17 minutes against 12, and the unit tests, sizing, views, pin access and cross-checks to 17.5 minutes against 12. The datasheets and the skew report's kit column have no budget of their own yet.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Stage
     - Budget on two cores
     - Plan's estimate
   * - Solve the library
     - 7 min
     - 2 min
   * - Characterise both corners
     - 13 min
     - 12 min
   * - Single-event study
     - 6 min
     - 6 min, after the screening was added
   * - ``signoff run``
     - 6 min
     - 15 min
   * - Unit tests, sizing, views, pin access and cross-checks
     - 12 min
     - 10 min, the block included
   * - Hardening checks
     - 2 min
     - none of its own
   * - Block and its sign-off
     - 8 min
     - none of its own
