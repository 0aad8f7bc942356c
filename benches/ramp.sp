* hipramp ramp linearity and reset

* supplies and reference
vdda vdda 0 {vdd}
vrefs vref_src 0 0.7
rref vref_src vref 100

* pd released at 0.1 us, reset released at 1.8 us
vpd pd_src 0 pwl(0 {vdd} 0.1u {vdd} 0.1001u 0)
rpd pd_src pd 500
vrst rst_first 0 pwl(0 {vdd} 1.8u {vdd} 1.8001u 0)
rrst rst_src rst 500

* Assert the reset again once the ramp passes 0.93 V, whatever the slope at
* this corner: trig charges from the crossing on, and holds itself.
btrig 0 trig i = ((time > 2u && v(ramp) > 0.93) || v(trig) > 0.3) && v(trig) < 1 ? 100u : 0
ctrig trig 0 1p
rtrig trig 0 1g ; a DC path, so the operating point converges without the transient fallback
brst rst_src rst_first v = {vdd} * min(max((v(trig) - 0.3) * 5, 0), 1)

* trim code 20
vtrim_high trim_high 0 {vdd}
rt5 0 t5 1k
rt4 trim_high t4 1k
rt3 0 t3 1k
rt2 trim_high t2 1k
rt1 0 t1 1k
rt0 0 t0 1k

xbias vdda 0 pd vref ib_cmp ib_ramp ib_dac vrs bias
xcore vdda 0 pd rst ib_ramp ib_dac vrs t5 t4 t3 t2 t1 t0 ramp ramp vg ramp_core

* ramp load as in the analog top: sampler with its ramp gate closed, comparator on top
vphi_on phi_on 0 {vdd}
vin_src vin_src 0 0.55
rin vin_src vin 1k
xsampler vdda 0 pd 0 0 phi_on vin vref ramp top sampler
xcomparator vdda 0 pd 0 clr ib_cmp top vref cmp comparator
vclr clr 0 0
ccmp cmp 0 5f

.tran 2n 11u
.save v(ramp) v(vrs) v(trig)

.control
set num_threads=1
run

* ramp window and reset level
meas tran t25 when v(ramp)=0.25 td=1.8u rise=1
meas tran t85 when v(ramp)=0.85 td=1.8u rise=1
meas tran t_reset when v(trig)=0.5 rise=1
meas tran top_v max v(ramp) from=2u to=11u
meas tran reset_v find v(ramp) at=11u
meas tran start_v avg v(ramp) from=1.7u to=1.8u
let ok = 1
if t85 le t25
  let ok = 0
end

* Find the last sample of the reset transient outside 1 mV of the reset level
if t_reset gt 10.2u
  let ok = 0
end
let err = (time gt t_reset) * (abs(v(ramp) - reset_v) - 1m)
let tout = time * (err gt 0)
let reset_settle_ns = (vecmax(tout) - t_reset) * 1e9
let top_mv = top_v * 1e3
let start_offset_mv = (start_v - reset_v) * 1e3

* vrs kick at the reset release and its recovery after the reset returns
meas tran vrs_level avg v(vrs) from=1.7u to=1.8u
meas tran vrs_count find v(vrs) at=1.84u
let vrs_start_mv = (vrs_count - vrs_level) * 1e3
let vdev = (time gt t_reset) * abs(v(vrs) - vrs_level)
let vrs_jump_mv = vecmax(vdev) * 1e3
let vlate = time * (vdev gt 0.234m)
let vrs_recover_ns = (vecmax(vlate) - t_reset) * 1e9

* Fit a line to samples 5 ns apart over 0.25 to 0.85 V
set tfirst = $&t25
set tlast = $&t85
set settle = $&reset_settle_ns
set top = $&top_mv
set start = $&start_offset_mv
set vstart = $&vrs_start_mv
set vjump = $&vrs_jump_mv
set vrecover = $&vrs_recover_ns
set ok = $&ok
linearize v(ramp)
let keep = (time ge $tfirst) and (time le $tlast)
let x = time - $tfirst
let m0 = mean(keep)
let mx = mean(keep * x)
let my = mean(keep * v(ramp))
let mxx = mean(keep * x * x)
let mxy = mean(keep * x * v(ramp))
let slope = (m0 * mxy - mx * my) / (m0 * mxx - mx * mx)
let offset = (my - slope * mx) / m0
let dev = keep * (v(ramp) - offset - slope * x)
let inl_mv = vecmax(abs(dev)) * 1e3
let count_mv = slope * 20e-9 * 1e3

if $ok
  let reset_settle_ns = $settle
  let top_mv = $top
  let start_offset_mv = $start
  let vrs_start_mv = $vstart
  let vrs_jump_mv = $vjump
  let vrs_recover_ns = $vrecover
  print inl_mv count_mv reset_settle_ns top_mv start_offset_mv
  print vrs_start_mv vrs_jump_mv vrs_recover_ns
end
.endc
.end
