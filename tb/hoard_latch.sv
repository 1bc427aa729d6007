// Behavioural view of the macro around the real controller. The array and its periphery are modelled
// as logic levels: a bitline is either at VDD or pulled low, with no swing, no split size and no delay,
// so the order of the controller's edges decides every result and their spacing decides none. Wherever
// the transistors would give a result that depends on sizes or timing (a precharge fighting the write
// drivers, two rows on one bitline, a read during a write, a word line on undriven bitlines, a sense
// with no split) the model gives X.

module hoard_latch (
  input  logic        CLK,
  input  logic        CE,
  input  logic        WE,
  input  logic        SPEED,
  input  logic [3:0]  A,
  input  logic [15:0] D,
  output logic [15:0] Q
);

  logic [3:0]  a_q;
  logic [15:0] d_q;
  logic        pch_b, wlen_w, wlen_r, wden, se;

  hl_ctrl controller (
    .CLK, .CE, .WE, .SPEED, .A, .D,
    .A_Q(a_q), .D_Q(d_q), .PCH_B(pch_b), .WLEN_W(wlen_w), .WLEN_R(wlen_r), .WDEN(wden), .SE(se)
  );

  // decoder, bitline drive and read buffers
  // One process computes them, so that the bitline latches below never see a decode from one delta cycle
  // with a read word from another. Precharge wins over a read, because a read pulse that starts under the
  // precharge only loses split. The precharge against the write drivers, a read during a write and two
  // rows on one bitline are X.
  logic [15:0] wl, rwlb;
  logic [15:0] cells [16];
  logic [15:0] read_word;
  logic        precharge, read, read_collision, bitline_conflict;
  logic [15:0] bl, blb;
  logic [15:0] bl_load, blb_load, bl_value, blb_value;

  always_comb begin
    for (int row = 0; row < 16; row++) begin
      wl[row]   = wlen_w & (a_q == row);
      rwlb[row] = ~(wlen_r & (a_q == row));
    end

    read           = ~&rwlb;
    read_collision = $isunknown(rwlb) || $countones(~rwlb) > 1;
    read_word      = '0;
    for (int row = 0; row < 16; row++)
      if (rwlb[row] === 1'b0)
        read_word = cells[row];

    precharge        = ~pch_b;
    bitline_conflict = $isunknown({pch_b, wden}) || (precharge && wden)
                     || (!precharge && (read_collision || (wden && read)));
    for (int column = 0; column < 16; column++) begin
      if (bitline_conflict) begin
        bl_load[column]   = 1'b1;
        blb_load[column]  = 1'b1;
        bl_value[column]  = 1'bx;
        blb_value[column] = 1'bx;
      end else if (precharge) begin
        bl_load[column]   = 1'b1;
        blb_load[column]  = 1'b1;
        bl_value[column]  = 1'b1;
        blb_value[column] = 1'b1;
      end else if (wden) begin
        bl_load[column]   = 1'b1;
        blb_load[column]  = 1'b1;
        bl_value[column]  = d_q[column];
        blb_value[column] = ~d_q[column];
      end else begin
        // a stored 0 turns on the buffer on BL, a stored 1 the one on BLB
        bl_load[column]   = read & ~read_word[column];
        blb_load[column]  = read & read_word[column];
        bl_value[column]  = 1'b0;
        blb_value[column] = 1'b0;
      end
    end
  end

  // a bitline that nothing drives keeps its charge
  always_latch
    for (int column = 0; column < 16; column++) begin
      if (bl_load[column] !== 1'b0)
        bl[column] <= bl_load[column] === 1'b1 ? bl_value[column] : 1'bx;
      if (blb_load[column] !== 1'b0)
        blb[column] <= blb_load[column] === 1'b1 ? blb_value[column] : 1'bx;
    end

  // cells
  // A cell takes the bitlines only while they are driven to opposite levels. A word line on precharged or
  // floating bitlines, or on two rows at once, leaves the rows that it opens unknown.
  logic [15:0] write_word;
  logic        write_collision;

  always_comb begin
    write_collision = $isunknown(wl) || $countones(wl) > 1;
    for (int column = 0; column < 16; column++)
      write_word[column] = (wden === 1'b1 && bl[column] === ~blb[column]) ? bl[column] : 1'bx;
  end

  always_latch
    for (int row = 0; row < 16; row++)
      if (wl[row] !== 1'b0)
        cells[row] <= (wl[row] === 1'b1 && !write_collision) ? write_word : 'x;

  // sense amplifiers and output latches
  // A sense amplifier resolves at the rising SE and the output latch holds Q while SE is low.
  logic [15:0] sensed;

  always_comb
    for (int column = 0; column < 16; column++)
      case ({bl[column], blb[column]})
        2'b10:   sensed[column] = 1'b1;
        2'b01:   sensed[column] = 1'b0;
        default: sensed[column] = 1'bx;
      endcase

  always_ff @(posedge se)
    Q <= sensed;

endmodule
