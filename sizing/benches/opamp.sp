hipramp op-amp sizing bench, integrator loop
* The driver fills in the corner models, temperature, supply, block netlists with the trial's op-amp sizes,
* the output levels and the op-amp devices whose saturation margins it reads.
{models}
.temp {temp}
.option method=gear reltol=1e-4
{cells}

* supplies and reference
vdda vdda 0 {vdd}
vrefs vref_src 0 0.7
rref vref_src vref 100
vpd pd 0 0
vrst rst 0 {vdd}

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
vinj amp_out ramp dc 0 ac 1
iinj 0 ramp dc 0 ac 0

* Hold the ramp-mode operating point: ramp sits vhold above vg at DC only.
* The path is open down to 1 Hz, so the gain at 1 Hz sees the loop's own loads.
vhold ramp hold dc 0
lhold hold vg 1e12

* ramp load as in the analog top: sampler with its ramp gate closed, comparator on top
vphi_on phi_on 0 {vdd}
vin_src vin_src 0 0.55
rin vin_src vin 1k
xsampler vdda 0 pd 0 0 phi_on vin vref ramp top sampler
xcomparator vdda 0 pd 0 clr ib_cmp top vref cmp comparator
vclr clr 0 0
ccmp cmp 0 5f

.control
set num_threads=1

* Read vrs once in ramp mode. The op-amp input draws no current, so vrs
* does not move with the ramp level, and one reading saves an operating
* point at every level below.
alter vrst dc = 0
op
let vrs_now = v(vrs)
set vrs_level = $&vrs_now

* op-amp supply current in ramp mode with the ramp at 0.55 V
let hold = 0.55 - $vrs_level
alter vhold dc = $&hold
op
let supply_ua = i(v.xcore.vop)*1e6
echo "supply_ua = $&supply_ua"

* loop gain crossing and phase margin in reset mode and at three ramp levels
foreach mode 0 {levels}
  if $mode eq 0
    set tag = reset
    alter vrst dc = {vdd}
    alter vhold dc = 0
  else
    set tag = $mode
    alter vrst dc = 0
    let hold = $mode - $vrs_level
    alter vhold dc = $&hold
  end

  * Inject a voltage, then a current, at the probe
  alter vinj acmag = 1
  alter iinj acmag = 0
  ac dec 20 1k 1g
  set first = $curplot
  alter vinj acmag = 0
  alter iinj acmag = 1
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

  * Take the margin within one turn, because the continuous phase starts at 1 kHz.
  let pm = 180 + phase_ugf
  let pm = pm - 360 * floor((pm + 180) / 360)
  let ugf_mhz = ugf / 1e6
  echo "ugf_$tag = $&ugf_mhz"
  echo "pm_$tag = $&pm"
end

* saturation margins and open-loop gain at 1 Hz at the three levels
alter vrst dc = 0
alter vinj acmag = 1
alter iinj acmag = 0
foreach level {levels}
  let hold = $level - $vrs_level
  alter vhold dc = $&hold
  op

  * Print vds - vdss of every amplifying device in mV, as magnitudes. Clear
  * the vector first, because a failed let keeps its old value.
  foreach dev {nmos_margins}
    unlet margin
    let margin = 1000 * (abs(@n.xcore.xop.{$dev}.nsg13_lv_nmos[vds]) - abs(@n.xcore.xop.{$dev}.nsg13_lv_nmos[vdss]))
    echo "margin_{$dev}_$level = $&margin"
  end
  foreach dev {pmos_margins}
    unlet margin
    let margin = 1000 * (abs(@n.xcore.xop.{$dev}.nsg13_lv_pmos[vds]) - abs(@n.xcore.xop.{$dev}.nsg13_lv_pmos[vdss]))
    echo "margin_{$dev}_$level = $&margin"
  end

  ac lin 1 1 1
  let gaindb = db(v(amp_out) / (v(vg) - v(vrs)))
  echo "gain_$level = $&gaindb"
end

* open-loop gain across the output range, for the swing
foreach level {scan}
  let hold = $level - $vrs_level
  alter vhold dc = $&hold
  ac lin 1 1 1
  let scandb = db(v(amp_out) / (v(vg) - v(vrs)))
  echo "scan_$level = $&scandb"
end

echo "done = 1"
.endc
.end
