* hipramp bias start-up

* supplies and reference
vdda vdda 0 {vdd}
vrefs vref_src 0 0.7
rref vref_src vref 100

* release pd at 0.2 us with a 100 ps edge through 1 kOhm
vpd pd_src 0 pwl(0 {vdd} 0.2u {vdd} 0.2001u 0)
rpd pd_src pd 1k

xbias vdda 0 pd vref ib_cmp ib_ramp ib_dac vrs bias

* consumer bias diodes
vsc ib_cmp cmp_d 0
xlc cmp_d cmp_d 0 0 sg13_lv_nmos w=1u l=1u
vsr ib_ramp ramp_d 0
xlr ramp_d ramp_d 0 0 sg13_lv_nmos w=10u l=1u ng=2
* The ramp core holds the DAC reference input at vrs.
vsd ib_dac dac_d 0
vdac_level dac_d 0 0.228

.tran 1n 3u
.save i(vsc) i(vsr) i(vsd) v(vrs) i(vdda) i(vrefs)

.control
set num_threads=1
run

* reference currents at the end
meas tran icmp_final avg i(vsc) from=2.6u to=3u
meas tran iramp_final avg i(vsr) from=2.6u to=3u
meas tran idac_final avg i(vsd) from=2.6u to=3u
meas tran idd_on avg i(vdda) from=2.6u to=3u
meas tran iref_on avg i(vrefs) from=2.6u to=3u
meas tran vrs_on avg v(vrs) from=2.6u to=3u

* Find the last sample outside 1 % of the final value for each current
let tstart = 0.2001u
let worst = 0
let ok = 1
foreach name vsc vsr vsd
  let final = mean(i($name)[length(time)-30,length(time)-1])
  let err = abs(i($name) - final) - 0.01 * abs(final)
  let late = time * (err gt 0)
  let tlast = vecmax(late)
  if tlast > worst
    let worst = tlast
  end
end
* A current below 0.5 uA (0.25 uA for the 0.5 uA DAC reference) means the
* bias did not start, and the bench prints nothing.
if abs(icmp_final) < 0.5u
  let ok = 0
end
if abs(iramp_final) < 0.5u
  let ok = 0
end
if abs(idac_final) < 0.25u
  let ok = 0
end
let startup_us = (worst - tstart) * 1e6
let i_cmp_ua = icmp_final * 1e6
let i_ramp_ua = iramp_final * 1e6
let i_dac_ua = idac_final * 1e6
let idd_bias_ua = -idd_on * 1e6
let i_vref_ua = -iref_on * 1e6
let vrs_v = vrs_on
if ok
  print startup_us i_cmp_ua i_ramp_ua i_dac_ua idd_bias_ua i_vref_ua vrs_v
end
.endc
.end
