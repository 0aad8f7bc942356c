* hipramp DAC reference loop step

* supplies and reference
vdda vdda 0 {vdd}
vrefs vref_src 0 0.7
rref vref_src vref 100
vpd pd 0 0
vrst rst 0 {vdd}

* trim code 20
vtrim_high trim_high 0 {vdd}
rt5 0 t5 1k
rt4 trim_high t4 1k
rt3 0 t3 1k
rt2 trim_high t2 1k
rt1 0 t1 1k
rt0 0 t0 1k

* Step the core's vrs input by 2 mV after the loop has settled. The DAC
* amplifier then moves the stack drain ibd by the same step.
vstep vrs_core vrs pwl(0 0 3u 0 3.001u 2m)
xbias vdda 0 pd vref ib_cmp ib_ramp ib_dac vrs bias
xcore vdda 0 pd rst ib_ramp ib_dac vrs_core t5 t4 t3 t2 t1 t0 ramp ramp vg ramp_core

* ramp load as in the analog top: sampler with its ramp gate closed, comparator on top
vphi_on phi_on 0 {vdd}
vin_src vin_src 0 0.55
rin vin_src vin 1k
xsampler vdda 0 pd 0 0 phi_on vin vref ramp top sampler
xcomparator vdda 0 pd 0 clr ib_cmp top vref cmp comparator
vclr clr 0 0
ccmp cmp 0 5f

.tran 1n 6u
.save v(ib_dac) v(vrs_core)

.control
set num_threads=1
run
meas tran before avg v(ib_dac) from=2.8u to=3u
meas tran after avg v(ib_dac) from=5.6u to=6u
meas tran peak max v(ib_dac) from=3u to=6u
meas tran low min v(ib_dac) from=3u to=6u
let step = after - before
let ok = abs(step) > 1m

* overshoot and the last sample outside 5 % of the step
let overshoot_pct = (peak - after) / step * 100
let err = (time gt 3.001u) * (abs(v(ib_dac) - after) - 0.05 * abs(step))
let late = time * (err gt 0)
let dac_settle_ns = (vecmax(late) - 3.001u) * 1e9
let dac_step_mv = step * 1e3
let dac_overshoot_pct = overshoot_pct
if ok
  print dac_overshoot_pct dac_settle_ns dac_step_mv
end
.endc
.end
