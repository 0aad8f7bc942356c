* hipramp sampler input settling

.include spice/comparator.spice

* one sampler for each input, each with its comparator on the top plate
xlow vdda 0 pd phi_top phi_in phi_ramp vin_low vref ramp top_low sampler
xmid vdda 0 pd phi_top phi_in phi_ramp vin_mid vref ramp top_mid sampler
xhigh vdda 0 pd phi_top phi_in phi_ramp vin_high vref ramp top_high sampler
xcmp_low vdda 0 pd 0 clr ib_low top_low vref cmp_low comparator
xcmp_mid vdda 0 pd 0 clr ib_mid top_mid vref cmp_mid comparator
xcmp_high vdda 0 pd 0 clr ib_high top_high vref cmp_high comparator
iib_low vdda ib_low 2u
iib_mid vdda ib_mid 2u
iib_high vdda ib_high 2u

* supplies and reference
vvdda vdda 0 {vdd}
vref_source vref_source 0 0.7
rref vref_source vref 100

* inputs through 1 kOhm
vlow_source low_source 0 0.25
rlow low_source vin_low 1k
vmid_source mid_source 0 0.55
rmid mid_source vin_mid 1k
vhigh_source high_source 0 0.85
rhigh high_source vin_high 1k

* ramp at the end of the last count, 0.93 V, then back to its start
vramp ramp_source 0 pwl(0 0.93 40n 0.93 100n 0.224)
rramp ramp_source ramp 100

* controller phases: 24 sampling clocks from 40 ns, top switch open at 520 ns
vpd pd_source 0 0
rpd pd_source pd 500
vtop top_source 0 pwl(0 0 40n 0 40.1n {vddd} 520n {vddd} 520.1n 0)
rtop top_source phi_top 500
vinput input_source 0 pwl(0 0 40n 0 40.1n {vddd} 540n {vddd} 540.1n 0)
rinput input_source phi_in 500
vrampgate rampgate_source 0 pwl(0 {vddd} 40n {vddd} 40.1n 0 540n 0 540.1n {vddd})
rrampgate rampgate_source phi_ramp 500
vclr clr_source 0 {vddd}
rclr clr_source clr 500

.control
save top_low top_mid top_high xlow.b xmid.b xhigh.b vref
tran 0.5n 560n

* Take the charge on Cs 1 ns before the top switch opens, against the
* charge that the input and vref would leave on it.
let low_charge = v(top_low) - v(xlow.b)
let mid_charge = v(top_mid) - v(xmid.b)
let high_charge = v(top_high) - v(xhigh.b)
meas tran low_sampled find low_charge at=519n
meas tran mid_sampled find mid_charge at=519n
meas tran high_sampled find high_charge at=519n
meas tran ref_sampled find v(vref) at=519n
let low_error_mv = abs(low_sampled - (ref_sampled - 0.25)) * 1e3
let mid_error_mv = abs(mid_sampled - (ref_sampled - 0.55)) * 1e3
let high_error_mv = abs(high_sampled - (ref_sampled - 0.85)) * 1e3
let settle_mv = max(low_error_mv, max(mid_error_mv, high_error_mv))

* time for the 0.25 V input to come within 0.1 LSB of its level
meas tran t_settled when v(xlow.b)=0.250234 fall=1 from=40n
if t_settled = 0
  echo "error: the bottom plate never came within 0.1 LSB of 0.25 V"
  quit 1
end
let settle_ns = (t_settled - 40n) * 1e9

print settle_mv low_error_mv mid_error_mv high_error_mv settle_ns
.endc
.end
