* hipramp bias current loop step

* supplies and reference
vdda vdda 0 {vdd}
vpd pd 0 0

* Step vref by 20 mV once the bias has settled. vrs follows by 6.4 mV and
* the resistor-current loop moves the output currents by 2.9 %.
vrefs vref_src 0 pwl(0 0.7 3u 0.7 3.001u 0.72)
rref vref_src vref 100

xbias vdda 0 pd vref ib_cmp ib_ramp ib_dac vrs bias

* consumer bias diodes
vsc ib_cmp cmp_d 0
xlc cmp_d cmp_d 0 0 sg13_lv_nmos w=1u l=1u
vsr ib_ramp ramp_d 0
xlr ramp_d ramp_d 0 0 sg13_lv_nmos w=10u l=1u ng=2
vsd ib_dac dac_d 0
vdac_level dac_d 0 0.228

.tran 1n 6u
.save i(vsr) v(vrs)

.control
set num_threads=1
run
meas tran before avg i(vsr) from=2.8u to=3u
meas tran after avg i(vsr) from=5.6u to=6u
meas tran peak max i(vsr) from=3u to=6u
let step = after - before
let ok = abs(step) > 10n

* overshoot and the last sample outside 5 % of the step
let bias_overshoot_pct = (peak - after) / step * 100
let err = (time gt 3.001u) * (abs(i(vsr) - after) - 0.05 * abs(step))
let late = time * (err gt 0)
let bias_settle_ns = (vecmax(late) - 3.001u) * 1e9
let bias_step_na = step * 1e9
if ok
  print bias_overshoot_pct bias_settle_ns bias_step_na
end
.endc
.end
