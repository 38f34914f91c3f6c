module counter (clk,
    res);
 input clk;
 output [1:0] res;

 wire \ctrl[0] ;
 wire \g_bit[9].bit_q ;

 sg13g2_dfrbpq_1 \g_bit[9].bit_q$_DFF_PN0_  (.D(\ctrl[0] ),
    .Q(\g_bit[9].bit_q ),
    .CLK(clk));
 sg13g2_lgcp_1 \u_cg_carry.u_icg  (.CLK(clk),
    .GATE(\g_bit[9].bit_q ),
    .GCLK(res[1]));
 sg13g2_buf_1 _040_ (.A(\ctrl[0] ),
    .X(res[0]));
endmodule
