* cell stub for the gate netlist tests

.subckt sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS
XN15 net1 net5 VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XN16 Q net1 VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
.ends

.subckt sg13g2_inv_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
.ends

.subckt sg13g2_nand2_1 Y A B VDD VSS
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XN0 Y A net1 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
.ends

.subckt sg13g2_buf_1 X A VDD VSS
XN0 X net1 VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
.ends

.subckt sg13g2_tiehi L_HI VDD VSS
XP1 L_HI net3 VDD VDD sg13_lv_pmos w=1.155u l=130.00n ng=1 m=1
.ends

.subckt sg13g2_fill_1 VDD VSS
.ends
