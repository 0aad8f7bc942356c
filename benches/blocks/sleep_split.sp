macro sleep current by block
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.param vdd=1.2
.param vddd={vdd}
.temp 27
.include ../../build/extracted/bias_merged.spice
.include ../../build/extracted/sampler_merged.spice
.include ../../build/extracted/comparator_merged.spice
.include ../../spice/opamp.spice
.include ../../build/extracted/ramp_core_merged.spice
.include ../../spice/pd_gate.spice
.include ../../spice/rail_switch.spice
.include ../../spice/rail_good.spice
.include ../../spice/output_hold.spice
.include ../../build/ctrl/hipramp_ctrl_gates.spice
.option method=gear reltol=1e-4

* The macro's blocks as the macro netlist joins them, each on its own
* supply source, in sleep with the clock stopped and code 0 held.

* analog top
xbias vbias 0 pd_analog vref ib_cmp ib_ramp ib_dac vrs bias
xramp vramp 0 pd_analog ramp_rst ib_ramp ib_dac vrs t5 t4 t3 t2 t1 t0 ramp ramp vg ramp_core
xsampler vsampler 0 pd_analog phi_top phi_in phi_ramp vin vref ramp top sampler
xcomparator vcomparator 0 pd_analog clk clr ib_cmp top vref cmp comparator
cw_ramp ramp 0 20f
cw_vrs vrs 0 10f
cw_ib_ramp ib_ramp 0 10f
cw_ib_cmp ib_cmp 0 10f
cw_ib_dac ib_dac 0 10f
cw_vref vref 0 15f

* power-down gate, supply switch, preset, controller and holds
xpd_gate vpd_gate 0 pd pd_rail pd_a pd_analog pd_gate
xrail vheader 0 pd vddd_sw rail_switch
xgood vpreset 0 pd vddd_sw pd_rail rail_good
xctrl clk rst_n pd_rail cmp pd_a ramp_rst phi_top phi_in phi_ramp clr valid_c
+ c7 c6 c5 c4 c3 c2 c1 c0 vddd_sw 0 hipramp_ctrl_gates
xhold vholds 0 rst_n pd_rail valid_c c7 c6 c5 c4 c3 c2 c1 c0
+ valid code7 code6 code5 code4 code3 code2 code1 code0 output_hold

* supplies
vbias vbias 0 {vdd}
vramp vramp 0 {vdd}
vsampler vsampler 0 {vdd}
vcomparator vcomparator 0 {vdd}
vpd_gate vpd_gate 0 {vdd}
vheader vheader 0 {vddd}
vpreset vpreset 0 {vddd}
vholds vholds 0 {vddd}

* reference, input and host pins
vref_source vref_source 0 0.7
rref vref_source vref 100
vin_source vin_source 0 0.85
rin vin_source vin 1k
vpd pd 0 {vddd}
vrstn rstn_source 0 pwl(0 {vddd} 10n {vddd} 10.1n 0 30n 0 30.1n {vddd})
rrstn rstn_source rst_n 1k
vclk clk 0 0
vtrim_high trim_high 0 {vddd}
rt5 0 t5 1k
rt4 trim_high t4 1k
rt3 0 t3 1k
rt2 trim_high t2 1k
rt1 0 t1 1k
rt0 0 t0 1k

.control
tran 10n 1.5u
meas tran bias_a avg i(vbias) from=1u to=1.5u
let bias_na = -bias_a * 1e9
meas tran ramp_a avg i(vramp) from=1u to=1.5u
let ramp_na = -ramp_a * 1e9
meas tran sampler_a avg i(vsampler) from=1u to=1.5u
let sampler_na = -sampler_a * 1e9
meas tran comparator_a avg i(vcomparator) from=1u to=1.5u
let comparator_na = -comparator_a * 1e9
meas tran pd_gate_a avg i(vpd_gate) from=1u to=1.5u
let pd_gate_na = -pd_gate_a * 1e9
meas tran header_a avg i(vheader) from=1u to=1.5u
let header_na = -header_a * 1e9
meas tran preset_a avg i(vpreset) from=1u to=1.5u
let preset_na = -preset_a * 1e9
meas tran holds_a avg i(vholds) from=1u to=1.5u
let holds_na = -holds_a * 1e9
print bias_na ramp_na sampler_na comparator_na pd_gate_na header_na preset_na holds_na
.endc
.end
