* block for the layout scripts' schematic reader

.subckt other a b
xo a b a a sg13_lv_nmos w=9u l=9u
.ends other

.subckt block vdd vss in out params: w_pair=2u l_pair=0.5u
* pair and load
xm1 out in tail vss sg13_lv_nmos w={4*w_pair} l={l_pair} ng=4 ; four fingers
xm2 out out vdd vdd sg13_lv_pmos w=1.5u
+ l=0.13u
xr tail mid vss rppd w=0.5u l=32.5u b=0
xn narrow in vss vss sg13_lv_nmos w=0.25u l=0.13u
xo odd in vss vss sg13_lv_nmos w=0.155u l=0.13u
.ends block
