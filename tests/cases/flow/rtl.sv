module hl_ctrl (input logic CLK, input logic IN, output logic OUT);
  logic clk_buf;
  logic [2:0] chain;

  (* keep, dont_touch = "true" *)
  sky130_fd_sc_hd__clkbuf_8 clock_buffer (.A(CLK), .X(clk_buf));

  assign chain[0] = IN & clk_buf;
  for (genvar i = 0; i < 2; i++) begin : fast_stage
    (* keep, dont_touch = "true" *)
    sky130_fd_sc_hd__inv_1 inverter (.A(chain[i]), .Y(chain[i+1]));
  end

  (* keep, dont_touch = "true" *)
  sky130_fd_sc_hd__buf_8 out_driver (.A(chain[2]), .X(OUT));
endmodule
