module nentap_control (chop,
    chop1,
    chop2,
    clk,
    drive_on,
    en,
    force_on,
    ground_on,
    mode,
    rst_n,
    mux_on,
    sel,
    sleep);
 input chop;
 output chop1;
 output chop2;
 input clk;
 output drive_on;
 input en;
 output force_on;
 output ground_on;
 input mode;
 input rst_n;
 output [3:0] mux_on;
 input [1:0] sel;
 output sleep;

 wire \state[0] ;
 wire net1;
 wire _01_;

 sg13g2_dfrbpq_1 \state[0]$_DFF_PN0_  (.RESET_B(rst_n),
    .D(_01_),
    .Q(\state[0] ),
    .CLK(clk));
 sg13g2_nand2_1 _10_ (.Y(_01_),
    .A(sel[1]),
    .B(mode));
 sg13g2_mux2_1 _11_ (.X(mux_on[2]),
    .A0(\state[0] ),
    .A1(sel[0]),
    .S(1'b1));
 sg13g2_buf_1 output1 (.A(\state[0] ),
    .X(force_on));
 sg13g2_tiehi _12_ (.L_HI(net1));
 sg13g2_buf_1 _13_ (.A(net1),
    .X(drive_on));
 sg13g2_inv_1 _14_ (.A(en),
    .Y(sleep));
 sg13g2_inv_1 clkload0 (.A(clk));
 sg13g2_buf_1 output2 (.A(\state[0] ),
    .X(chop1));
 sg13g2_nand2_1 _15_ (.Y(chop2),
    .A(chop),
    .B(net1));
 sg13g2_fill_1 FILLER_0_0 ();
endmodule
