module hl_ctrl(CLK, IN, OUT);
  input CLK;
  wire CLK;
  input IN;
  wire IN;
  output OUT;
  wire OUT;
  wire clk_buf;
  wire [2:0] chain;
  (* dont_touch = "1" *)
  (* keep = 1'b1 *)
  sky130_fd_sc_hd__clkbuf_8 clock_buffer (
    .A(CLK),
    .X(clk_buf)
  );
  sky130_fd_sc_hd__and2_1 _0_ (
    .A(IN),
    .B(clk_buf),
    .X(chain[0])
  );
  (* hdlname = "fast_stage[0] inverter" *)
  sky130_fd_sc_hd__inv_1 \fast_stage[0].inverter  (
    .A(chain[0]),
    .Y(chain[1])
  );
  (* hdlname = "fast_stage[1] inverter" *)
  sky130_fd_sc_hd__inv_1 \fast_stage[1].inverter  (
    .A(chain[1]),
    .Y(chain[2])
  );
  sky130_fd_sc_hd__buf_8 out_driver (
    .A(chain[2]),
    .X(OUT)
  );
endmodule
