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
     - tank nodes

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
     - one cap_mim_m3_1 of 32 um by 32 um on each node
   * - bank
     - bit k holds 2^k units of 7.2 um by 7.2 um on each node; its bottom plates switch to vss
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
and resistor corners move the low end from 2.0275 GHz to 2.2792 GHz in the run below, so the
fixed capacitor and the bank are sized to keep the low end under 2.328 GHz at the low-capacitance
corners, and the high end, set by the fixed capacitance and the switches' off capacitance, above
2.472 GHz at the high-capacitance ones.

Bias
----

The PTAT core forces the Vbe difference of a 1 to 8 pnp_05v5 pair across r1 (res_xhigh_po,
1 um by 5.4 um), with lvt mirrors of L 1 um. A second branch copies Vbe across r2 (0.35 um by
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

The loop is proportional, so the amplitude it holds rises with the share of the reference that
it takes, and the detector's offset moves with the process corner. The table gives that share
from ``make loop-share`` (the osc decks of the run named under the results, rerun with the
drain currents of the mirror's diode and of the steal device averaged over the last 10 ns) beside
the amplitude of the same run.

===============  ============  ===========  =============  ===========
corner           low: taken %  amplitude V  high: taken %  amplitude V
===============  ============  ===========  =============  ===========
ff_1v7_125       23.5          0.663        47.5           0.823
ff_1v7_m40       19.3          0.706        40.4           0.802
ff_1v9_125       27.3          0.705        50.5           0.850
ff_1v9_m40       25.8          0.774        45.8           0.853
fs_1v7_125       26.6          0.711        49.7           0.859
fs_1v7_m40       14.9          0.777        32.8           0.935
fs_1v9_125       30.3          0.753        52.5           0.888
fs_1v9_m40       21.8          0.865        39.5           0.994
sf_1v7_125       27.3          0.665        47.5           0.793
sf_1v7_m40       18.4          0.649        37.0           0.727
sf_1v9_125       31.3          0.709        50.5           0.824
sf_1v9_m40       27.0          0.746        44.4           0.807
ss_1v7_125       26.7          0.679        48.1           0.815
ss_1v7_m40       15.7          0.722        32.5           0.845
ss_1v9_125       30.8          0.726        51.1           0.848
ss_1v9_m40       23.3          0.816        39.3           0.919
tt               25.9          0.728        47.6           0.825
tt_1v7_125       26.2          0.679        48.6           0.822
tt_1v7_m40       18.2          0.717        37.5           0.824
tt_1v9_125       30.1          0.722        51.5           0.851
tt_1v9_m40       25.3          0.795        43.4           0.883
tt_rchi_1v7_m40  6.6           0.595        25.5           0.765
tt_rchi_1v9_125  15.8          0.599        40.2           0.785
tt_rclo_1v7_m40  34.9          0.809        49.0           0.881
tt_rclo_1v9_125  46.5          0.830        62.1           0.917
===============  ============  ===========  =============  ===========

As a second measurement of the share, at tt the two currents add up to 9.212 uA at the low end
and 9.251 uA at the high end, within 0.8% of the 9.174 uA that the wake bench reads for the
mirror in standby, when the loop takes nothing. So the share agrees with the standby reference
less the current given (25.6% against 25.9% at the low end).

The loop acts at every corner and end. Over the 25 corners it holds the low end between 0.595 V
and 0.865 V while taking 6.6% to 46.5% of the reference, and the high end between 0.727 V and
0.994 V while taking 25.5% to 62.1%. That spread of 1.45 to 1 at the low end is the detector's
accuracy over the corners. The weakest point, tt_rchi_1v7_m40, is close to the reference's limit
(6.6% taken), so the amplitude there rests on the PTAT current at -40 C. The set point by hand is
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

The osc bench starts every run from the standby operating point and raises en_osc at 2 ns. A
trrandom current between outp and outn with a fixed seed starts the oscillation. It is held for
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
The deck names the diode by its schematic instance, so it serves the schematic only.

Results on the schematic
------------------------

The figures below come from ``signoff run signoff/vco.toml --only spec`` (signoff 1.6c) on the tree
of commit 53b5ad9, with vco_core on its schematic and the coil's model merged in. Every run of the
osc bench settled. Each end is given as frequency, core current (mA), amplitude (V) and start-up
time (ns).

===============  =========  =====  =====  ====  ==========  =====  =====  ====
corner           f_low GHz  mA     V      ns    f_high GHz  mA     V      ns
===============  =========  =====  =====  ====  ==========  =====  =====  ====
ff_1v7_125       2.1284     3.468  0.663  12.4  2.6623      2.490  0.823  6.4
ff_1v7_m40       2.1382     2.201  0.706  8.6   2.6723      1.667  0.802  43.9
ff_1v9_125       2.1290     3.632  0.705  10.9  2.6644      2.580  0.850  5.7
ff_1v9_m40       2.1400     2.386  0.774  50.1  2.6739      1.788  0.853  39.3
fs_1v7_125       2.1282     3.488  0.711  10.0  2.6560      2.501  0.859  6.0
fs_1v7_m40       2.1351     2.374  0.777  9.5   2.6628      1.915  0.935  6.0
fs_1v9_125       2.1288     3.648  0.753  9.5   2.6582      2.593  0.888  5.2
fs_1v9_m40       2.1375     2.607  0.865  8.1   2.6647      2.065  0.994  30.1
sf_1v7_125       2.1620     3.061  0.665  10.4  2.6749      2.305  0.793  6.0
sf_1v7_m40       2.1683     1.876  0.649  10.4  2.6846      1.482  0.727  54.0
sf_1v9_125       2.1626     3.213  0.709  9.5   2.6770      2.406  0.824  5.2
sf_1v9_m40       2.1706     2.113  0.746  56.9  2.6864      1.652  0.807  44.8
ss_1v7_125       2.1561     3.177  0.679  10.9  2.6622      2.362  0.815  6.8
ss_1v7_m40       2.1634     2.100  0.722  10.3  2.6749      1.718  0.845  6.7
ss_1v9_125       2.1570     3.334  0.726  9.5   2.6652      2.463  0.848  5.7
ss_1v9_m40       2.1658     2.330  0.816  9.0   2.6769      1.886  0.919  32.1
tt               2.1484     2.674  0.728  9.0   2.6677      1.972  0.825  5.3
tt_1v7_125       2.1432     3.278  0.679  10.4  2.6627      2.392  0.822  6.0
tt_1v7_m40       2.1508     2.143  0.717  9.5   2.6736      1.678  0.824  39.7
tt_1v9_125       2.1442     3.432  0.722  9.5   2.6653      2.488  0.851  5.2
tt_1v9_m40       2.1532     2.334  0.795  8.1   2.6754      1.814  0.883  36.0
tt_rchi_1v7_m40  2.0343     2.136  0.595  14.3  2.5568      1.742  0.765  7.1
tt_rchi_1v9_125  2.0275     3.571  0.599  12.9  2.5479      2.645  0.785  6.6
tt_rclo_1v7_m40  2.2792     2.008  0.809  45.4  2.8007      1.609  0.881  35.1
tt_rclo_1v9_125  2.2729     3.140  0.830  6.8   2.7927      2.321  0.917  4.6
===============  =========  =====  =====  ====  ==========  =====  =====  ====

.. list-table::
   :header-rows: 1
   :widths: 20 20 30 30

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
from 2.4 GHz and the MIM and resistor corners alone move the low end from 2.0275 GHz to 2.2792 GHz.
The core current misses the aim by 1.2 points at fs_1v9_125, where the detector's offset holds
0.753 V, the second highest amplitude of the low end.

The slow start-up times are the cold corners' loop transient. At sf_1v9_m40 the tank reaches
1.07 V within 10 ns on the full tail, the current falls slowly for about 30 ns and then fast, and
the envelope dips to 0.674 V at 55 ns, 9.6% under its settled 0.746 V. It is within 1% of that from
about 95 ns, and the last 25 ns of the run move it by 0.27%. We take the slow part to be the tail's
gate line (208 um2 of pfet gate, about 1.7 pF), which the mirror's reference moves and which is
slowest where that reference is smallest, at the cold corners. No run has isolated it.

Sleep and wake
--------------

Sleep, the illegal state and standby come from the sleep bench of the same run. The first two
columns are the largest of the four code and vctrl points of each state. The mirror current, the
wake time and bias_ratio come from the wake bench of that run.

===============  ========  ==========  ==========
corner           sleep uA  illegal uA  standby uA
===============  ========  ==========  ==========
ff_1v7_125       0.427     0.427       115.5
ff_1v7_m40       9.91e-05  0.000102    69.9
ff_1v9_125       0.454     0.454       129.3
ff_1v9_m40       0.000189  0.000192    78.7
fs_1v7_125       1.1       1.1         105.7
fs_1v7_m40       0.000162  0.000164    66.3
fs_1v9_125       1.16      1.16        114.1
fs_1v9_m40       0.000235  0.000237    75.9
sf_1v7_125       0.00799   0.00807     94.5
sf_1v7_m40       7.42e-05  7.68e-05    61.6
sf_1v9_125       0.00852   0.00862     102.0
sf_1v9_m40       0.000141  0.000475    72.6
ss_1v7_125       0.0165    0.0165      92.8
ss_1v7_m40       6.66e-05  6.89e-05    61.2
ss_1v9_125       0.0175    0.0175      99.9
ss_1v9_m40       0.000117  0.00012     70.7
tt               0.00048   0.000483    82.3
tt_1v7_125       0.0884    0.0884      98.2
tt_1v7_m40       7.5e-05   7.74e-05    66.0
tt_1v9_125       0.0939    0.0939      105.9
tt_1v9_m40       0.000142  0.000145    74.9
tt_rchi_1v7_m40  7.5e-05   7.74e-05    58.6
tt_rchi_1v9_125  0.0939    0.0939      93.6
tt_rclo_1v7_m40  7.5e-05   7.74e-05    75.7
tt_rclo_1v9_125  0.0939    0.0939      122.6
===============  ========  ==========  ==========

===============  =========  =========  ==========
corner           mirror uA  t_wake us  bias_ratio
===============  =========  =========  ==========
ff_1v7_125       11.779     0.297      1.00000
ff_1v7_m40       7.366      0.244      1.00000
ff_1v9_125       12.475     0.247      1.00000
ff_1v9_m40       8.267      0.183      1.00000
fs_1v7_125       11.961     0.353      1.00000
fs_1v7_m40       7.215      0.268      1.00000
fs_1v9_125       12.669     0.297      1.00000
fs_1v9_m40       8.239      0.220      1.00000
sf_1v7_125       10.933     0.321      1.00000
sf_1v7_m40       6.285      0.310      1.00000
sf_1v9_125       11.652     0.263      1.00000
sf_1v9_m40       7.525      0.210      1.00000
ss_1v7_125       10.980     0.347      1.00000
ss_1v7_m40       6.493      0.337      1.00000
ss_1v9_125       11.701     0.300      1.00000
ss_1v9_m40       7.540      0.238      1.00000
tt               9.174      0.264      1.00000
tt_1v7_125       11.351     0.342      1.00000
tt_1v7_m40       6.962      0.271      1.00000
tt_1v9_125       12.058     0.266      1.00000
tt_1v9_m40       7.912      0.205      1.00000
tt_rchi_1v7_m40  6.121      0.277      1.00000
tt_rchi_1v9_125  10.521     0.268      1.00000
tt_rclo_1v7_m40  8.085      0.276      1.00000
tt_rclo_1v9_125  14.157     0.263      1.00000
===============  =========  =========  ==========

The sleep current is largest at the fast-pfet hot corners (1.16 uA at fs_1v9_125, against 2 uA).
It is the leakage of the tail (416 um of pfet) and its run switch (200 um) in series into the
centre tap, which the tank hold keeps at vss. The illegal state reads the same as sleep, because
the run signal needs both enables. The standby current, 58.6 uA to 129.3 uA, feeds the
reference, the mirror's gate line and the loop's detector bias.

The reference wakes within 0.183 us to 0.353 us, against the stretch row bias_wake (1 us at most),
and the mirror's current at the end of the 8 us run equals its standby operating point within
1e-5 at every corner, so osc starts from the state that the reference reaches from sleep. A tt run
of 300 us in ``tests/test_wake.py`` gives the same final current as the 8 us run.

Monte Carlo
-----------

The osc_mc bench runs the low end at tt with the kit's mismatch on every device, on 30 samples
with fixed seeds in CI. ``benches/mc_summary.py`` gives the spread of the same run as the
results above (commit 53b5ad9):

==================  =====  =======  =======  =======  ========  =======
row                 count  mean     sigma    least    greatest  outside
==================  =====  =======  =======  =======  ========  =======
amplitude_mc        30     0.7153   0.05373  0.6253   0.8245    0
core_current_mc     30     2.637    0.1708   2.353    2.983     0
startup_mc          30     11.86    10.99    8.064    53.45     0
==================  =====  =======  =======  =======  ========  =======

Every sample holds its row. Two samples start in 51.0 ns and 53.4 ns against 8.1 ns to 10.9 ns
for the others, the same slow loop transient as the cold corners, so mismatch can move tt into
that regime.

``make mc`` runs the same bench on 300 samples outside CI. On the tree of commit 53b5ad9 (run
with ``-j 5``) every sample held its row:

==================  =====  =======  =======  =======  ========  =======
row                 count  mean     sigma    least    greatest  outside
==================  =====  =======  =======  =======  ========  =======
amplitude_mc        300    0.7233   0.0548   0.5769   0.8872    0
core_current_mc     300    2.661    0.1755   2.199    3.210     0
startup_mc          300    10.02    6.77     7.200    59.38     0
==================  =====  =======  =======  =======  ========  =======

Seven of the 300 samples start in more than 20 ns, the slowest in 59.4 ns. The least amplitude,
0.577 V, lies 2.7 sigma below the mean, and the greatest current, 3.21 mA, 3.1 sigma above it.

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

We read these wiring capacitances from the extraction (``signoff extract signoff/vco.toml
nmos_xpair``). The junctions and gate overlaps are in the device models, not here.

=============  ========
between        C, fF
=============  ========
outp and vss   24.0
outn and vss   24.0
outp and outn  13.7
=============  ========

About 9 fF of each node's capacitance to vss lies between its drain strips and the source strips
beside them, as the generator draws them. The two nodes carry the same load, and in differential
operation, where the coupling counts twice, the whole adds about 51 fF to each side of the tank.

The dummies have every terminal on vss, so LVS drops them and the schematic keeps two devices.
A size that the rows can't hold is refused before Magic runs: a finger count that is no multiple
of 4, a finger below the generator's 0.42 um, and a finger or gate length that is no even number
of 5 nm grid steps, because the generator draws both about their centre lines.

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

One osc transient costs about 45 s of one core at the 6 ps step (1122 s for 50 transients, two
at a time). Still to come are the fault entries on spec rows (about 20 osc
transients at two or three corners, about 8 minutes), DRC, LVS and extraction of vco_core and
its primitives (a few minutes) and the phase-noise transient at tt. The osc and osc_mc runs will
then run on the extracted netlist, which holds more nodes. At the same cost per run the total
comes to about 50 minutes, and if the extraction doubles the cost of a transient, to about 80
minutes, which would need the per-run cost cut before the layout lands.

Open items
----------

- Only the cross-coupled pair is laid out so far, so every row above is met on the schematic only
  and stands in ``signoff/pending`` for the layout. The wake deck names the mirror's diode by its
  schematic instance and will need a probe that an extraction keeps.
- The loop is proportional, so its amplitude follows the share it takes, and its detector's offset
  depends on the process corner. A loop with gain ahead of the steering pair would hold the
  amplitude tighter and lower the current at fs_1v9_125.
- A probe with the mirror ratio doubled (tail_ratio 208) on the schematic of commit 13d304c left
  both ends at tt unsettled, with the loop holding 0.87 V to 0.92 V, so the bench printed no core
  current there and only startup failed. At ff_1v9_125 and fs_1v9_125 ngspice stopped on the
  varactor model's cosh overflow, which is no catch. mirror_ratio_double therefore does not fail
  core_current, and it is a listed miss until the fault entries are written.
- The fault entries pair_w_quarter, mirror_ratio_double and bank_unit_short are not written yet.
