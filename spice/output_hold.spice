* hipramp output holds

* one held bit
* A clocked-inverter latch that is loaded while load is high. Each device
* that sits off across vddd in sleep is a stack or a long PMOS, because a
* single minimum NMOS leaks 0.43 nA at fast_hot.
.subckt hold_bit vddd vssd load load_n d q

* input stage, s = not d while loaded
xip1 ip1 d vddd vddd sg13_lv_pmos w=0.3u l=1u ; L 1: 0.05 nA off at fast_hot
xip2 s load_n ip1 vddd sg13_lv_pmos w=0.3u l=1u
xin1 s load in1 vssd sg13_lv_nmos w=0.15u l=0.13u
xin2 in1 d vssd vssd sg13_lv_nmos w=0.15u l=0.13u

* output, q = not s
xop q s vddd vddd sg13_lv_pmos w=0.6u l=1u ; drives the pin and the keeper, about 20 fF, within 3 ns; L 1 halves its leakage
xon q s on_s vssd sg13_lv_nmos w=0.3u l=0.13u
xons on_s s vssd vssd sg13_lv_nmos w=0.3u l=0.13u

* keeper, s = not q while held
xkp1 kp1 q vddd vddd sg13_lv_pmos w=0.15u l=1u ; the keeper is off while loading, so it can be minimum
xkp2 s load kp1 vddd sg13_lv_pmos w=0.15u l=1u
xkn1 s load_n kn1 vssd sg13_lv_nmos w=0.15u l=0.13u
xkn2 kn1 q kn2 vssd sg13_lv_nmos w=0.15u l=0.13u
xkn3 kn2 q vssd vssd sg13_lv_nmos w=0.15u l=0.13u

.ends hold_bit

.subckt output_hold vddd vssd rst_n pd_rail valid_c c7 c6 c5 c4 c3 c2 c1 c0
+ valid code7 code6 code5 code4 code3 code2 code1 code0

* valid, gated by the rail term
* The strobe passes only while the controller's rail is good and pd is low,
* so neither a rail coming up nor the preset can load the holds.
xvi_p valid_cn valid_c vddd vddd sg13_lv_pmos w=0.3u l=0.5u
xvi_n valid_cn valid_c vi_s vssd sg13_lv_nmos w=0.15u l=0.13u
xvi_ns vi_s valid_c vssd vssd sg13_lv_nmos w=0.15u l=0.13u
xvp1 vp1 pd_rail vddd vddd sg13_lv_pmos w=0.6u l=0.5u ; drives the pin, about 20 fF
xvp2 valid valid_cn vp1 vddd sg13_lv_pmos w=0.6u l=0.5u
xvn1 valid pd_rail vssd vssd sg13_lv_nmos w=0.3u l=0.13u
xvn2 valid valid_cn vssd vssd sg13_lv_nmos w=0.3u l=0.13u

* load for valid or reset
* While rst_n is low the holds follow the controller's code register, which
* rst_n clears, or the clamped rail at 0 V, so code reads 0.
xri_p rst rst_n vddd vddd sg13_lv_pmos w=0.3u l=1u
xri_n rst rst_n ri_s vssd sg13_lv_nmos w=0.15u l=0.13u
xri_ns ri_s rst_n vssd vssd sg13_lv_nmos w=0.15u l=0.13u
xlp1 lp1 rst vddd vddd sg13_lv_pmos w=0.6u l=0.5u
xlp2 load_n valid lp1 vddd sg13_lv_pmos w=0.6u l=0.5u
xln1 load_n rst ln1 vssd sg13_lv_nmos w=0.3u l=0.13u
xln1s ln1 rst vssd vssd sg13_lv_nmos w=0.3u l=0.13u
xln2 load_n valid ln2 vssd sg13_lv_nmos w=0.3u l=0.13u
xln2s ln2 valid vssd vssd sg13_lv_nmos w=0.3u l=0.13u
xli_p load load_n vddd vddd sg13_lv_pmos w=0.6u l=0.5u ; drives eight input stages and keepers
xli_n load load_n vssd vssd sg13_lv_nmos w=0.3u l=0.13u

* held bits
xbit7 vddd vssd load load_n c7 code7 hold_bit
xbit6 vddd vssd load load_n c6 code6 hold_bit
xbit5 vddd vssd load load_n c5 code5 hold_bit
xbit4 vddd vssd load load_n c4 code4 hold_bit
xbit3 vddd vssd load load_n c3 code3 hold_bit
xbit2 vddd vssd load load_n c2 code2 hold_bit
xbit1 vddd vssd load load_n c1 code1 hold_bit
xbit0 vddd vssd load load_n c0 code0 hold_bit

.ends output_hold
