{%- set n = "sky130_fd_pr__nfet_01v8" -%}
{%- set nl = "sky130_fd_pr__nfet_01v8_lvt" -%}
{%- set nv = "sky130_fd_pr__nfet_03v3_nvt" -%}
{%- set p = "sky130_fd_pr__pfet_01v8" -%}
{%- set pl = "sky130_fd_pr__pfet_01v8_lvt" -%}
{%- set mim = "sky130_fd_pr__cap_mim_m3_1" -%}
{%- set xhigh = "sky130_fd_pr__res_xhigh_po" -%}
{%- set pnp = "sky130_fd_pr__pnp_05v5_W0p68L0p68" -%}
{% if "vco_core" in cells -%}
* vco_core: cross-coupled NMOS LC oscillator with its bias and amplitude loop
{%- else -%}
* {{ cells | join(", ") }} of vco_core
{%- endif %}
{%- if "nmos_xpair" in cells %}

* CROSS-COUPLED PAIR
.subckt nmos_xpair outp outn vss
xa outp outn vss vss {{ mos(n, v.pair_w, v.pair_l, v.pair_nf) }}
xb outn outp vss vss {{ mos(n, v.pair_w, v.pair_l, v.pair_nf) }}
.ends nmos_xpair
{%- endif %}
{%- if "cap_bank" in cells %}

* SWITCHED CAPACITOR BANK
* Bit k has 2^k unit MIMs on each side. Its bottom plates switch to vss through an nfet, and when
* the bit is off a weak pull-up, enabled only while the core runs, holds them at vdd.
.subckt cap_bank outp outn {% for k in range(v.bits) %}code{{ k }} {% endfor %}run_b vdd vss
{%- for side in ("p", "n") %}
{%- for unit in range(v.fixed_units) %}
xf{{ side }}{{ unit }} out{{ side }} vss {{ mim }} w={{ v.fixed_w }} l={{ v.fixed_w }}
{%- endfor %}
{%- endfor %}
{%- for k in range(v.bits) %}
{%- for side in ("p", "n") %}
{%- for unit in range(2 ** k) %}
xc{{ k }}{{ side }}{{ unit }} out{{ side }} b{{ k }}{{ side }} {{ mim }} w={{ v.unit_w }} l={{ v.unit_w }}
{%- endfor %}
xs{{ k }}{{ side }} b{{ k }}{{ side }} code{{ k }} vss vss {{ mos(n, v.switch_w * 2 ** k, v.switch_l, (v.switch_w * 2 ** k / v.switch_finger) | int) }}
xu{{ k }}{{ side }} b{{ k }}{{ side }} code{{ k }} u{{ k }}{{ side }} vdd {{ mos(p, v.pullup_w, v.pullup_l) }}
xe{{ k }}{{ side }} u{{ k }}{{ side }} run_b vdd vdd {{ mos(p, v.pullup_w, v.enable_l) }}
{%- endfor %}
{%- endfor %}
.ends cap_bank
{%- endif %}
{%- if "varactor" in cells %}

* VARACTOR PAIR
* The fingers are counted with m, because the generator draws every finger as a device of its own
* and LVS multiplies by m alone. m gives exactly the charge of one card a finger, which is 0.15 fF
* more from the gate to the substrate a finger than vm, and it draws the mismatch once for all the
* fingers of a side. One card a finger simulates about seven times slower.
.subckt varactor outp outn vctrl vss
xvp outp vctrl vss {{ "sky130_fd_pr__cap_var_lvt" }} w={{ v.var_w }} l={{ v.var_l }} m={{ v.var_fingers }}
xvn outn vctrl vss {{ "sky130_fd_pr__cap_var_lvt" }} w={{ v.var_w }} l={{ v.var_l }} m={{ v.var_fingers }}
.ends varactor
{%- endif %}
{%- if "ptat_bias" in cells %}

* PTAT REFERENCE
* The core forces dVbe of a 1:8 pnp pair across r1, and a second branch copies Vbe across r2, so
* the outputs can mix a PTAT and a CTAT current. en_bias low pulls both gate lines to vdd and
* leaves the start-up circuit unpowered.
.subckt ptat_bias en_bias nd dn vdd vss
xq1 vss vss qa {{ pnp }}
{%- for unit in range(v.pnp_ratio) %}
xq2_{{ unit }} vss vss qb2 {{ pnp }}
{%- endfor %}
xr1 qb qb2 vss {{ xhigh }} w={{ v.r1_w }} l={{ v.r1_l }}
xmn1 na na qa vss {{ mos(nl, v.core_n_w, v.core_l) }}
xmn2 pg na qb vss {{ mos(nl, v.core_n_w, v.core_l) }}
xmp1 na pg vdd vdd {{ mos(pl, v.core_p_w, v.core_l) }}
xmp2 pg pg vdd vdd {{ mos(pl, v.core_p_w, v.core_l) }}
xmn3 pc na qc vss {{ mos(nl, v.core_n_w, v.core_l) }}
xr2 qc vss vss {{ xhigh }} w={{ v.r2_w }} l={{ v.r2_l }}
xmp3 pc pc vdd vdd {{ mos(pl, v.core_p_w, v.core_l) }}
xoffp pg en_bias vdd vdd {{ mos(p, 1, 0.15) }}
xoffc pc en_bias vdd vdd {{ mos(p, 1, 0.15) }}
* powered down, the nfet gates and both outputs are held at vss, so nothing leaks through them
xinvp enb en_bias vdd vdd {{ mos(p, 0.42, 0.15) }}
xinvn enb en_bias vss vss {{ mos(n, 0.42, 0.15) }}
xoffa na enb vss vss {{ mos(n, 0.42, 0.15) }}
xoffd nd enb vss vss {{ mos(n, 0.42, 0.15) }}
xoffl dn enb vss vss {{ mos(n, 0.42, 0.15) }}
* start-up: a copy of the PTAT current against a weak sink; while the copy is the weaker, an
* inverter powered from en_bias turns on the nfet that pulls pg down
xsc sx pg vdd vdd {{ mos(pl, v.core_p_w * 4, v.core_l) }}
xsw sx en_bias vss vss {{ mos(n, 0.5, 20) }}
xoffs sx enb vss vss {{ mos(n, 0.42, 0.15) }}
xsp su sx en_bias en_bias {{ mos(p, 0.42, 1) }}
xsn su sx vss vss {{ mos(n, 0.42, 1) }}
xms pg su vss vss {{ mos(n, 0.42, 1) }}
* tail reference: mostly PTAT, so that the most the tail can give follows the tank's loss over
* temperature and the amplitude loop has little to take away at the cold corners
xo1a nd pg vdd vdd {{ mos(pl, v.core_p_w * v.tail_ptat, v.core_l) }}
xo1b nd pc vdd vdd {{ mos(pl, v.core_p_w * v.tail_ctat, v.core_l) }}
* loop bias: CTAT, because the detector's own offset rises with temperature
{%- if v.loop_ptat > 0 %}
xo2a dn pg vdd vdd {{ mos(pl, v.core_p_w * v.loop_ptat, v.core_l) }}
{%- endif %}
xo2b dn pc vdd vdd {{ mos(pl, v.core_p_w, v.core_l) }}
.ends ptat_bias
{%- endif %}
{%- if "pmos_mirror" in cells %}

* TAIL MIRROR
* The reference current, less what the amplitude loop takes, is copied sink_ratio-fold from nd to
* g and then tail_ratio-fold into the centre tap, each copy a finger of the reference's size. The
* gate line stays biased in standby, and the run switch in series with the tail starts the core at
* once.
.subckt pmos_mirror nd en_bias run_b ct vdd vss
xdn nd nd vss vss {{ mos(n, v.sink_w, v.sink_l) }}
xns g nd ns vss {{ mos(n, v.sink_w * v.sink_ratio, v.sink_l, v.sink_ratio) }}
xnen ns en_bias vss vss {{ mos(n, 10, 0.15) }}
xoff g en_bias vdd vdd {{ mos(p, 1, 0.15) }}
xref g g vdd vdd {{ mos(p, v.tail_w, v.tail_l) }}
xt td g vdd vdd {{ mos(p, v.tail_w * v.tail_ratio, v.tail_l, v.tail_ratio) }}
xrun ct run_b td vdd {{ mos(p, v.run_w, 0.15, (v.run_w / run_finger) | int) }}
.ends pmos_mirror
{%- endif %}
{%- if "amp_loop" in cells %}

* AMPLITUDE LOOP
* Native followers hold the tank's peak on s and the centre tap's level on r. The difference of the
* peak, lowered by the drop across rset, and r is low-passed, which sets the loop's dominant pole.
* The filter capacitor sits between the two sides, so their common level, which starts from the
* held tank at every enable, follows at once and the steering pair can act as soon as the
* oscillation grows. The resistors in series with it put a zero near the pole of the tail's gate
* line, so the loop settles without ringing. A steering pair takes the excess from the tail
* reference at nd.
.subckt amp_loop outp outn ct nd dn run_b vdd vss
xd1 vdd outp s vss {{ mos(nv, v.follower_w, v.follower_l) }}
xd2 vdd outn s vss {{ mos(nv, v.follower_w, v.follower_l) }}
xd3 vdd ct r vss {{ mos(nv, v.follower_w, v.follower_l) }}
xch s vss {{ mim }} w={{ v.hold_w }} l={{ v.hold_w }}
xcr r vss {{ mim }} w={{ v.replica_w }} l={{ v.replica_w }}
xrset s s2 vss {{ xhigh }} w={{ v.rset_w }} l={{ v.rset_l }}
xdnd dn dn vss vss {{ mos(n, 2, 1) }}
xsd1 s2 dn vss vss {{ mos(n, v.detector_sink_w, 1) }}
xsd2 r dn vss vss {{ mos(n, v.detector_sink_w, 1) }}
xst t dn vss vss {{ mos(n, v.steer_tail_w, 1) }}
xrf1 s2 s3 vss {{ xhigh }} w={{ v.filter_r_w }} l={{ v.filter_r_l }}
xrf2 r r3 vss {{ xhigh }} w={{ v.filter_r_w }} l={{ v.filter_r_l }}
xrz1 s3 z1 vss {{ xhigh }} w={{ v.filter_r_w }} l={{ v.zero_r_l }}
xcf z1 z2 {{ mim }} w={{ v.filter_c_w }} l={{ v.filter_c_w }}
xrz2 z2 r3 vss {{ xhigh }} w={{ v.filter_r_w }} l={{ v.zero_r_l }}
xa1 pd s3 t vss {{ mos(nl, v.steer_w, v.steer_l) }}
xa2 vdd r3 t vss {{ mos(nl, v.steer_w, v.steer_l) }}
xpd pd pd vdd vdd {{ mos(pl, 4, 1) }}
xpd2 x pd vdd vdd {{ mos(pl, v.steer_mirror_w, 1) }}
xx x x vss vss {{ mos(n, 2, v.steal_l) }}
xxr x run_b vss vss {{ mos(n, 1, 0.15) }}
{%- for unit in range(v.steal_ratio) %}
xxs{{ unit }} nd x vss vss {{ mos(n, 2, v.steal_l) }}
{%- endfor %}
.ends amp_loop
{%- endif %}
{%- if "vco_core" in cells %}

* VCO CORE
.subckt vco_core vdd vss en_bias en_osc {% for k in range(v.bits) %}code{{ k }} {% endfor %}vctrl outp outn
* the core runs only with both enables high, so the illegal state is a sleep for it
xrunp run_b en_osc vdd vdd {{ mos(p, 1, 0.15) }}
xrunq run_b en_bias vdd vdd {{ mos(p, 1, 0.15) }}
xrunn run_b en_osc runm vss {{ mos(n, 1, 0.15) }}
xrunm runm en_bias vss vss {{ mos(n, 1, 0.15) }}
* while the core is off the tank is held at vss rather than left to leakage
xidle ct run_b vss vss {{ mos(n, 1, 0.15) }}
xcoil outp ct outn vss ind_diff
xpair outp outn vss nmos_xpair
xbank outp outn {% for k in range(v.bits) %}code{{ k }} {% endfor %}run_b vdd vss cap_bank
xvar outp outn vctrl vss varactor
xbias en_bias nd dn vdd vss ptat_bias
xtail nd en_bias run_b ct vdd vss pmos_mirror
xloop outp outn ct nd dn run_b vdd vss amp_loop
.ends vco_core
{%- endif %}
