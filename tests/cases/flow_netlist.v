module laitra_logic (ref_clk, rst_n, late);
 input ref_clk;
 input rst_n;
 input late;

 wire net1;
 wire logic_clk;

 sky130_fd_sc_hd__dfrtp_4 \logic_clk$_DFF_PN0_  (.D(net1),
    .RESET_B(rst_n),
    .CLK(ref_clk),
    .Q(logic_clk));
 sky130_fd_sc_hd__clkinv_1 _0702_ (.A(logic_clk),
    .Y(net1));
 sky130_fd_sc_hd__dlygate4sd3_1 hold127 (.A(late),
    .X(net2));
 sky130_fd_sc_hd__dlymetal6s2s_1 rebuffer12 (.A(net2),
    .X(net3));
endmodule
