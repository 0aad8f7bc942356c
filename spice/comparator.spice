* hipramp comparator

.subckt comparator vdda vssa pd clk clr ib inp inn out

* control inputs
xpdi_p pd_n pd vdda vdda sg13_lv_pmos w=0.3u l=0.3u ; logic PMOS at L 0.3: a sixth of the minimum-length leakage
xpdi_n pd_n pd vssa vssa sg13_lv_nmos w=0.15u l=0.13u
xpdb_p pd_on pd_n vdda vdda sg13_lv_pmos w=0.3u l=0.3u ; drives the bias clamp only
xpdb_n pd_on pd_n vssa vssa sg13_lv_nmos w=0.15u l=0.13u
xcli_p clr_n clr vdda vdda sg13_lv_pmos w=0.3u l=0.3u
xcli_n clr_n clr vssa vssa sg13_lv_nmos w=0.15u l=0.13u

* clock gate
* Keep the clk device at the top of the NAND stack. At the foot, each
* falling clk edge kicks the inner node below vssa and the off pd_n device
* then leaks 4 nA more in power-down. The latch also rests while clr is
* high, because no decision is read before the clear ends.
xcg_pa clk_off clk vdda vdda sg13_lv_pmos w=0.6u l=0.3u
xcg_pb clk_off pd_n vdda vdda sg13_lv_pmos w=0.6u l=0.3u
xcg_pc clk_off clr_n vdda vdda sg13_lv_pmos w=0.6u l=0.3u
xcg_na clk_off clk cg_mid vssa sg13_lv_nmos w=0.6u l=0.13u ; three-high stack, wider than the NAND2 was
xcg_nb cg_mid pd_n cg_low vssa sg13_lv_nmos w=0.6u l=0.13u
xcg_nc cg_low clr_n vssa vssa sg13_lv_nmos w=0.6u l=0.13u
xcb_p clk_on clk_off vdda vdda sg13_lv_pmos w=1.2u l=0.3u ; drives the precharge gates and the latch tail, 0.8 nA off
xcb_n clk_on clk_off vssa vssa sg13_lv_nmos w=0.5u l=0.13u

* bias
xmb ib ib vssa vssa sg13_lv_nmos w=1u l=1u ; 2 uA diode, one unit finger
xmbc ib pd_on vssa vssa sg13_lv_nmos w=0.3u l=0.13u ; clamps the mirror gate in power-down
xmt tail ib foot vssa sg13_lv_nmos w=10u l=1u ng=10 ; ten unit fingers: 16 uA tail after the foot switch drop
xmf foot pd_n vssa vssa sg13_lv_nmos w=1u l=0.13u ; 40 mV drop, stops the 75 nA that the long tail leaks at fast_hot

* preamp input pair
xm1 pre_n inp tail vssa sg13_lv_nmos w=8u l=2u ng=4 ; W/L 8/2: 1.4 mV offset sigma, 6 pA gate current at tt
xm2 pre_p inn tail vssa sg13_lv_nmos w=8u l=2u ng=4 ; four fingers each, drawn A A B B B B A A for equal drain junctions

* preamp load
* The cross-coupled pair carries 0.9 of the diode current, so the
* differential load is 0.1 gm of the diode and the gain about 12.
xmd1 pre_n pre_n vdda vdda sg13_lv_pmos w=4u l=1u ; diode
xmd2 pre_p pre_p vdda vdda sg13_lv_pmos w=4u l=1u
xmx1 pre_n pre_p vdda vdda sg13_lv_pmos w=3.6u l=1u ; 0.9 of the diode
xmx2 pre_p pre_n vdda vdda sg13_lv_pmos w=3.6u l=1u

* regenerative latch
xl_ta ls clk_on ls_mid vssa sg13_lv_nmos w=2u l=0.13u ng=2 ; stacked tail switch: 0.7 nA in power-down
xl_tb ls_mid clk_on vssa vssa sg13_lv_nmos w=2u l=0.13u ng=2 ; one finger of each at either end of the latch
xl_1 dp pre_p ls vssa sg13_lv_nmos w=2u l=0.25u ; 8 mV sigma, 0.6 mV at the input
xl_2 dn pre_n ls vssa sg13_lv_nmos w=2u l=0.25u
xl_3 x_set x_keep dp vssa sg13_lv_nmos w=2u l=0.13u ; drives 29 fF of drawn wiring on each latch node
xl_4 x_keep x_set dn vssa sg13_lv_nmos w=2u l=0.13u
xl_5 x_set x_keep vdda vdda sg13_lv_pmos w=2u l=0.13u
xl_6 x_keep x_set vdda vdda sg13_lv_pmos w=2u l=0.13u
xl_7 x_set clk_on vdda vdda sg13_lv_pmos w=0.5u l=0.13u ; precharge
xl_8 x_keep clk_on vdda vdda sg13_lv_pmos w=0.5u l=0.13u
xl_9 dp clk_on vdda vdda sg13_lv_pmos w=0.5u l=0.13u
xl_10 dn clk_on vdda vdda sg13_lv_pmos w=0.5u l=0.13u

* output latch
* The set gate is skewed to a low threshold, so the dip of x_set on a
* decision for inn does not set the latch.
xs1_pa out x_set vdda vdda sg13_lv_pmos w=0.3u l=0.3u ; weak pull-up for a low set threshold
xs1_pb out q_n vdda vdda sg13_lv_pmos w=0.3u l=0.3u
xs1_na out x_set s1_mid vssa sg13_lv_nmos w=0.5u l=0.13u
xs1_nb s1_mid q_n vssa vssa sg13_lv_nmos w=0.5u l=0.13u
* Power-down clears the latch as well, so out stays low and the set gate
* leaks 3 nA less.
xs2_pa q_n clr_n vdda vdda sg13_lv_pmos w=0.3u l=0.3u
xs2_pb q_n out vdda vdda sg13_lv_pmos w=0.3u l=0.3u
xs2_pc q_n pd_n vdda vdda sg13_lv_pmos w=0.3u l=0.3u
xs2_na q_n clr_n s2_mid vssa sg13_lv_nmos w=0.3u l=0.13u
xs2_nc s2_mid pd_n s2_low vssa sg13_lv_nmos w=0.3u l=0.13u
xs2_nb s2_low out vssa vssa sg13_lv_nmos w=0.3u l=0.13u
xdm_p dummy x_keep vdda vdda sg13_lv_pmos w=0.3u l=0.3u ; matches the set gate load on x_set
xdm_n dummy x_keep vssa vssa sg13_lv_nmos w=0.5u l=0.13u

.ends comparator
