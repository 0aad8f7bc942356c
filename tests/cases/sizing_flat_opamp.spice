* Op-amp schematic for the saturation lookup
.subckt opamp vdda vssa pd ib inp inn out params: w=1u
xpa f_a inn tail tail sg13_lv_pmos w=4u l=2u
xpa2 f_a inn tail tail sg13_lv_pmos w=4u l=2u
xpb f_b inp tail tail sg13_lv_pmos w=4u l=2u
xpb2 f_b inp tail tail sg13_lv_pmos w=4u l=2u
xna f_a bias vssa vssa sg13_lv_nmos w=4u l=2u ng=2
xnb f_b bias vssa vssa sg13_lv_nmos w=4u l=2u ng=2
xno out f_b vssa vssa sg13_lv_nmos w=2u l=1u
xcl out ib vssa vssa sg13_lv_nmos w=0.3u l=0.13u
.ends opamp
