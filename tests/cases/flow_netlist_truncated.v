// hand-written gate netlist for the flow tests
module controls (clk, rst_n, go, twice, nand_out, direct, inverted, inverse, bus);
 input clk;
 input rst_n;
 input go;
 output twice;
 output nand_out;
 output direct;
 output inverted;
 output inverse;
 output [1:0] bus;

 wire \state[0] ;
 wire held;
 wire stage;
 wire gated;
 wire bit_low;
 wire unused;

 sg13g2_dfrbp_1 \state[0]$_DFF_PN0_  (.RESET_B(rst_n),
    .D(go),
    .Q(\state[0] ),
    .Q_N(inverse),
    .CLK(clk));
 sg13g2_dfrbp_1 hold_register (.RESET_B(rst_n),
    .D(\state[0] ),
    .Q(held),
    .Q_N(),
    .CLK(clk));
 sg13g2_buf_1 first_buffer (.A(held),
    .X(stage));
 sg13g2_buf_4 second_buffer (.A(stage),
    .X(twice));
