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

* pd or rail not good
xrp1 rp1 pd vddd vddd sg13_lv_pmos w=0.3u l=0.5u
xrp2 rail_n rail_low rp1 vddd sg13_lv_pmos w=0.3u l=0.5u
xrn1 rail_n pd vssd vssd sg13_lv_nmos w=0.15u l=0.13u
xrn2 rail_n rail_low vssd vssd sg13_lv_nmos w=0.15u l=0.13u
xro_p pd_rail rail_n vddd vddd sg13_lv_pmos w=0.6u l=0.5u ; drives the controller's pd input, the holds and the analog's gate
xro_n pd_rail rail_n ro_s vssd sg13_lv_nmos w=0.3u l=0.13u
xro_ns ro_s rail_n vssd vssd sg13_lv_nmos w=0.3u l=0.13u

.ends rail_good
