module tiny (clk,
    d,
    q,
    qb);
 input clk;
 input d;
 output [1:0] q;
 output qb;

 wire clk_n;
 wire clknet_0_clk_n;
 wire \core.state[0] ;
 wire _003_;

 sg13g2_nand2_1 clock_gate (.A(clk),
    .B(d),
    .Y(clk_n));
 sg13g2_buf_4 clkbuf_0_clk_n (.A(clk_n),
    .X(clknet_0_clk_n));
 sg13g2_dfrbpq_1 \core.state[0]$_DFF_PN0_  (.CLK(clknet_0_clk_n),
    .D(d),
    .RESET_B(_003_),
    .Q(\core.state[0] ));
 sg13g2_dfrbp_1 \core.state[1]$_DFF_PN0_  (.CLK(clknet_0_clk_n),
    .D(\core.state[0] ),
    .RESET_B(_003_),
    .Q(q[1]));
 sg13g2_tiehi _10_ (.L_HI(_003_));
 sg13g2_buf_1 _11_ (.A(\core.state[0] ),
    .X(q[0]));
 sg13g2_inv_1 _12_ (.A(q[1]),
    .Y(qb));
endmodule
