// hand-written gate netlist for the gate SPICE tests
module hipramp_ctrl (clk,
    rst_n,
    pd,
    cmp,
    pd_a,
    ramp_rst,
    phi_top,
    phi_in,
    phi_ramp,
    clr,
    valid,
    code);
 input clk;
 input rst_n;
 input pd;
 input cmp;
 output pd_a;
 output ramp_rst;
 output phi_top;
 output phi_in;
 output phi_ramp;
 output clr;
 output valid;
 output [7:0] code;

 wire _0_;
 wire high;
 wire \count[0] ;
 wire \pd_sync[1] ;

 sg13g2_inv_1 _1_ (.A(pd),
    .Y(_0_));
 sg13g2_tiehi \pd_sync[1]$_DFF_PP1__1  (.L_HI(high));
 sg13g2_dfrbp_1 \pd_sync[1]$_DFF_PP1_  (.RESET_B(_0_),
    .D(high),
    .Q(),
    .Q_N(\pd_sync[1] ),
    .CLK(clk));
 sg13g2_dfrbp_1 \count[0]$_DFFE_PN0P_  (.RESET_B(rst_n),
    .D(cmp),
    .Q(\count[0] ),
    .CLK(clk));
 sg13g2_nand2_1 _2_ (.A(\count[0] ),
    .B(cmp),
    .Y(valid));
 sg13g2_buf_1 output1 (.A(\pd_sync[1] ),
    .X(pd_a));
 sg13g2_fill_1 FILLER_0_0 ();
 assign code[0] = \count[0] ;
endmodule
