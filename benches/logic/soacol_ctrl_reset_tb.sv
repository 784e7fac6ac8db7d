// Soacol controller reset test

`timescale 1ns/1ps

module soacol_ctrl_reset_tb;

  localparam real PERIOD_NS      = 100.0;
  localparam int  TRIALS         = 400;
  localparam int  RESET_CLOCKS   = 2;
  localparam int  RELEASED_CLOCKS = 40;
  localparam int  RECOVERY_CLOCKS = 70;
  localparam int  STARTS_PER_STATE = 16;
  localparam int  SHOWN_FAILURES = 40;

  localparam logic [1:0] WAIT   = 2'b00;
  localparam logic [1:0] SEARCH = 2'b01;
  localparam logic [1:0] UNUSED = 2'b10;
  localparam logic [1:0] HOLD   = 2'b11;

  localparam logic [10:0] RESET_OUTPUTS = {1'b0, 1'b1, 1'b0, 5'd0, 1'b0, 1'b1, 1'b0};

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       comp = 1'bx;
  logic       comparator_on = 1'b0;
  logic       cal, preset, strobe, done, run, arm;
  logic [4:0] trim;

  soacol_ctrl dut (
    .clk    (clk),
    .rst_n  (rst_n),
    .comp   (comp),
    .cal    (cal),
    .preset (preset),
    .strobe (strobe),
    .trim   (trim),
    .done   (done),
    .run    (run),
    .arm    (arm)
  );

  always #(PERIOD_NS / 2) clk = ~clk;

  // Sample and deposit 1 ns after the falling edge, because strobe switches on that edge itself
  task automatic after_falling_edge();
    @(negedge clk);
    #1;
  endtask

  int seed = 7;

  // Decide at random with a fixed seed
  always @(posedge strobe)
    if (comparator_on) #2 comp = 1'($random(seed));

  function automatic logic [10:0] outputs();
    return {arm, run, done, trim, strobe, preset, cal};
  endfunction

  // Flag x or z bits. Icarus 13 returns 1 from $isunknown of a function call, so the bits are reduced instead.
  function automatic bit unknown(input logic [10:0] value);
    return (^value) === 1'bx;
  endfunction

  // Count checks
  int unknown_outputs = 0;
  int failures = 0;
  int checks = 0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      if (failures <= SHOWN_FAILURES) $display("FAIL %s", what);
    end
  endtask

  task automatic check_known(input string what);
    if (unknown(outputs())) begin
      unknown_outputs++;
      if (unknown_outputs <= SHOWN_FAILURES) $display("UNKNOWN %s: outputs %b", what, outputs());
    end
  endtask

  // Draw a bit, unknown in one draw of three when allowed
  function automatic logic draw(input bit allow_unknown);
    int pick = $unsigned($random(seed)) % (allow_unknown ? 3 : 2);
    return pick == 2 ? 1'bx : 1'(pick);
  endfunction

  function automatic logic [4:0] draw5(input bit allow_unknown);
    logic [4:0] value;
    for (int i = 0; i < 5; i++) value[i] = draw(allow_unknown);
    return value;
  endfunction

  // Deposit values into the registers. The state goes bit by bit, because Icarus refuses a vector cast to
  // the design's enumeration.
  task automatic deposit(input logic [1:0] state, input logic [4:0] count, input logic [2:0] step,
                         input logic [4:0] code, input logic preset_value, input logic strobe_value,
                         input logic arm_value);
    dut.state[1] = state[1];
    dut.state[0] = state[0];
    dut.count    = count;
    dut.step     = step;
    dut.trim     = code;
    dut.preset   = preset_value;
    dut.strobe   = strobe_value;
    dut.arm      = arm_value;
  endtask

  // Scramble every register, the unused state and unknown bits included
  task automatic scramble(input int trial);
    bit allow_unknown;
    logic [1:0] state;
    logic [2:0] step;

    allow_unknown = (trial % 4) != 0;
    state = {draw(allow_unknown), draw(allow_unknown)};
    step = {draw(allow_unknown), draw(allow_unknown), draw(allow_unknown)};

    if (trial % 8 == 3) state = UNUSED;
    if (trial % 8 == 5)
      deposit('x, 'x, 'x, 'x, 1'bx, 1'bx, 1'bx);
    else
      deposit(state, draw5(allow_unknown), step, draw5(allow_unknown), draw(allow_unknown), draw(allow_unknown),
              draw(allow_unknown));
  endtask

  // Run every case
  initial begin
    int unknown_before;
    int unused_before;
    int delay;
    logic [1:0] start_state;

    // Reset from scrambled states
    unknown_before = 0;
    unused_before = 0;
    $display("reset from %0d scrambled starts", TRIALS);
    for (int trial = 0; trial < TRIALS; trial++) begin
      comparator_on = 1'b0;
      comp = draw(1'b1);
      after_falling_edge();
      scramble(trial);
      #1;
      if (unknown(outputs())) unknown_before++;
      if (dut.state === UNUSED) unused_before++;

      // Run a few clocks unreset
      repeat ($unsigned($random(seed)) % 3) @(posedge clk);

      // Assert reset anywhere in the cycle
      delay = $unsigned($random(seed)) % 100;
      #(delay);
      rst_n = 1'b0;
      #1;
      check_known($sformatf("trial %0d, reset asserted", trial));
      check(outputs() === RESET_OUTPUTS, $sformatf("trial %0d: outputs %b in reset", trial, outputs()));
      repeat (RESET_CLOCKS) begin
        after_falling_edge();
        check_known($sformatf("trial %0d, in reset", trial));
        check(outputs() === RESET_OUTPUTS, $sformatf("trial %0d: outputs %b in reset", trial, outputs()));
      end

      // Release with comp still unknown until the first strobe
      delay = $unsigned($random(seed)) % 100;
      #(delay);
      comparator_on = 1'b1;
      comp = 1'bx;
      rst_n = 1'b1;
      repeat (RELEASED_CLOCKS) begin
        after_falling_edge();
        check_known($sformatf("trial %0d, released", trial));
      end
      check(done === 1'b1, $sformatf("trial %0d: no done %0d clocks after release", trial, RELEASED_CLOCKS));
      if (trial % 100 == 99)
        $display("  %0d starts, %0d with unknown outputs before reset, %0d unknown after",
                 trial + 1, unknown_before, unknown_outputs);
    end
    $display("reset: %0d starts in the unused state, %0d unknown after reset", unused_before, unknown_outputs);
    check(unknown_before > 0 && unused_before > 0, "scrambled starts reached no unknown or unused state");

    // Leave every state without reset
    rst_n = 1'b1;
    comparator_on = 1'b1;
    for (int index = 0; index < 4; index++) begin
      start_state = 2'(index);
      for (int start = 0; start < STARTS_PER_STATE; start++) begin
        after_falling_edge();
        deposit(start_state, start == 0 ? 5'd0 : draw5(1'b0), start == 0 ? 3'd0 : 3'($random(seed)),
                start == 0 ? 5'd0 : draw5(1'b0), draw(1'b0), draw(1'b0), draw(1'b0));
        after_falling_edge();
        check_known($sformatf("from state %b, one clock", start_state));
        if (start_state == UNUSED)
          check(dut.state === WAIT && outputs() === RESET_OUTPUTS,
                $sformatf("state %b went to %b, outputs %b", start_state, dut.state, outputs()));
        else
          check(dut.state !== UNUSED && !unknown(11'(dut.state)),
                $sformatf("state %b went to %b", start_state, dut.state));
        repeat (RECOVERY_CLOCKS) after_falling_edge();
        check(done === 1'b1 && !unknown(outputs()),
              $sformatf("from state %b: no done after %0d clocks, outputs %b", start_state, RECOVERY_CLOCKS, outputs()));
      end
      $display("state %b left without reset: %0d starts", start_state, STARTS_PER_STATE);
    end

    $display("%0d checks", checks);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
