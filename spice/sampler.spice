* hipramp sampler

.subckt sampler vdda vssa pd phi_top phi_in phi_ramp vin vref ramp top

* control inputs
xpdi_p pd_n pd vdda vdda sg13_lv_pmos w=0.3u l=0.3u ; logic PMOS at L 0.3: a sixth of the minimum-length leakage
xpdi_n pd_n pd vssa vssa sg13_lv_nmos w=0.15u l=0.13u
xtpi_p top_n phi_top vdda vdda sg13_lv_pmos w=0.3u l=0.3u
xtpi_n top_n phi_top vssa vssa sg13_lv_nmos w=0.15u l=0.13u
xini_p in_n phi_in vdda vdda sg13_lv_pmos w=0.3u l=0.3u
xini_n in_n phi_in vssa vssa sg13_lv_nmos w=0.15u l=0.13u
xrpi_p ramp_n phi_ramp vdda vdda sg13_lv_pmos w=0.3u l=0.3u
xrpi_n ramp_n phi_ramp vssa vssa sg13_lv_nmos w=0.15u l=0.13u

* top switch drive: closed for phi_top or pd
xtg_pa top_on top_n vdda vdda sg13_lv_pmos w=0.6u l=0.3u
xtg_pb top_on pd_n vdda vdda sg13_lv_pmos w=0.6u l=0.3u
xtg_na top_on top_n tg_mid vssa sg13_lv_nmos w=0.3u l=0.13u
xtg_nb tg_mid pd_n vssa vssa sg13_lv_nmos w=0.3u l=0.13u
xtb_p top_off top_on vdda vdda sg13_lv_pmos w=0.6u l=0.3u
xtb_n top_off top_on vssa vssa sg13_lv_nmos w=0.3u l=0.13u

* input switch drive: closed for phi_in or pd, and while the top switch is closed
* The input switch can only open after the top switch has opened, so the
* sampled charge never carries the input switch charge.
xig_pa in_on in_n vdda vdda sg13_lv_pmos w=0.6u l=0.3u
xig_pb in_on pd_n vdda vdda sg13_lv_pmos w=0.6u l=0.3u
xig_pc in_on top_off vdda vdda sg13_lv_pmos w=0.6u l=0.3u
xig_na in_on in_n ig_mid vssa sg13_lv_nmos w=0.45u l=0.13u
xig_nb ig_mid pd_n ig_low vssa sg13_lv_nmos w=0.45u l=0.13u
xig_nc ig_low top_off vssa vssa sg13_lv_nmos w=0.45u l=0.13u
xib_p in_off in_on vdda vdda sg13_lv_pmos w=0.6u l=0.3u
xib_n in_off in_on vssa vssa sg13_lv_nmos w=0.3u l=0.13u

* ramp switch drive: closed for phi_ramp, never with the input switch
xrg_pa rg_mid ramp_n vdda vdda sg13_lv_pmos w=1.2u l=0.3u
xrg_pb ramp_on in_on rg_mid vdda sg13_lv_pmos w=1.2u l=0.3u
xrg_na ramp_on ramp_n vssa vssa sg13_lv_nmos w=0.3u l=0.13u
xrg_nb ramp_on in_on vssa vssa sg13_lv_nmos w=0.3u l=0.13u
xrb_p ramp_off ramp_on vdda vdda sg13_lv_pmos w=0.6u l=0.3u
xrb_n ramp_off ramp_on vssa vssa sg13_lv_nmos w=0.3u l=0.13u ; 0.9 nA off at fast_hot

* sampling capacitor
xcs top b cap_cmim w=14u l=14u ; 0.30 pF

* top switch
* A transmission gate, because at slow_cold an NMOS alone has 0.38 V of
* gate drive at vref against a threshold near 0.6 V.
xst_n top top_on vref vssa sg13_lv_nmos w=0.5u l=0.13u
xst_p top top_off vref vdda sg13_lv_pmos w=2u l=0.13u ; 6 kOhm at slow_cold, 2 ns with Cs

* input switch
xsi_n vin in_on b vssa sg13_lv_nmos w=2u l=0.13u
xsi_p vin in_off b vdda sg13_lv_pmos w=4u l=0.13u ng=2

* ramp switch
* Fingers near 2.7 um give the lowest resistance in the dead zone near
* 0.55 V at slow_cold: 3.1 kOhm, against 8.5 kOhm for single wide fingers.
xsr_n ramp ramp_on b vssa sg13_lv_nmos w=16u l=0.13u ng=6 ; 3.1 kOhm worst: Ron Cs slope 0.13 mV
xsr_p ramp ramp_off b vdda sg13_lv_pmos w=32u l=0.13u ng=12

.ends sampler
