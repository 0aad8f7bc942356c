* Flat core as the parallel merge writes it, for the saturation lookup
.subckt ramp_core vdda vssa pd ib vrs vg amp_out
X7 n_x vg n_x vssa sg13_lv_nmos w=1u l=1u ng=1
X12 xop_f_a vg xop_tail xop_tail sg13_lv_pmos w=8u l=2u ng=2
X13 xop_tail vrs xop_f_b xop_tail sg13_lv_pmos w=8u l=2u ng=2
X20 vssa xop_bias xop_f_a vssa sg13_lv_nmos w=4u l=2u ng=2
X21 xop_f_b xop_bias vssa vssa sg13_lv_nmos w=4u l=2u ng=2
X30 amp_out xop_f_b vssa vssa sg13_lv_nmos w=2u l=1u ng=1
X31 amp_out ib vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1
C1 xop_f_a vssa 1.5f
.ends ramp_core
