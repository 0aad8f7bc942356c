* hipramp power-down current

.include spice/hipramp.spice

xdut vdda_dut 0 pd rst phi_top phi_in phi_ramp clr clk vin vref t5 t4 t3 t2 t1 t0 cmp hipramp

* supplies and reference
* The supply reaches the converter through 10 kOhm and 10 pF, so the
* nanoamp leakage reads as a steady drop rather than as an average of
* clock-edge spikes in the source current. The converter's current over a
* window is the charge through the resistor less the charge put into the
* capacitor, so the reading holds whether or not the filter has settled.
* At the window's start the filter still carries a little of the charge
* that the converter returns after its operating point, and the correction
* adds 0.06 to 0.10 nA to the plain average of the drop.
vvdda vdda 0 {vdd}
rsense vdda vdda_dut 10k
csense vdda_dut 0 10p
vref_source vref_source 0 0.7
rref vref_source vref 100
vin_source vin_source 0 0.85
rin vin_source vin 1k

* controller outputs held in sleep
vpd pd_source 0 {vddd}
rpd pd_source pd 500
vrst rst_source 0 {vddd}
rrst rst_source rst 500
vtop top_source 0 {vddd}
rtop top_source phi_top 500
vinput input_source 0 {vddd}
rinput input_source phi_in 500
vrampgate rampgate_source 0 0
rrampgate rampgate_source phi_ramp 500
vclr clr_source 0 {vddd}
rclr clr_source clr 500
ccmp cmp 0 5f

* trim code 20
vtrim_high trim_high 0 {vddd}
rt5 0 t5 1k
rt4 trim_high t4 1k
rt3 0 t3 1k
rt2 trim_high t2 1k
rt1 0 t1 1k
rt0 0 t0 1k

* The clock keeps running, because the hub may sleep the converter alone.
vclk clk_source 0 pulse(0 {vddd} 10n 100p 100p 9.9n 20n)
rclk clk_source clk 50

.csparam split_high={vddd - 0.05}

* The deck keeps ngspice's default solver. In power-down some nodes between
* off devices (the bias's vx divider node, stack midpoints, the comparator's
* tail) are held only by leakage, which is smallest at slow_cold, so their
* level comes from the operating point that the solver finds: with KLU the
* split-supply reading there was 0.096 nA where this solver gives 1.100 nA,
* though KLU ran the deck 21 % faster and agreed at fast_hot.

.control
* The window is 25 whole clock periods, from 0.505 to 1.005 us, after the
* converter's own start from its operating point: in a 3 us run at tt the
* current over each later half microsecond stayed within 0.02 nA. Its ends
* sit at the same phase, 5 ns after a falling clock edge, because each edge
* couples a little charge onto the filter.
save v(vdda) v(vdda_dut)
tran 1n 1.01u
let drop = v(vdda) - v(vdda_dut)
meas tran drop_pd avg drop from=0.505u to=1.005u
meas tran start_pd find v(vdda_dut) at=0.505u
meas tran end_pd find v(vdda_dut) at=1.005u
let current_na = (drop_pd / 10k - 10p * (end_pd - start_pd) / 0.5u) * 1e9
print current_na

* Drive every control 50 mV below vdda, as a vddd rail may sit.
alter vpd dc = split_high
alter vrst dc = split_high
alter vtop dc = split_high
alter vinput dc = split_high
alter vclr dc = split_high
alter vtrim_high dc = split_high
alter @vclk[pulse] = [ 0 $&split_high 10n 100p 100p 9.9n 20n ]
tran 1n 1.01u
let drop = v(vdda) - v(vdda_dut)
meas tran drop_split avg drop from=0.505u to=1.005u
meas tran start_split find v(vdda_dut) at=0.505u
meas tran end_split find v(vdda_dut) at=1.005u
let current_split_na = (drop_split / 10k - 10p * (end_split - start_split) / 0.5u) * 1e9
print current_split_na
.endc

.end
