* hipramp macro sleep current

.include build/ctrl/hipramp_ctrl_gates.spice
.include spice/hipramp.spice
.include spice/hipramp_macro.spice

xdut vdda_dut 0 vddd_dut 0 vin vref clk rst_n pd t5 t4 t3 t2 t1 t0
+ c7 c6 c5 c4 c3 c2 c1 c0 valid hipramp_macro

* supplies through sense resistors
* Each supply reaches the macro through 10 kOhm and 10 pF, so its leakage
* reads as a steady drop. The 100 ns time constant has settled from the
* reset pulse long before the average is taken.
vvdda vdda 0 {vdd}
rsense_a vdda vdda_dut 10k
csense_a vdda_dut 0 10p
vvddd vddd 0 {vddd}
rsense_d vddd vddd_dut 10k
csense_d vddd_dut 0 10p

* reference and input
vref_source vref_source 0 0.7
rref vref_source vref 100
vin_source vin_source 0 0.85
rin vin_source vin 1k

* host pins
* The clock is stopped, as a hub does while the whole macro sleeps. A
* rst_n pulse clears the holds, unless the pulse is dropped below.
vpd pd_source 0 {vddd}
rpd pd_source pd 1k
vrstn rstn_source 0 pwl(0 {vddd} 10n {vddd} 10.1n 0 30n 0 30.1n {vddd})
rrstn rstn_source rst_n 1k
vclk clk 0 0
ccode7 c7 0 5f
ccode6 c6 0 5f
ccode5 c5 0 5f
ccode4 c4 0 5f
ccode3 c3 0 5f
ccode2 c2 0 5f
ccode1 c1 0 5f
ccode0 c0 0 5f
cvalid valid 0 5f

* trim code 20
vtrim_high trim_high 0 {vddd}
rt5 0 t5 1k
rt4 trim_high t4 1k
rt3 0 t3 1k
rt2 trim_high t2 1k
rt1 0 t1 1k
rt0 0 t0 1k

.csparam vdda_level={vdd}
.csparam vddd_level={vddd}

* Start every hold at 1, so the run without the pulse holds code 255.
.ic v(c7)={vddd} v(c6)={vddd} v(c5)={vddd} v(c4)={vddd} v(c3)={vddd} v(c2)={vddd} v(c1)={vddd} v(c0)={vddd}
+ v(xdut.xhold.xbit7.s)=0 v(xdut.xhold.xbit6.s)=0 v(xdut.xhold.xbit5.s)=0 v(xdut.xhold.xbit4.s)=0
+ v(xdut.xhold.xbit3.s)=0 v(xdut.xhold.xbit2.s)=0 v(xdut.xhold.xbit1.s)=0 v(xdut.xhold.xbit0.s)=0

.control
save v(vdda) v(vdda_dut) v(vddd) v(vddd_dut) v(c7) v(c0) v(valid) v(xdut.pd_analog) v(xdut.vddd_sw)

* Hold code 0, then code 255
* Each run prints its own figures, so both held codes are judged. A run
* holds when its code stayed and the switched rail stayed off.
foreach held 0 255
  if $held = 255
    alter @vrstn[pwl] = [ 0 $&vddd_level 1u $&vddd_level ]
  end
  tran 10n 2u
  let drop_a = v(vdda) - v(vdda_dut)
  let drop_d = v(vddd) - v(vddd_dut)
  meas tran drop_analog avg drop_a from=1u to=2u
  meas tran drop_digital avg drop_d from=1u to=2u
  meas tran code_low min v(c0) from=1u to=2u
  meas tran code_high max v(c7) from=1u to=2u
  meas tran rail_high max v(xdut.vddd_sw) from=1u to=2u
  meas tran valid_high max v(valid) from=1u to=2u
  let vdda_na = drop_analog / 10k * 1e9
  let vddd_na = drop_digital / 10k * 1e9
  let macro_current_na = vdda_na + vddd_na
  let held_codes = 1
  if $held = 0
    if code_high > vddd_level / 2
      let held_codes = 0
    end
  else
    if code_low < vddd_level / 2
      let held_codes = 0
    end
  end
  if rail_high > 0.05
    let held_codes = 0
  end
  if valid_high > 0.05
    let held_codes = 0
  end
  echo "held code $held"
  print vdda_na vddd_na macro_current_na held_codes
end

* Take vddd away with pd high: the analog must stay in power-down
alter vvddd dc = 0
alter @vpd[dc] = $&vdda_level
tran 10n 2u
let drop_a = v(vdda) - v(vdda_dut)
meas tran drop_off avg drop_a from=1u to=2u
meas tran pd_analog_low min v(xdut.pd_analog) from=1u to=2u
let vddd_off_na = drop_off / 10k * 1e9
print vddd_off_na
.endc

.end
