module hl_ctrl (CLK,
    IN,
    OUT);
 input CLK;
 input IN;
 output OUT;

 wire net1;
 wire clk_buf;
 wire \chain[0] ;
 wire \chain[1] ;
 wire \chain[2] ;

 sky130_fd_sc_hd__and2_2 _0_ (.A(net1),
    .B(clk_buf),
    .X(\chain[0] ));
 sky130_fd_sc_hd__clkbuf_8 clock_buffer (.A(CLK),
    .X(clk_buf));
 sky130_fd_sc_hd__inv_1 \fast_stage[0].inverter  (.A(\chain[0] ),
    .Y(\chain[1] ));
 sky130_fd_sc_hd__buf_1 rebuffer1 (.A(\chain[1] ),
    .X(net2));
 sky130_fd_sc_hd__inv_1 \fast_stage[1].inverter  (.A(net2),
    .Y(\chain[2] ));
 sky130_fd_sc_hd__buf_2 input1 (.A(IN),
    .X(net1));
 sky130_fd_sc_hd__buf_8 out_driver (.A(\chain[2] ),
    .X(OUT));
 sky130_fd_sc_hd__fill_1 FILLER_0_1 ();
endmodule
