Tank inductor ind_diff
======================

The tank inductor is a square, centre-tapped symmetric spiral on met5, drawn by
``becket_coil/inductor``. We size it from the tank budget of the VCO. The default coil has two turns
of 30 um width at 2 um spacing around an opening of 210 um, so its outer dimension is
ODM = l_in + 2 N W + 2 (N - 1) S = 334 um. The current-sheet expression of Mohan et al. gives
Ls = 1.957 nH for it (square coefficients 1.27, 2.07, 0.18, 0.13).

Drawing
-------

- Each turn is split into a left and a right half. The halves change turn at crossings that
  alternate between the top and the bottom side, so that N turns have N - 1 crossings.
- At a crossing, one path stays on met5 and the other passes under it on met4, with a via4 array
  at each end (162 cuts of 0.8 um at 0.8 um spacing for W = 30 um). Both paths jog at the centre
  line, so met5 and met4 are mirror images about the axis through the ports and the centre tap.
- The jogs are Manhattan, so every shape of the coil is a rectangle or an L and every
  met5-met4 overlap is a rectangle whose capacitance follows the area and edge terms of Magic's
  technology file. The jog overlaps twice the area of a diagonal crossing (two W by W squares).
- The ports p and n leave the outer turn at the bottom. The centre tap leaves between them for one
  and two turns and points into the opening for more turns.
- A 2 um long met5 segment at the centre-tap end of each half is marked with the metal resistor
  layer (72/13). Magic extracts the two as ``sky130_fd_pr__res_generic_m5``, which is what the
  schematic holds, so an opened crossunder splits a net and fails LVS.
- The p+ guard ring on tap, li and met1 lies 2 W from the winding and is tied to vss. It is cut by
  a 2 um slit on the left side through every layer, so it can't carry a loop current that would
  reflect loss into the tank.
- Every rule value (met5 width and spacing 1.6 um, via4 size and spacing 0.8 um, enclosures
  0.19 um and 0.31 um, the ring's contact rules) is read from the kit's KLayout deck or Magic
  technology file by ``becket_coil/kit.py``. A size that breaks a rule is refused before any file
  is written.

Model
-----

The generator writes one lumped model of the drawn coil. The pi form is simulated, and the
differential form (Yang, Design Considerations of Differential Inductors in CMOS Technology for
RFIC, Figure 2) is reduced from it at 2.4 GHz.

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

Merging the model into an extraction
------------------------------------

``becket_coil/inductor/merge.py`` finds the two links by model name and replaces each by Ls/2 in
series with kit resistors of the half's squares. The corner's sheet resistance and temperature
then apply through the model library. Magic's capacitances stay, and each capacitance of the
winding to the substrate is put in series with the model's substrate resistance and capacitance,
scaled so that the time constant is the model's. On a schematic, the model's capacitances are
added instead.

The substrate resistance matters. ``tests/test_merge.py::test_substrate_resistance_lowers_q`` reads
the committed extraction fixture at tt with and without it (each resistance shorted). Without it Q
is 7.67 and the self-resonance 5.21 GHz, and with it Q is 5.43 and the self-resonance 6.77 GHz.

Figures
-------

The ``ind`` testbench reads Y11 with port n grounded and the centre tap open, from 0.1 GHz to
20 GHz in 0.1 GHz steps. The figures below come from ``signoff run signoff/vco.toml`` (signoff
1.6c) on the tree of commit 0077c73.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - tt_rchi_1v9_125
     - tt_rclo_1v7_m40
   * - Ls (nH)
     - 1.957
     - 1.957
     - 1.957
   * - Rs at 2.4 GHz (ohm)
     - 3.02
     - 4.42
     - 2.00
   * - Cf (fF)
     - 272.6
     - 272.6
     - 272.6
   * - Rf (ohm)
     - 1222
     - 1222
     - 1222
   * - L from Y11 at 2.4 GHz (nH)
     - 2.383
     - 2.417
     - 2.366
   * - Q from Y11 at 2.4 GHz
     - 5.44
     - 4.13
     - 7.05
   * - omega Ls / Rs
     - 9.79
     - 6.68
     - 14.76
   * - Self-resonance (GHz)
     - 6.77
     - 6.76
     - 6.77
   * - l_err_pct
     - 0.61
     - 0.62
     - 0.61
   * - q_err_pct
     - 0.01
     - 0.14
     - 0.20
   * - c_ratio
     - 1.24
     - 1.24
     - 1.24

The rows ind_srf, ind_l_vs_closed_form, ind_q_vs_closed_form and winding_c_ratio are met at every
corner of that run. The stretch row ind_q (at least 8) is missed everywhere, from 4.13 at
tt_rchi_1v9_125 to 7.05 at tt_rclo_1v7_m40, mainly because of the substrate branch.

Tank budget
-----------

``make budget`` draws coils of one to three turns and 10 um to 40 um width at S = 2 um, with l_in
set for a current-sheet Ls of 2.0 nH and 2.5 nH, and prints the differential parallel resistance
Rd = (omega Ls)^2 / Rs in parallel with Rf at 2.4 GHz. The amplitude row needs about 196 ohm at
4 mA at tt_rchi_1v9_125 before the bank and varactor losses. The figures below are from
``make budget`` on the tree of commit d709a56.

.. list-table::
   :header-rows: 1

   * - Ls (nH)
     - N
     - W (um)
     - ODM (um)
     - Rd at tt (ohm)
     - Rd at tt_rchi_1v9_125 (ohm)
     - Cf (fF)
   * - 2.0
     - 2
     - 20
     - 289
     - 205
     - 144
     - 179
   * - 2.0
     - 2
     - 30
     - 338
     - 239
     - 174
     - 275
   * - 2.0
     - 2
     - 40
     - 383
     - 249
     - 188
     - 391
   * - 2.5
     - 2
     - 30
     - 386
     - 290
     - 217
     - 301
   * - 2.5
     - 2
     - 40
     - 433
     - 289
     - 226
     - 420

No coil of 2 nH reaches 196 ohm at the hot corner with this model, and the substrate branch
(Rf of about 1.2 kohm) costs about a fifth of Rd. The default coil keeps 2 nH and W = 30 um,
for now. For the VCO we see two levers: a larger L, where 2.5 nH at W = 30 um gives
217 ohm, and a patterned shield under the coil that takes the substrate out of the loss.

Known limits
------------

- Magic and the model both lump the capacitance between the halves across the whole port
  voltage. In a two-turn coil the facing edges see about half of it, so the energy they store is
  about a quarter of the lumped value. Frequencies signed off on the extraction are therefore low.
- Current crowding across the width is estimated by a 2D filament model of the cross-section
  through the middle of two opposite sides (``becket_coil/inductor/crowding.py``). At tt and
  2.4 GHz it gives 1.28 for the default coil, below the one-sided skin factor of 1.37, and Rs
  takes the larger of the two. The onset of Kuhn and Ibrahim (Analysis of current crowding
  effects in multiturn spiral inductors), 0.38 GHz here, is printed beside
  it. The filament model ignores the corners, the crossings and the substrate, and no field
  solver is installed to check it.
- The substrate resistivity and the current's path are assumptions, and the substrate branch
  sets most of the gap between Q from Y11 and omega Ls / Rs.

Geometry check
--------------

``python3 -m becket_coil.checks.geometry GDS --expect JSON`` recovers N, W, S, l_in and ODM from
the met5 shapes alone, finds every crossunder with a via4 array at each end, and confirms that the
guard ring surrounds the coil at 2 W or more with exactly one slit through tap, li and met1. It
then compares what it found with the generator's record. ``make test`` runs it on the built coil.
For the default coil it recovers N = 2, W = 30 um, S = 2 um, ODM = 334 um, one crossunder with
162 cuts at each end, a ring distance of 60 um and one slit.
