Tank inductor ind_diff
======================

The tank inductor is a square, centre-tapped symmetric spiral on met5, drawn by
``becket_coil/inductor``. We size it from the tank budget of the VCO (below). The default coil has
two turns of 40 um width at 2 um spacing around an opening of 269.08 um, with a met4 shunt winding
under the turns, so its outer dimension is ODM = l_in + 2 N W + 2 (N - 1) S = 433.08 um. The
current-sheet expression of Mohan et al. (Simple accurate expressions for planar spiral
inductances) gives Ls = 2.500 nH for it (square coefficients 1.27, 2.07, 0.18, 0.13). The hand
calculations of the tests use a reference coil of two turns of 30 um around 210 um with no shunt
(ODM 334 um, Ls 1.957 nH), the default before the budget chose the present one.

Drawing
-------

- Each turn is split into a left and a right half. The halves change turn at crossings that
  alternate between the top and the bottom side, so that N turns have N - 1 crossings.
- At a crossing, one path stays on met5 and the other passes under it on met4, with a via4 array
  at each end (300 cuts of 0.8 um at 0.8 um spacing for W = 40 um). Both paths jog at the centre
  line, so met5 and met4 are mirror images about the axis through the ports and the centre tap.
- The jogs are Manhattan, so every shape of the coil is a rectangle or an L and every
  met5-met4 overlap is a rectangle whose capacitance follows the area and edge terms of Magic's
  technology file. The jog overlaps twice the area of a diagonal crossing (two W by W squares).
- The ports p and n leave the outer turn at the bottom. The centre tap leaves between them for one
  and two turns and points into the opening for more turns.
- 2 um long met5 segments along each half are marked with the metal resistor layer (72/13). Magic
  extracts them as ``sky130_fd_pr__res_generic_m5``, which is what the schematic holds, so an
  opened crossunder splits a net and fails LVS. They cut the winding into segments (below).
- The shunt winding (``shunt = "met4"``, the default) is met4 under every met5 band, tied to it by
  via4 blocks of two rows across the band at both ends of every straight run, starting at most
  20 um apart. It stops 2 um short of every crossing, the port opening, the centre-tap strap and every
  link, so each piece belongs to one segment, and an opened crossunder still splits its net (case
  T3). The default coil has 22 shunt rectangles, which join at the corners into 14 pieces, and 6700 via4 in them.
- The patterned ground shield (``shield = "li"``) is li under the winding: a rib of width W inside
  the opening at the top and at the bottom, a spine of width W on the axis joining them, horizontal
  fingers from the spine out under the left and right sides, and vertical fingers from the ribs out
  under the top and bottom sides (2 um fingers, 1 um slots). One bottom finger on the axis runs on
  to the guard ring, the shield's only tie to vss. The shield is a tree, so no loop can carry an
  image current. We chose li over poly because its sheet resistance (12.3 ohm/sq against about
  48 ohm/sq) costs less loss in the fingers, and its capacitance to met5 is only 11% higher
  (8.03 against 7.21 aF/um2 in Magic's technology file). The budget leaves it out of the default.
- The p+ guard ring on tap, li and met1 lies 2 W from the winding and is tied to vss. It is cut by
  a 2 um slit on the left side through every layer, so it can't carry a loop current that would
  reflect loss into the tank.
- Every rule value (met5 width and spacing 1.6 um, via4 size and spacing 0.8 um, enclosures
  0.19 um and 0.31 um, the ring's contact rules) is read from the kit's KLayout deck or Magic
  technology file by ``becket_coil/kit.py``. A size that breaks a rule is refused before any file
  is written.

Model
-----

The generator writes one lumped model of the drawn coil. The pi form is the closed form of the ind
testbench, and the differential form (Yang, Design Considerations of Differential Inductors in CMOS
Technology for RFIC, Figure 2) is reduced from it at 2.4 GHz.

- Ls is the current-sheet value, split in halves at the centre tap.
- Rs is the length of each half in squares times the met5 sheet resistance, plus the met4
  crossunder and the via4 arrays, times the skin factor t / (delta (1 - exp(-t / delta))) or the
  filament estimate of crowding, whichever is larger. The sheet resistance, its temperature
  coefficients and the thickness come from the kit.
- The kit's metal resistor models give each corner an etch bias dw (0.045 um a side for met5 at
  the nominal corner, 0.13 um at the high one). It narrows every line of the layer, the winding
  as well as a resistor, so the model counts the squares on W - 2 dw. ngspice ignores the models'
  ``tref = 30`` (it warns of an unrecognized parameter) and applies the temperature coefficients
  from 27 C, and the model does the same. ``tests/test_kit.py`` compares the kit numbers with
  ngspice at three corners.
- Cs is the sidewall capacitance of the facing edges of the two halves plus the met5-met4 overlap
  of the crossings, from the extract section of Magic's technology file.
- Each half has an oxide capacitance (area and exposed fringe) in series with the substrate, a
  resistance and capacitance in parallel. The kit gives no substrate resistivity, so we take
  10 ohm cm, the value that Xue et al. simulate in Layout Design and Optimization of RF Spiral
  Inductors on Silicon Substrate, section 2. The substrate current returns
  to the guard ring, so the path length is the ring distance.
- Every capacitance counts at the voltage it sees on the coil. The current-sheet Ls belongs to the
  turns, so the leads stay at their ports' voltage and the voltage falls evenly along the spiral's
  centre line. A bar at fraction s of the spiral, counted from port p, then sees
  Vp (1 - s) + Vn s. A half's substrate branch, spread evenly along its length, gives the two ports
  the currents of its mean (1 - s)^2, s (1 - s) and s^2, which keeps the energy of every part of
  the winding for any pair of port voltages. The facing edges count the mean square of the
  difference in s across them, and each crossing the square of that difference at its middle.
- The pi form thus has a branch to ground at each port and, between the ports, Cs as seen less the
  substrate branches' mixed term. Y11 is read from it with port n grounded and the centre tap open,
  as the testbench reads the extraction, and Cf and Rf come from its admittance between the ports
  driven at +0.5 V and -0.5 V.

Segments
--------

In the differential tank the voltage falls along each half from its port to the centre tap. A
capacitance lumped at the port therefore stores far more energy than it does on the coil, about
three times for the capacitance to ground and about four times for the facing edges of two turns,
which see about half of the port voltage. The coil is therefore cut into segments, so that every
capacitance sits at the voltage of its own segment.

- Each half carries rm5 links (72/13, 2 um along the winding): one in the lead where it meets the
  pin, one at the middle of every straight run of a turn that is at least 2 W long, and the one at
  the centre tap. The default coil has seven links on each half, so Magic puts the capacitance of
  six winding segments on nets of their own, and the port net p holds only the pin. The lead
  belongs to the first segment. In the macro the port nets also carry the pair's, the bank's and
  the varactors' wiring, so the pin is all of the coil that shares a net with them. The schematic
  holds the same links between the nets p, p1 to p6, ct and n6 to n1, n.
- ``becket_coil/inductor/segmented.py`` builds the segmented model from the generator's record.
  Every winding segment is split at its middle into two pieces, and each link is replaced by the
  second piece of the segment before it and the first piece of the one after it, so every
  segment's node sits at its electrical middle. The pin is one piece, so its node is the port.
- The pieces' partial self inductances and their mutual inductances come from the Greenhouse
  matrix over the drawn centre lines (``becket_coil/inductor/greenhouse.py``). The sum over the
  matrix is 2.513 nH for the default coil, against 2.500 nH from the current sheet (ind
  testbench at tt on the tree of commit 38bf7ed).
- Every piece has its own met5 and met4 resistance (and the via4 arrays where its layer changes),
  from the same squares, skin factor and corner as the lumped model. The pieces add up to the
  lumped Rs.
- Every segment has its own oxide capacitance and substrate branch, from its own area. The sidewall
  capacitance between facing segments and the overlap of each crossing sit between the two
  segments that hold them.

The segmented model is what the merge writes into every netlist. Its Y11, solved by nodal analysis,
is printed by the ind testbench beside the lumped closed form (``l_seg_err_pct`` and
``q_seg_err_pct``). Its inductance matrix is the merge's own K cards, so against the merged
extraction it compares only the capacitances. ``tests/test_merge.py`` checks its energy weighting
against a hand calculation (the ground capacitance counts 0.39 of its value at the ports, the
facing edges about a quarter), and checks both self-resonances against hand values.

Merging the model into an extraction
------------------------------------

``becket_coil/inductor/merge.py`` follows the chain of rm5 links from port p through the centre tap
to port n and matches it with the record's links. It stops with an error on a missing, extra or
renamed link, on a chain that branches or ends elsewhere, and on a segment with no capacitance to
vss. Each link is replaced by its pieces, each an inductor in series with kit
``sky130_fd_pr__res_generic_m5`` and ``res_generic_m4`` resistors. The corner's sheet resistance,
etch bias and temperature then apply through the model library. The mutual inductances are
written as K cards. Magic's capacitances stay, and each capacitance of a winding segment to the
substrate is put in series with that segment's substrate branch, scaled so that the time constant
is the model's. On a schematic, the model's capacitances are added instead.

The caller names the nodes of the coil's ports (p and n in ind_diff, outp and outn in a flat
extraction of vco_core) and the coil's nets that also carry other cells' wiring. The ind testbench
runs the coil alone, where every net is the coil's own. The osc testbench names p, n and ct as
shared, because in the macro they also hold the pair, the bank, the varactors and the tail, whose
wiring must not get the coil's substrate loss. Their capacitance then stays as Magic gives it, and
only the winding's inner segments get the substrate branch (design review L1).

The substrate resistance matters. ``tests/test_merge.py::test_substrate_resistance_lowers_q``
reads the committed extraction fixture at tt with and without it (each resistance shorted).
Without it Q is 8.71 and the self-resonance 6.99 GHz, and with it Q is 6.67 and the
self-resonance 11.49 GHz. The resistance in series hides much of the capacitance at high
frequency, so the self-resonance read from Y11 rises with the loss.

Figures
-------

The ind testbench reads Y11 with port n grounded and the centre tap open, the differential
admittance with the centre tap open, and the coil across a fixed 1.8 pF tank with the centre tap
grounded, from 0.1 GHz to 20 GHz in 0.1 GHz steps (the tank from 1 GHz to 4 GHz in 10 MHz steps).
The figures below come from ``signoff run signoff/vco.toml`` (signoff 1.6c) on the tree of commit
ec0407e, for the coil of N = 2, W = 30 um, S = 2 um and l_in = 210 um.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - tt_rchi_1v9_125
   * - Greenhouse Ls of the pieces (nH)
     - 1.959
     - 1.959
   * - Rs at 2.4 GHz (ohm)
     - 3.02
     - 4.46
   * - L from Y11 at 2.4 GHz (nH)
     - 2.146
     - 2.174
   * - Q from Y11 at 2.4 GHz
     - 6.67
     - 4.93
   * - segmented closed form, L (nH) and Q
     - 2.136, 6.76
     - 2.164, 4.98
   * - self-resonance, n grounded (GHz)
     - 11.49
     - 11.50
   * - self-resonance, differential (GHz)
     - 13.71
     - 13.72
   * - 1.8 pF tank on the extraction (GHz)
     - 2.618
     - 2.606
   * - 1.8 pF tank, segmented closed form (GHz)
     - 2.622
     - 2.610

ind_srf is met at every corner of that run, and the extraction agrees with the segmented closed
form within 0.46% in L and 1.44% in Q. The stretch row ind_q (at least 8) is met only at
tt_rclo_1v7_m40 (8.94) and is least at tt_rchi_1v9_125 (4.93). For this coil at tt the lumped
closed form gives L = 2.134 nH, Q = 6.79, Cf = 73.9 fF and Rf = 3030 ohm, the hand values of
``tests/test_model.py``.

Figures of the default coil
---------------------------

The default coil (N = 2, W = 40 um, S = 2 um, l_in = 269.08 um, met4 shunt, no shield) signs off
with drc, lvs and pex outright. The figures below come from ``signoff sim signoff/vco.toml ind``
at each of the 25 corners (signoff 1.6c) on the tree of commit 38bf7ed. The parallel resistance
is the budget's, from ``make budget`` on the tree of commit 7ea8a57, whose coil is the same. The
coil has no shield, so its ground branch is the substrate branch, which the lumped form reduces
to Rf.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - tt_rchi_1v9_125
   * - current-sheet Ls (nH)
     - 2.500
     - 2.500
   * - Greenhouse Ls of the pieces (nH)
     - 2.513
     - 2.513
   * - Rs at 2.4 GHz (ohm)
     - 2.03
     - 2.98
   * - Cf and Rf of the lumped form (fF, ohm)
     - 120, 1348
     - 120, 1348
   * - L from Y11 at 2.4 GHz (nH)
     - 2.978
     - 2.989
   * - Q from Y11 at 2.4 GHz
     - 5.30
     - 4.57
   * - lumped closed form, L (nH) and Q
     - 2.924, 5.58
     - 2.936, 4.78
   * - segmented closed form, L (nH) and Q
     - 2.933, 5.61
     - 2.944, 4.81
   * - omega Ls / Rs
     - 18.7
     - 12.7
   * - self-resonance, n grounded (GHz)
     - 7.82
     - 7.82
   * - self-resonance, differential (GHz)
     - 9.10
     - 9.10
   * - 1.8 pF tank on the extraction (GHz)
     - 2.283
     - 2.280
   * - R_d of the budget at 2.03 GHz (ohm)
     - 394
     - 290

ind_srf (7.81 GHz at least), ind_l_vs_closed_form (1.81% to 1.83%), ind_q_vs_closed_form (4.44%
to 5.74%, the most at tt_rclo_1v7_m40) and winding_c_ratio (1.68) hold at all 25 corners of that
run. winding_c_ratio counts Magic's capacitance of each segment net at the segment's mean voltage
in differential drive, as the lumped form counts its own, and Magic's capacitance to vss has no
substrate behind it, so the ratio lies above 1. The stretch row ind_q (at least 8) is missed at
every corner, from 4.57 at tt_rchi_1v9_125 to 5.97 at tt_rclo_1v7_m40. Q read with port n grounded puts the whole
port voltage on the substrate branch of p, so it lies far below omega Ls / Rs. In the differential
tank the substrate branch sits at the segments' voltages, and it costs about 18% of R_d at the
worst point (290 ohm against 353 ohm for the metal alone, the segmented model without capacitance).

Second method for Ls
--------------------

``python3 -m becket_coil.inductor.greenhouse -D ...`` sums Greenhouse's partial self inductances of
straight bars and Grover's mutual inductances of parallel bars over the drawn centre lines, from
where each lead meets the outer turn through the centre-tap strap. We expected it to agree with the
current sheet within about 5%.

.. list-table::
   :header-rows: 1

   * - Coil
     - Greenhouse (nH)
     - current sheet (nH)
     - difference
   * - N 2, W 30, S 2, l_in 210
     - 1.855
     - 1.957
     - -5.21%
   * - N 3, W 20, S 4, l_in 160
     - 3.152
     - 3.279
     - -3.88%
   * - N 2, W 40, S 2, l_in 260
     - 2.285
     - 2.408
     - -5.13%

Two sizes miss 5% by a little and stand as expected failures in ``tests/test_greenhouse.py``. A
split of every bar into 16 filaments across its width moves the totals by 0.02% at most, so the
gap lies between Greenhouse's bar formulas and the fit of the current sheet, not in the mutual
terms. The pieces of the segmented model come out 0.47% higher than the straight runs, because
the bar formula is poor for stubs shorter than their width.

Tank budget
-----------

With the NMOS-only core the differential amplitude is about (4/pi) I R_d / 2, so 0.5 V at 3.8 mA
needs a tank parallel resistance R_d of about 207 ohm. The coil is about 80% of the tank's loss, so
it alone must give about 260 ohm at the worst point, the low end of the range (about 2.03 GHz) at
tt_rchi_1v9_125. ``make budget`` draws coils of one to three turns, W of 20, 30 and 40 um at
S = 2 um, with l_in set for a current-sheet Ls of 2.0, 2.25 and 2.5 nH, with and without the shunt
and the shield, and prints the differential parallel resistance of the segmented model (centre tap
grounded) at 2.4 GHz and 2.03 GHz at tt and tt_rchi_1v9_125, Q, and the self-resonance with port n
grounded as the ind testbench reads it. The 28 sizes that can't be drawn are printed with the
generator's reason (mostly three turns, whose crossings need more opening). The rows below are the
two-turn coils at 2.5 nH from ``make budget`` on the tree of commit dbbe789.

.. list-table::
   :header-rows: 1

   * - Option
     - W (um)
     - ODM (um)
     - R_d at tt, 2.4 GHz (ohm)
     - R_d at tt_rchi_1v9_125, 2.03 GHz (ohm)
     - self-resonance (GHz)
   * - plain
     - 30
     - 385.7
     - 350
     - 191
     - 9.86
   * - plain
     - 40
     - 433.1
     - 390
     - 222
     - 8.46
   * - met4 shunt
     - 30
     - 385.7
     - 451
     - 260
     - 9.46
   * - met4 shunt
     - 40
     - 433.1
     - 474
     - 291
     - 8.24
   * - li shield
     - 30
     - 385.7
     - 391
     - 200
     - 5.56
   * - li shield
     - 40
     - 433.1
     - 465
     - 241
     - 4.66
   * - met4 shunt and li shield
     - 30
     - 385.7
     - 554
     - 286
     - 4.67
   * - met4 shunt and li shield
     - 40
     - 433.1
     - 624
     - 334
     - 3.95

The shunt lowers the metal's resistance by about a third and raises R_d by about 30%. The shield
takes the substrate out of the loss, but its capacitance to the winding is then lossless, and the
self-resonance as the ind testbench reads it falls by about 40%, below the 4.8 GHz of ind_srf for
every shielded coil of 40 um at 2.5 nH (case T1). The choice rule takes the largest R_d at the
worst point among the coils with a self-resonance of at least 4.8 GHz and a current-sheet Ls of at
most 2.5 nH. It gives the met4 shunt, N = 2, W = 40 um, l_in = 269.08 um, with R_d = 291 ohm and a
self-resonance of 8.24 GHz, 72% above the limit and well past the 10% aim. That is the default.
Its R_d of 291 ohm is 12% above the 260 ohm that the coil's share of 207 ohm asks for.

The segmented model matters here. The lumped model of the earlier budget (commit d709a56) put
R_d of the 2 nH, 30 um plain coil at 174 ohm at tt_rchi_1v9_125 and 2.4 GHz, where the segmented
model gives 194 ohm, because the substrate branch no longer sits at the port voltage.

Known limits
------------

- Current crowding across the width is estimated by a 2D filament model of the cross-section
  through the middle of two opposite sides (``becket_coil/inductor/crowding.py``). At tt and
  2.4 GHz it gives 1.33 for the default coil, below the one-sided skin factor of 1.37, and Rs
  takes the larger of the two. The onset of Kuhn and Ibrahim (Analysis of current crowding
  effects in multiturn spiral inductors), 0.28 GHz here, is printed beside it (ind testbench at tt
  on the tree of commit 38bf7ed). The filament model
  ignores the corners, the crossings and the substrate, and no field solver is installed to check
  it.
- The substrate resistivity and the current's path are assumptions, and the substrate branch
  sets most of the gap between Q from Y11 and omega Ls / Rs.
- The segments stop the capacitance from being counted at the port voltage, but each segment's
  capacitance still sits at one node. With six equal segments a half, the ground capacitance of a
  uniform line counts 0.7% less than its exact one third (midpoint rule).

Geometry check
--------------

``python3 -m becket_coil.checks.geometry GDS --expect JSON`` measures the drawn met5 on all four
sides of the coil. Each side's straight strip is cut across midway between every pair of
neighbouring vertex coordinates, so the width of every turn band, every gap and the outer edge are
measured along the whole side with no sampling. The top and bottom strips leave out the central
zone of the crossings, the port leads and the centre-tap links, whose extent comes from the record.
The corner squares are compared with an ideal square winding built from the recovered figures.
The check then finds every crossunder with an equal via4 array at each end, and confirms that the
guard ring surrounds the coil at 2 W or more with exactly one slit through tap, li and met1. It
compares everything with the generator's record. met4 under two turn bands inside the crossing
window is a crossunder, and met4 under one band is a shunt piece. Every shunt piece must lie under
met5, carry via4 within half a pitch of each end and at most a pitch apart, and stop the recorded
gap short of every crossunder, link and the centre-tap strap, so a shunt that would hide an opened
crossunder fails (case T3). The li shield inside the ring must have no loop, reach its recorded
extent, and be tied to the ring's li at exactly one place, and the ring's slit and distance are
measured on the ring alone. ``make test`` runs it on the built coil. For the
default coil of commit 1b72699 it recovers N = 2, W = 40 um, S = 2 um, ODM = 433.08 um, one
crossunder with 300 cuts at each end, a ring distance of 80 um, one slit and 14 shunt pieces held
by 6700 via4 cuts. Every failure branch has a planted case in
``tests/cases/geometry/`` that must fail with its own message.
