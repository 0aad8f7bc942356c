* hipramp bias

.subckt bias vdda vssa pd vref ib_cmp ib_ramp ib_dac vrs

* power-down inverters
* Use 0.5 um PMOS in the logic and clamps, because the minimum length leaks
* over 1 nA when fast and hot.
xipd_p pd_b pd vdda vdda sg13_lv_pmos w=0.3u l=0.5u
xipd_n pd_b pd vssa vssa sg13_lv_nmos w=0.15u l=0.13u
xipi_p pd_i pd_b vdda vdda sg13_lv_pmos w=0.3u l=0.5u
xipi_n pd_i pd_b vssa vssa sg13_lv_nmos w=0.15u l=0.13u

* beta multiplier, 1 uA a branch
xn1 ng ng vssa vssa sg13_lv_nmos w=2u l=2u ; unit device
xn2 pg ng nr vssa sg13_lv_nmos w=8u l=2u ng=4 ; four units: K = 4
xrb1 nr rb1 vssa rppd w=0.5u l=32.5u b=0 ; four segments, 130 um: sets 1 uA at about 50 mV across them
xrb2 rb1 rb2 vssa rppd w=0.5u l=32.5u b=0
xrb3 rb2 rb3 vssa rppd w=0.5u l=32.5u b=0
xrb4 rb3 nf1 vssa rppd w=0.5u l=32.5u b=0
xfb nf1 pd_b vssa vssa sg13_lv_nmos w=0.5u l=0.13u ; footer: the long NMOS leak tens of nA at zero Vgs when fast and hot
xp1 pg pg vdda vdda sg13_lv_pmos w=2u l=2u ; PMOS unit finger, 1 uA
xp2 ng pg vdda vdda sg13_lv_pmos w=2u l=2u

* start-up
xsu sn pd_i vdda vdda sg13_lv_pmos w=0.15u l=20u ; weak pull-up, about 0.1 uA
xsd sn ng vssa vssa sg13_lv_nmos w=2u l=2u ; pulls sn low once the core runs
xss pg sn ng vssa sg13_lv_nmos w=0.3u l=0.13u ; injects current while sn is high; short, so it leaks little

* comparator current
xpcmp ib_cmp pg vdda vdda sg13_lv_pmos w=4u l=2u ng=2 ; two unit fingers, 2 uA

* Source the ramp current as vrs across an rppd resistor rather than from the
* beta multiplier, because the count size must hold within 2.5 % from -10 to 80 C.
xpot tail_r pg vdda vdda sg13_lv_pmos w=2u l=2u ; amplifier tail 1 uA
xpia da_r vrs tail_r vdda sg13_lv_pmos w=4u l=2u ; bulk on vdda lifts tail_r, so db_r can reach the follower gate
xpib db_r vx tail_r vdda sg13_lv_pmos w=4u l=2u
xnia da_r da_r vssa vssa sg13_lv_nmos w=2u l=2u
xnib db_r da_r vssa vssa sg13_lv_nmos w=2u l=2u
xccr db_r vssa cap_cmim w=14u l=14u ; dominant pole of the current loop
xnvi pr db_r vx vssa sg13_lv_nmos w=8u l=1u ng=2 ; follower, low Vgs in weak inversion
xrv1 vx rv1 vssa rppd w=0.5u l=54u b=0 ; four segments, 112 kOhm: 2 uA at 0.224 V
xrv2 rv1 rv2 vssa rppd w=0.5u l=54u b=0
xrv3 rv2 rv3 vssa rppd w=0.5u l=54u b=0
xrv4 rv3 nf2 vssa rppd w=0.5u l=54u b=0
xfv nf2 pd_b vssa vssa sg13_lv_nmos w=1u l=0.13u ; footer, 0.3 % of the string
xpvd pr pr vdda vdda sg13_lv_pmos w=4u l=2u ng=2

* One output serves the ramp core, because its op-amp and its DAC share one
* bias diode.
xpramp ib_ramp pr vdda vdda sg13_lv_pmos w=4u l=2u ng=2 ; 2 uA, a copy of the resistor current

* The ramp DAC takes its reference straight from the resistor current, because
* a second mirror stage with its drain on vdda moved the count size by 10 %
* from 1.08 to 1.32 V.
xpdac ib_dac pr vdda vdda sg13_lv_pmos w=2u l=4u ; about 0.5 uA: one finger of xpvd at twice its length

* vrs divider, 0.32 of vref
* About 310 kOhm in twelve 50 um segments, 2.2 uA from vref at tt, so vrs
* sees 68 kOhm.
xrt1 vref rt1 vssa rppd w=0.5u l=51u b=0 ; eight segments above vrs, 0.68 of the string
xrt2 rt1 rt2 vssa rppd w=0.5u l=51u b=0
xrt3 rt2 rt3 vssa rppd w=0.5u l=51u b=0
xrt4 rt3 rt4 vssa rppd w=0.5u l=51u b=0
xrt5 rt4 rt5 vssa rppd w=0.5u l=51u b=0
xrt6 rt5 rt6 vssa rppd w=0.5u l=51u b=0
xrt7 rt6 rt7 vssa rppd w=0.5u l=51u b=0
xrt8 rt7 vrs vssa rppd w=0.5u l=51u b=0
xrd1 vrs rd1 vssa rppd w=0.5u l=48u b=0 ; four segments below, 0.32 of the string
xrd2 rd1 rd2 vssa rppd w=0.5u l=48u b=0
xrd3 rd2 rd3 vssa rppd w=0.5u l=48u b=0
xrd4 rd3 vfoot vssa rppd w=0.5u l=48u b=0
xnf vfoot pd_b vssa vssa sg13_lv_nmos w=2u l=0.13u ; footer opens in power-down
* The hold capacitor takes the kick of the op-amp's input pair when the ramp
* gate closes: the ramp and vg jump by up to 130 mV, the pair's tail follows,
* and its gate capacitance carries the step onto vrs. The controller holds
* the integrator in reset for 14 clocks after the ramp gate, so vrs is back
* within 0.02 mV when the count starts. A larger capacitor slows the bias
* start-up past 1 us at slow_cold.
xcrs vrs vssa cap_cmim w=30u l=30u ; 1.35 pF: the bias start-up to 1 % takes 0.47 to 0.68 us

* power-down clamps
xcpg pg pd_b vdda vdda sg13_lv_pmos w=0.3u l=0.5u
xcng ng pd_i vssa vssa sg13_lv_nmos w=0.3u l=0.13u
xcsn sn pd_i vssa vssa sg13_lv_nmos w=0.3u l=0.13u
xcpr pr pd_b vdda vdda sg13_lv_pmos w=0.3u l=0.5u
xcdb db_r pd_i vssa vssa sg13_lv_nmos w=0.3u l=0.13u

.ends bias
