* hipramp rail-good preset

.subckt rail_good vddd vssd pd vsw pd_rail

* rail-good detector
* A strong PMOS against a weak NMOS stack trips near two thirds of vddd, so
* the controller stays preset until its flip-flops hold their state. Every
* gate is on the unswitched vddd, so each NMOS that is off in sleep is a
* stack of two devices and each PMOS is 0.5 um long.
xdp rail_low vsw vddd vddd sg13_lv_pmos w=1u l=0.13u
xdn rail_low vsw dn_s vssd sg13_lv_nmos w=0.15u l=0.13u
xdns dn_s vsw vssd vssd sg13_lv_nmos w=0.15u l=0.13u

* release delay
* The detector trips at 55 to 61 % of vddd, so its release waits for the
* rail to finish its rise: a long PMOS charges a small MOS capacitor, while
* a low rail discharges it at once.
xap a rail_low vddd vddd sg13_lv_pmos w=0.15u l=6u ; weak: with xac it holds the release 14 to 21 ns
xan a rail_low an_s vssd sg13_lv_nmos w=0.3u l=0.13u
xans an_s rail_low vssd vssd sg13_lv_nmos w=0.3u l=0.13u
xac vssd a vssd vssd sg13_lv_nmos w=1.5u l=1.5u ; about 27 fF
xbp rail_late a vddd vddd sg13_lv_pmos w=0.3u l=0.5u
xbn rail_late a bn_s vssd sg13_lv_nmos w=0.15u l=0.13u
xbns bn_s a vssd vssd sg13_lv_nmos w=0.15u l=0.13u

* pd or rail not good
xrp1 rp1 pd vddd vddd sg13_lv_pmos w=0.3u l=0.5u
xrp2 rail_n rail_late rp1 vddd sg13_lv_pmos w=0.3u l=0.5u
xrn1 rail_n pd vssd vssd sg13_lv_nmos w=0.15u l=0.13u
xrn2 rail_n rail_late vssd vssd sg13_lv_nmos w=0.15u l=0.13u
xro_p pd_rail rail_n vddd vddd sg13_lv_pmos w=0.6u l=0.5u ; drives the controller's pd input, the holds and the analog's gate
xro_n pd_rail rail_n ro_s vssd sg13_lv_nmos w=0.3u l=0.13u
xro_ns ro_s rail_n vssd vssd sg13_lv_nmos w=0.3u l=0.13u

.ends rail_good
