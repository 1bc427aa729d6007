module hl_ctrl (
  input  logic        CLK,
  input  logic        CE,
  input  logic        WE,
  input  logic        SPEED,
  input  logic [3:0]  A,
  input  logic [15:0] D,
  output logic [3:0]  A_Q,
  output logic [15:0] D_Q,
  output logic        PCH_B,
  output logic        WLEN_W,
  output logic        WLEN_R,
  output logic        WDEN,
  output logic        SE
);

  // chain stages between taps, fast section
  // Every count but the read pulse must be even so that each tap is in phase with the chain input.
  // An odd read pulse is taken from the inverted tap, one stage shorter than the shortest even one.
  localparam int FAST_READ_PULSE     = 1;
  localparam int FAST_SENSE_DELAY    = 9;
  localparam int FAST_SENSE_WIDTH    = 8;
  localparam int FAST_WRITE_PULSE    = 14;
  localparam int FAST_DRIVE_HOLD     = 2;
  localparam int FAST_WRITE_RECOVERY = 4;

  // chain stages between taps, low-power section
  localparam int SLOW_READ_PULSE     = 4;
  localparam int SLOW_SENSE_DELAY    = 4;
  localparam int SLOW_SENSE_WIDTH    = 10;
  localparam int SLOW_WRITE_PULSE    = 12;
  localparam int SLOW_DRIVE_HOLD     = 2;
  localparam int SLOW_WRITE_RECOVERY = 4;

  // tap positions
  localparam int FAST_SENSE_START = FAST_READ_PULSE + FAST_SENSE_DELAY;
  localparam int FAST_READ_END    = FAST_SENSE_START + FAST_SENSE_WIDTH;
  localparam int FAST_WRITE_END   = FAST_WRITE_PULSE;
  localparam int FAST_LENGTH      = FAST_WRITE_END + FAST_WRITE_RECOVERY > FAST_READ_END ?
                                    FAST_WRITE_END + FAST_WRITE_RECOVERY : FAST_READ_END;
  localparam int SLOW_SENSE_START = SLOW_READ_PULSE + SLOW_SENSE_DELAY;
  localparam int SLOW_READ_END    = SLOW_SENSE_START + SLOW_SENSE_WIDTH;
  localparam int SLOW_WRITE_END   = SLOW_WRITE_PULSE;
  localparam int SLOW_LENGTH      = SLOW_WRITE_END + SLOW_WRITE_RECOVERY > SLOW_READ_END ?
                                    SLOW_WRITE_END + SLOW_WRITE_RECOVERY : SLOW_READ_END;

  logic clk_buf;
  logic ce_q, we_q, speed_q;
  logic go, done, sequence_end;
  logic write_armed;
  logic [FAST_LENGTH:0] fast_chain;
  logic [SLOW_LENGTH:0] slow_chain;
  logic sense_start, read_end;
  logic write_pulse_end, drive_end, write_end;
  logic read_stop, data_gate_n;

  // clock buffer
  (* keep, dont_touch = "true" *)
  sky130_fd_sc_hd__clkbuf_8 clock_buffer (.A(CLK), .X(clk_buf));

  // input capture, transparent while CLK is low
  always_latch
    if (!clk_buf) begin
      A_Q     <= A;
      ce_q    <= CE;
      we_q    <= WE;
      speed_q <= SPEED;
    end

  // data capture, closed only while a write holds CLK high, so that reads and idle cycles never clock
  // it. D_Q follows D in every other phase, so a change of D outside a write charges the write-data
  // lines. D_Q is known once CE has been low.
  assign data_gate_n = clk_buf & ce_q & we_q;

  always_latch
    if (!data_gate_n)
      D_Q <= D;

  // sequence state
  // done is cleared while CLK is low and set by the end tap, so an access runs once per CLK high phase.
  (* keep, dont_touch = "true" *)
  sky130_fd_sc_hd__dlrtp_1 done_latch (.D(1'b1), .GATE(sequence_end), .RESET_B(clk_buf), .Q(done));

  // go starts every pulse, so it gets a strong gate of its own
  (* keep, dont_touch = "true" *)
  sky130_fd_sc_hd__and3b_4 go_gate (.A_N(done), .B(ce_q), .C(clk_buf), .X(go));

  // replica chains, the unused section held at rest
  assign fast_chain[0] = go & speed_q;
  assign slow_chain[0] = go & ~speed_q;

  for (genvar i = 0; i < FAST_LENGTH; i++) begin : fast_stage
    (* keep, dont_touch = "true" *)
    sky130_fd_sc_hd__inv_1 inverter (.A(fast_chain[i]), .Y(fast_chain[i+1]));
  end

  for (genvar i = 0; i < SLOW_LENGTH; i++) begin : slow_stage
    (* keep, dont_touch = "true" *)
    sky130_fd_sc_hd__inv_1 inverter (.A(slow_chain[i]), .Y(slow_chain[i+1]));
  end

  // taps
  assign read_end        = fast_chain[FAST_READ_END]    | slow_chain[SLOW_READ_END];
  assign write_end       = fast_chain[FAST_WRITE_END + FAST_WRITE_RECOVERY]
                         | slow_chain[SLOW_WRITE_END + SLOW_WRITE_RECOVERY];

  // The tap gates that time SE and the ends of WL and of the bitline drive are kept, so that
  // synthesis cannot trade them for weaker ones and shift those edges.
  (* keep, dont_touch = "true" *)
  sky130_fd_sc_hd__or2_2 sense_start_gate (.A(fast_chain[FAST_SENSE_START]), .B(slow_chain[SLOW_SENSE_START]),
                                           .X(sense_start));
  // The two write taps are gated by we_q, so that a read's pass down the chain does not toggle them
  // or the drivers behind them.
  (* keep, dont_touch = "true" *)
  sky130_fd_sc_hd__o21a_2 write_pulse_end_gate (.A1(fast_chain[FAST_WRITE_END]), .A2(slow_chain[SLOW_WRITE_END]),
                                                .B1(we_q), .X(write_pulse_end));
  (* keep, dont_touch = "true" *)
  sky130_fd_sc_hd__o21a_2 drive_end_gate (.A1(fast_chain[FAST_WRITE_END + FAST_DRIVE_HOLD]),
                                          .A2(slow_chain[SLOW_WRITE_END + SLOW_DRIVE_HOLD]), .B1(we_q),
                                          .X(drive_end));

  assign sequence_end = we_q ? write_end : read_end;

  // WLEN_R falls one gate after its tap, so the read pulse is the tap delay; the fast pulse is an odd
  // tap, taken inverted by the gate's own inverting input
  if (FAST_READ_PULSE % 2 == 0 || SLOW_READ_PULSE % 2 == 1)
    $error("hl_ctrl: read_stop_gate expects an odd fast and an even slow read pulse");
  (* keep, dont_touch = "true" *)
  sky130_fd_sc_hd__or3b_1 read_stop_gate (.A(slow_chain[SLOW_READ_PULSE]), .B(we_q), .C_N(fast_chain[FAST_READ_PULSE]),
                                          .X(read_stop));

  // output drivers
  // PCH_B repeats the start gate from clk_buf, so that the precharge lets go no later than a word line
  (* keep, dont_touch = "true" *)
  sky130_fd_sc_hd__and3b_4 pch_b_driver (.A_N(done), .B(ce_q), .C(clk_buf), .X(PCH_B));
  // WLEN_R and SE are gated in their drivers, because a slow nor stage ahead of a buffer shaved the read pulse
  (* keep, dont_touch = "true" *)
  sky130_fd_sc_hd__and2b_4 wlen_r_driver (.A_N(read_stop), .B(go), .X(WLEN_R));
  // The word line rises with WDEN, because the drivers pull a bitline down faster than the cell flips.
  // Both are fired by clk_buf itself, with a write armed while CLK is low, rather than by go, which
  // takes one and3b_4 out of the start of every write.
  (* keep, dont_touch = "true" *)
  sky130_fd_sc_hd__and3b_1 write_arm (.A_N(done), .B(ce_q), .C(we_q), .X(write_armed));
  (* keep, dont_touch = "true" *)
  sky130_fd_sc_hd__and3b_4 wlen_w_driver (.A_N(write_pulse_end), .B(clk_buf), .C(write_armed), .X(WLEN_W));
  // Every unselected row ground bridges the driven bitlines for as long as WDEN is high, so the
  // drive ends DRIVE_HOLD stages after the word line's tap. Ended at that tap itself, the drivers let
  // go while the selected WL was still above 10 % and a bitline drifted 112 mV off its rail at ff_hot.
  (* keep, dont_touch = "true" *)
  sky130_fd_sc_hd__and3b_4 wden_driver (.A_N(drive_end), .B(clk_buf), .C(write_armed), .X(WDEN));
  (* keep, dont_touch = "true" *)
  sky130_fd_sc_hd__and3b_4 se_driver (.A_N(we_q), .B(go), .C(sense_start), .X(SE));

`ifndef SYNTHESIS
  // timing rules of the CLK pin
  // An access must end before CLK falls, because the capture latches open again at that edge.
  always @(negedge CLK)
    if (go === 1'b1)
      $error("hl_ctrl: CLK fell before the access ended");

  always @(posedge CLK)
    if (fast_chain[FAST_LENGTH] === 1'b1 || slow_chain[SLOW_LENGTH] === 1'b1)
      $error("hl_ctrl: CLK rose before the replica chain was at rest");
`endif

endmodule
