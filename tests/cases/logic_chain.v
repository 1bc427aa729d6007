module hl_ctrl_cells(go, done, stop);
  input go;
  output done;
  output stop;
  wire \fast_chain[0] ;
  wire \fast_chain[1] ;
  wire \fast_chain[2] ;
  wire [1:0] slow_chain;
  sky130_fd_sc_hd__inv_1 \fast_stage[0].inverter  (
    .A(\fast_chain[0] ),
    .Y(\fast_chain[1] )
  );
  sky130_fd_sc_hd__inv_1 \fast_stage[1].inverter  (
    .A(\fast_chain[1] ),
    .Y(\fast_chain[2] )
  );
  sky130_fd_sc_hd__dlrtp_1 done_latch (
    .D(\fast_chain[2] ),
    .GATE(go),
    .RESET_B(go),
    .Q(done)
  );
  sky130_fd_sc_hd__conb_1 _0_ (
    .HI(stop)
  );
endmodule
