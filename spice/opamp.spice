* hipramp integrator op-amp

* Sizing parameters, one for each matched group (w_* is the width of one finger)
*   w_pair l_pair     input pair halves xpa1 xpa2 xpb1 xpb2, two cross-placed halves a pair device
*   w_load l_load     first-stage mirror xnla xnlb
*   w_casc l_casc     first-stage cascodes xnca xncb
*   w_cbias l_cbias   cascode bias diode xncd
*   w_src l_src       PMOS mirror xpb0 (1 finger), xpt (3), xpc (1), xps (9)
*   w_out l_out       second-stage driver xno (6 fingers)
*   c_miller_side     Miller capacitor xcc, side of the square
*   l_zero            nulling resistor xrz, rppd 0.5 um wide
* sized by the `make size` run recorded in doc/sizing.md
.subckt opamp vdda vssa pd ib inp inn out params: w_pair=10.78u l_pair=3.54u w_load=2.86u l_load=2.09u w_casc=2.21u l_casc=0.75u w_cbias=0.55u l_cbias=4.10u w_src=8.10u l_src=0.75u w_out=2.50u l_out=1.84u c_miller_side=22.28u l_zero=26.67u

* power-down inverters, stacked NMOS against leakage
xipd_p pd_b pd vdda vdda sg13_lv_pmos w=0.3u l=0.5u ; L 0.5: the minimum length leaks over 1 nA when fast and hot
xipd_n pd_b pd pd_b_s vssa sg13_lv_nmos w=0.15u l=0.13u
xipd_ns pd_b_s pd vssa vssa sg13_lv_nmos w=0.15u l=0.13u
xipi_p pd_i pd_b vdda vdda sg13_lv_pmos w=0.3u l=0.5u
xipi_n pd_i pd_b pd_i_s vssa sg13_lv_nmos w=0.15u l=0.13u
xipi_ns pd_i_s pd_b vssa vssa sg13_lv_nmos w=0.15u l=0.13u

* supply switch
* Feed every PMOS source through one header, so the wide mirror leaks
* through a stack in power-down.
xhdr vsw pd_i vdda vdda sg13_lv_pmos w=16u l=0.5u ng=4 ; fixed, about 8 mV at 28 uA

* bias mirrors
* Keep xnb0 fixed, because ramp_core mirrors one of its fingers.
xnb0 ib ib vssa vssa sg13_lv_nmos w=8u l=2u ng=16 ; 2 uA, 125 nA a finger
xnb1 pbias ib nb1 vssa sg13_lv_nmos w=6u l=2u ng=12 ; 12 fingers: its higher Vds raises the copy by a third
xfb1 nb1 pd_b vssa vssa sg13_lv_nmos w=1u l=0.13u ; footer against leakage at zero Vgs
xpb0 pbias pbias vsw vdda sg13_lv_pmos w={w_src} l={l_src} ; one finger, 2 uA

* Scale every PMOS source by its finger count with one finger width, because
* the kit's current per micron changes with finger width.
xpt tail pbias vsw vdda sg13_lv_pmos w={3*w_src} l={l_src} ng=3 ; tail 6 uA
xpc vcas pbias vsw vdda sg13_lv_pmos w={w_src} l={l_src} ; cascode bias 2 uA
xps out pbias vsw vdda sg13_lv_pmos w={9*w_src} l={l_src} ng=9 ; 18 uA with 0.15 V headroom at 1.08 V

* input pair, common-centroid quad A B B A
xpa1 d_a inn tail tail sg13_lv_pmos w={w_pair} l={l_pair} ; bulk on source lowers the threshold at 0.224 V common mode
xpb1 out1 inp tail tail sg13_lv_pmos w={w_pair} l={l_pair} ; matches xpa1
xpb2 out1 inp tail tail sg13_lv_pmos w={w_pair} l={l_pair}
xpa2 d_a inn tail tail sg13_lv_pmos w={w_pair} l={l_pair}

* Cascode the mirror load because the kit's long NMOS keeps an Early voltage of
* only about 3 V. The bottom gates sit on d_a, so out1 rests at one NMOS Vgs and
* matches the gate of xno.
xncd vcas vcas vssa vssa sg13_lv_nmos w={w_cbias} l={l_cbias} ; narrow and long: Vgs plus about 0.12 V
xnca d_a vcas s_a vssa sg13_lv_nmos w={w_casc} l={l_casc}
xncb out1 vcas s_b vssa sg13_lv_nmos w={w_casc} l={l_casc}
xnla s_a d_a vssa vssa sg13_lv_nmos w={w_load} l={l_load}
xnlb s_b d_a vssa vssa sg13_lv_nmos w={w_load} l={l_load}

* second stage
xno out out1 vssa vssa sg13_lv_nmos w={6*w_out} l={l_out} ng=6 ; six load fingers: 18 uA at the load Vgs

* Miller compensation
xrz out1 cz vssa rppd w=0.5u l={l_zero} b=0 ; above 1/gm of xno
xcc cz out cap_cmim w={c_miller_side} l={c_miller_side} ; about 0.75 pF: 77 deg at fast_hot, room for the wiring of the drawn core, bottom plate on the low-impedance output

* power-down clamps
xcb ib pd_i vssa vssa sg13_lv_nmos w=0.3u l=0.13u ; minimum clamps: they only hold nodes in power-down
xcp pbias pd_b vdda vdda sg13_lv_pmos w=0.3u l=0.5u
xcc1 out1 pd_i vssa vssa sg13_lv_nmos w=0.3u l=0.13u
xcco out pd_i vssa vssa sg13_lv_nmos w=0.3u l=0.13u
xct tail pd_i vssa vssa sg13_lv_nmos w=0.3u l=0.13u

.ends opamp
