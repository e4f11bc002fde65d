Design review findings
======================

We keep one row for each finding of the first design review of the architecture. A finding whose
part is not built yet names the bench or block that will cover it, and its open items stand in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - With a quarter pair width at a weak corner the seed rings down and the residue reads as a
       settled envelope, so the start-up time reads short and the fault passes. A slow mismatch
       sample is misread the same way.
     - high
     - A run counts as settled only when the envelope over the last 20 cycles changes by less
       than 1% between its halves and is at least 10 mV. An unsettled run prints the whole time
       after the edge as ``t_start_ns``, prints no frequency and exits 0. The seed is a trrandom
       current at about the kT/C noise of the tank.
     - ``benches/osc.py`` with ``becket_coil/waveform.py``: ``tests/test_waveform.py`` (settling,
       growing, ringing-down and creeping waveforms, values just past each limit) and
       ``tests/test_osc_bench.py`` (a tt run against an FFT and a 2 ps run); the
       pair_w_quarter_startup and pair_w_quarter_amplitude fault entries.
   * - R2
     - A coil of 3 turns and 10 um to 20 um width has too little parallel resistance at
       tt_rchi_1v9_125 for 0.5 V within 4 mA.
     - high
     - The coil is sized first from the tank budget. The default ind_diff has 2 turns, W = 40 um,
       S = 2 um and l_in = 269.08 um with a met4 shunt winding (ODM 433.08 um, 2.50 nH by the
       current-sheet expression). Its omega Ls / Rs at 2.4 GHz is 18.7 at tt and 12.7 at
       tt_rchi_1v9_125 in the signoff run of commit 7ea8a57.
     - The coil's size, and the osc rows at all 25 corners on the VCO schematic (the VCO notes).
   * - R3
     - A PTAT current spreads about 3.4 to 1 over the corners, and no PTAT and CTAT mix cancels
       the resistor corner that also moves the met5 loss.
     - high
     - An amplitude loop on the PTAT core takes the reference's excess away from the mirror. The
       analysis is in the VCO notes. A probe with the mirror ratio doubled shows no core current
       that fails (the loop holds the amplitude but no longer settles at tt, and ngspice stops at
       two hot corners), so mirror_ratio_double is a listed miss in ``signoff/pending``.
     - The osc rows at all 25 corners on the VCO schematic; ``make loop-share``.
   * - R4
     - The first CI budget left out the fault entries, the wake runs and the phase noise run, and
       came to 1.5 to 2.5 hours on 2 cores.
     - high
     - Every run is listed in the budget. Fault entries target project rows over the two or three
       corners where they bite. The step size comes from a 0.05% frequency comparison with a
       2 ps run.
     - The CI time budget in the VCO notes, timed on 2 cores, and the step-size test in
       ``tests/test_osc_bench.py``.
   * - R5
     - With port 2 grounded, Y11 holds the port's substrate capacitance, so L reads 15% to 27%
       above bare Ls and Q 12% to 21% below omega Ls / Rs, and the acceptance rows fail.
     - high
     - The closed form is the Y11 of the generator's own pi model under the same port condition
       (``CoilModel.y11``). Bare Ls and omega Ls / Rs are printed beside it. In the signoff run of
       commit 0077c73, L from Y11 is 2.383 nH at tt against 1.957 nH bare, and the closed form is
       within 0.62% of it at every corner.
     - ind rows at every corner; ``tests/test_model.py`` (closed form written out again) and
       ``tests/test_merge.py`` (merged extraction against the closed form on Magic's capacitance,
       schematic merge against the closed form).
   * - R6
     - Rs ignored the resistor corner and the temperature, so Q and the parallel resistance read
       about 1.5 times too high at tt_rchi_1v9_125.
     - high
     - The merge writes each half's resistance as kit ``sky130_fd_pr__res_generic_m5`` and
       ``res_generic_m4`` resistors, so the corner and temperature apply through the model library.
       ngspice takes the temperature coefficients from 27 C, not the models' tref of 30 C, and
       the model does the same. The corner's etch bias dw narrows the winding as it does a
       resistor, so the model counts squares on W - 2 dw. The extraction is "c" only, so no wire
       resistance of Magic's is counted twice.
     - ``tests/test_model.py`` (Rs of half p at tt_rchi_1v9_125 against hand arithmetic,
       0.032 ohm/sq times 1.3358 on 29.74 um and the skin factor) and ``tests/test_kit.py`` (the kit resistor
       against ngspice at three corners).
   * - R7
     - The sleep bench ran one input state, although leakage depends on the bank code, and the
       illegal state was never run.
     - medium
     - The sleep bench prints ``i_vdd_ua`` at codes 0 and 15, both vctrl ends and the illegal
       state, and prints the standby current. The bank pull-ups are off in sleep, and the run
       signal is the NAND of both enables, so the illegal state is a sleep for the core.
     - ``benches/sleep.spice`` at every corner (sleep_current).
   * - R8
     - A short on one least significant bank unit moves f_high by about 1%, so it is caught only
       if the margin is below one step.
     - medium
     - The bank_unit_short patch shorts the largest bit in the schematic and the layout alike, and
       it fails a project row of f_high over tt and tt_rchi_1v9_125 (2.253 GHz at the latter on
       the schematic). The same short on the least bit moves f_high there from 2.5409 GHz to
       2.4987 GHz, inside the margin, and stays in as an entry that is not caught, a listed miss.
     - The bank_unit_short and bank_unit_short_lsb fault entries.
   * - R9
     - A fault on a row that is not yet met can't turn a pass into a fail, and a pending row over
       a whole binding row hides a regression at corners already met.
     - medium
     - A fault lands once its rows pass and is pending until then. While a binding row is met at
       some corners, a project row over those corners gates CI.
     - signoff's faults check.
   * - R10
     - ``make all`` could not build the datasheet or the Verilog-A model, which need the signoff
       report and the characterisation table.
     - medium
     - ``make all`` builds the LEF, the symbol and the Verilog-A model from a committed table.
       The datasheet is made after the signoff run and compared with the committed one in CI.
     - Not built. The views and the datasheet.
   * - R11
     - A via4 pitch of 0.8 um breaks the kit's via4 spacing rule.
     - low
     - ``becket_coil/kit.py`` reads the via4 size (0.8 um), spacing (0.8 um) and enclosures from
       the kit's KLayout deck and Magic technology file, and nothing is typed.
     - DRC of ind_diff in the signoff run (KLayout deck and Magic's full rules), and
       ``tests/test_kit.py``.

Second review
-------------

A second reading of the design and the specification raised six more cases, each worked by hand.
Where the part existed, we ran the shortest simulation that shows the case.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - S1
     - The 1% settling test compares two halves only 4.2 ns apart, so an envelope or current that
       creeps with a 200 ns time constant counts as settled at 73% of its final value, and
       startup and core current pass falsely.
     - high
     - Fixed. The run lasts 125 ns after the edge, and a run is settled only when the envelope and
       the supply current each differ by less than 1% between the halves of the last 20-cycle
       window and between that window and the one before. The loop's filter has a time constant
       of 12 ns, about a tenth of the run. The slowest transient seen, at the cold corners, is
       within 1% of its settled envelope by about 95 ns (VCO notes), and a run still moving
       fails the two-window test.
     - ``tests/test_waveform.py`` (envelope and current creeping with 200 ns); the osc rows.
   * - S2
     - A PTAT loop that stays at zero current from sleep reads a settled wake time of about 0 us,
       and osc, which starts from an operating point, never sees it.
     - high
     - Fixed. The wake bench prints bias_ratio, the mirror's current at the end of an 8 us run
       over its standby operating point, and the project row wake_bias_ratio holds it within
       0.95 to 1.05 at every corner.
     - ``tests/test_wake.py`` (a bias that never starts, starts late or is still rising, and a
       tt run against ngspice's own measures and a 300 us run); wake_bias_ratio.
   * - S3
     - Rs has no current crowding, whose onset for W = 30 um and S = 2 um is 0.38 GHz, so a wide
       coil's Rs at 2.4 GHz is above the model's and the rows pass on a Q that silicon lacks.
     - medium
     - Fixed. A 2D filament model of the cross-section through the middle of two opposite sides
       (every turn split into 40 by 4 filaments, partial inductances, equal current in every
       turn) gives the winding's AC over DC resistance. For the default coil it is 1.28 at tt
       and 2.4 GHz, below the one-sided skin factor of 1.37 that the model already applied, so
       the case's size is not borne out there. Rs now takes the larger of the two, in the closed
       form and the merge alike, which matters for narrower gaps and more turns. The filament
       model ignores the corners and the substrate.
     - ``tests/test_crowding.py`` (direct-current limit, and the solver against ngspice coupled
       inductors); the ind bench prints ``crowding_factor`` and ``crowding_onset_ghz``.
   * - S4
     - A closed guard ring round the coil is a shorted turn. The case estimated by hand a ring of
       about 54 ohm with 0.4 nH of mutual inductance, which reflects about 0.5 ohm into the coil
       and costs about 13% of the parallel resistance. No extraction sees it, and nothing was
       simulated, because no tool here extracts the magnetic coupling.
     - medium
     - Fixed. The ring is cut by one slit through tap, li and met1, and the geometry check fails a
       ring that is closed on any layer or has more than one slit.
     - ``tests/test_geometry.py``, ``tests/test_geometry_check.py`` (ring closed on met1, two
       slits, slits apart).
   * - S5
     - The merge tied Magic's winding capacitance straight to the substrate, so the tank was
       signed off on a lossless substrate.
     - high
     - Fixed. Each capacitance of the winding to the substrate is put in series with the model's
       substrate resistance. On the extraction fixture at tt, Q from Y11 is 7.67 without it and
       5.43 with it (``tests/test_merge.py::test_substrate_resistance_lowers_q``).
     - ``tests/test_merge.py``; the ind rows at every corner.
   * - S6
     - Magic's plain LEF leaves the empty area under and inside the coil open to the user's
       router.
     - medium
     - Not built. The LEF must obstruct every routing layer over the coil out to its guard ring,
       pin access aside, and a test must look for those obstructions.
     - The LEF view. Listed in ``signoff/pending``.

One more case came up while the model was built.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - F1
     - Magic's extraction and the model lumped the capacitance between the two halves across the
       whole port voltage, so the frequency signed off on the extraction would read low.
     - medium
     - Fixed by the segmented coil (T4 below).
     - ``tests/test_merge.py`` and the ind testbench's ``f_tank_ghz``.

Review of the coil work
-----------------------

A reading of the coil generator, its model, the Y11 testbench and the geometry check, with each
gap shown on a planted input, found the cases below. None of them is a change of design.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - C1
     - A netlist without the capacitance between p and n read as zero, so the winding capacitance
       came out 139.6 fF and c_ratio 0.512, inside winding_c_ratio.
     - high
     - Fixed. A missing pair or an unparsed capacitor card stops the reading with an error.
     - ``tests/test_merge.py`` (missing pairs, garbled cards), ``tests/test_ind_bench.py``.
   * - C2
     - The geometry check read N, W and S from one cut, so a turn thinned to 25 um or cut open on
       the right side passed.
     - high
     - Fixed. Every side is sliced at every vertex coordinate, and the corners are compared with an
       ideal winding.
     - ``tests/cases/geometry/`` (right side thinned, inner turn cut open, and more).
   * - C3
     - Nine failure branches of the geometry check had no planted case.
     - medium
     - Fixed. Each has a case that must fail with its own message, and unequal via counts at the two
       ends of a crossunder now fail on their own.
     - ``tests/cases/geometry/``.
   * - C4
     - The budget dropped sizes that can't be drawn without a word.
     - low
     - Fixed. Each dropped size is printed with the generator's reason.
     - ``tests/test_budget.py``.
   * - C5
     - Refusals were tested far from the limits.
     - low
     - Fixed. Width, spacing, link length, ring width, ring gap and inner length are tested one
       10 nm step below the limit and at it.
     - ``tests/test_geometry.py``.
   * - C6
     - Cf and Rf had no value independent of the model.
     - medium
     - Fixed. Cs, each half's oxide capacitance, substrate resistance and capacitance, Cf and Rf are
       written out by hand for the default coil and compared within 2%.
     - ``tests/test_model.py``.
   * - C7
     - Ls had no second method.
     - medium
     - Fixed. A Greenhouse sum over the drawn centre lines. It lies 3.9% to 5.2% below the current
       sheet over three sizes, and the two sizes past 5% are listed misses.
     - ``tests/test_greenhouse.py`` (two expected failures).
   * - C8
     - The notes said that ngspice takes 2 dw off the width and the model follows it, while the
       model used the drawn width.
     - low
     - Fixed. The corner's etch bias narrows every met5 and met4 line, so the model counts squares
       on W - 2 dw, as ngspice does.
     - ``tests/test_model.py`` (Rs on 29.74 um at the high corner), ``tests/test_kit.py``.
   * - C9
     - ``make compare`` left the capacitance gap to Yang's tables unexplained.
     - low
     - Fixed. It prints the half-circuit conversion and the segmented figures, and states what is
       left of the gap.
     - ``tests/test_compare.py``.
   * - C10
     - Figures named no run that the repository can repeat.
     - low
     - The figures of a 45 degree crossing were removed, the Q without substrate resistance is
       printed by a named test, and case S4 now says that its figures are a hand estimate.
     - ``tests/test_merge.py::test_substrate_resistance_lowers_q``.
   * - C11
     - Citations without titles, three unused kit values, a README line on Magic scripts that do
       not exist, and a budget docstring that named the wrong grid.
     - low
     - Fixed.
     - None needed.
   * - C12
     - Two modules defended routine lines and used clipped names.
     - low
     - Fixed in ``model.py`` and ``merge.py``.
     - None needed.
   * - C13
     - The closed-form rows compared Y11 with the segmented model, not the lumped one, which missed
       it by 21% in L and 58% in Q at tt.
     - high
     - Fixed. Each capacitance counts at its voltage.
     - ind rows, ``tests/test_model.py``.

Review of the tank changes
--------------------------

A reading of the tank changes, worked by hand, found these cases.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - T1
     - A shield and a shunt add capacitance, so a coil of 2.4 nH and W 40 um over an li shield
       would fall below the 4.8 GHz of ind_srf, which is met and gates CI.
     - high
     - The budget reads the self-resonance as the ind testbench does, with every option's
       capacitance, and takes 4.8 GHz as a hard limit. Over an li shield, every coil of 40 um at
       2.5 nH does fall below it (4.66 GHz alone, 3.95 GHz with the shunt). The chosen coil, with
       the met4 shunt and no shield, reads 8.24 GHz in the budget and 7.81 GHz at least in the
       signoff run of commit dbbe789.
     - ``make budget`` (table in the inductor notes); ind_srf at every corner;
       ``tests/test_ind_bench.py`` (the budget's self-resonance and Q against the bench).
   * - T2
     - A current whose temperature terms cancel still moves with the xhigh_po corner by about 15%,
       so no open-loop bias holds the core current in a window of a few percent.
     - high
     - The core is biased through an amplitude loop, whose detector accuracy over the corners is
       given in the VCO notes with the loop's share of the reference at every corner.
     - The osc rows at all 25 corners on the schematic; ``make loop-share``.
   * - T3
     - A shunt under the turn that feeds a crossunder would run into the crossunder's met4, so an
       opened crossunder would stay joined through the shunt and LVS would pass.
     - medium
     - Every shunt piece ends 2 um short of every crossing, link, port opening and centre-tap strap,
       and the geometry check requires that gap.
     - The crossunder_open fault entries on the chosen, shunted coil (lvs and the geometry check);
       the geometry case with the gap closed; ``tests/test_geometry.py``.
   * - T5
     - A closed guard ring is a shorted turn that reflects 10% to 30% more loss into the coil.
     - medium
     - Already fixed. The ring has one slit through tap, li and met1, and the shield's one tie to
       the ring closes no loop.
     - The geometry check's ring cases and the shield cases.
   * - T4
     - A ground capacitance lumped at the port stores about three times its energy in the
       differential tank, and the facing turns about four times, so over a shield the tank holds
       about 0.15 pF too much and the frequency reads about 4% low.
     - medium
     - Fixed. The coil is cut into segments by rm5 links, every capacitance sits at its own
       segment, and the pieces are coupled by the Greenhouse matrix. On the default coil of
       commit ec0407e, a 1.8 pF tank on the extraction resonates within 0.2% of the segmented
       closed form.
     - ``tests/test_merge.py`` (energy weighting by hand, both self-resonances by hand, the merged
       extraction against the closed form); the ind rows at every corner.

Review of the layout plan
-------------------------

A reading of the layout plan against the kit's device generators and models found these cases
before any active cell was drawn.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - L1
     - On a flat extraction of vco_core the coil's ports are outp and outn, so the merge, which
       looked for p and n, would stop at every corner. With the names fixed, every capacitor from
       outp or outn to vss would get the coil's substrate branch, so the pair's and the bank's
       wiring would carry false loss of about 7% of R_d.
     - high
     - Fixed. The merge takes the nodes of the coil's ports and the coil's nets that other cells
       share from its caller. The osc testbench names p, n and ct as shared, so their capacitance
       stays as Magic gives it, and the ind testbench runs the coil alone. The lead's rm5 link
       now sits at the pin, so the port net holds the pin alone and the lead belongs to the first
       segment. The coil's rows still hold (ind_srf 7.81 GHz at least, ind_q_vs_closed_form
       5.74% at most, ind testbench at every corner on the tree of commit 38bf7ed), and both
       coil faults are still caught.
     - ``tests/test_merge.py`` (outp and outn with 100 fF of wiring on outp and 50 fF on ct, the
       same netlist under either port names, a missing port name, an unknown shared net); the
       vco_core extraction, not built yet.
   * - L2
     - Magic's generators clamp cap_mim_m3_1 at 30 um a side and draw res_xhigh_po only 0.35,
       0.69, 1.41, 2.85 or 5.73 um wide, with only a line on stderr, so the 32 um fixed MIM and
       the 1 um r1 would be drawn at other sizes and fail LVS.
     - high
     - Fixed. The limits are read from the generators' defaults in the kit's ``sky130A.tcl``, and
       every kit device of the written schematic is checked against them; a size past a limit is
       refused with the limit named. The fixed MIM is four units on each node, and r1 is 1.41 um
       by 7.735 um, the same resistance within 0.03% from -40 C to 125 C.
     - ``tests/test_devices.py`` (a size just past and at each limit, the schematic command
       refusing 30.005 um and 1 um); the spec run of commit 7ea8a57.
   * - L3
     - The schematic gave no ad, as, pd or ps, so the junction capacitance and leakage that an
       extraction adds were missing, most of all under the bank's off switches at code 0. The
       notes put the sleep current in the tail and run-switch stack, which a single device puts
       under 1 nA.
     - high
     - Fixed. Every transistor card carries the areas of the kit's xschem symbol. They took 1.7%
       of f_high's 3.1% margin, and the bank won back 1.5% with larger units and a smaller fixed
       MIM, so f_low did not move (2.5425 GHz and 2.2796 GHz in the spec run of commit 7ea8a57).
       The leakage table shows that the sleep current is the subthreshold leakage of the
       reference's lvt pfets (1.16 uA at fs_1v9_125), and that the tail stack carries 0.62 nA,
       so the notes were wrong and are corrected. The rerun also showed two weaknesses that the
       areas exposed: the loop's steal mirror too slow at the weakest corner (now L 0.5 um), and
       a second operating point of the reference, which the osc testbench now avoids by starting
       from the state reached from sleep (VCO notes).
     - ``tests/test_devices.py`` (areas on every card against the symbol, a junction capacitance
       against cj, cjsw and cjswg by hand); ``make leakage``; the spec run at 25 corners and 30
       samples.
   * - L4
     - Magic extracts no inductance, so the leads from the coil to the pair, the runs to the bank
       and the varactors and the vss return, about 0.24 nH in a first floorplan, would move f_high
       by about 2.5% on silicon against a margin of about 3%.
     - high
     - Not built yet. Their inductance goes into the merged netlist from the drawn centre lines,
       as the floorplan draws them.
     - The issue of the layout's cost at the tight corners and of amp_loop (the tank cells'
       extraction run at fs_1v9_125 and tt_rchi_1v9_125).
   * - L5
     - More loop gain or integral action can't hold the amplitude at its set point everywhere,
       because the detector's own offset spreads the held amplitude 1.45 to 1 over the corners,
       and more gain lowers the filter pole.
     - high
     - Not built yet. The loop's target comes from the detector offset measured at every corner
       with the loop's share held at zero, and each gain change shows its phase margin and t_start
       at the cold corners.
     - The same issue (the loop's offset table, gain and phase margin).
   * - L6
     - The drawn pair, bank and varactors, extracted, fail f_high at most corners and the amplitude
       at the low end of tt_rchi_1v9_125.
     - high
     - Open. The fixed MIM is not yet trimmed for them.
     - The f_high and amplitude rows.
   * - D1
     - Magic's extraction writes one card a finger. The varactors as 70 cards take 31 s to 45 s of
       an osc run against about 1 s as two cards of m=35, so the extracted core would cost 4 to 5
       times the schematic. The nodeset rule names the varactor model's inner node, which KLU
       refuses.
     - high
     - Not built yet. The project's own netlist for signoff merges fingers that share their nets,
       and decks set nodesets only on nets of the netlist's own cards.
     - The issue of the netlist that signoff simulates.
   * - D2
     - About 100 osc-type runs must fit in the 48 minutes that CI has for signoff on two cores,
       and the tune bench, the lsb entry and the start bench were not costed.
     - high
     - The start bench costs about 18 s of one core a run, 55 runs in CI, and CI on two cores took
       1874 s with it on commit e64225c. CI on two cores is timed at each layout issue (the VCO
       notes, CI time budget).
     - The CI table of the VCO notes.
   * - D3
     - Transient starts from a few points only show that the full state can be reached, while the
       reference's second state is a DC solution. A fast ramp behaves like the wake from sleep, and
       30 samples can pass a start-up that leaves a few parts in 100 bad.
     - high
     - The start bench breaks the reference's loop at its gate line and counts the crossings of a
       sweep of the forced line, compares the supply's branch on a 100 us ramp with a ``.dc``
       sweep down from standby, and reads the current after a wake, the ramp and a dip to 1.0 V.
       On the schematic of commit c6f29a1 it finds one equilibrium at every corner and in 300
       samples, and the start-up acts only once the reference has fallen to about a third of its
       current at the closest corner, so the start-up is unchanged. The state seen at commit
       1b72699 was a spurious root of the kit's res_xhigh_po model (the top of r1 at about 19 kV
       in all four samples, rerun on that commit). A weaker sink would double
       that margin but slowed the wake from 0.377 us to 0.675 us, and a Schmitt stage has states
       that ngspice's sweep does not follow (the VCO notes, Start-up).
     - The start_ rows at 25 corners and 30 samples (``benches/start.py``,
       ``tests/test_start_bench.py``), ``make mc-start`` over 300 samples and ``make start-margin``.
   * - D4
     - Magic counts the met4 over each MIM's bottom plate as wiring capacitance, which the MIM's
       top plate shields on silicon (about 169 fF a node at code 15), so a fixed MIM trimmed
       against it leaves f_low too high on silicon.
     - high
     - Not built yet. The project's netlist takes that coupling out of each MIM from its drawn
       area and edge.
     - The issue of the netlist that signoff simulates.
   * - D5
     - A step in hertz scales as f cubed, so a bar on the step in hertz can't tell a healthy least
       step at the low end from a unit shorted on one plate.
     - medium
     - Not built yet. Steps are read in 1/f^2 and normalised by the mean step.
     - The issue of the tuning map.
