* hipramp macro sleep current

.include build/ctrl/hipramp_ctrl_gates.spice
.include spice/hipramp.spice
.include spice/hipramp_macro.spice

xdut vdda_dut 0 vddd_dut 0 vin vref clk rst_n pd t5 t4 t3 t2 t1 t0
+ c7 c6 c5 c4 c3 c2 c1 c0 valid hipramp_macro

* supplies through sense resistors
* Each supply reaches the macro through 10 kOhm and 10 pF, so its leakage
* reads as a steady drop. The 100 ns time constant has settled from the
* reset pulse long before the average is taken. vddd goes away at 1.5 us.
vvdda vdda 0 {vdd}
rsense_a vdda vdda_dut 10k
csense_a vdda_dut 0 10p
vvddd vddd 0 pwl(0 {vddd} 1.5u {vddd} 1.6u 0)
rsense_d vddd vddd_dut 10k
csense_d vddd_dut 0 10p

* reference and input
vref_source vref_source 0 0.7
rref vref_source vref 100
vin_source vin_source 0 0.85
rin vin_source vin 1k

* host pins
* The clock is stopped, as a hub does while the whole macro sleeps, and a
* rst_n pulse clears the holds to code 0, the hold state that leaks most.
* The host keeps pd high from its own supply when vddd goes away.
vpd pd_source 0 {vdd}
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

.csparam vddd_level={vddd}

* KLU factors the macro's matrix, with its 245 kit cells, faster than the
* default solver, with the same figures (fast_hot: 28 CPU-s against 43).
.option klu

.control
* With the clock stopped the macro moves only at the rst_n pulse and where
* vddd goes, whose corners are breakpoints, so the largest step is 50 ns.
save v(vdda) v(vdda_dut) v(vddd) v(vddd_dut) v(c7) v(c0) v(valid) v(xdut.pd_analog) v(xdut.vddd_sw)
tran 10n 3u 0 50n
let drop_a = v(vdda) - v(vdda_dut)
let drop_d = v(vddd) - v(vddd_dut)

* Asleep with code 0 held
* The holds must keep the code and the switched rail must stay off.
meas tran drop_analog avg drop_a from=1u to=1.5u
meas tran drop_digital avg drop_d from=1u to=1.5u
meas tran code_high max v(c7) from=0.5u to=1.5u
meas tran rail_high max v(xdut.vddd_sw) from=0.5u to=1.5u
meas tran valid_high max v(valid) from=0 to=1.5u
let vdda_na = drop_analog / 10k * 1e9
let vddd_na = drop_digital / 10k * 1e9
let macro_current_na = vdda_na + vddd_na
let held_codes = 1
if code_high > vddd_level / 2
  let held_codes = 0
end
if rail_high > 0.05
  let held_codes = 0
end
if valid_high > 0.05
  let held_codes = 0
end
print vdda_na vddd_na macro_current_na held_codes

* With vddd gone and pd still high, the analog must stay in power-down
meas tran drop_off avg drop_a from=2.5u to=3u
meas tran pd_analog_low min v(xdut.pd_analog) from=1.5u to=3u
let vddd_off_na = drop_off / 10k * 1e9
print vddd_off_na
.endc

.end
