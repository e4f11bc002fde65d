* sleep testbench: supply current powered down, in the illegal state and in standby
xvco vdd 0 en_bias en_osc code0 code1 code2 code3 vctrl outp outn vco_core
vvdd vdd 0 {vdd}
ven_bias en_bias 0 0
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

.control
set num_threads=1
op
let supply = v(vdd)
let high = supply - 0.2
* vectors belong to the plot of their analysis, so the two levels are kept as variables
set vsup = $&supply
set vhigh = $&high

* SLEEP AND THE ILLEGAL STATE
* en_bias low with en_osc low, then high, at codes 0 and 15 and both ends of vctrl
foreach osc 0 1
  foreach code 0 15
    foreach end 0 1
      if $osc = 1
        alter ven_osc $vsup
      else
        alter ven_osc 0
      end
      if $code = 15
        alter vcode0 $vsup
        alter vcode1 $vsup
        alter vcode2 $vsup
        alter vcode3 $vsup
      else
        alter vcode0 0
        alter vcode1 0
        alter vcode2 0
        alter vcode3 0
      end
      if $end = 1
        alter vvctrl $vhigh
      else
        alter vvctrl 0.2
      end
      op
      let current = -i(vvdd) * 1e6
      echo "i_vdd_ua = $&current"
    end
  end
end

* STANDBY
alter ven_osc 0
alter ven_bias $vsup
op
let current = -i(vvdd) * 1e6
echo "i_standby_ua = $&current"
.endc
.end
