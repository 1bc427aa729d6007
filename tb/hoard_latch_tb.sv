`timescale 1ns/1ps

module hoard_latch_tb;

  localparam int SEED            = 5113;
  localparam int RANDOM_ACCESSES = 2000;
  localparam int PLAN_LENGTH     = 4096;
  localparam int SHOWN           = 20;

  // Every kit cell takes one time unit. A fast and a low-power access each end 23 units after the
  // rising edge and the chain is back at rest 40 units after it, so 30 units high and 30 low leave
  // room in both modes. Inputs change 10 % of a cycle after CLK falls, as in the datasheet.
  localparam realtime HIGH        = 30;
  localparam realtime LOW         = 30;
  localparam realtime INPUT_DELAY = 6;

  typedef enum logic [1:0] {IDLE, READ, WRITE} kind_t;

  logic        CLK = 1'b0;
  logic        CE = 1'b0;
  logic        WE = 1'b0;
  logic        SPEED = 1'b1;
  logic [3:0]  A = '0;
  logic [15:0] D = '0;
  logic [15:0] Q;

  hoard_latch dut (.*);

  // unit delays of the kit cells and the controller's chain sections
  `include "unit_delays.svh"

  // checks
  localparam int CHECKS = 11;
  localparam int READ_DATA = 0, Q_HOLD = 1, PRECHARGE_ORDER = 2, PULSE_ORDER = 3, SE_IN_READS = 4,
                 WRITE_ONLY = 5, ONE_ACCESS = 6, DRIVE_ORDER = 7, CHAIN_REST = 8, IDLE_QUIET = 9,
                 ACCESS_END = 10;
  string check_name [CHECKS] = '{"read_data", "q_hold", "precharge_order", "pulse_order", "se_in_reads",
                                 "write_only", "one_access", "drive_order", "chain_rest", "idle_quiet",
                                 "access_end"};
  int failed [CHECKS];
  int failures = 0;

  task automatic fail(int check, string message);
    failed[check]++;
    failures++;
    if (failures <= SHOWN)
      $display("FAIL %0t %s: %s", $time, check_name[check], message);
  endtask

  // plan
  kind_t       plan_kind [PLAN_LENGTH];
  logic        plan_speed [PLAN_LENGTH];
  logic        plan_write_enable [PLAN_LENGTH];
  logic [3:0]  plan_address [PLAN_LENGTH];
  logic [15:0] plan_data [PLAN_LENGTH];
  int          plan_cycles = 0;
  int          planned = 0;
  int          idle_cycles = 0;
  int          speed_changes = 0;
  int          seed = SEED;

  task automatic plan(kind_t kind, logic speed, logic [3:0] address, logic [15:0] data);
    if (plan_cycles == PLAN_LENGTH)
      $fatal(1, "plan longer than %0d cycles", PLAN_LENGTH);
    if (plan_cycles > 0 && speed != plan_speed[plan_cycles - 1]) begin
      if (kind != IDLE)
        $fatal(1, "SPEED planned to change in an access");
      speed_changes++;
    end
    plan_kind[plan_cycles]         = kind;
    plan_speed[plan_cycles]        = speed;
    plan_write_enable[plan_cycles] = kind == IDLE ? $random(seed) : kind == WRITE;
    plan_address[plan_cycles]      = address;
    plan_data[plan_cycles]         = data;
    plan_cycles++;
    if (kind != IDLE)
      planned++;
    else
      idle_cycles++;
  endtask

  task automatic plan_idle(logic speed);
    plan(IDLE, speed, $random(seed), $random(seed));
  endtask

  task automatic plan_directed(logic speed);
    plan_idle(speed);
    for (int address = 0; address < 16; address++)
      plan(WRITE, speed, address, 16'h0001 << address);
    for (int address = 0; address < 16; address++)
      plan(READ, speed, address, '0);
    for (int address = 15; address >= 0; address--)
      plan(WRITE, speed, address, ~(16'h0001 << address));
    for (int address = 0; address < 16; address++)
      plan(READ, speed, address, '0);

    // neighbours that hold the complement
    for (int address = 0; address < 16; address++)
      plan(WRITE, speed, address, address % 2 ? 16'h5555 : 16'haaaa);
    for (int address = 15; address >= 0; address--)
      plan(READ, speed, address, '0);

    // back to back on one word, a repeated read, and a read after idle cycles
    plan(WRITE, speed, 4'd6, 16'hffff);
    plan(READ, speed, 4'd6, '0);
    plan(WRITE, speed, 4'd7, 16'h0000);
    plan(READ, speed, 4'd7, '0);
    plan(READ, speed, 4'd7, '0);
    plan(WRITE, speed, 4'd6, 16'h0000);
    plan(WRITE, speed, 4'd6, 16'hc3a5);
    plan(READ, speed, 4'd6, '0);
    plan_idle(speed);
    plan_idle(speed);
    plan(READ, speed, 4'd6, '0);
    plan(READ, speed, 4'd0, '0);
  endtask

  task automatic plan_random(int accesses);
    logic speed = 1'b1;
    int   draw;
    while (accesses > 0) begin
      draw = $unsigned($random(seed)) % 100;
      if (draw < 10) begin
        // SPEED moves only in a cycle with CE low
        if (draw < 3)
          speed = ~speed;
        plan_idle(speed);
      end else begin
        plan(draw < 55 ? WRITE : READ, speed, $random(seed), $random(seed));
        accesses--;
      end
    end
  endtask

  // what the current CLK high phase does
  kind_t       kind = IDLE;
  logic        mode_fast = 1'b1;
  bit          checking = 1'b0;
  logic [15:0] memory [16];
  logic [15:0] expected;
  bit          expected_known = 1'b0;
  int          accesses = 0;
  int          reads = 0;
  int          writes = 0;

  // edges of the control lines and of the selected word line within the cycle
  localparam int PCH_B = 0, WLEN_W = 1, WLEN_R = 2, WDEN = 3, SE = 4, WORD_LINE = 5, LINES = 6;
  string line_name [LINES] = '{"PCH_B", "WLEN_W", "WLEN_R", "WDEN", "SE", "word line"};
  wire   word_line = |dut.wl | ~&dut.rwlb;
  wire   [LINES-1:0] lines = {word_line, dut.se, dut.wden, dut.wlen_r, dut.wlen_w, dut.pch_b};

  int      rises [LINES];
  int      falls [LINES];
  realtime rise_time [LINES];
  realtime fall_time [LINES];
  int      fast_moves = 0;
  int      slow_moves = 0;

  for (genvar line = 0; line < LINES; line++) begin : edges
    always @(posedge lines[line]) begin
      rises[line]++;
      rise_time[line] = $realtime;
    end
    always @(negedge lines[line]) begin
      falls[line]++;
      fall_time[line] = $realtime;
    end
  end

  always @(fast_chain)
    fast_moves++;

  always @(slow_chain)
    slow_moves++;

  always @(Q)
    if (checking && kind != READ)
      fail(Q_HOLD, $sformatf("Q changed to %h outside a read", Q));

  function automatic bit at_rest(logic [63:0] chain, int length);
    for (int stage = 0; stage < length; stage++)
      if (chain[stage] !== 1'(stage % 2))
        return 1'b0;
    return 1'b1;
  endfunction

  function automatic bit pulsed(int line);
    return rises[line] == 1 && falls[line] == 1 && rise_time[line] < fall_time[line];
  endfunction

  function automatic bit quiet(int line);
    return rises[line] == 0 && falls[line] == 0;
  endfunction

  // checks of the cycle that ends at this rising edge
  task automatic close_cycle();
    string access;
    access = kind == READ ? "read" : kind == WRITE ? "write" : "idle";

    if (!at_rest(fast_chain, $bits(fast_chain)) || !at_rest(slow_chain, $bits(slow_chain)))
      fail(CHAIN_REST, $sformatf("chain not at rest at the edge after a %s", access));

    if (kind == IDLE) begin
      for (int line = 0; line < LINES; line++)
        if (!quiet(line))
          fail(IDLE_QUIET, $sformatf("%s moved in a cycle with CE low", line_name[line]));
      if (fast_moves != 0 || slow_moves != 0)
        fail(IDLE_QUIET, "the chain moved in a cycle with CE low");
    end else begin
      if (!pulsed(PCH_B) || !pulsed(WORD_LINE))
        fail(ONE_ACCESS, $sformatf("%s: PCH_B %0d/%0d and word line %0d/%0d rises/falls, expected one pulse each",
                                   access, rises[PCH_B], falls[PCH_B], rises[WORD_LINE], falls[WORD_LINE]));
      else if (rise_time[PCH_B] > rise_time[WORD_LINE] || fall_time[PCH_B] < fall_time[WORD_LINE])
        fail(PRECHARGE_ORDER, $sformatf("%s: word line %0t to %0t outside PCH_B high %0t to %0t", access,
                                        rise_time[WORD_LINE], fall_time[WORD_LINE], rise_time[PCH_B],
                                        fall_time[PCH_B]));
      if (mode_fast ? slow_moves != 0 : fast_moves != 0)
        fail(CHAIN_REST, $sformatf("%s: the unused chain section moved", access));
    end

    if (kind != READ) begin
      if (!quiet(SE))
        fail(SE_IN_READS, $sformatf("SE moved in a %s", access));
      if (!quiet(WLEN_R))
        fail(ONE_ACCESS, $sformatf("WLEN_R moved in a %s", access));
    end else begin
      if (!pulsed(WLEN_R) || !pulsed(SE))
        fail(ONE_ACCESS, $sformatf("read: WLEN_R %0d/%0d and SE %0d/%0d rises/falls, expected one pulse each",
                                   rises[WLEN_R], falls[WLEN_R], rises[SE], falls[SE]));
      else if (fall_time[WLEN_R] >= rise_time[SE] || fall_time[WORD_LINE] >= rise_time[SE])
        fail(PULSE_ORDER, $sformatf("read: SE rose at %0t, WLEN_R fell at %0t, RWLB rose at %0t",
                                    rise_time[SE], fall_time[WLEN_R], fall_time[WORD_LINE]));
    end

    if (kind != WRITE) begin
      if (!quiet(WLEN_W) || !quiet(WDEN))
        fail(WRITE_ONLY, $sformatf("WLEN_W or WDEN moved in a %s", access));
    end else begin
      if (!pulsed(WLEN_W) || !pulsed(WDEN))
        fail(ONE_ACCESS, $sformatf("write: WLEN_W %0d/%0d and WDEN %0d/%0d rises/falls, expected one pulse each",
                                   rises[WLEN_W], falls[WLEN_W], rises[WDEN], falls[WDEN]));
      else if (rise_time[WDEN] > rise_time[WLEN_W] || fall_time[WDEN] <= fall_time[WLEN_W])
        fail(DRIVE_ORDER, $sformatf("write: WLEN_W %0t to %0t outside WDEN %0t to %0t", rise_time[WLEN_W],
                                    fall_time[WLEN_W], rise_time[WDEN], fall_time[WDEN]));
    end

    if (expected_known && Q !== expected)
      fail(READ_DATA, $sformatf("Q = %h after a %s, expected %h", Q, access, expected));
  endtask

  task automatic clear_cycle();
    for (int line = 0; line < LINES; line++) begin
      rises[line] = 0;
      falls[line] = 0;
    end
    fast_moves = 0;
    slow_moves = 0;
  endtask

  // one CLK cycle, starting at the falling edge
  task automatic run_cycle(int step);
    #(INPUT_DELAY);
    CE    = plan_kind[step] != IDLE;
    WE    = plan_write_enable[step];
    SPEED = plan_speed[step];
    A     = plan_address[step];
    D     = plan_data[step];

    #(LOW - INPUT_DELAY);
    if (checking)
      close_cycle();
    clear_cycle();
    checking = 1'b1;
    kind      = plan_kind[step];
    mode_fast = plan_speed[step];
    case (kind)
      WRITE: begin
        memory[A] = D;
        writes++;
      end
      READ: begin
        expected       = memory[A];
        expected_known = !$isunknown(expected);
        reads++;
      end
      default: ;
    endcase
    if (kind != IDLE)
      accesses++;
    CLK = 1'b1;

    #(HIGH);
    if (checking && {dut.pch_b, dut.wlen_w, dut.wlen_r, dut.wden, dut.se} !== '0)
      fail(ACCESS_END, $sformatf("controls %b (PCH_B WLEN_W WLEN_R WDEN SE) at the falling edge",
                                 {dut.pch_b, dut.wlen_w, dut.wlen_r, dut.wden, dut.se}));
    CLK = 1'b0;
  endtask

  initial begin
    plan_directed(1'b1);
    plan_directed(1'b0);
    plan_idle(1'b1);
    plan_random(RANDOM_ACCESSES);

    // the edge with CE low resets the controller; checks start with the next cycle
    #(LOW);
    CLK = 1'b1;
    #(HIGH);
    CLK = 1'b0;

    for (int step = 0; step < plan_cycles; step++)
      run_cycle(step);
    #(INPUT_DELAY);
    #(LOW - INPUT_DELAY);
    close_cycle();

    for (int check = 0; check < CHECKS; check++)
      $display("%s = %0d", check_name[check], failed[check]);
    $display("reads = %0d", reads);
    $display("writes = %0d", writes);
    $display("idle_cycles = %0d", idle_cycles);
    $display("speed_changes = %0d", speed_changes);
    $display("planned = %0d", planned);
    $display("accesses = %0d", accesses);
    if (accesses != planned || reads == 0 || writes == 0)
      $fatal(1, "ran %0d of %0d planned accesses", accesses, planned);
    $display("bench_failures = %0d", failures);
    $finish;
  end

endmodule
