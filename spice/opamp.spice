* hipramp integrator op-amp

* Sizing parameters, one for each matched group (w_* is the width of one finger)
*   w_pair l_pair     input pair halves xpa1 xpa2 xpb1 xpb2, two cross-placed halves a pair device
*   w_sink l_sink     folding sinks xnsa xnsb (5 fingers each) and their bias diode xnsd (1)
*   w_casc l_casc     NMOS cascodes xnca xncb (2 fingers each), and the length of their bias diode xncd
*   w_cbias           cascode bias diode xncd
*   w_load l_load     PMOS mirror xpla xplb
*   w_src l_src       PMOS sources xpb0 (1 finger), xpt (6), xpc (1)
*   w_out l_out       second-stage driver xpo (8 fingers)
*   w_osink           second-stage sink xno (8 fingers)
*   c_miller_side     Miller capacitor xcc, side of the square
*   l_zero            nulling resistor, two rppd segments xrz1 xrz2 of half the length, 0.5 um wide
* sized by the `make size` run recorded in doc/sizing.md
.subckt opamp vdda vssa pd ib inp inn out params: w_pair=9.84u l_pair=3.32u w_sink=5.84u l_sink=2.96u w_casc=5.94u l_casc=1.48u w_cbias=1.60u w_load=10.66u l_load=1.89u w_src=4.64u l_src=1.03u w_out=12.00u l_out=0.49u w_osink=3.96u c_miller_side=23.62u l_zero=33.05u

* power-down inverters, stacked NMOS against leakage
xipd_p pd_b pd vdda vdda sg13_lv_pmos w=0.3u l=0.5u ; L 0.5: the minimum length leaks over 1 nA when fast and hot
xipd_n pd_b pd pd_b_s vssa sg13_lv_nmos w=0.15u l=0.13u
xipd_ns pd_b_s pd vssa vssa sg13_lv_nmos w=0.15u l=0.13u
xipi_p pd_i pd_b vdda vdda sg13_lv_pmos w=0.3u l=0.5u
xipi_n pd_i pd_b pd_i_s vssa sg13_lv_nmos w=0.15u l=0.13u
xipi_ns pd_i_s pd_b vssa vssa sg13_lv_nmos w=0.15u l=0.13u

* supply switch
* Feed every PMOS source through one header, so every branch leaks through a
* stack in power-down.
xhdr vsw pd_i vdda vdda sg13_lv_pmos w=16u l=0.5u ng=4 ; fixed, about 11 mV at 24 uA

* bias mirrors
* Keep xnb0 fixed, because ramp_core mirrors one of its fingers.
xnb0 ib ib vssa vssa sg13_lv_nmos w=8u l=2u ng=16 ; 2 uA, 125 nA a finger
xnb1 pbias ib nb1 vssa sg13_lv_nmos w=3u l=2u ng=6 ; 6 fingers: its higher Vds raises the copy to about 1 uA
xfb1 nb1 pd_b vssa vssa sg13_lv_nmos w=1u l=0.13u ; footer against leakage at zero Vgs
xpb0 pbias pbias vsw vdda sg13_lv_pmos w={w_src} l={l_src} ; one finger, 1 uA

* Scale every PMOS source by its finger count with one finger width, because
* the kit's current per micron changes with finger width.
xpt tail pbias vsw vdda sg13_lv_pmos w={6*w_src} l={l_src} ng=6 ; tail 6 uA
xpc vcas pbias vsw vdda sg13_lv_pmos w={w_src} l={l_src} ; 1 uA into the stacked bias diodes

* Take the sink and cascode gates from one stack fed from pbias, so the sinks
* follow the tail over the corners and the mirror keeps 1.7 to 2.7 uA. A sink
* mirrored from ib sat at another drain voltage than xnb1, and the mirror
* current then ran from 1.3 to 3.6 uA between fast_hot and slow_cold.
xnsd vsink vsink vssa vssa sg13_lv_nmos w={w_sink} l={l_sink} ; one sink finger: the fold nodes sit near its own Vgs
xncd vcas vcas vsink vssa sg13_lv_nmos w={w_cbias} l={l_casc} ; three times the cascode density: the sinks keep 0.1 V over vdss when fast and hot

* input pair, common-centroid quad A B B A
xpa1 f_a inn tail tail sg13_lv_pmos w={w_pair} l={l_pair} ; bulk on source lowers the threshold at 0.224 V common mode
xpb1 f_b inp tail tail sg13_lv_pmos w={w_pair} l={l_pair} ; matches xpa1
xpb2 f_b inp tail tail sg13_lv_pmos w={w_pair} l={l_pair}
xpa2 f_a inn tail tail sg13_lv_pmos w={w_pair} l={l_pair}

* Fold the pair into NMOS sinks with fixed gates, because a mirror load whose
* gates sat on its own drain left one NMOS Vgs for a load and a cascode, and
* the cascodes fell into triode when fast and hot. The sinks' drains then sit
* low for the pair's margin, and the cascodes carry the signal up to a PMOS
* mirror, whose larger threshold holds its load and the driver's Vgs apart.
xnsa f_a vsink vssa vssa sg13_lv_nmos w={5*w_sink} l={l_sink} ng=5 ; 5.1 uA at tt, above half the tail with room for the mirror current
xnsb f_b vsink vssa vssa sg13_lv_nmos w={5*w_sink} l={l_sink} ng=5
xnca m_a vcas f_a vssa sg13_lv_nmos w={2*w_casc} l={l_casc} ng=2 ; wide: its vdss stays near the weak-inversion floor
xncb out1 vcas f_b vssa sg13_lv_nmos w={2*w_casc} l={l_casc} ng=2
xpla m_a m_a vsw vdda sg13_lv_pmos w={w_load} l={l_load} ; long: the load sets half the first-stage output resistance
xplb out1 m_a vsw vdda sg13_lv_pmos w={w_load} l={l_load}

* second stage
* Keep the driver's fingers at 12 um or less, because above about 14 um a
* finger the kit's PMOS threshold rises by up to 75 mV when fast and hot.
xpo out out1 vsw vdda sg13_lv_pmos w={8*w_out} l={l_out} ng=8 ; wide and short: 0.95 V of swing at slow_cold
xno out ib vssa vssa sg13_lv_nmos w={8*w_osink} l=2u ng=8 ; L 2 of xnb0, whose fingers it copies: about 12 uA at tt

* Miller compensation
xrz1 out1 rz vssa rppd w=0.5u l={l_zero/2} b=0 ; well above 1/gm of xpo: the zero in the left half-plane lifts the margin when fast and hot
xrz2 rz cz vssa rppd w=0.5u l={l_zero/2} b=0 ; two segments, each short enough to stand beside the bias rows of the drawn op-amp
xcc cz out cap_cmim w={c_miller_side} l={c_miller_side} ; about 0.84 pF, bottom plate on the low-impedance output

* power-down clamps
* Clamp the PMOS gates of the mirror and the driver to vsw rather than vdda,
* so no clamp opens a path around the header.
xcb ib pd_i vssa vssa sg13_lv_nmos w=0.3u l=0.13u ; minimum clamps: they only hold nodes in power-down
xcp pbias pd_b vdda vdda sg13_lv_pmos w=0.3u l=0.5u
xcm m_a pd_b vsw vdda sg13_lv_pmos w=0.3u l=0.5u
xcc1 out1 pd_b vsw vdda sg13_lv_pmos w=0.3u l=0.5u
xcco out pd_i vssa vssa sg13_lv_nmos w=0.3u l=0.13u
xct tail pd_i vssa vssa sg13_lv_nmos w=0.3u l=0.13u

.ends opamp
