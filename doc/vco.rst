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
corner alone moves the frequency by about 5.7%, so the fixed capacitor and the bank are sized
to reach 2.03 GHz at the low end of the high-capacitance corner, and the highest frequency is
set by the fixed capacitance and the switches' off capacitance.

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
tank at tt_rchi_1v9_125 needs about 3.5 mA for 0.5 V against a 4 mA ceiling elsewhere (case T2).
No open-loop bias holds that window. We therefore let the reference give more than the weakest
corner needs and close a loop on the tank's amplitude, which takes the excess away from the
mirror's input. The reference is mostly PTAT, so that its most follows the tank loss over
temperature and the loop has less to take at the cold corners. Class-C biasing was no lever here,
because a swing of about 0.25 V on each side can't narrow the conduction angle.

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

The loop is proportional. The share of the reference that it takes, from ``make loop-share`` on
the run below, shows where it acts, and the spread of the regulated amplitude over the corners is
the detector's accuracy.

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
