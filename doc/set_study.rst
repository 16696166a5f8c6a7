Single-event transient study
============================

A particle strike on a drain diffusion of a bitrue cell must disturb its path of the output driver as little as the cell allows. This study gives, for every node of each drawn cell, the least charge that upsets the output Y and the width of the transient that a fixed charge leaves at Y, beside the same figures of the kit cell that a user would otherwise place. The strike, the search and every setting with its reason are given in doc/spec.rst (Single-event transient study).

Every figure below is from ``make set`` at commit 495667a, which ran the whole study on the netlists that ``signoff extract`` writes, and ``bitrue set-report`` on its records. That commit draws the NMOS stacks of bt_a21oi_1 and bt_nand4_1 as reversed pairs of chains (doc/spec.rst, Stack forms), and the figures of the other cells and of the kit counterparts are the same as at commit ba49d20. ``signoff run`` gives the same library figures in its set_CELL benches. To run the study of one cell yourself, use::

   .venv/bin/bitrue set bt_nand4_1 --corner tt --corner ss

The records go to build/set/CELL/CORNER.json, and ``.venv/bin/bitrue set-report`` prints the tables from them.

Beside the kit
--------------

The table gives each cell's least critical charge over every node and state for each kind of strike, the kit counterpart's beside it, the weaker kind's ratio to the kit's weaker kind, and the width at the reference charge (50 fC) of the node with the least critical charge. The last column is the largest difference between the 2 ps and the 1 ps bisection (the tolerance is 1 %).

==========  ======  ========  ============  ========  ============  ==============  =========  =============  ===============
Cell        Corner  nmos, fC  Kit nmos, fC  pmos, fC  Kit pmos, fC  Weaker / kit's  Width, ps  Kit width, ps  Disagreement, %
==========  ======  ========  ============  ========  ============  ==============  =========  =============  ===============
bt_a21oi_1  tt      20.5      17.7          21.7      21.6          1.15            267        276            0.13
bt_a21oi_1  ss      15.3      13.4          15.7      15.3          1.14            387        387            0.05
bt_o21ai_1  tt      13.7      16.9          21.1      21.4          0.81            239        344            0.22
bt_o21ai_1  ss      10.9      12.9          14.7      15.2          0.84            314        485            0.05
bt_nand4_1  tt      17.3      26.0          18.3      17.4          0.99            384        354            0.13
bt_nand4_1  ss      13.4      18.9          14.0      13.3          1.01            563        522            0.13
bt_nor4_1   tt      21.2      15.0          21.2      30.9          1.41            345        465            0.22
bt_nor4_1   ss      16.4      12.0          15.8      21.1          1.31            434        671            0.22
bt_a22oi_1  tt      16.5      18.4          13.2      22.0          0.72            363        284            0.13
bt_a22oi_1  ss      12.6      14.0          10.1      15.8          0.73            531        402            0.05
bt_o22ai_1  tt      11.4      16.9          18.1      21.4          0.68            394        344            0.22
bt_o22ai_1  ss      9.1       12.9          13.1      15.2          0.70            564        485            0.13
==========  ======  ========  ============  ========  ============  ==============  =========  =============  ===============

Every difference between the two bisections lies within their own resolution (0.29 %, half of each last bracket), so the 1 ps step moves no critical charge measurably. The second bisection's bracket is set from the first result, so its last bracket can only fall on a few points near it, and the differences take only the values 0.05, 0.13 and 0.22 %.

The library is not yet harder than the kit by its circuits. The weaker kind of bt_a21oi_1 and bt_nor4_1 takes 1.14 to 1.41 times the kit's charge, that of bt_nand4_1 0.99 to 1.01 times, and that of the staged cells 0.68 to 0.84 times. Sizing for equal rise and fall delay gives up the kit's strong edge. The kit's sg13g2_nand4_1 has a 1.12 um PMOS for each input, which restores its output after an nmos strike with 26.0 fC at tt, while bt_nand4_1's 0.42 um PMOS lets 17.3 fC upset it. The same holds for the nmos side of sg13g2_nor4_1 against bt_nor4_1. In exchange, the two kinds of bt_a21oi_1, bt_nand4_1 and bt_nor4_1 lie closer together than the kit's, and bt_a21oi_1 and bt_nor4_1 leave a transient at the reference charge no longer than their kit counterpart's at the weakest node (267 to 434 ps against 276 to 671 ps). bt_nand4_1 leaves a longer one (384 and 563 ps against 354 and 522 ps).

The reversed pairs made bt_nand4_1 harder: its output needs 17.3 fC for an nmos strike at tt, where the stack of two-finger devices needed 16.4 fC. Each chain's inner nodes are single shared diffusions with no wire, and the least of them, n1b and n1a next to Y, need 17.8 and 18.1 fC at tt (14.0 and 14.3 fC at ss), against 17.7 fC (13.9 fC) for net1 of the old stack. The study gives no collection area, and the balanced stack's output drain is longer than the old one's (doc/design_review.rst, Review of the balanced stacks, B3 and B4). In bt_a21oi_1, n1a and n1b need 20.7 fC at tt and 15.7 fC at ss, against 20.6 and 15.5 fC for net1.

The staged cells have inner nodes that are weaker than their output, because every stage has one finger of 0.32 um NMOS and 0.50 um PMOS (two PMOS fingers of 0.36 um in bt_o21ai_1) and a strike on an inner node is amplified by the stages after it. At tt the least critical charge of bt_o21ai_1 is that of xb (13.7 fC, nmos), of bt_a22oi_1 that of z (13.2 fC, pmos) and of bt_o22ai_1 that of z (11.4 fC, nmos), while their outputs need 16.4 to 19.7 fC. A harder output stage alone therefore does not make these cells harder (doc/spec.rst, Cost of a harder cell). The transient that their weakest node leaves is also longer than the kit's in bt_a22oi_1 and bt_o22ai_1 (363 and 394 ps against 284 and 344 ps at tt).

Node spacings
-------------

Every drain diffusion lies 0.21 to 0.33 um from the inner edge of its own guard ring and at least 2.00 um from the nearest diffusion of the other kind, which is the library's NMOS-to-PMOS rule. Within one island, diffusions of two nodes are separated only by a gate (0.13 um), so a strike between them can be collected by both. The staged cells place some of their nodes in separate islands, 0.86 to 3.46 um apart, because their stages are drawn side by side with a ring leg between them where they share no supply diffusion. The spacings come from the drawn GDS and KLayout's own extraction (``bitrue spacing``).

Each cell
---------

Each table gives, for every node and kind of strike, the least critical charge at tt and at ss with the input state in which it occurs, the width at the reference charge in that state, and the node's three spacings. A width of "no crossing" means that the reference charge does not upset Y.

bt_a21oi_1
~~~~~~~~~~

sg13g2_a21oi_1 (kit counterpart), least critical charge: nmos 17.7 fC at tt and 13.4 fC at ss, pmos 21.6 fC at tt and 15.3 fC at ss.

====  ======  =====================  =====================  ===============  ========  ============  ========
Node  Strike  Qcrit tt, fC (state)   Qcrit ss, fC (state)   Width tt/ss, ps  Ring, um  Opposite, um  Same, um
====  ======  =====================  =====================  ===============  ========  ============  ========
Y     nmos    20.5 (A1=0 A2=1 B1=0)  15.3 (A1=0 A2=1 B1=0)  267 / 387        0.330     2.000         0.130
Y     pmos    21.7 (A1=0 A2=0 B1=1)  15.7 (A1=0 A2=0 B1=1)  245 / 371        0.330     2.129         0.130
net2  pmos    27.3 (A1=1 A2=1 B1=0)  20.4 (A1=1 A2=1 B1=0)  201 / 331        0.210     2.000         0.130
n1b   nmos    20.7 (A1=0 A2=1 B1=0)  15.7 (A1=0 A2=1 B1=0)  239 / 323        0.330     2.000         0.130
n1a   nmos    20.7 (A1=1 A2=0 B1=0)  15.7 (A1=1 A2=0 B1=0)  239 / 323        0.330     2.000         0.130
====  ======  =====================  =====================  ===============  ========  ============  ========

bt_o21ai_1
~~~~~~~~~~

sg13g2_o21ai_1 (kit counterpart), least critical charge: nmos 16.9 fC at tt and 12.9 fC at ss, pmos 21.4 fC at tt and 15.2 fC at ss.

====  ======  =====================  =====================  ===============  ========  ============  ========
Node  Strike  Qcrit tt, fC (state)   Qcrit ss, fC (state)   Width tt/ss, ps  Ring, um  Opposite, um  Same, um
====  ======  =====================  =====================  ===============  ========  ============  ========
Y     nmos    19.7 (A1=0 A2=0 B1=0)  14.4 (A1=0 A2=0 B1=0)  231 / 327        0.210     2.000         1.785
Y     pmos    22.5 (A1=0 A2=1 B1=1)  15.7 (A1=0 A2=1 B1=1)  212 / 319        0.330     2.000         2.035
xa    nmos    16.0 (A1=0 A2=0 B1=1)  13.0 (A1=0 A2=0 B1=1)  264 / 360        0.330     2.000         3.460
xa    pmos    23.5 (A1=0 A2=1 B1=1)  16.9 (A1=0 A2=1 B1=1)  254 / 387        0.330     2.000         0.130
net2  pmos    26.8 (A1=0 A2=0 B1=1)  19.7 (A1=0 A2=0 B1=1)  210 / 310        0.330     2.000         0.130
z     nmos    14.6 (A1=0 A2=1 B1=1)  11.4 (A1=1 A2=1 B1=1)  335 / 482        0.330     2.000         2.470
z     pmos    25.0 (A1=0 A2=1 B1=0)  18.0 (A1=1 A2=1 B1=0)  228 / 339        0.330     2.000         0.130
xb    nmos    13.7 (A1=0 A2=1 B1=0)  10.9 (A1=0 A2=1 B1=0)  239 / 314        0.330     2.000         1.785
xb    pmos    21.1 (A1=0 A2=1 B1=1)  14.7 (A1=0 A2=1 B1=1)  235 / 350        0.330     2.001         1.590
net1  pmos    25.4 (A1=1 A2=0 B1=1)  18.6 (A1=1 A2=0 B1=1)  244 / 371        0.295     2.000         0.130
====  ======  =====================  =====================  ===============  ========  ============  ========

bt_nand4_1
~~~~~~~~~~

sg13g2_nand4_1 (kit counterpart), least critical charge: nmos 26.0 fC at tt and 18.9 fC at ss, pmos 17.4 fC at tt and 13.3 fC at ss.

====  ======  ======================  ======================  ===============  ========  ============  ========
Node  Strike  Qcrit tt, fC (state)    Qcrit ss, fC (state)    Width tt/ss, ps  Ring, um  Opposite, um  Same, um
====  ======  ======================  ======================  ===============  ========  ============  ========
Y     nmos    17.3 (A=0 B=1 C=1 D=1)  13.4 (A=0 B=1 C=1 D=1)  384 / 563        0.330     2.000         0.130
Y     pmos    18.3 (A=1 B=1 C=1 D=1)  14.0 (A=1 B=1 C=1 D=1)  372 / 572        0.330     2.000         none
n1a   nmos    18.1 (A=1 B=0 C=1 D=1)  14.3 (A=1 B=0 C=1 D=1)  358 / 480        0.330     2.094         0.130
n2a   nmos    19.0 (A=1 B=1 C=0 D=1)  15.6 (A=1 B=1 C=0 D=1)  289 / 356        0.330     3.368         0.130
n3a   nmos    21.2 (A=1 B=1 C=1 D=0)  19.2 (A=1 B=1 C=1 D=0)  231 / 269        0.330     3.765         0.130
n1b   nmos    17.8 (A=1 B=1 C=0 D=1)  14.0 (A=1 B=1 C=0 D=1)  356 / 475        0.330     2.000         0.130
n3b   nmos    20.8 (A=0 B=1 C=1 D=1)  18.7 (A=0 B=1 C=1 D=1)  232 / 271        0.330     2.000         0.130
n2b   nmos    18.7 (A=1 B=0 C=1 D=1)  15.3 (A=1 B=0 C=1 D=1)  287 / 351        0.330     2.000         0.130
====  ======  ======================  ======================  ===============  ========  ============  ========

bt_nor4_1
~~~~~~~~~

sg13g2_nor4_1 (kit counterpart), least critical charge: nmos 15.0 fC at tt and 12.0 fC at ss, pmos 30.9 fC at tt and 21.1 fC at ss.

====  ======  ======================  ======================  ===============  ========  ============  ========
Node  Strike  Qcrit tt, fC (state)    Qcrit ss, fC (state)    Width tt/ss, ps  Ring, um  Opposite, um  Same, um
====  ======  ======================  ======================  ===============  ========  ============  ========
Y     nmos    21.2 (A=0 B=0 C=0 D=0)  16.4 (A=0 B=0 C=0 D=0)  345 / 511        0.330     2.000         none
Y     pmos    21.2 (A=0 B=0 C=0 D=1)  15.8 (A=0 B=0 C=0 D=1)  284 / 434        0.330     2.117         0.130
net2  pmos    26.2 (A=0 B=1 C=0 D=0)  20.2 (A=0 B=1 C=0 D=0)  279 / 481        0.330     2.000         0.130
net3  pmos    23.3 (A=0 B=0 C=1 D=0)  17.7 (A=0 B=0 C=1 D=0)  295 / 483        0.235     2.000         0.130
net1  pmos    28.9 (A=1 B=0 C=0 D=0)  22.7 (A=1 B=0 C=0 D=0)  244 / 420        0.330     2.000         0.130
====  ======  ======================  ======================  ===============  ========  ============  ========

bt_a22oi_1
~~~~~~~~~~

sg13g2_a22oi_1 (kit counterpart), least critical charge: nmos 18.4 fC at tt and 14.0 fC at ss, pmos 22.0 fC at tt and 15.8 fC at ss.

====  ======  ==========================  ==========================  ===============  ========  ============  ========
Node  Strike  Qcrit tt, fC (state)        Qcrit ss, fC (state)        Width tt/ss, ps  Ring, um  Opposite, um  Same, um
====  ======  ==========================  ==========================  ===============  ========  ============  ========
Y     nmos    16.6 (A1=0 A2=0 B1=0 B2=0)  12.6 (A1=0 A2=0 B1=0 B2=0)  302 / 422        0.330     2.000         1.650
Y     pmos    18.3 (A1=1 A2=1 B1=1 B2=1)  13.2 (A1=1 A2=1 B1=1 B2=1)  271 / 397        0.330     2.000         1.655
xa    nmos    17.2 (A1=0 A2=1 B1=0 B2=1)  13.3 (A1=0 A2=1 B1=0 B2=1)  318 / 457        0.330     2.000         0.130
xa    pmos    14.4 (A1=1 A2=1 B1=0 B2=1)  11.4 (A1=1 A2=1 B1=0 B2=1)  284 / 400        0.330     2.000         1.655
z     nmos    18.4 (A1=1 A2=1 B1=0 B2=0)  14.5 (A1=0 A2=1 B1=1 B2=1)  291 / 428        0.330     2.000         0.130
z     pmos    13.2 (A1=0 A2=0 B1=0 B2=0)  10.1 (A1=0 A2=0 B1=0 B2=0)  363 / 531        0.330     2.000         0.860
xb    nmos    16.5 (A1=0 A2=1 B1=0 B2=1)  12.6 (A1=0 A2=1 B1=0 B2=1)  308 / 442        0.330     2.000         0.130
xb    pmos    14.1 (A1=0 A2=1 B1=1 B2=1)  11.4 (A1=0 A2=1 B1=1 B2=1)  252 / 343        0.330     2.000         0.860
net1  nmos    17.7 (A1=1 A2=0 B1=0 B2=1)  13.9 (A1=1 A2=0 B1=0 B2=1)  305 / 432        0.330     2.000         0.130
net3  nmos    18.7 (A1=0 A2=1 B1=1 B2=1)  15.0 (A1=0 A2=1 B1=1 B2=1)  269 / 378        0.330     2.000         0.130
net2  nmos    16.9 (A1=0 A2=1 B1=1 B2=0)  13.2 (A1=0 A2=1 B1=1 B2=0)  297 / 419        0.330     2.000         0.130
====  ======  ==========================  ==========================  ===============  ========  ============  ========

bt_o22ai_1
~~~~~~~~~~

sg13g2_o21ai_1 (kit counterpart), least critical charge: nmos 16.9 fC at tt and 12.9 fC at ss, pmos 21.4 fC at tt and 15.2 fC at ss.

====  ======  ==========================  ==========================  ===============  ========  ============  ========
Node  Strike  Qcrit tt, fC (state)        Qcrit ss, fC (state)        Width tt/ss, ps  Ring, um  Opposite, um  Same, um
====  ======  ==========================  ==========================  ===============  ========  ============  ========
Y     nmos    16.4 (A1=0 A2=0 B1=0 B2=0)  12.4 (A1=0 A2=0 B1=0 B2=0)  297 / 414        0.210     2.000         1.640
Y     pmos    18.5 (A1=1 A2=0 B1=1 B2=1)  13.3 (A1=0 A2=1 B1=1 B2=1)  276 / 405        0.330     2.000         1.865
net1  pmos    19.1 (A1=0 A2=1 B1=0 B2=1)  14.2 (A1=0 A2=1 B1=0 B2=1)  271 / 403        0.330     2.000         0.130
xa    nmos    12.3 (A1=0 A2=0 B1=0 B2=1)  10.1 (A1=0 A2=0 B1=0 B2=1)  315 / 425        0.330     2.000         2.020
xa    pmos    18.1 (A1=1 A2=0 B1=0 B2=1)  13.1 (A1=1 A2=0 B1=0 B2=1)  293 / 436        0.330     2.000         0.130
net3  pmos    21.5 (A1=1 A2=1 B1=0 B2=0)  16.3 (A1=1 A2=1 B1=0 B2=0)  252 / 367        0.330     2.000         0.130
z     nmos    11.4 (A1=1 A2=1 B1=0 B2=1)  9.1 (A1=1 A2=1 B1=1 B2=1)   394 / 564        0.330     2.000         1.640
z     pmos    20.9 (A1=0 A2=1 B1=0 B2=0)  15.5 (A1=0 A2=1 B1=0 B2=0)  294 / 430        0.330     2.000         0.130
xb    nmos    13.0 (A1=0 A2=1 B1=0 B2=0)  11.0 (A1=0 A2=1 B1=0 B2=0)  301 / 403        0.330     2.000         2.440
xb    pmos    18.6 (A1=0 A2=1 B1=1 B2=0)  13.5 (A1=0 A2=1 B1=1 B2=0)  302 / 455        0.330     2.000         0.130
net2  pmos    19.7 (A1=0 A2=1 B1=0 B2=1)  14.7 (A1=0 A2=1 B1=0 B2=1)  279 / 419        0.330     2.000         0.130
====  ======  ==========================  ==========================  ===============  ========  ============  ========

Checks of the study
-------------------

The study's own code runs on cases with a known answer in the unit tests (tests/test_set.py). A bare 10 fF node with no restoring device must take C x VDD/2 = 6.0 fC for either kind of strike, so a reversed strike source ("no upset") or a halved amplitude (12.0 fC) fails it. ``signoff run`` plants both errors as the faults set_strike_reversed and set_charge_halved and requires the test to fail. An R-C node (10 kohm, 10 fF) must give the width and the critical charge that its closed-form response gives. At commit badfba1 the bare node took 5.98 fC, and the R-C node's width was 268.55 ps in the study and 268.51 ps in closed form.

``make crosscheck`` checks the output node of the extracted bt_nand4_1 (nmos strike, A = 0, B = C = D = 1, tt) with a separately written ngspice deck. At commit 495667a the study gives 17.28 fC. In the separate deck Y falls to 0.614 V at 2 % below that charge and to 0.585 V at 2 % above it, on either side of VDD/2 (0.6 V). The deck's own ``.measure`` gives a width of 383.91 ps at 50 fC, where the study gives 383.91 ps.

``make hardening`` checks the spacings of bt_a21oi_1's node net1 against distances worked out from its drawn coordinates (tests/test_spacing.py): 0.330 um to its ring, 2.000 um to the nearest PMOS diffusion and 0.130 um to the diffusion of Y. A small drawn layout with known distances is checked in the unit tests.
