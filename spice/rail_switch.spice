* hipramp controller supply switch

.subckt rail_switch vddd vssd pd vsw

* pd buffer
* Both gates are on the unswitched vddd, so each NMOS that is off in sleep
* is a stack of two devices and each PMOS is 0.5 um long.
xbi_p pd_n pd vddd vddd sg13_lv_pmos w=0.3u l=0.5u
xbi_n pd_n pd bi_s vssd sg13_lv_nmos w=0.15u l=0.13u
xbi_ns bi_s pd vssd vssd sg13_lv_nmos w=0.15u l=0.13u
xbo_p off pd_n vddd vddd sg13_lv_pmos w=1u l=0.5u ; turns the header off within a few ns
xbo_n off pd_n bo_s vssd sg13_lv_nmos w=0.5u l=0.13u ; stack: the header is on within 3 ns, and the rail then draws up to 1.3 mA at slow_cold
xbo_ns bo_s pd_n vssd vssd sg13_lv_nmos w=0.5u l=0.13u

* header
* Size from the off current at fast_hot: 0.2 nA per um at L 0.5, where Ron
* times Ioff is lowest (L 0.3 to 1 lie within 11 %).
xhdr vsw off vddd vddd sg13_lv_pmos w=40u l=0.5u ng=8 ; 8 nA off at fast_hot, 210 Ohm on at slow_cold

* rail clamp
* Hold the switched rail at 0 V in sleep, so the controller's outputs sit at
* a defined level instead of where its leakage balances the header's.
xclamp vsw off vssd vssd sg13_lv_nmos w=0.5u l=0.13u

* decoupling
* The controller's 36 flip-flops and its clock tree draw their charge in
* about 0.2 ns at each clock edge, so the rail needs its own charge. L 1 um keeps the channel's time constant
* near 0.1 ns.
xdc1 vssd vsw vssd vssd sg13_lv_nmos w=400u l=1u ng=80 ; 12 fF per um2 in inversion: about 4.8 pF
xdc2 vssd vsw vssd vssd sg13_lv_nmos w=400u l=1u ng=80
xdc3 vssd vsw vssd vssd sg13_lv_nmos w=400u l=1u ng=80
xdc4 vssd vsw vssd vssd sg13_lv_nmos w=400u l=1u ng=80 ; 19 pF in all: a count droops the rail by 3.3 to 3.6 % of vddd

.ends rail_switch
