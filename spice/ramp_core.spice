* hipramp ramp core

.include opamp.spice

.subckt ramp_core vdda vssa pd rst ib ibd vrs trim5 trim4 trim3 trim2 trim1 trim0 amp_out ramp vg

* input inverters
* Stack two NMOS in every inverter, because one minimum NMOS leaks 0.4 nA
* when fast and hot.
xipd_p pd_b pd vdda vdda sg13_lv_pmos w=0.3u l=0.5u ; L 0.5: 0.12 nA off at fast_hot, 1.4 nA at the minimum length
xipd_n pd_b pd pd_b_s vssa sg13_lv_nmos w=0.15u l=0.13u ; minimum size, for a static control
xipd_ns pd_b_s pd vssa vssa sg13_lv_nmos w=0.15u l=0.13u
xipi_p pd_i pd_b vdda vdda sg13_lv_pmos w=0.3u l=0.5u
xipi_n pd_i pd_b pd_i_s vssa sg13_lv_nmos w=0.15u l=0.13u
xipi_ns pd_i_s pd_b vssa vssa sg13_lv_nmos w=0.15u l=0.13u
xirs_p rst_b rst vdda vdda sg13_lv_pmos w=0.3u l=0.5u
xirs_n rst_b rst rst_b_s vssa sg13_lv_nmos w=0.15u l=0.13u
xirs_ns rst_b_s rst vssa vssa sg13_lv_nmos w=0.15u l=0.13u

* Close the reset switch in power-down too, so vg and ramp rest at ground.
xsw_pa sw rst_b vdda vdda sg13_lv_pmos w=0.3u l=0.5u ; nand of rst_b and pd_b
xsw_pb sw pd_b vdda vdda sg13_lv_pmos w=0.3u l=0.5u
xsw_na sw rst_b sw_mid vssa sg13_lv_nmos w=0.3u l=0.13u ; twice the inverters' width, for the reset switch gate
xsw_nb sw_mid pd_b vssa vssa sg13_lv_nmos w=0.3u l=0.13u

* integrator
xop vdda vssa pd_i ib vrs vg amp_out opamp ; ib enters the op-amp bias diode, the DAC mirrors it
* Cr of about 2 pF as four equal units, because the kit's cap_cmim cell
* stops at 30 um a side. Bottom plates sit on the driven ramp.
xcr1 vg ramp cap_cmim w=18.15u l=18.15u
xcr2 vg ramp cap_cmim w=18.15u l=18.15u
xcr3 vg ramp cap_cmim w=18.15u l=18.15u
xcr4 vg ramp cap_cmim w=18.15u l=18.15u
xrs vg sw ramp vssa sg13_lv_nmos w=1u l=0.13u ; about 2 kOhm at 0.22 V, 0.2 mV of injection

* trim inverters, sized as the input inverters
xit5_p trim5_b trim5 vdda vdda sg13_lv_pmos w=0.3u l=0.5u
xit5_n trim5_b trim5 trim5_b_s vssa sg13_lv_nmos w=0.15u l=0.13u
xit5_ns trim5_b_s trim5 vssa vssa sg13_lv_nmos w=0.15u l=0.13u
xib5_p on5 trim5_b vdda vdda sg13_lv_pmos w=0.3u l=0.5u
xib5_n on5 trim5_b on5_s vssa sg13_lv_nmos w=0.15u l=0.13u
xib5_ns on5_s trim5_b vssa vssa sg13_lv_nmos w=0.15u l=0.13u
xit4_p trim4_b trim4 vdda vdda sg13_lv_pmos w=0.3u l=0.5u
xit4_n trim4_b trim4 trim4_b_s vssa sg13_lv_nmos w=0.15u l=0.13u
xit4_ns trim4_b_s trim4 vssa vssa sg13_lv_nmos w=0.15u l=0.13u
xib4_p on4 trim4_b vdda vdda sg13_lv_pmos w=0.3u l=0.5u
xib4_n on4 trim4_b on4_s vssa sg13_lv_nmos w=0.15u l=0.13u
xib4_ns on4_s trim4_b vssa vssa sg13_lv_nmos w=0.15u l=0.13u
xit3_p trim3_b trim3 vdda vdda sg13_lv_pmos w=0.3u l=0.5u
xit3_n trim3_b trim3 trim3_b_s vssa sg13_lv_nmos w=0.15u l=0.13u
xit3_ns trim3_b_s trim3 vssa vssa sg13_lv_nmos w=0.15u l=0.13u
xib3_p on3 trim3_b vdda vdda sg13_lv_pmos w=0.3u l=0.5u
xib3_n on3 trim3_b on3_s vssa sg13_lv_nmos w=0.15u l=0.13u
xib3_ns on3_s trim3_b vssa vssa sg13_lv_nmos w=0.15u l=0.13u
xit2_p trim2_b trim2 vdda vdda sg13_lv_pmos w=0.3u l=0.5u
xit2_n trim2_b trim2 trim2_b_s vssa sg13_lv_nmos w=0.15u l=0.13u
xit2_ns trim2_b_s trim2 vssa vssa sg13_lv_nmos w=0.15u l=0.13u
xib2_p on2 trim2_b vdda vdda sg13_lv_pmos w=0.3u l=0.5u
xib2_n on2 trim2_b on2_s vssa sg13_lv_nmos w=0.15u l=0.13u
xib2_ns on2_s trim2_b vssa vssa sg13_lv_nmos w=0.15u l=0.13u
xit1_p trim1_b trim1 vdda vdda sg13_lv_pmos w=0.3u l=0.5u
xit1_n trim1_b trim1 trim1_b_s vssa sg13_lv_nmos w=0.15u l=0.13u
xit1_ns trim1_b_s trim1 vssa vssa sg13_lv_nmos w=0.15u l=0.13u
xib1_p on1 trim1_b vdda vdda sg13_lv_pmos w=0.3u l=0.5u
xib1_n on1 trim1_b on1_s vssa sg13_lv_nmos w=0.15u l=0.13u
xib1_ns on1_s trim1_b vssa vssa sg13_lv_nmos w=0.15u l=0.13u
xit0_p trim0_b trim0 vdda vdda sg13_lv_pmos w=0.3u l=0.5u
xit0_n trim0_b trim0 trim0_b_s vssa sg13_lv_nmos w=0.15u l=0.13u
xit0_ns trim0_b_s trim0 vssa vssa sg13_lv_nmos w=0.15u l=0.13u
xib0_p on0 trim0_b vdda vdda sg13_lv_pmos w=0.3u l=0.5u
xib0_n on0 trim0_b on0_s vssa sg13_lv_nmos w=0.15u l=0.13u
xib0_ns on0_s trim0_b vssa vssa sg13_lv_nmos w=0.15u l=0.13u

* DAC reference
* The reference stack sinks ibd with its drain held at vrs, the level of the
* virtual ground, so it and the DAC legs see the same drain voltage. A
* diode-connected stack sat at its own gate, 55 mV when fast and hot, below
* the four thermal voltages that saturate a device in weak inversion, and its
* ratio to the legs drifted by 15 % from -10 to 80 C.
xnut ibd nu nd vssa sg13_lv_nmos w=35u l=1u ng=70 ; 70 units of about 7.3 nA, as the legs: the count size at trim 20 is then near 2.6 mV at tt
xnub nd nu vssa vssa sg13_lv_nmos w=35u l=1u ng=70 ; lower fingers of the same units
xcnx ibd pd_i vssa vssa sg13_lv_nmos w=0.3u l=0.13u ; holds ibd low in power-down

* Reference amplifier: a PMOS pair compares ibd with vrs and drives the stack
* gates nu. The stack is its second stage, Miller-compensated from nu to ibd.
xnm pt ib nm vssa sg13_lv_nmos w=0.5u l=2u ; one finger of xop.xnb0, 125 nA
xfm nm pd_b vssa vssa sg13_lv_nmos w=1u l=0.13u ; footer against leakage at zero Vgs
xpu pt pt vdda vdda sg13_lv_pmos w=1u l=2u ; diode, one finger of xpt, carries xnm's 125 nA
xpt tl pt vdda vdda sg13_lv_pmos w=4u l=2u ng=4 ; tail, four fingers of xpu, 0.5 uA
xcpt pt pd_b vdda vdda sg13_lv_pmos w=0.3u l=0.5u ; holds the tail off in power-down
xctl tl pd_i vssa vssa sg13_lv_nmos w=0.3u l=0.13u ; holds the tail node low in power-down
* The pair's wells sit on vdda, not on the tail: vrs falls from vref to 0.23 V
* at the release of pd, and through the gate-to-well capacitance it kicked a
* tail well 0.29 V below vssa at slow_cold before the bias came up. Body
* effect lifts the tail to about 0.70 V at slow_cold, which leaves the tail
* source 0.38 V of drain headroom.
xa1 da ibd tl vdda sg13_lv_pmos w=8u l=2u ng=4 ; 8 x 2 um: its offset moves only the drain level of the stack, well under 0.1 % of the count size per mV
xa2 nu vrs tl vdda sg13_lv_pmos w=8u l=2u ng=4 ; matches xa1
xa3 da da vssa vssa sg13_lv_nmos w=1u l=2u ; mirror load, matches xa4
xa4 nu da vssa vssa sg13_lv_nmos w=1u l=2u ; reaches 55 mV in triode when fast and hot; ibd then sits 15 mV low
xcm nu cmz cap_cmim w=20u l=20u ; Miller capacitor, about 0.6 pF
xrz cmz ibd vssa rppd w=0.5u l=300u b=0 ; about 150 kOhm, above 1/gm of the stack, moves the zero into the left half-plane

* ramp DAC
* Every leg and the reference stack are built from one unit, an upper and a
* lower 0.5/1 finger in series, interleaved in one array with a common centroid.
xdbt vg nu db vssa sg13_lv_nmos w=8u l=1u ng=16 ; base, 16 units
xdbb db nu vssa vssa sg13_lv_nmos w=8u l=1u ng=16 ; lower fingers
xd5t vg nu d5 vssa sg13_lv_nmos w=16u l=1u ng=32 ; trim5, 32 units
xd5b d5 nu leg5 vssa sg13_lv_nmos w=16u l=1u ng=32 ; lower fingers
xd4t vg nu d4 vssa sg13_lv_nmos w=8u l=1u ng=16 ; trim4, 16 units
xd4b d4 nu leg4 vssa sg13_lv_nmos w=8u l=1u ng=16 ; lower fingers
xd3t vg nu d3 vssa sg13_lv_nmos w=4u l=1u ng=8 ; trim3, 8 units
xd3b d3 nu leg3 vssa sg13_lv_nmos w=4u l=1u ng=8 ; lower fingers
xd2t vg nu d2 vssa sg13_lv_nmos w=2u l=1u ng=4 ; trim2, 4 units
xd2b d2 nu leg2 vssa sg13_lv_nmos w=2u l=1u ng=4 ; lower fingers
xd1t vg nu d1 vssa sg13_lv_nmos w=1u l=1u ng=2 ; trim1, 2 units
xd1b d1 nu leg1 vssa sg13_lv_nmos w=1u l=1u ng=2 ; lower fingers
xd0t vg nu d0 vssa sg13_lv_nmos w=0.5u l=1u ng=1 ; trim0, 1 unit
xd0b d0 nu leg0 vssa sg13_lv_nmos w=0.5u l=1u ng=1 ; lower finger

* DAC power-down clamps
xcnu nu pd_i vssa vssa sg13_lv_nmos w=0.3u l=0.13u ; minimum: it only holds nu low in power-down

* leg switches
xs5 leg5 on5 vssa vssa sg13_lv_nmos w=0.3u l=0.13u ; minimum: 0.74 mV at the leg's 234 nA at slow_cold
xs4 leg4 on4 vssa vssa sg13_lv_nmos w=0.3u l=0.13u
xs3 leg3 on3 vssa vssa sg13_lv_nmos w=0.3u l=0.13u
xs2 leg2 on2 vssa vssa sg13_lv_nmos w=0.3u l=0.13u
xs1 leg1 on1 vssa vssa sg13_lv_nmos w=0.3u l=0.13u
xs0 leg0 on0 vssa vssa sg13_lv_nmos w=0.3u l=0.13u

* off-leg ties
* A floating off leg charges from vg after every wake-up and bends the ramp.
xt5 leg5 trim5_b vg vssa sg13_lv_nmos w=0.3u l=0.5u ; on with trim5 low, L 0.5: low leakage from vg when fast and hot
xt4 leg4 trim4_b vg vssa sg13_lv_nmos w=0.3u l=0.5u
xt3 leg3 trim3_b vg vssa sg13_lv_nmos w=0.3u l=0.5u
xt2 leg2 trim2_b vg vssa sg13_lv_nmos w=0.3u l=0.5u
xt1 leg1 trim1_b vg vssa sg13_lv_nmos w=0.3u l=0.5u
xt0 leg0 trim0_b vg vssa sg13_lv_nmos w=0.3u l=0.5u
.ends ramp_core
