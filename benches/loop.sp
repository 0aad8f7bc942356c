* hipramp integrator loop gain

* Include the core's neighbours as schematics. signoff drops these lines in
* a configuration that lists the blocks as its own cells.
.include "$ROOT/spice/bias.spice"
.include "$ROOT/spice/sampler.spice"
.include "$ROOT/spice/comparator.spice"

* supplies and reference
vdda vdda 0 {vdd}
vrefs vref_src 0 0.7
rref vref_src vref 100
vpd pd 0 0
.param rst_on=1 hold_v=0
vrst rst 0 {rst_on * vdd}

* trim code 20
rt5 0 t5 1k
rt4 vdda t4 1k
rt3 0 t3 1k
rt2 vdda t2 1k
rt1 0 t1 1k
rt0 0 t0 1k

xbias vdda 0 pd vref ib_cmp ib_ramp ib_dac vrs bias
xcore vdda 0 pd rst ib_ramp ib_dac vrs t5 t4 t3 t2 t1 t0 amp_out ramp vg ramp_core

* Tian probe between amp_out and ramp, which the analog top joins
.param vac=1 iac=0
vinj amp_out ramp dc 0 ac {vac}
iinj 0 ramp dc 0 ac {iac}

* Hold the ramp-mode operating point: ramp sits vhold above vg at DC only.
vhold ramp hold dc {hold_v}
lhold hold vg 1e9 ; resonates with Cr near 4 Hz, far below the 1 kHz start of the sweep

* ramp load as in the analog top: sampler with its ramp gate closed, comparator on top
vphi_on phi_on 0 {vdd}
vin_src vin_src 0 0.55
rin vin_src vin 1k
xsampler vdda 0 pd 0 0 phi_on vin vref ramp top sampler
xcomparator vdda 0 pd 0 clr ib_cmp top vref cmp comparator
vclr clr 0 0
ccmp cmp 0 5f

* KLU factors the extracted core's large sparse matrix faster than the
* default solver; every figure is the same with either (slow_cold, extracted
* core alone: 80 CPU-s against 104).
.option klu

.control
set num_threads=1
let pm_worst = 360

foreach mode 0 25 55 85
  if $mode eq 0
    alterparam rst_on=1
    alterparam hold_v=0
  else
    alterparam rst_on=0
    alterparam hold_v=0
    reset
    op
    let shift = $mode / 100 - v(vrs)
    alterparam hold_v=$&shift
  end
  reset
  op
  let level = v(ramp)
  set ramp_level = $&level

  * Inject a voltage, then a current, at the probe
  alterparam vac=1
  alterparam iac=0
  reset
  ac dec 20 1k 1g
  set first = $curplot
  alterparam vac=0
  alterparam iac=1
  reset
  ac dec 20 1k 1g

  * Combine both runs into the loop gain
  let vy1 = {$first}.v(ramp)
  let iy1 = {$first}.i(vinj)
  let vy2 = v(ramp)
  let iy2 = i(vinj)
  let det = vy1 * iy2 - vy2 * iy1
  let loop = -(iy2 + det) * vy1 / (vy2 * iy1 + det * vy1)
  let loop_db = db(loop)
  let loop_ph = 180 / pi * cph(loop)
  meas ac ugf when loop_db=0 fall=1
  meas ac phase_ugf find loop_ph when loop_db=0 fall=1
  meas ac dc_gain find loop_db at=1k
  * The continuous phase starts at 1 kHz, which may lie a whole turn away
  * from the principal value, so take the margin within one turn.
  let pm = 180 + phase_ugf
  let pm = pm - 360 * floor((pm + 180) / 360)
  let ugf_mhz = ugf / 1e6
  echo "mode $mode: ramp $ramp_level V, pm $&pm deg, unity gain $&ugf_mhz MHz, dc loop gain $&dc_gain dB"
  set pm_$mode = $&pm
  set ugf_$mode = $&ugf_mhz
  if pm lt const.pm_worst
    let const.pm_worst = pm
  end
end

let pm_deg = const.pm_worst
let pm_reset_deg = $pm_0
let pm_025_deg = $pm_25
let pm_055_deg = $pm_55
let pm_085_deg = $pm_85
let ugf_reset_mhz = $ugf_0
let ugf_025_mhz = $ugf_25
let ugf_055_mhz = $ugf_55
let ugf_085_mhz = $ugf_85
print pm_deg pm_reset_deg pm_025_deg pm_055_deg pm_085_deg
print ugf_reset_mhz ugf_025_mhz ugf_055_mhz ugf_085_mhz
.endc
.end
