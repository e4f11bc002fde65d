VCO core vco_core
=================

vco_core is a cross-coupled NMOS LC oscillator. The tank is the default ind_diff coil (2.50 nH by
the current-sheet expression, centre tap to the supply side) with a fixed MIM capacitor on each
node, a 4-bit binary bank of switched MIM units and a pair of cap_var_lvt varactors on vctrl. A PMOS
mirror feeds the centre tap from a PTAT reference, and an amplitude loop takes away the part of
the reference that the tank does not need. Every device is a kit device, drawn from the templates
in ``templates/spice/vco_core.spice.j2`` by ``python3 -m becket_coil.cells.vco``, and the coil
enters through the model's schematic merge. The schematic is signed off at all 25 corners of the
specification before any primitive is laid out.

Ports and states
----------------

.. list-table::
   :header-rows: 1
   :widths: 15 12 73

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.7 V to 1.9 V
   * - en_bias
     - input
     - high powers the reference and the mirror's gate line; low powers everything down
   * - en_osc
     - input
     - high lets the tail current flow
   * - code0 to code3
     - input
     - bank code, binary, code 15 gives the lowest frequency
   * - vctrl
     - input
     - varactor control, 0.2 V to vdd less 0.2 V, the low end gives the lowest frequency
   * - outp, outn
     - output
     - tank nodes. Every row is measured with outp and outn unloaded, and a load on them lowers
       both range ends.

.. list-table::
   :header-rows: 1
   :widths: 12 12 14 62

   * - en_bias
     - en_osc
     - State
     - What runs
   * - 0
     - 0
     - sleep
     - nothing; the tank and the start-up sense node are held at vss
   * - 1
     - 0
     - standby
     - the reference, the mirror's gate line and the loop's detector bias; the tank is held at vss
   * - 1
     - 1
     - run
     - the tail, the bank's off-state pull-ups and the amplitude loop
   * - 0
     - 1
     - illegal
     - as sleep; the run signal is the NAND of both enables

Tank and pair
-------------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Part
     - Size
   * - cross-coupled pair
     - two nfet_01v8, W 60 um, L 0.15 um, 12 fingers each
   * - fixed capacitor
     - four cap_mim_m3_1 of 15.575 um by 15.575 um on each node
   * - bank
     - bit k holds 2^k units of 7.4 um by 7.4 um on each node; its bottom plates switch to vss
       through an nfet of 64 um per unit (fingers of 4 um), and a weak pfet pull-up (0.42 um by
       2 um) holds them at vdd while the bit is off and the core runs
   * - varactors
     - one cap_var_lvt on each node, 35 fingers of 2 um by 0.5 um, with vctrl on the well
   * - tail
     - 104 pfet_01v8 fingers of 4 um by 0.5 um, each a copy of the reference finger, in series
       with a run switch of 200 um
   * - tank hold
     - an nfet of 1 um from the centre tap to vss, on while the core is off

The range ends are code 15 with vctrl at 0.2 V and code 0 with vctrl at vdd less 0.2 V. The MIM
and resistor corners move the low end from 2.0221 GHz to 2.2796 GHz in the run below, so the
fixed capacitor and the bank are sized to keep the low end under 2.328 GHz at the low-capacitance
corners, and the high end, set by the fixed capacitance and the switches' off capacitance, above
2.472 GHz at the high-capacitance ones.

Sizes the generators can draw
-----------------------------

Magic's sky130 device generators clamp a size past their limits and say so only on stderr, so a
schematic size they can't draw would pass sign-off on the schematic and fail LVS on the layout.
``becket_coil/kit.py`` reads the limits from the generators' defaults in the kit's ``sky130A.tcl``,
and ``becket_coil/cells/devices.py`` checks every kit device of the written netlist against them.
A size past a limit is refused with the limit and the device named, and nothing is written.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Device
     - What the generator draws
   * - cap_mim_m3_1
     - 2 um to 30 um a side
   * - res_xhigh_po
     - 0.35, 0.69, 1.41, 2.85 or 5.73 um wide, 0.5 um long at least
   * - nfet_01v8, pfet_01v8
     - fingers of 0.42 um at least, L of 0.15 um at least
   * - pfet_01v8_lvt
     - fingers of 0.42 um at least, L of 0.35 um at least
   * - nfet_03v3_nvt
     - fingers of 0.42 um at least, L of 0.5 um at least
   * - cap_var_lvt
     - W of 1 um and L of 0.18 um at least

Two sizes of the earlier schematic were past a limit. The fixed MIM of 32 um a side is now four
units on each node, and r1 moved from 1 um by 5.4 um to 1.41 um by 7.735 um. The kit's model gives
the new r1 the same resistance within 0.03% from -40 C to 125 C (11.475 kohm against 11.474 kohm at
27 C, single-resistor operating points at tt).

Diffusion areas
---------------

Every transistor card carries ad, as, pd and ps, computed from its width and finger count with the
expressions of the kit's xschem symbol (0.29 um of diffusion beyond each gate, the inner stripes
shared). The kit's subcircuits take zero otherwise, and the schematic then lacked the junction
capacitance and leakage that an extraction adds. For an nfet_01v8 of 10 um in one finger, ngspice
reads a drain junction capacitance of 6.68 fF at zero bias, against 6.7 fF by hand from the kit's
cj, cjsw and cjswg (``tests/test_devices.py``).

The areas load the tank nodes through the pair's drains at both ends of the range and, at code 0
only, through the off switches under the bank's units. A probe of the osc bench at
tt_rchi_1v9_125 with the areas in and the bank as before (units of 7.2 um, the fixed MIM as four
units of 15.925 um) moved f_high from 2.5479 GHz to 2.5039 GHz, 1.7% of its 3.1% margin, while
f_low moved by 0.02% at tt_rclo_1v7_m40. We balanced it in the bank, not with the fixed MIM, which
would have raised f_low as well. The units grew to 7.4 um and the fixed MIM shrank to 15.575 um,
so the MIM area at code 15 equals that of the 32 um plate and 7.2 um units within 0.01% at the
nominal MIM corner. At the low and high corners it moves by 0.35% against them, because four
units carry four times the plate's edge bias. At code 0 each unit sits
in series with its off switch, so the larger unit adds little there and the smaller fixed MIM
takes more away. The same probe then read f_high 2.5426 GHz and f_low 2.2797 GHz, and the core
current at fs_1v9_125 rose from 3.648 mA to 3.667 mA for the larger units' switch loss.

Bias
----

The PTAT core forces the Vbe difference of a 1 to 8 pnp_05v5 pair across r1 (res_xhigh_po,
1.41 um by 7.735 um), with lvt mirrors of L 1 um. A second branch copies Vbe across r2 (0.35 um by
22.75 um), so each output can mix a PTAT and a CTAT current. The start-up branch compares a copy
of the PTAT current with a weak sink (an nfet of L 20 um); while the copy is the weaker, an
inverter powered from en_bias pulls the core's pfet gates down. With en_bias low every gate line
is pulled to its off rail, the start-up inverter has no supply and its input is held at vss, so
the reference draws no current in sleep.

The tail reference is one PTAT unit and 0.75 CTAT unit. The mirror copies it four times into its
gate line and 104 times into the centre tap, so the tail's largest current is 416 times what the
mirror is given. The gate line stays biased in standby, so at en_osc the run switch closes on a
settled mirror and the core starts at once.

Why an amplitude loop
---------------------

A plain PTAT current spreads about 3.4 to 1 over the corners of the specification, and its high
resistor corner lowers the current exactly where the coil is lossiest (case R3). A current whose
temperature terms cancel still moves with the res_xhigh_po corner by about 15% each way, while the
tank at tt_rchi_1v9_125 runs on 3.57 mA for 0.60 V in the run below, against a ceiling of 4 mA at
every corner (case T2).
No open-loop bias holds that window. We therefore let the reference give more than the weakest
corner needs and close a loop on the tank's amplitude, which takes the excess away from the
mirror's input. The reference is mostly PTAT, so that its most follows the tank loss over
temperature and the loop has less to take at the cold corners. Class-C biasing is no lever here,
because a swing of about 0.3 V on each side can't narrow the conduction angle.

Amplitude loop
--------------

- Two native nfet_03v3_nvt followers, gated by outp and outn, hold the tank's peak on a 0.2 pF
  capacitor (node s). A third, gated by the centre tap, holds its level on 1 pF (node r). Each
  detector node is loaded by the same sink, twice the CTAT unit current.
- The peak is lowered by the sink current across rset (res_xhigh_po, 0.35 um by 4.4 um), so the
  set point is twice the sink current times rset in differential amplitude. Both come from the
  same resistor type and width as r2, so the corner cancels in the product, and the CTAT sink
  makes the set point fall with temperature, against the detector's own offset, which rises.
- The two detector nodes pass through 30 kohm each into a 0.2 pF capacitor between the two sides,
  with 9 kohm in series on each side. The capacitor filters only their difference, so its
  common level follows the centre tap at once when the tank is released at every enable. The
  series resistors put a zero near the pole of the tail's gate line, so the loop settles without
  ringing at most corners.
- An lvt steering pair compares the two, and the current it steers is copied at 1.5 times into an
  nfet that takes it from the mirror's input at nd. The run signal shorts that copy while the core
  is off, so the loop never lowers the standby current that the wake bench checks.
- The last copy is an nfet pair of L 0.5 um. At tt_rchi_1v7_m40 the loop takes only 6% of the
  reference, and the diode node of that copy, which the run signal leaves at vss, charges on a few
  nanoamps. With L 1 um and the diffusion areas it took about 90 ns to reach the threshold, the
  envelope fell from 0.633 V to 0.589 V after 95 ns, and the run was unsettled. The short pfet
  copy was tried as well and dropped, because its leakage raised the sleep current at
  fs_1v9_125 to 2.04 uA.

The loop is proportional, so the amplitude it holds rises with the share of the reference that
it takes, and the detector's offset moves with the process corner. The table gives that share
from ``make loop-share`` (the osc decks of the run named under the results, rerun with the
drain currents of the mirror's diode and of the steal device averaged over the last 10 ns) beside
the amplitude of the same run.

===============  ============  ===========  =============  ===========
corner           low: taken %  amplitude V  high: taken %  amplitude V
===============  ============  ===========  =============  ===========
ff_1v7_125       23.2          0.659        46.9           0.818
ff_1v7_m40       18.9          0.704        39.7           0.798
ff_1v9_125       27.0          0.701        50.1           0.846
ff_1v9_m40       25.4          0.772        45.2           0.851
fs_1v7_125       26.1          0.706        48.6           0.851
fs_1v7_m40       14.5          0.772        31.4           0.924
fs_1v9_125       29.9          0.749        51.6           0.881
fs_1v9_m40       21.4          0.862        38.2           0.986
sf_1v7_125       26.9          0.660        47.0           0.789
sf_1v7_m40       17.9          0.646        36.4           0.724
sf_1v9_125       30.9          0.704        50.2           0.820
sf_1v9_m40       26.5          0.743        43.9           0.805
ss_1v7_125       26.2          0.674        46.7           0.806
ss_1v7_m40       15.2          0.717        31.2           0.835
ss_1v9_125       30.3          0.721        49.9           0.840
ss_1v9_m40       22.8          0.813        38.1           0.911
tt               25.5          0.725        46.4           0.820
tt_1v7_125       25.8          0.674        47.6           0.815
tt_1v7_m40       17.7          0.713        36.4           0.818
tt_1v9_125       29.7          0.718        50.7           0.845
tt_1v9_m40       24.9          0.792        42.5           0.879
tt_rchi_1v7_m40  6.2           0.590        24.5           0.759
tt_rchi_1v9_125  15.4          0.594        39.3           0.779
tt_rclo_1v7_m40  34.5          0.806        48.0           0.876
tt_rclo_1v9_125  46.2          0.827        61.4           0.911
===============  ============  ===========  =============  ===========

As a second measurement of the share, at tt the two currents add up to 9.211 uA at the low end
and 9.249 uA at the high end, within 0.8% of the 9.174 uA that the wake bench reads for the
mirror in standby, when the loop takes nothing. So the share agrees with the standby reference
less the current given (25.2% against 25.5% at the low end).

The loop acts at every corner and end. Over the 25 corners it holds the low end between 0.590 V
and 0.862 V while taking 6.2% to 46.2% of the reference, and the high end between 0.724 V and
0.986 V while taking 24.5% to 61.4%. That spread of 1.46 to 1 at the low end is the detector's
accuracy over the corners. The weakest point, tt_rchi_1v7_m40, is close to the reference's limit
(6.2% taken), so the amplitude there rests on the PTAT current at -40 C. The set point by hand is
twice the sink current times rset. With Vbe near 0.65 V across r2 (about 65 squares of
res_xhigh_po) and rset of about 12.6 squares, it is 4 x 0.65 V x 12.6 / 65, or 0.50 V, with the
resistors' contact heads left out. The regulated amplitude lies above it by the detector's offset
and by what the share costs in a proportional loop.

Testbenches
-----------

.. list-table::
   :header-rows: 1
   :widths: 14 26 60

   * - Bench
     - Kind
     - What it prints
   * - osc
     - command, ``benches/osc.py``
     - f_low_ghz at code 15 and vctrl 0.2 V, f_high_ghz at code 0 and vctrl at vdd less 0.2 V,
       and at each end i_core_ma, amp_diff_v and t_start_ns
   * - osc_mc
     - the same, low end only
     - i_core_ma, amp_diff_v and t_start_ns of each of 30 mismatch samples at tt
   * - sleep
     - deck, ``benches/sleep.spice``
     - i_vdd_ua at codes 0 and 15 and both vctrl ends, in sleep and in the illegal state, and
       i_standby_ua
   * - wake
     - deck, ``benches/wake.spice``, with ``benches/wake.py``
     - t_wake_us and bias_ratio
   * - start
     - command, ``benches/start.py``
     - crossings and cross_ratio of the reference's loop broken at its gate line, branch_ratio of
       the supply's branch, wake_ratio, ramp_ratio and dip_ratio, and the start-up's margins
       (Start-up)

The osc bench starts every run from standby and raises en_osc at 2 ns. The standby state is
the one the reference reaches from sleep. For each end, a first run raises en_bias out of sleep
with en_osc low and runs 2 us in steps of 4 ns at most, and every node voltage at its end is
given to the osc run's operating point as a nodeset. The run then checks that its operating point
draws the supply current of the end of the wake within 1%, and stops with an error if not.

A blind operating point is not enough. In 4 of the 30 mismatch samples of the spec run on the
corrected schematic of commit 1b72699, Newton found a state in which the reference's start-up
device is half on (its sense node at 0.70 V, the inverter's own threshold) and the core carries
about 13% of its current. Around that state the reference oscillated with a period of about
1 us, for the whole 30 us of a standby run of sample 12, while the wake from sleep of the same
sample reaches the right state in 0.3 us. That state is a spurious root of the kit's resistor
model, not a state of the circuit, and the start bench finds only one equilibrium (Start-up).

A trrandom current between outp and outn with a fixed seed starts the oscillation. It is held for
200 ps per value, and its level is raised by the hold's sinc at 2.4 GHz so that its density there
is 4kT/R of a 250 ohm tank, about the tank's kT/C. No initial condition sets the amplitude. The
run lasts 125 ns after the edge with a time step of 6 ps at most. ``becket_coil/waveform.py``
counts the frequency from the zero crossings of v(outp) less v(outn) over the last 20 whole
cycles, takes the amplitude as half their peak-to-peak and the current as the mean supply current
over the same cycles, and takes t_start from the edge to the first cycle after which the envelope
stays above 90% of its settled value. A run is settled only when the envelope and the current
each differ by less than 1% between the halves of that window and between it and the 20 cycles
before, and the envelope is at least 10 mV. An unsettled run prints its amplitude and a t_start
of the whole 125 ns, and no frequency, so a row fails with a figure.

The wake bench runs from sleep, raises en_bias at 100 ns with en_osc low and runs 8 us in steps
of 4 ns at most. It reads the drain current of the mirror's diode, which is the bias output that
the mirror is given. t_wake_us runs from the edge to the last sample outside 1% of the final
value, the mean over the last 5% of the run, and bias_ratio is that final value over the
standby operating point, which is where the osc bench starts. A run whose final value still
differs by 1% from the 5% before it counts as unsettled and prints the whole run as t_wake_us.
The deck names the diode by its schematic instance, so it serves the schematic only. The post
script stops with an error when ngspice found no standby operating point and fell back to its
transient op, whose end need not be one. That happened once, at ff_1v9_m40 on a schematic with
pfets of L 0.5 um in the loop's mirror, and gave a bias_ratio of 6.6e16.

Results on the schematic
------------------------

The figures below come from ``signoff run signoff/vco.toml --only spec -j 7`` (signoff 1.6c) on
the tree of commit 7ea8a57, with vco_core on its schematic, the diffusion areas in, and the coil's
model merged in. Every run of the osc bench settled. Each end is given as frequency, core current (mA), amplitude (V) and start-up
time (ns).

===============  =========  =====  =====  ====  ==========  =====  =====  ====
corner           f_low GHz  mA     V      ns    f_high GHz  mA     V      ns
===============  =========  =====  =====  ====  ==========  =====  =====  ====
ff_1v7_125       2.1263     3.481  0.659  11.1  2.6654      2.516  0.818  5.9
ff_1v7_m40       2.1361     2.211  0.704  8.3   2.6797      1.686  0.798  43.2
ff_1v9_125       2.1269     3.646  0.701  10.2  2.6689      2.603  0.846  5.5
ff_1v9_m40       2.1379     2.398  0.772  7.3   2.6823      1.806  0.851  38.4
fs_1v7_125       2.1252     3.505  0.706  9.7   2.6475      2.552  0.851  5.5
fs_1v7_m40       2.1322     2.385  0.772  8.7   2.6579      1.950  0.924  5.5
fs_1v9_125       2.1258     3.665  0.749  8.3   2.6512      2.642  0.881  5.1
fs_1v9_m40       2.1345     2.620  0.862  7.3   2.6608      2.103  0.986  29.2
sf_1v7_125       2.1597     3.077  0.660  9.6   2.6794      2.326  0.789  5.5
sf_1v7_m40       2.1663     1.886  0.646  9.6   2.6946      1.495  0.724  53.0
sf_1v9_125       2.1604     3.229  0.704  8.7   2.6829      2.425  0.820  4.7
sf_1v9_m40       2.1685     2.127  0.743  55.2  2.6971      1.666  0.805  44.4
ss_1v7_125       2.1531     3.196  0.674  10.1  2.6512      2.422  0.806  6.3
ss_1v7_m40       2.1605     2.111  0.717  10.0  2.6717      1.748  0.835  6.2
ss_1v9_125       2.1540     3.354  0.721  9.2   2.6560      2.521  0.840  5.5
ss_1v9_m40       2.1629     2.344  0.813  8.2   2.6747      1.919  0.911  5.1
tt               2.1458     2.690  0.725  8.7   2.6654      2.014  0.820  5.1
tt_1v7_125       2.1406     3.294  0.674  9.7   2.6583      2.435  0.815  5.5
tt_1v7_m40       2.1483     2.154  0.713  9.2   2.6754      1.703  0.818  5.4
tt_1v9_125       2.1415     3.449  0.718  8.3   2.6625      2.527  0.845  4.8
tt_1v9_m40       2.1507     2.348  0.792  7.8   2.6782      1.840  0.879  35.8
tt_rchi_1v7_m40  2.0291     2.144  0.590  13.0  2.5559      1.764  0.759  6.9
tt_rchi_1v9_125  2.0221     3.585  0.594  12.6  2.5425      2.684  0.779  7.0
tt_rclo_1v7_m40  2.2796     2.020  0.806  44.7  2.8053      1.637  0.876  34.5
tt_rclo_1v9_125  2.2732     3.155  0.827  6.5   2.7925      2.362  0.911  4.2
===============  =========  =====  =====  ====  ==========  =====  =====  ====

The worst corner and margin of each row, before the areas (the run of commit 53b5ad9 above these
repairs) and after them (the run of commit 7ea8a57):

.. list-table::
   :header-rows: 1
   :widths: 16 16 26 8 26 8

   * - Row
     - Limit
     - Before
     - Margin
     - After
     - Margin
   * - f_low
     - at most 2.328 GHz
     - 2.2792 GHz at tt_rclo_1v7_m40
     - 2.1%
     - 2.2796 GHz at tt_rclo_1v7_m40
     - 2.1%
   * - f_high
     - at least 2.472 GHz
     - 2.5479 GHz at tt_rchi_1v9_125
     - 3.1%
     - 2.5425 GHz at tt_rchi_1v9_125
     - 2.9%
   * - core_current
     - at most 4 mA
     - 3.648 mA at fs_1v9_125, low end
     - 8.8%
     - 3.665 mA at fs_1v9_125, low end
     - 8.4%
   * - amplitude
     - at least 0.5 V
     - 0.595 V at tt_rchi_1v7_m40, low end
     - 19%
     - 0.590 V at tt_rchi_1v7_m40, low end
     - 18%
   * - startup
     - at most 100 ns
     - 56.9 ns at sf_1v9_m40, low end
     - 43%
     - 55.2 ns at sf_1v9_m40, low end
     - 45%
   * - sleep_current
     - at most 2 uA
     - 1.16 uA at fs_1v9_125
     - 42%
     - 1.160 uA at fs_1v9_125
     - 42%
   * - core_current_mc
     - at most 4 mA
     - 2.983 mA
     - 25%
     - 3.054 mA
     - 24%
   * - amplitude_mc
     - at least 0.5 V
     - 0.625 V
     - 25%
     - 0.645 V
     - 29%
   * - startup_mc
     - at most 100 ns
     - 53.4 ns
     - 47%
     - 54.7 ns
     - 45%

   * - Row
     - Limit
     - Worst on the schematic
     - Margin
   * - f_low
     - at most 2.328 GHz
     - 2.2792 GHz at tt_rclo_1v7_m40
     - 2.1%
   * - f_high
     - at least 2.472 GHz
     - 2.5479 GHz at tt_rchi_1v9_125
     - 3.1%
   * - core_current
     - at most 4 mA
     - 3.648 mA at fs_1v9_125, low end
     - 8.8%
   * - amplitude
     - at least 0.5 V
     - 0.595 V at tt_rchi_1v7_m40, low end
     - 19%
   * - startup
     - at most 100 ns
     - 56.9 ns at sf_1v9_m40, low end
     - 43%

We aimed for 10% on each row. The frequency rows can't have it, because the range ends sit 3%
from 2.4 GHz and the MIM and resistor corners alone move the low end from 2.0221 GHz to 2.2796 GHz.
The core current misses the aim by 1.6 points at fs_1v9_125, where the detector's offset holds
0.749 V, the second highest amplitude of the low end.

The slow start-up times are the cold corners' loop transient. In the run of commit 53b5ad9, at
sf_1v9_m40 the tank reached 1.07 V within 10 ns on the full tail, the current fell slowly for about 30 ns and then fast, and
the envelope dipped to 0.674 V at 55 ns, 9.6% under its settled 0.746 V. It was within 1% of that
from about 95 ns, and the last 25 ns of the run moved it by 0.27%. We take the slow part to be the tail's
gate line (208 um2 of pfet gate, about 1.7 pF), which the mirror's reference moves and which is
slowest where that reference is smallest, at the cold corners. No run has isolated it.

Layout budget
-------------

The varactor's fingers were later counted with m and the fixed MIM trimmed to 15.57 um (Layout of
the bank and the varactors). The whole signoff run of commit f467cd0 (``signoff run
signoff/vco.toml -j 7``) then read f_low 2.2784 GHz, f_high 2.5409 GHz, core current 3.666 mA,
amplitude 0.590 V, startup 55.2 ns and sleep 1.160 uA at the same corners as above, and 3.036 mA,
0.649 V and 54.3 ns over the 30 samples. These are the starting figures that the layout may spend.

.. list-table::
   :header-rows: 1
   :widths: 16 34 50

   * - Row
     - Worst on the schematic
     - What the layout may add
   * - f_high
     - 2.5409 GHz at tt_rchi_1v9_125, 2.8%
     - about 5.6% of the tank's capacitance that appears at code 0 only (some 160 fF a node);
       capacitance present at both ends is trimmed with the fixed MIM
   * - f_low
     - 2.2784 GHz at tt_rclo_1v7_m40, 2.1%
     - nothing that the fixed-MIM trim takes away beyond what is present at code 15
   * - core_current
     - 3.666 mA at fs_1v9_125, 8.3%
     - about 8% of R_d in tank loss, which the loop answers with more current
   * - amplitude
     - 0.590 V at tt_rchi_1v7_m40, 18%, with 6.2% of the reference left to take
     - about 15% of R_d in tank loss, which the loop can no longer answer there

Sleep and wake
--------------

Sleep, the illegal state and standby come from the sleep bench of the same run (commit 7ea8a57).
The first two columns are the largest of the four code and vctrl points of each state. The mirror
current, the wake time and bias_ratio come from the wake bench of that run.

===============  ========  ==========  ==========
corner           sleep uA  illegal uA  standby uA
===============  ========  ==========  ==========
ff_1v7_125       0.429     0.429       115.4
ff_1v7_m40       9.86e-05  0.000101    69.9
ff_1v9_125       0.456     0.456       129.3
ff_1v9_m40       0.000188  0.000191    78.7
fs_1v7_125       1.1       1.1         105.7
fs_1v7_m40       0.000161  0.000164    66.3
fs_1v9_125       1.16      1.16        114.1
fs_1v9_m40       0.000234  0.000237    75.9
sf_1v7_125       0.01      0.0101      94.5
sf_1v7_m40       7.38e-05  7.64e-05    61.6
sf_1v9_125       0.0105    0.0106      102.0
sf_1v9_m40       0.000141  0.000144    72.6
ss_1v7_125       0.0185    0.0185      92.8
ss_1v7_m40       6.62e-05  6.86e-05    61.2
ss_1v9_125       0.0195    0.0195      99.8
ss_1v9_m40       0.000117  0.00012     70.7
tt               0.00048   0.000483    82.3
tt_1v7_125       0.0904    0.0904      98.2
tt_1v7_m40       7.46e-05  7.7e-05     66.0
tt_1v9_125       0.0959    0.096       105.9
tt_1v9_m40       0.000142  0.000144    74.9
tt_rchi_1v7_m40  7.46e-05  7.7e-05     58.6
tt_rchi_1v9_125  0.0959    0.096       93.6
tt_rclo_1v7_m40  7.46e-05  7.7e-05     75.7
tt_rclo_1v9_125  0.0959    0.096       122.6
===============  ========  ==========  ==========

===============  =========  =========  ==========
corner           mirror uA  t_wake us  bias_ratio
===============  =========  =========  ==========
ff_1v7_125       11.777     0.322      1.00000
ff_1v7_m40       7.366      0.251      1.00000
ff_1v9_125       12.473     0.273      1.00000
ff_1v9_m40       8.267      0.187      1.00000
fs_1v7_125       11.959     0.377      1.00000
fs_1v7_m40       7.215      0.289      1.00000
fs_1v9_125       12.667     0.318      1.00000
fs_1v9_m40       8.239      0.222      1.00000
sf_1v7_125       10.931     0.335      1.00000
sf_1v7_m40       6.285      0.321      1.00000
sf_1v9_125       11.650     0.268      1.00000
sf_1v9_m40       7.525      0.226      1.00000
ss_1v7_125       10.979     0.377      1.00000
ss_1v7_m40       6.493      0.360      1.00000
ss_1v9_125       11.699     0.324      1.00000
ss_1v9_m40       7.540      0.262      1.00000
tt               9.174      0.289      1.00000
tt_1v7_125       11.349     0.360      1.00000
tt_1v7_m40       6.962      0.296      1.00000
tt_1v9_125       12.056     0.294      1.00000
tt_1v9_m40       7.913      0.216      1.00000
tt_rchi_1v7_m40  6.121      0.293      1.00000
tt_rchi_1v9_125  10.519     0.297      1.00000
tt_rclo_1v7_m40  8.085      0.299      1.00000
tt_rclo_1v9_125  14.155     0.292      1.00000
===============  =========  =========  ==========

The sleep current is largest at the fast-pfet hot corners (1.160 uA at fs_1v9_125, against 2 uA).
The illegal state reads the same as sleep, because the run signal needs both enables. The standby
current, 58.6 uA to 129.3 uA, feeds the reference, the mirror's gate line and the loop's detector
bias.

``make leakage`` runs the sleep bench at one corner (fs_1v9_125 unless CORNER is given) and gives
each device's share of the supply current from its terminal currents at the operating point. The
sum over the devices must agree with i(vvdd) within 2%, and at fs_1v9_125 it agrees within 0.01%.
Code 0 with vctrl at 0.2 V is the worst point:

.. list-table::
   :header-rows: 1
   :widths: 24 28 16 16 16

   * - Device
     - Model, W / L (um)
     - Before (nA)
     - After (nA)
     - Held at vss by
   * - xbias.xsc
     - pfet_01v8_lvt, 32 / 1
     - 497.1
     - 497.2
     - xbias.xoffs
   * - xbias.xo2b, xmp1, xo1a
     - pfet_01v8_lvt, 8 / 1
     - 124.6 each
     - 124.6 each
     - xoffl, xoffa, xoffd
   * - xloop.xpd2
     - pfet_01v8_lvt, 6 / 1
     - 107.8
     - 108.0
     - xloop.xxr
   * - xbias.xo1b
     - pfet_01v8_lvt, 6 / 1
     - 107.7
     - 107.8
     - xbias.xoffd
   * - xbank.xe1 to xe3, both sides
     - pfet_01v8, 0.42 / 0.15
     - 60.4
     - 61.8
     - the off switches
   * - xtail.xt and xtail.xrun
     - pfet_01v8, 416 / 0.5 and 200 / 0.15
     - 0.13
     - 0.62
     -
   * - all devices
     -
     - 1156.4
     - 1160.1
     -

Before is the schematic of commit 1c21233 without diffusion areas, after is that of commit 7ea8a57.
The current is the subthreshold leakage of the reference's lvt pfets and of the loop's pfet copy.
en_bias low pulls their gates to vdd, so each sits at a gate-source voltage of zero with the whole
supply across it, because the power-down nfets hold their drains at vss. At this corner that is
about 15.5 nA per um of lvt width. The tail and its run switch carry 0.62 nA in all, so the
earlier notes, which gave them the whole 1.16 uA, were wrong. The run switch's gate is at vdd and
its drain at the held centre tap, and the node between it and the tail floats up to about 1.4 V,
so the stack pinches off. The areas add junction leakage of a few nanoamps. At code 15 the bank's
path is gone and the total is 1.089 uA.

The reference wakes within 0.187 us to 0.377 us, against the stretch row bias_wake (1 us at most),
and the mirror's current at the end of the 8 us run equals its standby operating point within
1e-5 at every corner. The areas slowed the wake, which was 0.183 us to 0.353 us in the run of
commit 53b5ad9. A tt run of 300 us in ``tests/test_wake.py`` gives the same final current as the
8 us run.

Start-up
--------

Without its start-up branch (Bias) the reference has a zero-current state as well as its operating
point, and the branch must leave the operating point as the only equilibrium. The start bench checks this on
vco_core with en_osc low, at code 15 and vctrl 0.2 V, at every corner and in the 30 mismatch
samples. It reads the supply current, which a layout keeps at its port, and gives every current
as a ratio to the standby current that the osc bench starts from: the operating point set from
the state at the end of a 2 us wake from sleep.

- **Loop broken at the gate line.** In a copy of the netlist every gate on pg, the diode xmp2
  aside, moves to a new port, which a source sweeps from 0 V to vdd in 2 mV steps while the
  diode returns the line. Each place where the returned line crosses the forced one, or comes
  within 1 mV of it, is an equilibrium. The bench prints their number (crossings) and the supply
  current at each (cross_ratio).
- **Supply branch.** vdd ramps from 0 V to the corner's supply in 100 us with en_bias and the
  codes tied to it, and a ``.dc`` sweep runs down from the standby state to 1.69 V. branch_ratio
  is the least ratio of the ramp's current to the down sweep's at every supply from 1.7 V up.
- **Three starts.** The wake from sleep, the same ramp held 10 us at the supply, and a dip of vdd
  to 1.0 V for 1 us (10 ns edges) out of standby, held 5 us after. The current over the last
  window (0.1 us, 2 us and 1 us) is read only if the window before has the same mean within 1%
  and its own peak-to-peak stays within 1%, so a current still rising or one that oscillates is
  never read as a ratio.

We state the macro's supply as rising from 0 V to its value in 100 us or less. The rows hold the
crossings at one and every ratio between 0.95 and 1.05.

A ``.dc`` sweep of vdd up from 0 V would be the plain way to follow the branch. We ran one, and
ngspice can't follow that branch on this netlist. Below about 1.2 V the tank (under xidle's
threshold), the loop's detector nodes and the bank's pull-up nodes float, and Newton fails from the
previous point at 40 to 150 of the 181 points. ngspice then restarts the point from scratch with
gmin or source stepping. From scratch it now and then lands on a root of the kit's res_xhigh_po
model, whose body resistance turns negative some tens of volts across it (55 V for r1). In one
sample the detector's hold node sat at 7 kV from 1.27 V up, and at tt_rchi_1v9_125 the last point
put a node of r2 at 30 kV. Smaller steps, other tolerances, a larger gmin and rshunt did not stop
the restarts. The ramp follows the branch in time with no restart, and its displacement current is
small: it reads 1.0003 to 1.0012 of the down sweep.

The decks need a few aids, each checked where it could hide a result:

- 1 Gohm from each tank node to vss, because below xidle's threshold Newton throws the floating
  tank far enough to overflow the varactor model's cosh. In standby xidle holds the tank at vss,
  so they carry nothing.
- An error line of that overflow is let through, because ngspice rejects such an iterate and
  searches on. Every point of a sweep must still be written, and any other error stops the run.
- reltol 1e-4 in the ramp and the dip. At the cold corners the ramp otherwise stopped on a time
  step too small where the pnp pair turns on.
- The standby operating point and the down sweep's first point must draw the wake's final current
  within 1%, and the down sweep may not change by 10% from one point to the next.
- A point of the broken loop whose returned line lies beyond the rails is such a spurious root.
  It is dropped only where the points on either side lie on one side of the forced line, and at
  most 5% of the points.

Results
~~~~~~~

On the schematic of commit c6f29a1, in ``signoff sim signoff/vco.toml start --schematic
--samples 30`` with the bench of commit e64225c, every start row is met. Every corner and sample has
one crossing, at its standby current within 0.07%. branch_ratio lies between 1.0003 and 1.0012, and
the wake, the ramp and the dip each end within 0.002% of standby. No corner or sample fails a row,
so the case that a fix answers did not show on today's design.

At the operating point the sense copy xsc, four times the reference, easily outruns the sink (an
nfet of 0.5 um by 20 um on en_bias). The sense node therefore sits 9 mV to 44 mV below vdd, far
above the comparator's threshold. The node has a large gain, so the margin that matters is in
current. ``make start-margin`` reruns each loop deck with xmp1's drain current saved and gives the
share of the operating reference at which the start-up begins to act (its output at 10% of vdd).
The closest corners are the cold ones:

===============  ==========  ===========  ===========  ==========  =========
corner           standby uA  sense V      threshold V  margin mV   share
===============  ==========  ===========  ===========  ==========  =========
sf_1v7_m40       61.6        1.657        0.570        61.0        32.9%
sf_1v9_m40       72.6        1.856        0.663        66.2        31.7%
tt_rchi_1v7_m40  58.6        1.664        0.629        66.6        31.2%
ss_1v7_m40       61.2        1.671        0.645        71.8        27.7%
ff_1v9_m40       78.7        1.857        0.714        73.3        31.3%
tt               82.3        1.782        0.682        146.7       13.6%
fs_1v7_125       105.7       1.691        0.739        269.1       5.6%
===============  ==========  ===========  ===========  ==========  =========

The margin is the forced gate voltage above the operating point at which the start-up begins to
act, and the share is the reference's current there over its current at the operating point. In
the 30 samples at tt the margin is 112 mV to 168 mV (sigma 10.9 mV) and the share 11.1% to 20.0%,
against 147 mV and 13.6% at nominal (Monte Carlo gives the spread over 300 samples). The
threshold is lowest at sf_1v7_m40 (0.570 V) and the sense node closest to it at the 1.7 V corners.

As a hand check at tt, the comparator is a square-law inverter with r = sqrt(kn/kp) of about 2, Vtn
0.5 V and |Vtp| 0.45 V. Its threshold comes to (r Vtn + vdd - |Vtp|) / (1 + r) = 0.78 V, against
0.68 V simulated. The sink at that threshold, with a mobility-current factor of 300 uA/V2, W/L of
0.025 and 1.3 V of overdrive, carries 0.025 x 300 uA/V2 x (1.3 x 0.68 - 0.68^2 / 2) V2 = 4.9 uA,
or 3.5 uA with the mobility lowered by 1 / (1 + 0.3 / V x 1.3 V). The copy where the start-up
begins to act is four times the reference there, 4 x 4.71 uA x 0.136 = 2.56 uA at tt, 1.4 times
below the hand figure.

We tried a weaker sink before keeping this one. Two such nfets in series halved the share where
the start-up acts (16% at sf_1v7_m40, 6.5% at tt) and saved 1.7 uA of standby. But the start-up
then lets go of the wake later, and bias_wake rose from 0.377 us to 0.675 us at ss_1v7_125 in a
spec run of that schematic (not committed), which spends half of the row's margin. Every row of the
start bench already holds with one sink, so we kept it. We also tried hysteresis, a second sink of
the same size switched on by the start-up's output. It has two states between its thresholds, and
ngspice's ``.dc`` sweep of the broken loop did not follow the held one: sweeps up and down gave the
same curve although two operating points exist at 1.385 V of the forced line at tt. The crossing
count could not be trusted with it, so it was not kept either.

The state seen at commit 1b72699 is such a spurious root. We ran ``signoff sim signoff/vco.toml
osc_mc --schematic --samples 30`` on that commit again, and the same four samples (12, 24, 25 and
27) did not settle. Their blind operating points put the top of r1 (qb) at 18.5 kV to 19.1 kV and
the emitters of the eight pnps at about -540 MV. That cuts xmn2 off and leaves the start-up half
on, its input at 0.684 V to 0.700 V, which is what was read as a second state. No circuit with a
1.8 V supply holds such voltages, and the osc transients that started there were still unwinding
them. The osc bench now starts from the state of a wake from sleep, and the start bench drops such
points where they can't hide a crossing.

Monte Carlo
-----------

The osc_mc bench runs the low end at tt with the kit's mismatch on every device, on 30 samples
with fixed seeds in CI. ``benches/mc_summary.py`` gives the spread of the same run as the
results above (commit 7ea8a57):

==================  =====  =======  =======  =======  ========  =======
row                 count  mean     sigma    least    greatest  outside
==================  =====  =======  =======  =======  ========  =======
amplitude_mc        30     0.7327   0.05313  0.6449   0.8358    0
core_current_mc     30     2.717    0.1751   2.418    3.054     0
startup_mc          30     10.53    8.353    7.721    54.66     0
==================  =====  =======  =======  =======  ========  =======

Every sample holds its row. One sample starts in 54.7 ns against 7.7 ns to 10.6 ns for the others,
the same slow loop transient as the cold corners, so mismatch can move tt into that regime. In the
first run on the corrected schematic (commit 1b72699), before the osc bench took its standby
state from a wake,
four samples (12, 24, 25 and 27) started from the reference's half-on state described under
Testbenches and never settled.

``make mc`` runs the same bench on 300 samples outside CI. On the tree of commit 7ea8a57 (run
with ``-j 7``) every sample held its row:

==================  =====  =======  =======  =======  ========  =======
row                 count  mean     sigma    least    greatest  outside
==================  =====  =======  =======  =======  ========  =======
amplitude_mc        300    0.7234   0.05435  0.5710   0.8882    0
core_current_mc     300    2.687    0.1774   2.207    3.275     0
startup_mc          300    11.45    10.41    7.508    59.78     0
==================  =====  =======  =======  =======  ========  =======

Sixteen of the 300 samples start in more than 20 ns, the slowest in 59.8 ns, against seven on the
schematic of commit 53b5ad9. The least amplitude, 0.571 V, lies 2.8 sigma below the mean, and the
greatest current, 3.28 mA, 3.3 sigma above it.

``make mc-start`` runs the start bench on the same 300 samples. On commit e64225c, whose schematic
is that of commit c6f29a1, every sample held every start row:

==================  =====  =========  =========  =======  ========  =======
row                 count  mean       sigma      least    greatest  outside
==================  =====  =========  =========  =======  ========  =======
start_branch_mc     300    1.001      0.000175   0.9999   1.001     0
start_cross_mc      300    1          1.0e-06    1        1         0
start_crossings_mc  300    1          0          1        1         0
start_dip_mc        300    1          2.0e-07    1        1         0
start_ramp_mc       300    1          0          1        1         0
start_wake_mc       300    1          4.9e-06    1        1         0
==================  =====  =========  =========  =======  ========  =======

No sample has more than one crossing. The start-up's margin runs from 112 mV to 170 mV with a sigma
of 9.2 mV. If sf_1v7_m40 spreads as tt does, its 61 mV is 6.6 of these sigma.

Layout of the pair
------------------

nmos_xpair is drawn by ``python3 -m becket_coil.cells.pair`` from the sizes in ``VcoParams``. Each
device is split into four units of three fingers (5 um by 0.15 um), and the units stand in two
rows, ABBA over BAAB, with a dummy of one finger at each row end. The lower row is the upper one
turned by half a turn with A and B exchanged, so the whole cell is point symmetric and the cross
wiring is drawn the same in both halves. Each device has two units with the drain on the left of
the first finger and two with it on the right. Every unit and dummy is a separate diffusion from
Magic's nfet_01v8 generator, and its gate contacts alternate between the top and the bottom of
the fingers, because the generator interleaves them at L 0.15 um.

=====  ==============================================================================================
net    wiring
=====  ==============================================================================================
outp   A's drains on a met2 track in each row, B's gates on a met3 strap per unit, met4 and met5
       plates over the left half, pin on met5
outn   the same turned by half a turn: B's drains, A's gates, plates over the right half
vss    sources and dummies on the middle met2 track of each row, into the p+ guard ring at both
       ends, pin on the ring's met1
=====  ==============================================================================================

Each met3 strap joins the top and bottom gate contacts of its unit and drops onto the track of its
net with via2, and the straps of a net under its own plate rise to it with via3. The units are
2.0 um apart and the rows 6.25 um. The guard ring is one contact wide, and the cell measures
11.09 um by 13.26 um to the ring's outer edge (153.2 um2 with the implants). The met5 plates are
3.07 um by 12.2 um, 1.6 um apart, so the coil's leads can land on them directly.

``make cell-caps`` reads the wiring capacitance of the pair's extraction (``signoff extract
signoff/vco.toml nmos_xpair``) and sets it beside a hand estimate from the drawn shapes of each
net, their area and edge on poly, li and every metal times the substrate coefficients of Magic's
technology file. The junctions and gate overlaps are in the device models, not here. On the tree
of commit 77ed06f:

=======  ============  ======  ======  ============  ==========================  ==========
node     to vss, fF    hand    ratio   to the other  to vss + 2 x to the other   budget
=======  ============  ======  ======  ============  ==========================  ==========
outp     23.99         17.48   1.37    13.69         51.37                        32%
outn     23.99         17.48   1.37    13.69         51.37                        32%
=======  ============  ======  ======  ============  ==========================  ==========

The hand estimate leaves out the coupling between neighbouring shapes of the same net and others,
so it lies under the extraction. About 9 fF of each node's capacitance to vss lies between its
drain strips and the source strips beside them, as the generator draws them. The two nodes carry
the same load, and in differential operation, where the coupling counts twice, the pair adds about
51 fF to each side of the tank, 32% of the 160 fF that the layout budget leaves a node before the
fixed MIM is trimmed. This capacitance is present at both ends of the range, so the trim takes it
back at the cost of nothing but fixed MIM.

``python3 -m becket_coil.checks.ring build/gds/nmos_xpair.gds`` confirms the guard ring, which no
extraction sees: one closed ring of tap under p implant that encloses every device diffusion, a
closed ring on li and on met1 over it with licon and mcon along every side, and a vss label on its
met1. ``make test`` runs it. On the default pair it reads a ring from -5.545 um to 5.545 um by
-6.63 um to 6.63 um, 0.41 um wide, with 136 licon and 128 mcon, and at pair_w 40 um in 8 fingers
one 1.92 um narrower with 124 licon and 118 mcon, which is what the generator draws. Each
planted case in ``tests/cases/ring/`` (the ring removed, gaps on tap, li or met1 alone, the label
off the ring, no implant, a device outside the ring and more) fails with its own message.

The dummies have every terminal on vss, so LVS drops them and the schematic keeps two devices.
A size that the rows can't hold is refused before Magic runs: a finger count that is no multiple
of 4, a finger below the generator's 0.42 um, and a finger or gate length that is no even number
of 5 nm grid steps, because the generator draws both about their centre lines.

The fault pair_w_quarter (``tests/faults/pair_w_quarter.patch``) cuts the pair's width to a quarter
in ``VcoParams``, which the schematic and the layout both take. Before the entries were written we
ran the osc bench on the schematic with pair_w 15 um at all 25 corners (``signoff sim
signoff/vco.toml osc --schematic`` on the design of commit 7ea8a57). The low end never settled at
22 corners, and 16 of the 50 ends stayed under 0.5 V, down to 0.3 mV at tt_rchi_1v9_125, where
neither end starts. The loop can't hide the fault, because it only takes current away. Two entries
plant it, pair_w_quarter_startup and pair_w_quarter_amplitude, and each fails a project row with
the startup or amplitude limit over tt and tt_rchi_1v9_125, so the two cost four osc runs each. In
``signoff run signoff/vco.toml --only faults`` on the tree of this change, startup read 125 ns at
tt and the amplitude 0.33 mV at tt_rchi_1v9_125, so both are caught.

Notes on Magic 8.3.629 in batch:

- Magic goes on after a Tcl error in a sourced script and exits with 0. The runner sources the
  template under ``catch``, exits with 1 on an error and also reads the log for error lines.
- ``magic::gencell`` can't name its instance without a window, and it clamps a size with only a
  line on stdout. We make each device cell with ``magic::gencell_makecell``, place it with
  ``getcell`` at its centre and call the generator's own check first, so that a clamp stops the run.
- A contact is painted as its contact area, which is its cut grown by the border of Magic's GDS
  output rules. The cuts are placed by our code at the kit's pitch, one contact area each.
- Each device's geometry is read back from a small probe run before the cell is drawn, so the
  routing follows the generator's pads and strips wherever they fall.

Layout of the bank and the varactors
------------------------------------

cap_bank is drawn by ``python3 -m becket_coil.cells.bank`` from ``VcoParams`` and measures 252.4 um
by 80.3 um. Its two halves are mirror images about the axis between outp and outn.

- The 15 units of each side stand in an array of 3 rows by 5 columns at 12.42 um by 8.94 um next
  to the axis. The placement is point symmetric with bit 0 in the middle, so every bit's centroid
  is the array's centre and a linear gradient scales all bits alike, which keeps the steps
  monotonic. Each bottom plate runs down a 1.2 um met4 line between the columns to one met3 bus
  per bit.
- The four fixed MIMs of a side sit 2 by 2 above the array. Their bottom plates are one met3 plate
  joined across the axis, so their large current passes through no via, and a 2.8 um met4 spine
  carries vss down to the switches.
- The switches (nfet_01v8 in fingers of 4 um, 16 to 128 a side) stand in one row under the array
  in a p+ ring, under a met4 and met5 vss sheet, with bit 3 nearest the axis. The pull-ups and
  their enables stand below in an n-well ring, and code0 to code3 and run_b arrive on met4 buses.
- Each tank node is one L-shaped met5 sheet over its array and fixed block, 1.6 um from the other
  at the axis.

varactor is drawn by ``python3 -m becket_coil.cells.varactor`` and measures 48.8 um by 21.9 um. Each
side is one block of 5 rows of 7 fingers (W 2 um, L 0.5 um) from the kit's cap_var_lvt generator
under one n-well, mirrored about the axis, with the gates on met5 plates and the wells on a met2
vctrl bus, in a p+ ring. The generator gives every finger an n-well of its own that ends 15 nm past
the gate, under the 0.15 um that varac.5 needs, so the block is drawn under one well. The schematic
now counts the 35 fingers of a side with m rather than vm, because LVS multiplies by m alone. m
gives the charge of 35 cards of one finger each, 5.1 fF a node more than vm, and it draws the
mismatch once for the 35 fingers, which overstates the varactor's share of the Monte Carlo spread.
35 cards of one finger each simulate about seven times slower. The fixed MIM is now 15.57 um,
because the generator draws a side about its centre and drew 15.575 um as 15.58 um.

drc, lvs and pex pass for cap_bank (``parasitics = "rc"``, 1810 fF and 16960 resistors of wiring).
The varactor passes lvs and pex (``"c"``, because Magic's resistance extraction stops with a
segmentation fault on its fingers) and KLayout's deck, but Magic's full rules flag licon.16 on all
70 of its gates, because the technology file counts the varactor gate among the taps and finds
contacts on n+ tap alone. The kit's own generator draws the same marks on one varactor alone
(``tests/cases/magic/varactor_drc.tcl.j2``). That item stands in ``signoff/pending`` as a tool row,
and ``tests/test_varactor.py`` checks instead that every licon.16 mark lies on a varactor gate and
that every tap of the cell holds a contact.

``make tank-caps`` reads each cell's capacitance on a tank node as Im(Y)/omega at 2.4 GHz at tt,
with the other node held, from the extraction and from the schematic. On the tree of commit
f862cd3, in fF a node (outp and outn agree within 0.4 fF):

=====================  =========  =========  ==========
cell and end           extracted  schematic  difference
=====================  =========  =========  ==========
bank, code 15          3883.7     3685.8     +197.9
bank, code 0           2651.1     2339.2     +311.9
varactor, vctrl 0.2 V  380.1      317.2      +63.0
varactor, vctrl 1.6 V  142.4      79.5       +63.0
=====================  =========  =========  ==========

The 19 MIMs drawn on a node add up to 3713.9 fF with the generator's area and edge capacitance
(1791.1 um2, 693.1 um of edge), and the extraction at code 15 is 1.046 times that. Of the bank's
extra 198 fF at code 15, about 169 fF is Magic counting each MIM's top plate over its own bottom
plate as wiring capacitance, which the MIM layer shields on silicon. It is in the netlist that
signoff simulates, so the fixed MIM's trim must take it. The bank adds 114 fF a node at code 0
alone (311.9 less 197.9), 71% of the 160 fF that the layout budget leaves, mostly its switches'
drain strips against their source strips and the bottom plates against the substrate. The
varactors add nothing at code 0 alone. About 263 fF a node present at both ends (198 fF of the
bank and 63 fF of the varactor) is left to the fixed-MIM trim, beside the pair's 51 fF.

The bank costs much more loss on the extraction than on the schematic. Its differential Q is 46.7
at code 15 against 105.6 on the schematic, and 193.5 at code 0 against 289.3. At 2.03 GHz, with
1.94 pF between the nodes, that is a parallel resistance of 1.89 kohm against 4.27 kohm. Beside an
R_d of 250 ohm to 290 ohm at the worst point, the bank's share of the loss grows from about 6% to
13% to 15%, so the tank loses 7% to 9% more at the low end, all of the 8% of R_d that the current
row may spend. About half of it is the contact resistance that
Magic gives every diffusion contact of the switches (185 ohm a contact), the rest the metal. It
must be won back, or the loop changed, before vco_core is laid out (the tank cells' cost at the
tight corners, next). The extraction of cap_bank also holds about 17,000 resistors and that of the
varactors 70 cards, which will make an osc run on the extracted core far dearer than today's.

The fault bank_unit_short (``tests/faults/bank_unit_short.patch``) ties the largest bit's switched
node to vss on both sides, in the schematic with a short piece of met2 and in the layout with a
met2 bridge across each bit-3 switch. On the schematic (``signoff sim`` at four corners on the
design of commit 6ea087e) it moved f_high to 2.380 GHz at tt and 2.253 GHz at
tt_rchi_1v9_125, while tt_rclo_1v7_m40 and tt_rclo_1v9_125 still read 2.518 GHz and 2.513 GHz, so
its entry fails a project row of f_high over tt and tt_rchi_1v9_125. The same short on the least
bit (``bank_unit_short_lsb``) moves f_high at tt_rchi_1v9_125 only from 2.5409 GHz to 2.4987 GHz,
inside the row's margin. It stays in as an entry that is not caught, a listed miss, because only a
check of the step of every code would see it.

CI time budget
--------------

CI was timed on commit 13d304c from a clean clone with an empty HOME, pinned to two cores
(``taskset -c 0,1 bash .ci/run``, so ``nproc`` gives 2 and signoff runs with ``-j 2``). It passed
in 2206 s. The spec group runs its benches side by side, so the bench times overlap and are the
spans from each bench's first file to its last.

========================================  ==================================  ============
Step                                      Runs                                Wall time, s
========================================  ==================================  ============
pip install and make all                  the coil and the vco_core netlist   9
pytest                                    694 tests, 2 expected failures      418
drc, lvs and pex of ind_diff              3                                   110
osc                                       50 transients of 125 ns             1122
osc_mc                                    30 transients of 125 ns             600
ind                                       25 AC sweeps                        51
sleep                                     25 decks of 9 operating points      21
wake                                      25 transients of 8 us               45
spec group in all                         the five benches above              1760
faults                                    3 layout entries                    16
whole run                                                                     2206
========================================  ==================================  ============

CI was timed again on commit 8de2404, with the pair laid out and the pair_w_quarter entries in,
from a clean clone with an empty HOME pinned to two cores. It took 1873 s: pytest 337 s (870
tests, 2 expected failures), drc, lvs and pex of ind_diff, nmos_xpair and guard_rings 74 s, 3 s
and 4 s, the spec group 1396 s and the five fault entries 127 s. The spec group took less than the
1760 s before, although every osc run now begins with a 2 us wake; we have not looked into why.
The fault entries on spec rows reuse the runs of the spec
group, so only their own four osc runs each are new. That run failed on two pending rows that the
new project rows needed, which were added afterwards.

CI was timed again on commit c6f29a1, with cap_bank and varactor laid out and seven fault entries,
from a clean clone with an empty HOME pinned to two cores. It passed in 1399 s: pytest 283 s (919
tests, 2 expected failures), drc 54 s, lvs 54 s, pex 65 s, the spec group 904 s and the fault
entries 191 s.

With the start bench in, CI on commit e64225c took 1874 s on two cores from a clean clone with an
empty HOME: pytest 277 s (968 tests, 2 expected failures), drc 11 s, lvs 58 s, pex 110 s, the spec
group 1392 s and the fault entries 183 s. The start bench's 55 runs add about 490 s to the spec
group, about 18 s of one core a run.

One osc transient costs about 45 s of one core at the 6 ps step (1122 s for 50 transients, two
at a time). Still to come are the fault entries on spec rows (about 20 osc
transients at two or three corners, about 8 minutes), DRC, LVS and extraction of vco_core and
its primitives (a few minutes) and the phase-noise transient at tt. The osc and osc_mc runs will
then run on the extracted netlist, which holds more nodes. At the same cost per run the total
comes to about 50 minutes, and if the extraction doubles the cost of a transient, to about 80
minutes, which would need the per-run cost cut before the layout lands.

Open items
----------

- The coil, the cross-coupled pair, the bank and the varactors are laid out, while the reference,
  the mirror, the loop and vco_core itself are not. Every row above is therefore met on the
  schematic only and stands in ``signoff/pending`` for the layout. The wake deck names the
  mirror's diode by its schematic instance and will need a probe that an extraction keeps.
- With the drawn pair, bank and varactors extracted and the coil model merged into the schematic
  core, f_high fails at tt and at most corners, and at tt_rchi_1v9_125 the range no longer reaches
  2.4 GHz. The fixed MIM is not yet trimmed for their capacitance. With the drawn cells extracted,
  the low end of tt_rchi_1v9_125 also fails the amplitude row.
- The loop is proportional, so its amplitude follows the share it takes, and its detector's offset
  depends on the process corner. A loop with gain ahead of the steering pair would hold the
  amplitude tighter and lower the current at fs_1v9_125.
- A probe with the mirror ratio doubled (tail_ratio 208) on the schematic of commit 13d304c left
  both ends at tt unsettled, with the loop holding 0.87 V to 0.92 V, so the bench printed no core
  current there and only startup failed. At ff_1v9_125 and fs_1v9_125 ngspice stopped on the
  varactor model's cosh overflow, which is no catch. mirror_ratio_double therefore does not fail
  core_current, and it is a listed miss until the fault entries are written.
- The fault entry mirror_ratio_double is not written yet. bank_unit_short_lsb is not caught.
- The bank's switches and wiring cost 7% to 9% more tank loss at the low end on the extraction,
  which the current row can't afford as the loop stands.
- The start bench finds one equilibrium of the reference everywhere, but its up branch is a
  100 us ramp rather than a ``.dc`` sweep, which ngspice can't follow on this netlist (Start-up).
  Its loop sweep names pg, sx and su inside xbias, so ptat_bias must label them once it is drawn.
- The loop's steal mirror is slow where the loop takes little. L 0.5 um settles tt_rchi_1v7_m40,
  but the loop's gain and phase margin at the weak and cold corners are not measured yet.
