Design review
=============

Before any cell was drawn, the plan of the library went through a design review. Every later change to its architecture gets the same kind of review from one reviewer who had no part in the change and reads only the requirements and the plan. Each row below is a failing case that a review found, with its severity, the fix (or the reason for none) and the test or run that covers it. A row whose cover is marked *open* is not met yet and has a row in signoff/pending.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The height budget left out pSD.j, pSD.i and the Metal1 space between a gate pad and the ring strap, so the widest NMOS finger (0.25 to 0.29 um) could hold no contact and every model was unsat.
     - blocks every cell
     - The vertical positions are variables of the model. One NMOS plus one PMOS finger get 0.82 um, and the NWell edge moves up to 1.81 um (0.35 um NMOS finger).
     - ``make library`` solves bt_a21oi_1 and bt_o21ai_1, and ``signoff run`` passes drc and abutment on both.
   * - 2
     - A strap over the whole ring forces a 2.04 um gap, so the 2.00 um NMOS-to-PMOS rule never binds and its planted fault can't fail.
     - blocks a planted fault
     - The strap covers only the ring's contact row (0.16 um wide, 0.07 um inside the Activ), which brings the forced gap to 1.96 um. The objective was later changed (rows S2 and R1 below).
     - The [[fault]] np_spacing_deleted of ``signoff run`` (row C5).
   * - 3
     - The platform's track file puts Metal1 on 0.48 um and Metal2 on 0.42 um, so in-cell jumpers and pin access miss the router's tracks.
     - costs days
     - The track pitches (Metal1 0.42 um in y, Metal2 0.48 um in x) live in rules/hardening.toml, and every trunk and pin access point lies on a Metal2 track. The block's own MAKE_TRACKS comes with the block.
     - tests/test_rules.py, tests/test_model.py; in ``make block``, ``bitrue block floorplan`` compares every track, row and the core origin of the floorplan with the rule table before placement, and the block routes without a DRC violation (``signoff run`` routed).
   * - 4
     - The kit edge envelope is wider than first measured (pSD 0.16 um and NWell 0.30 um beyond the edge), and signoff's default abutment uses only three kit cells.
     - costs days
     - ``bitrue envelope`` measures every kit cell into rules/kit_envelope.toml. The ring insets come from that report, and library.abuts lists all 47 cells that set it with the three defaults.
     - ``signoff run`` abutment with 47 kit cells; ``make check-envelope``; ``make hardening`` on the mixed row with every fill and decap cell.
   * - 5
     - With kit proportions no single fall delay brings every side state of an AOI within 10%.
     - blocks the mismatch limit
     - A parallel pair in series with another input is sized about three times its partner, chosen by the sizing bench at tt and ss.
     - ``make sizing`` before layout, and the mismatch rows of ``signoff run`` on the extracted netlists of the four central cells.
   * - 6
     - bt_nand4_1 balanced at tt misses 10% at ss.
     - costs hours
     - Each cell is balanced at the geometric mean of its tt and ss rise/fall ratios.
     - ``make sizing`` at both corners.
   * - 7
     - Multi-finger stacks in bt_nor4_1 and bt_nand4_1 need more Metal1 runs than one ring holds.
     - blocks two central cells
     - The model joins all gates of one input with a poly bar in the contact band, joins diffusion contacts with in-cell Metal2 or with Metal1 stubs into the band, and breaks a row with a ring leg where no finger order shares every diffusion.
     - ``signoff run`` drc, lvs and abutment on bt_nand4_1 and bt_nor4_1; ``signoff run`` routed on the frame-word detector, which uses 80 of each.
   * - 8
     - Characterisation and the single-event study take CI past 60 minutes on two cores.
     - costs days
     - Stage budgets on two cores, measured by a benchmark of ``make test``.
     - Build time in doc/spec.rst, for the four drawn cells with their characterisation, the single-event study and the block; *open* for release 1 (release1:study:ci_benchmark).

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - bt_a22oi_1 and bt_o22ai_1 have two parallel pairs in series, so the branch-ratio rule can't hold for both and a single-stage gate may not meet 10%.
     - blocks the mismatch limit
     - Confirmed: the best single-stage sets tried leave 17.5% (a22oi) and 30.1% (o22ai). The two-stage forms meet 10% (6.4% and 3.0% worst), so both cells will be built that way (doc/spec.rst).
     - ``bitrue sizing search`` on both forms; the cells themselves are *open* (release1:cell).
   * - S2
     - Minimising the NMOS-to-PMOS gap after width gives away separation that costs nothing, which weakens the design so that a fault can be caught.
     - blocks a planted fault
     - The objective maximises the gap after width. The fault is shown on a test-case netlist whose fingers leave 1.98 um: the sound model refuses it and the model without the rule draws a 1.98 um gap.
     - tests/test_model.py::test_np198_case_is_refused and the [[fault]] np_spacing_deleted

Review of the changed objective
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With the gap maximised and the fingers filling the 0.82 um budget, the pSD bounds alone set a 2.00 um gap, so deleting the rule from the model changes no central cell.
     - blocks a planted fault
     - No change to the objective. The rule can't bind under an objective that pushes away from it. The planted fault is a command fault on the 1.98 um test case, and doc/spec.rst says that in the central cells the rule coincides with the pSD bounds.
     - The [[fault]] np_spacing_deleted of ``signoff run``, on which the checker fails the 1.98 um layout.
   * - R2
     - The 1.98 um case is infeasible at every width, so a search that widens on infeasibility never ends.
     - costs hours
     - The vertical template is solved first and a failure there stops the build at once. The width search is capped in sites.
     - tests/test_model.py
   * - R3
     - At 0.35 plus 0.47 um no gate-contact band lies on a Metal1 track.
     - note
     - Pins are Metal1 bars in the bands or in the lane between the rings, and their access points are Metal2 tracks at the bar's centre line.
     - tests/test_model.py::test_a21oi_case_solves_with_shared_diffusion

Review of the pin, wiring, objective and guard contact changes
--------------------------------------------------------------

The changes were: pin access points at Metal2 tracks on the pin bar's centre line, Metal1 band wiring as an alternative to in-cell Metal2, a last objective tier for the length of the transistor rows, and the bound on a leg's first guard contact.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - A via lane 0.395 um below a pin bar leaves the router's Via1 landing 0.15 to 0.195 um from in-cell Metal2, and OpenROAD finds no access point.
     - costs days
     - Already held by the model: the via lanes keep 0.455 um from the bands, and a track counts as open only when every in-cell segment keeps 0.31 um from its wire. The reviewer's own suggestion is taken too: OpenROAD's pin access is a build check.
     - ``make pins``; tests/test_pins.py
   * - P2
     - A Metal1 track inside a pin bar draws the access point next to a strap that the LEF leaves out.
     - costs days
     - Already held: every Metal1 shape that is not a pin is an obstruction in the LEF.
     - ``signoff run`` lef; tests/test_lef.py
   * - P3
     - A bar that covers a track by only 0.05 um gives no access point on it.
     - costs hours
     - Already held: a bar reaches 0.145 um beyond each access track.
     - tests/test_pins.py (one-track and two-track cases)
   * - P4
     - Band wiring is rarely possible, because the band also holds the gates' poly contacts.
     - note
     - Kept as an option of the model, which uses it only where it fits.
     - ``signoff run`` drc and lvs on both cells
   * - P5
     - A gate pad sized for Via1 alone (0.29 by 0.21 um) breaks M1.d.
     - costs hours
     - Already held: pads are 0.43 um long and Metal2 segments at least 0.72 um.
     - ``signoff run`` drc
   * - P6
     - With the gap maximised, deleting the spacing rule changes no central cell.
     - blocks a planted fault
     - The same as R1.
     - see R1
   * - P7
     - The row-length tier ranks below Metal1 length, so it only breaks exact ties.
     - note
     - Kept: Metal1 length has many exact ties, and the tier moved the B1 finger of bt_o21ai_1's NMOS row next to the others instead of at the far end of a stretch of net2 diffusion. Both cells still prove their width.
     - ``make library``
   * - P8
     - The guard contact bound holds for a pitch measured between contact centres, not along the ring.
     - note
     - The spec states that the pitch is the centre distance.
     - ``make hardening``; both judges measure centre distances (tests/test_check.py)

Findings of the first layouts
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - A rail tap that ends at the cell edge with its pSD and NWell breaks pSD.c1 and NW.e in the kit's deck.
     - blocks every cell
     - The rail template follows the kit: pSD 0.07 um and NWell 0.24 um beyond each edge. The NWell bottom is kept at or above the highest kit NWell bottom (1.75 um), so the extension can't reach a kit cell's n-diffusion.
     - ``signoff run`` drc and abutment.
   * - L2
     - With the sized fingers of bt_a21oi_1 (twelve PMOS fingers), the output sits between two contacts of the PMOS inner node, so a single Metal2 via lane can't join both nets.
     - blocks a central cell
     - A net's contacts in a row may instead be joined by Metal1 stubs into the gate band and a bar there, and its trunk then ends in the band. The model chooses for each net and row.
     - ``signoff run`` drc and lvs on bt_a21oi_1.
   * - L3
     - In bt_o21ai_1 every input has an even finger count, so the A1, A2 and B1 blocks of the PMOS row end on (VDD, VDD) or (net1, net1), (Y, Y) or (net1, net1), and (Y, Y) or (VDD, VDD). No chain of the three shares every diffusion, and a model without breaks is infeasible at every width.
     - blocks a central cell
     - The row may break between fingers. A break places a ring leg with its own guard contacts, meets it with a strip contact, and keeps poly and band Metal1 clear of it. A series node must be shared between its two fingers, so a break never strands it.
     - ``signoff run`` drc and lvs on bt_o21ai_1.

Review of the changed plan
--------------------------

The changes were the staged cell form, the maximised gap and its fault, the Liberty arcs with ``when``, the mismatch bench under signoff and the block's skew report. Rows C1 to C5 are the findings that the work so far covers.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The 10% limit holds only at the 10 fF reference load, while a fanout-one net in a block is 3 to 6 fF. The reviewer found every central cell over 10% at 3 fF before layout (bt_o21ai_1 13.7% at tt and 14.2% at ss), and bt_a21oi_1 at 10.6% at ss and 20 fF.
     - costs days
     - Every cell is sized for the worst of half, once and twice the reference load at tt and ss. The limit stays at the reference point, and the locked limits gain the stretch rows mismatch_loads_CELL at half and twice the load, printed on every run.
     - The mismatch_loads rows of ``signoff run`` (three points miss, listed in doc/spec.rst) and ``bitrue sizing search`` over the three loads. ``make block`` gives each cell's worst rise/fall mismatch at its routed load and slew (doc/block.rst).
   * - C2
     - With an output inverter only where the polarity needs it, B1 of a staged bt_o21ai_1 passes one stage and A1 and A2 three, which gave a 64% per-input spread against 19% with three stages on every input. Wider one-stage NMOS pairs made the one-stage mismatch worse.
     - costs days
     - Every input of a staged cell passes the same number of stages. bt_o21ai_1 is built as NOR2(A1, A2) and INV(B1), then NOR2, then INV, and doc/spec.rst states its delay against sg13g2_o21ai_1.
     - The rows mismatch_bt_o21ai_1 (7.8% at tt, 8.5% at ss) and spread_bt_o21ai_1 (6.7%, 6.3%) of ``signoff run``; tests/test_sizing.py checks three stages on every input.
   * - C3
     - Parallel compare paths start at Q or Q_N of sg13g2_dfrbp_1, whose CLK-to-Q and CLK-to-Q_N differ by 31 to 83 ps in the kit's Liberty, so the block's skew would measure the kit flip-flop. OpenSTA's worst arrival also takes the slowest ``when`` arc, which for bt_a21oi_1 B1 at ss shows +13.1 ps (A1 = 1, A2 = 0) and hides -13.4 ps (A1 = A2 = 0).
     - costs hours
     - Skew is measured from each path's first bitrue input pin, paths are grouped by launch pin, and each side state of the gate that ends a path is also timed under set_case_analysis with OpenSTA's default arcs disabled, so both signs appear.
     - ``make block`` (``bitrue skew``, summary in doc/block.rst); tests/test_block.py checks one path against its cells' Liberty tables at the loads the SPEF gives and that the side states time different arcs; tests/test_skew.py covers the report reader.
   * - C4
     - One ngspice process for one input and side state over the 7 by 7 grid took 8.9 s at tt and 11.4 s at ss on the schematic of bt_a21oi_1. Release 1 has 74 such combinations, so characterisation alone is about 12.5 minutes on two cores before parasitics, past its 12-minute budget, and the four central cells already take 90 s to solve against 2 minutes for ten.
     - costs hours
     - ``make test`` was benchmarked on two cores and the stage budgets were set from it (Build time in doc/spec.rst). Independent make targets now run side by side, so a single-threaded solve or test run no longer leaves a core idle. The release's time is an extrapolation until the single-event study and the block are built.
     - Build time in doc/spec.rst; *open* for the release (release1:study:ci_benchmark).
   * - C5
     - On a clean copy the sound model refuses the 1.98 um test case, so a fault command that solves the case and then runs the checker fails on the clean copy, where a fault's command must pass.
     - costs hours
     - The command is tests/test_model.py::test_np198_case_is_refused. It passes only when the vertical model proves tests/cases/model_np198.cdl infeasible, and fails on any other status. When the model finds the case feasible, as on the patched copy, the test draws it, prints what the checker finds and fails.
     - The [[fault]] np_spacing_deleted of ``signoff run``, which prints the checker's np_spacing violation at 1.980 um.

Review of the third plan
------------------------

The changes were the two-level model for staged cells, the scope of the NMOS-to-PMOS rule beside kit cells, the single-event study and the CI stage budgets. The reviewer reran the output-node critical charges and bt_o21ai_1's slower-edge ratio on the extracted netlists before working each case, and found no fault in the scope of the NMOS-to-PMOS rule.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The study as first planned (one process for each node, state and kind, every state bisected, 10 steps) took 196 s at tt and 182 s at ss on two cores for the four central cells at a 1 ps step, and signoff would run the library's study a second time. With the cross-check it came to about 19 minutes of CI.
     - blocks the CI limit
     - Every state is screened at a fixed charge in one process for each node, and only the two weakest states of each node and kind are bisected, at 2 ps. The 1 ps bisection repeats the weakest state of every node and kind at tt and the weakest node of each cell at ss. The library's study runs in CI only inside signoff's set_CELL benches, and ``make set`` adds the kit counterparts and the spacings. Budget: 3 minutes on two cores for the central cells and their kit counterparts.
     - ``make set`` at commit badfba1 took 171 s on two cores for the four central cells and their kit counterparts, and the set_CELL benches took 129 s of ``signoff run --only spec``. The whole ``.ci/run`` of commit 9201a0c took 1273 s on two cores (Build time in doc/spec.rst). *Open* for release 1, whose study is projected at about 7.4 minutes against 6 (release1:study:ci_benchmark).
   * - T2
     - The second bisection shares the pulse builder, the charge conversion, the kinds of strike and the state list with the first, so it can't catch an error in them. A reversed current source gave "no upset" at both steps and a halved amplitude doubled both results, and a hand-picked state had put sg13g2_o21ai_1 at 17.3 fC where the least over states is 13.0 fC.
     - blocks a requirement
     - The study's own code runs on cases with known answers: a bare 10 fF node (C x VDD/2 = 6.0 fC for either kind), an R-C node whose width and critical charge are worked out in closed form, and a small layout with known spacings. Every state is screened, so the least is taken over all of them.
     - tests/test_set.py on tests/cases/set_bare_high.spice, set_bare_low.spice and set_rc.spice; tests/test_spacing.py; the [[fault]] entries set_strike_reversed and set_charge_halved of ``signoff run``, whose patches reverse the nmos strike and halve the amplitude and must fail the bare-node case; tests/test_set.py also checks one critical charge and one width of bt_nand4_1 against separately written decks (``make crosscheck``).
   * - T3
     - Sizing can't bring a staged cell to 1.5 times the kit's slower edge while its inner wiring grows with it. On the extracted bt_o21ai_1 the slower edge is 1.83 (tt) and 1.99 (ss) times the kit's as drawn, 1.19 and 1.27 with no inner wiring and 1.53 and 1.65 with every stage quadrupled and its wiring too.
     - costs days
     - Each inner net of a staged cell gets a wiring budget in the cell-level problem of the two-level model, and the sizing bench includes the budgeted wiring. The sweep asked for about 1.4 fF on each inner net, but a net that passes over a third stage can't be held below about 9.3 to 9.7 um of wire, so the budget is 3.6 fF (9.73 um at 0.37 fF/um), the least under which no staged cell grows.
     - tests/test_staged.py (a budget one grid step under the longest inner net moves that net); tests/test_wiring_budget.py in ``make crosscheck`` (every inner net's extracted wiring against the budget, the bench's capacitor on xa of bt_a22oi_1 against its extraction within 25%); ``make compare`` at commit ba49d20 (doc/spec.rst, Inner-net wiring). *Open*: every staged cell misses the goal of 1.5 and 1.65 times the kit's slower edge, at up to 2.02 and 2.16 (staged:slower_edge:bt_o21ai_1, bt_a22oi_1 and bt_o22ai_1).
   * - T4
     - The characterisation budget assumed 14-transistor staged a22oi and o22ai cells and a 24-transistor a221oi, but the drawn staged bt_o21ai_1 has 17 devices where its one-finger form has 12, so release 1 has about 1,790 transistor-arcs a corner (15.5 minutes on two cores). The plan had also dropped the 4 minutes of the flat-model a22oi case, which stays as a listed miss.
     - costs hours
     - The projection counts staged cells at their drawn density and keeps the flat-model case. Each characterisation run ends once the cell is quiet, and a cell's arcs share one ngspice process, so the four cells take 31% less time (1.44 times as fast) with delays and transitions within 0.09 ps of the whole windows.
     - ``python -m bitrue.characterise`` on two cores took 159.8 s at commit a59041c and 110.8 s at commit 4910ff8, and ``make libdiff BEFORE=a59041c`` at 4910ff8 passed (Run length and Build time in doc/spec.rst). tests/test_staged.py solves the staged a22oi case with the two-level model, beside the flat model's listed miss in tests/test_model.py (layout:flat_model:model_a22oi_staged). *Open*: the release's two-core time (release1:study:ci_benchmark).

Review of the two-level model
-----------------------------

One reviewer with no part in the change read the requirements of the staged-cells work, the plan's sections on cell form, the CP-SAT model and staged cells, and the specification's section on staged cells with the wiring values of rules/hardening.toml. The reviewer worked cases on the drawn bt_o21ai_1, bt_a22oi_1 and bt_o22ai_1 with the project's own model, one worker and seed 7, and found no fault in the checker's verdicts, the reruns of the solves or the extracted delay figures.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - The budget is not the sweep's. bt_o21ai_1 is infeasible at every width from 12 to 40 sites with a budget of 1.35, 2.0, 2.5 or 2.9 fF, and bt_a22oi_1 at 3.5 fF, so 3.6 fF is where the staged cells can just be drawn, not where the goal is met.
     - blocks a requirement
     - None in this change. Every inner net has a riser across the 2.00 um NMOS-to-PMOS spacing in its driving stage and another in its receiving stage, about 4.2 um (1.5 fF) before any bar, so no two-row layout of a staged cell meets the 1.4 fF that the goal needs. A cell level that chose the riser tracks of inter-stage nets itself was tried: its Metal2 step of bt_o22ai_1 ended FEASIBLE after 884,095 conflicts, so it was not kept. The specification states the budget's basis and the miss.
     - doc/spec.rst (Inner-net wiring); *open* (staged:slower_edge:bt_o21ai_1, bt_a22oi_1 and bt_o22ai_1).
   * - W2
     - The two-level bt_o21ai_1 has a per-input spread of 15.7% at tt and 18.5% at ss after extraction, where the flat layout had 6.7% and 7.3%, because xb carries 1.87 fF and xa 3.21 fF. The specification called the cell better matched.
     - costs hours
     - The specification now gives the spread beside the other figures and says that input matching is lost. The two-level model still draws bt_o21ai_1 for its faster edge, lower rise/fall mismatch and a solve far inside the limit. Holding the inner nets of one depth to equal wiring is left to the matched-inputs work.
     - doc/spec.rst (Staged cells, After extraction); *open* (stretch:spec:spread_bt_o21ai_1).
   * - W3
     - The conversion from the model's wire length to capacitance is a fit (0.37 fF/um), while single nets extract at 0.29 to 0.47 fF/um. bt_o21ai_1's z extracts at 3.58 fF, 0.02 fF under the budget, with 1.42 um of budget left in the model.
     - costs hours
     - None now. The least-squares fit and its spread are stated, and the extracted wiring of every inner net is held to the budget in ``make crosscheck``, so a layout that passes the model and not the extraction fails CI.
     - tests/test_wiring_budget.py.
   * - W4
     - A six-stage bt_a221oi_1 written under the plan's rules (not a sized cell) found no width up to 37 sites under the 3.6 fF budget in 25 minutes, and without it took 1,295 s, because the width search starts at the flat lower bound (12 sites) where the solved stages add up to 51.
     - blocks a requirement if bt_a221oi_1 is staged
     - None in this change. The cell's form is chosen by measurement in the release-1 cells work, and a lower bound from the stage widths comes with it if it is staged.
     - *open* (release1:cell:bt_a221oi_1).
   * - W5
     - An inner net that two stages take is refused, and the planned flip-flop's nets each feed several stages.
     - costs days
     - None now. The model refuses such a cell with the cell's and the net's name, so nothing is drawn wrong.
     - tests/test_staged.py (model_fanout_staged); *open* for release 2.
   * - W6
     - The solve report left out the infeasible widths and the vertical template, so bt_a22oi_1 read 26,919 conflicts and 54.3 s where 7,694 conflicts and 20.3 s more were spent. The specification said the figures were summed over every width tried.
     - costs hours
     - The report now sums the vertical template, every width and every step, and for a staged cell every stage.
     - tests/test_staged.py (the report's conflicts against the sum of its lines); doc/spec.rst (Cells).

Review of split nets and the stepwise objective
-----------------------------------------------

The changes were: an inner net may use a contact track and a gate track joined by a Metal1 bar between the rings, the objective is solved one step at a time with each step proven and fixed, the limit went from 200,000 to 500,000 conflicts a solve, and the first riser is kept in the left half of the cell. One reviewer with no part in the change read the plan, the specification's sections on the row template, wiring and pins, and a description of the change, but not the source. The reviewer ran the kit's DRC and LVS on the drawn bt_o21ai_1 and bt_a21oi_1 and on a staged o22ai, and the project's solver, LEF writer and pin access check on those and on a staged a22oi. Signoff, abutment with kit cells and a routed block were not run. The drawn bt_o21ai_1 passed DRC and LVS, its joins meet M1.a, M1.b, V1.c and V1.c1, and a two-core solve drew the same bytes.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - A staged a22oi (NAND2, NAND2, NAND2, inverter, every device x1, 0.46 and 0.36 um) is infeasible from 10 to 21 sites and feasible at 22, but its Metal2 step ends FEASIBLE at the limit (687,491 conflicts reported), and still FEASIBLE after 3,187,491 conflicts with a limit of 3,000,000. The build stops.
     - blocks a cell of the next step (bt_a22oi_1)
     - None yet. The case is kept as tests/cases/model_a22oi_staged.cdl and held as a listed miss. The reviewer's proposals (start each step from the last step's solution, lower bounds on each net's Metal2, breaking the symmetry between interchangeable stages) are open.
     - tests/test_model.py::test_staged_a22oi_case_proves_every_step (expected to fail until fixed); *open* (release1:cell:bt_a22oi_1).
   * - V2
     - The conflict count depends on net names. Renaming the inner nets of bt_o21ai_1, or swapping A1 and A2, drew the same layout, but its Metal2 step took 175,456 to 294,652 conflicts (up to 59% of the limit) and 157 to 324 s. A rename or an OR-Tools update can push a passing cell past the limit.
     - costs hours
     - build/solve/NAME.json gives the conflicts of every step and the limit, and doc/spec.rst gives the largest step of each cell. OR-Tools stays pinned. No automatic margin check was added.
     - build/solve/NAME.json; doc/spec.rst (Cells).
   * - V3
     - The plan allows 2 minutes to solve the library on two cores. The four drawn cells take 198 s on two cores, and bt_o21ai_1 alone 157 to 198 s. The count that CP-SAT reports can pass the limit (687,491 at 500,000).
     - costs hours
     - doc/spec.rst gives the measured times (135 s for the four solves on two cores, two at a time, at commit 04a33b4) and says that the count is CP-SAT's own. The release's two-core time stays pending.
     - doc/spec.rst (Cells, Build time); *open* (release1:study:ci_benchmark).
   * - V4
     - The specification still described one trunk per net, one island per row, a limit of 200,000 conflicts and a 21-site bt_o21ai_1, and did not say that joins share the lane between the rings with the pins.
     - costs hours
     - doc/spec.rst was brought up to date in the same change. The plan's shared copy is not the project's to edit.
     - doc/spec.rst (Transistor rows and wiring, Pins, Cells).
   * - V5
     - The mirror rule holds only while the model treats both edges alike, and the kit envelope's Metal1 differs by side (0.105 and 0.125 um).
     - note
     - Already held: the template takes the smaller inset of the two sides for each layer and applies it at both edges, so the model is the same under a mirror.
     - tests/test_envelope.py; ``signoff run`` abutment in every flip.
   * - V6
     - The lane between the rings holds one row of Metal1, and bt_o21ai_1 fills 10.85 um of its 12.0 um. A flip-flop will need more joins than one row holds.
     - note
     - None now; the next release's cells will show whether a second lane is needed.
     - *open* for the next release.
   * - V7
     - A1, A2 and Y of bt_o21ai_1 have exactly two access points, the least that the specification allows.
     - note
     - None; two is the rule.
     - ``make pins``.

Findings of characterisation
----------------------------

These were found while the characteriser was built and checked against separately written decks and signoff's own simulations.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K1
     - The mismatch bench switched the input up and, 1.5 ns later in the same run, down again. The inner nodes of a series stack had not settled by then, so the second edge was fast. The rising output of bt_nor4_1 from input B came out 11% fast at tt and 10 fF, and its worst mismatch read 5.9% where it is 11.6%, over the 10% limit. Characterised the same way, its Liberty delays were up to 30% low.
     - blocks a central cell
     - Every bench and the characteriser simulate each edge in a run of its own from the DC operating point. bt_nor4_1 was resized to 0.32 um NMOS and 0.50 um PMOS fingers and meets the limit with 7.8% at tt.
     - tests/test_crosscheck.py (bt_nor4_1 input B against separately written decks, one for each edge); tests/test_delay.py checks the two runs of the deck; the row mismatch_bt_nor4_1 of ``signoff run``.
   * - K2
     - With a fixed longest time step of 20 ps, the output transition at a slow input edge and a light load came out 3 ps (5%) high against a 2 ps step, at the edge of the 5% that signoff allows.
     - costs hours
     - The longest step grows with the load from 8 ps (8 ps plus 200 ps a pF, and at most 1/200 of the window).
     - The run against 2 ps steps in doc/spec.rst (Characterisation); signoff's arcs check.
   * - K3
     - Leakage taken from VDD alone came out up to 3 times below signoff's figure for the states with high inputs, because the gate current of a high input is drawn through the cell too.
     - note
     - Leakage is the power of every source in a DC operating point.
     - tests/test_liberty_crosscheck.py (a DC operating point of every source within 1%); signoff's arcs check.

Review of the fourth plan
-------------------------

The changes were position-balanced stacks with several poly bars per gate net, the datasheets, the release projection and the detector's kit column. Row F2 is the one that the matched-inputs work covers.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F2
     - The layout model gave each gate net one poly bar over all of its gates in a row and kept the bars of different nets apart, so two chains that each hold every input made every bar overlap, and a reversed-pair bt_nand4_1 was infeasible at every width. A gate pad needs a 0.48 um pitch where a series stack has 0.31 um.
     - costs days
     - A net that gates several devices in a row gets a bar, a pad and a riser for each device, and its risers meet in one wire in one of five lanes (doc/spec.rst, Transistor rows and wiring). The pads are not staggered into a second band, because the template has one gate-contact band for each row, so gates with their own bars spread to the pad pitch. Each chain has its own inner nets in the CDL. The six cells drawn before gave byte-identical layouts. The cyclic bt_nor4_1 has no layout at any width from 15 to 40 sites and stays listed (layout:balanced:model_nor4_cyclic).
     - tests/test_model.py (the reversed-pair bt_nand4_1 case reaches a proven optimum at 24 sites; the cyclic bt_nor4_1 case is a listed miss); ``signoff run`` at commits 481d49d and 495667a passes drc, lvs and routed with the balanced bt_nand4_1 and bt_a21oi_1.

Review of the balanced stacks
-----------------------------

One reviewer with no part in the change read the requirements of the matched-inputs work, the plan's section on matched inputs, the specification's sections on rows, wiring, pins and stack forms, and a description of the change with its first results. The reviewer compared the solver models of the old and the changed code on 24 cases and found them identical, checked 22 sampled solutions for spacing between nets, forced near misses between shapes of one net, and solved trial drive-2 forms, with one worker and seed 7. The reviewer found the reading of the cyclic bt_nor4_1 right, for a stronger reason: with three or more chains a stack of height h needs h + 1 wires across the middle of the row, and only four lanes can carry them, so no join topology draws it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - The requirements, the plan and row F2 ask for pads staggered between two contact bands. The template has one gate-contact band for each row. Below the NMOS row 0.33 um is left where a gate contact needs 0.44 um, the band above it is exactly 0.44 um, and in bt_nand4_1 the two fingers and the 2.00 um NMOS-to-PMOS spacing fill the rest. A second row of pads would need about 0.34 um taken from the fingers or from the spacing.
     - blocks a requirement as written
     - None in this template. Gates with bars of their own are spread instead, and the cost is given in sites (22 to 24 for bt_nand4_1, 18 to 20 for bt_a21oi_1 with its resized PMOS). Listed as layout:balanced:staggered_pads.
     - *open*; the template values in build/solve/CELL.json
   * - B2
     - The specification gave a pad pitch of 0.48 um. A pad's Metal1 is 0.43 um long to meet the Metal1 area rule, so pads of two nets lie two tracks (0.96 um) apart.
     - costs hours
     - The text is corrected. A square pad of the same area (about 0.30 by 0.305 um) would leave 0.18 um between pads on neighbouring tracks, if the via lane moves down by 0.025 um. It was not tried.
     - doc/spec.rst (Transistor rows and wiring)
   * - B3
     - The room that the pads need goes into diffusion, because the last step only shortens the rows. In the reversed-pair bt_nand4_1 of commit 481d49d the drain of Y in the NMOS row was 2.44 um long against 0.38 um, and Y's junction area 3.6 times the old one. In the layout of commit 495667a Y's NMOS drain is 1.31 um and one inner node 1.96 um long. This slows the output and enlarges Y's collection area.
     - costs days
     - None now. Weighting the length of each diffusion, or breaking a long gap with a ring leg and two contacts, would shorten it. The measured delays include it: the slower edge of bt_nand4_1 is 1.05 and 1.06 times the kit's at tt and ss against 1.07 and 1.05 in the old stack. Listed as layout:balanced:drain_length.
     - *open*; ``make compare``
   * - B4
     - The single-event study reports each node's least critical charge and no collection area. A longer diffusion raises a node's capacitance and its critical charge while its area grows, so a stretched node can look harder.
     - costs hours
     - None now. Listed as set:study:collection_area, with the drain area of each node (AD and AS of the extracted netlist) as the figure to add.
     - *open*
   * - B5
     - Nothing kept two shapes of the same net apart. Forced solves of a stacked inverter gave a 0.05 um Metal1 gap between two pads of one net, a poly gap under 0.18 um between two of its bars and 0.12 um between a pin bar and its own pad. No unforced solution had one.
     - costs hours
     - Two poly bars or two Metal1 shapes in one lane of a net with several bars now either overlap into one or keep the space. Cells with one bar for each net keep their old model.
     - tests/test_model.py (the stacked inverter's near misses are infeasible)
   * - B6
     - CP-SAT holds the conflict limit in each of its inner searches, so a step can end past it. A trial bt_nor3_2 of six chains took 851,274 conflicts in its Metal1 step under the 500,000 limit and ended OPTIMAL.
     - costs days
     - Every step now fails when it ends past the limit, with the cell, the width and the count.
     - tests/test_model.py (a step of the inverter that takes 3 conflicts under a limit of 2 fails)
   * - B7
     - The stated forms are a reversed pair of exactly two chains and a cyclic set of as many chains as inputs, so a drive-2 cell whose stack has four or six fingers a device has no stated balanced form.
     - costs hours
     - None now. The forms of bt_a21oi_2, bt_nand3_2 and bt_nor3_2 are chosen with those cells, and repeated pairs would be stated then. Listed as release1:form:drive2_balanced.
     - *open*
   * - B8
     - The listed miss of the cyclic bt_nor4_1 took any SolveError, which a limited-out solve also raises.
     - note
     - The test counts only a proof of infeasibility as the listed miss and fails on any other status.
     - tests/test_model.py
   * - B9
     - Pin access was shown one pin at a time. In the reversed-pair bt_nand4_1, Y, C and D share access tracks, and one Metal2 join covers the via lane above them, so all three must leave downward on different tracks.
     - note
     - None beyond the block. The detector routes every pin of its 80 bt_nand4_1 and 16 bt_a21oi_1 instances, and the routed check passes.
     - ``make pins``; ``signoff run`` (routed)
   * - B10
     - The specification still said that a port has one trunk on one track, which is false for balanced inputs.
     - note
     - Reworded.
     - doc/spec.rst
   * - B11
     - The reversed pair barely moves bt_a21oi_1's spread (13.2% to 13.0% at ss and 10 fF with the old fingers) and costs conflicts, diffusion on Y and two inner nodes.
     - note
     - None. The pair gives A1 and A2 one delay, so paths that enter the gate on A1 and on A2 match, and with six PMOS fingers on each A input the cell meets the mismatch limit at every load. The costs are given in the specification's table.
     - doc/spec.rst (Choosing the stack form)
   * - B12
     - Several bars per net were also meant to serve the flip-flop, whose clock nets gate devices all along the row. With three or more chains every input and Y cross the middle of the row, and only four lanes can carry wires there, so two clock nets that span the row use two of them.
     - note
     - None now. The flip-flop is a release-2 cell, and its form is checked when it is drawn.
     - *open*; the flip-flop of release 2

Findings of the hardening checks
--------------------------------

These were found while the checker, the deck and the mixed row were built, and by the seeded fault draw (``bitrue mutate``).

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - Across a junction in the mixed row, a kit diffusion of the other type comes within 2.00 um of a diffusion of bt_a21oi_1, bt_o21ai_1 or bt_nor4_1 beside 42 kit cells, down to 1.606 um (the NMOS of sg13g2_and3_2 and of sg13g2_nor4_2 beside the PMOS of bt_nor4_1). Only bt_nand4_1 keeps 2.00 um everywhere. The NMOS-to-PMOS rule is stated for library diffusions, so this breaks no rule, but the spacing between a library cell and an unhardened neighbour is less than the library's own.
     - note
     - None now. Holding 2.00 um to any kit diffusion would set library diffusions up to about 1.55 um (NMOS) and 1.34 um (PMOS) from the cell edge instead of at least 1.05 and 0.70 um, measured on the bounding boxes of the kit diffusions, so a row whose diffusion now comes to its least inset would grow by about 1 um. Whether a library cell must keep its spacing to unhardened neighbours is a question for the next review of the plan.
     - junction_np_least_um of ``make hardening``, printed by both judges.
   * - H2
     - A cut in a ring's Metal1 strap that removes no contact survives both judges, because the strap is a closed loop and every contact stays joined to its rail the other way round.
     - note
     - None. The rule asks that every guard contact be joined to its rail, which still holds. A second cut in the same loop floats the contacts between the cuts, and ring_connection fails it.
     - tests/test_check.py (floating ring); ``python -m bitrue.mutate --seed 2026 --count 40`` at commit 0f4e206, in which 8 of 13 strap cuts survived, all of this kind.
   * - H3
     - A rail tap pulled 5 nm in from the cell edge breaks no hardening rule, so the deck passes it. Only the checker's template rules see it.
     - note
     - None. The rail taps belong to the row template, which the checker holds on every drawn cell, and signoff's abutment check runs the kit's deck on abutted cells.
     - template_rail_tap of ``make hardening``; ``signoff run`` abutment.
   * - H4
     - A PMOS diffusion of bt_nor4_1 that lies beyond the ends of the NMOS row, moved 5 nm toward it, survives both judges.
     - note
     - None. The moved diffusion still keeps 2.003 um from the nearest NMOS diffusion, across the corner, so no rule is broken.
     - ``python -m bitrue.mutate --seed 2026 --count 40`` at commit 0f4e206, in which 5 of 11 moved diffusions survived, all of this kind.
