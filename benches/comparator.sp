* hipramp comparator decision at 0.2 mV overdrive

xdut vdda 0 pd clk clr ib inp vref out comparator

* supplies, bias and reference
vvdda vdda 0 {vdd}
iib vdda ib 2u
vref_source vref_source 0 0.7
rref vref_source vref 100

* controls from the controller, clock edges at 10 ns + k * 20 ns
vpd pd_source 0 0
rpd pd_source pd 500
vclk clk_source 0 pulse(0 {vddd} 10n 100p 100p 9.9n 20n)
rclk clk_source clk 50

* threshold scan: the top plate rises 6 mV in 4 us about vref, with a
* decision at every second clock edge and a clear between, released while
* the clock is low
vinp inp_source 0 pwl(0 0.697 4u 0.703)
rinp inp_source inp 100
vclr clr_source 0 pulse({vddd} 0 22n 100p 100p 27n 40n)
rclr clr_source clr 500

* controller input and wire
cout out 0 10f

.csparam vh={vdd / 2}

.control
save clk out inp xdut.x_keep i(vvdda)

* Find the threshold at the first high decision. The input moves 0.06 mV
* between decisions, so the threshold is taken half a step below. Print the
* offset now, because the next run starts a new set of vectors.
tran 0.2n 4u
meas tran t_first when v(out)=vh rise=1
if t_first = 0
  echo "error: no high decision in the threshold scan"
  quit 1
end
meas tran v_first find v(inp) at=t_first
let threshold = v_first - 0.03m
let offset_mv = (threshold - 0.7) * 1e3
print offset_mv

* Decide 0.2 mV below the threshold at 70 ns, 0.2 mV above it at 110 ns
* and below it again at 150 ns. Each step comes 35 ns before its decision,
* right after the decision before, so the preamp has settled.
let low = threshold - 0.2m
let high = threshold + 0.2m
alter @vinp[pwl] = [ 0 $&low 75n $&low 75.1n $&high 115n $&high 115.1n $&low ]
tran 0.1n 170n

* low decision after low inputs
meas tran t_clk1 when v(clk)=vh rise=4
meas tran t_keep1 when v(xdut.x_keep)=vh fall=1 from=70n
meas tran out1 find v(out) at=80n

* high decision after a low one
meas tran t_clk2 when v(clk)=vh rise=6
meas tran t_out2 when v(out)=vh rise=1 from=110n
meas tran out2_before find v(out) at=109n

* low decision after a high one
meas tran t_clk3 when v(clk)=vh rise=8
meas tran t_keep3 when v(xdut.x_keep)=vh fall=1 from=150n
meas tran out3 find v(out) at=160n

* Fail on a missing crossing or a wrong decision.
if t_clk1 = 0 or t_keep1 = 0 or t_clk2 = 0 or t_out2 = 0 or t_clk3 = 0 or t_keep3 = 0
  echo "error: a decision did not come"
  quit 1
end
if out1 > vh or out2_before > vh or out3 > vh
  echo "error: wrong decision for 0.2 mV"
  quit 1
end

let decide_low_ns = (t_keep1 - t_clk1) * 1e9
let decide_high_ns = (t_out2 - t_clk2) * 1e9
let decide_low_after_high_ns = (t_keep3 - t_clk3) * 1e9
let decide_ns = max(decide_high_ns, max(decide_low_ns, decide_low_after_high_ns))

* supply current while deciding
meas tran i_active avg i(vvdda) from=10n to=170n
let active_ua = -i_active * 1e6

print decide_ns decide_high_ns decide_low_ns decide_low_after_high_ns active_ua
.endc
.end
