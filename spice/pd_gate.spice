* hipramp analog power-down gate

.subckt pd_gate vdda vssa pd pd_rail pd_a pd_out

* nor of the pin, the rail term and the controller
* The pin enters here directly, so the analog stays powered down when vddd
* is off and the controller's outputs sit at 0 V.
xnp1 np1 pd vdda vdda sg13_lv_pmos w=0.3u l=0.5u ; L 0.5: 0.1 nA off at fast_hot
xnp2 np2 pd_rail np1 vdda sg13_lv_pmos w=0.3u l=0.5u
xnp3 awake pd_a np2 vdda sg13_lv_pmos w=0.3u l=0.5u
xnn1 awake pd vssa vssa sg13_lv_nmos w=0.15u l=0.13u ; minimum NMOS: a longer one leaks more when hot
xnn2 awake pd_rail vssa vssa sg13_lv_nmos w=0.15u l=0.13u
xnn3 awake pd_a vssa vssa sg13_lv_nmos w=0.15u l=0.13u

* output inverter
* Stack the NMOS, because it is off through every sleep and a single
* minimum NMOS leaks 0.43 nA at fast_hot.
xop pd_out awake vdda vdda sg13_lv_pmos w=0.6u l=0.5u ; drives the four blocks' pd inverters, about 10 fF
xon pd_out awake on_s vssa sg13_lv_nmos w=0.3u l=0.13u
xons on_s awake vssa vssa sg13_lv_nmos w=0.3u l=0.13u

.ends pd_gate
