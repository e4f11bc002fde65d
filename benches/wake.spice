* wake testbench: en_bias rises out of full power-down with en_osc low
xvco vdd 0 en_bias en_osc code0 code1 code2 code3 vctrl outp outn vco_core
vvdd vdd 0 {vdd}
* the operating point takes the dc value (standby), the transient starts from the pwl's zero (sleep)
ven_bias en_bias 0 dc {vdd} pwl(0 0 99.95n 0 100.05n {vdd})
ven_osc en_osc 0 0
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 0
vvctrl vctrl 0 0.2
cloadp outp 0 25f
cloadn outn 0 25f
.nodeset v(outp)=0.3 v(outn)=0.3
.options gminsteps=100
* gear, because the trapezoidal rule makes the supply current ring between alternate steps
.options method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* the current the mirror is given is the drain current of its diode, xdn in pmos_mirror, which is
* all the bias output there is; the schematic names it, so the deck runs on the schematic only
save i(vvdd) @m.xvco.xtail.xdn.msky130_fd_pr__nfet_01v8[id]
op
let standby = @m.xvco.xtail.xdn.msky130_fd_pr__nfet_01v8[id] * 1e6
echo "i_mirror_standby_ua = $&standby"
* 8 us in 4 ns steps at most, so a reference that starts after 5 us is still seen settling
tran 1n 8u 0 4n
let i_mirror = @m.xvco.xtail.xdn.msky130_fd_pr__nfet_01v8[id]
wrdata wake.data i_mirror
.endc
.end
