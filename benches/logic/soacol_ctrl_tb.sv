// Soacol controller testbench

`timescale 1ns/1ps

module soacol_ctrl_tb;

  localparam real PERIOD_NS     = 100.0;
  localparam int  BIAS_CLOCKS   = 6;
  localparam int  STEP_CLOCKS   = 4;
  localparam int  PRESET_CLOCKS = 2;
  localparam int  STEPS         = 5;
  localparam int  HANDOVER_LEAD = 6;
  localparam int  WAKE_CLOCKS   = BIAS_CLOCKS + STEPS * STEP_CLOCKS;
  localparam int  SAMPLES       = WAKE_CLOCKS + 6;
  localparam int  MAX_CODE      = 31;
  localparam int  SHOWN_FAILURES = 40;

  // Model the column. Code c corrects the input offset by (c - 15.5) steps, the half step being the
  // fixed unit on trim_b, and comp rises when the residual times the OTA gain, plus the comparator's
  // own offset, is negative.
  localparam real STEP_MV     = 0.6;
  localparam real MIDSCALE    = 15.5;
  localparam real GAIN        = 34.0;
  localparam real SIGMA3_MV   = 15.0;

  // The comparator errs within this band at its input. The band stays under half a step times the
  // gain, so at most one trial code falls inside it and the code can move by one.
  localparam real NEAR_ZERO_MV = 6.0;

  typedef enum int {EXACT, RANDOM_NEAR_ZERO, WRONG_NEAR_ZERO} comparator_t;
  typedef enum int {MID_CYCLE, AT_EDGE, BEFORE_EDGE, AFTER_EDGE} timing_t;

  logic       clk = 1'b0;
  logic       pd = 1'b1;
  logic       direct_rst_n = 1'b0;
  logic       through_synchroniser = 1'b0;
  logic [1:0] synchroniser = 2'b00;
  logic       rst_n;
  logic       comp = 1'b0;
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

  // Sample 1 ns after the falling edge, because strobe switches on that edge itself
  task automatic next_sample();
    @(negedge clk);
    #1;
  endtask

  // Synchronise pd as the column does
  always_ff @(posedge clk or posedge pd)
    if (pd) synchroniser <= 2'b00;
    else    synchroniser <= {synchroniser[0], 1'b1};

  assign rst_n = through_synchroniser ? synchroniser[1] : direct_rst_n;

  // Read the residual through the OTA gain
  real         offset_mv = 0.0;
  real         comparator_mv = 0.0;
  comparator_t comparator = EXACT;
  int          seed = 1;
  int          decisions = 0;
  int          near_zero_decisions = 0;
  logic [4:0]  strobed_code [STEPS];
  logic        overshoot [STEPS];

  function automatic real comparator_input(input logic [4:0] code);
    return GAIN * (offset_mv - (real'(code) - MIDSCALE) * STEP_MV) + comparator_mv;
  endfunction

  always @(posedge strobe) begin
    real  level;
    logic decision;

    #2;
    level = comparator_input(trim);
    decision = level < 0.0;
    if (comparator != EXACT && level > -NEAR_ZERO_MV && level < NEAR_ZERO_MV) begin
      decision = (comparator == WRONG_NEAR_ZERO) ? !decision : 1'($random(seed));
      near_zero_decisions++;
    end
    comp = decision;
    if (decisions < STEPS) begin
      strobed_code[decisions] = trim;
      overshoot[decisions] = decision;
    end
    decisions++;
  end

  // Find the largest code that does not over-correct
  function automatic int ideal_code();
    real effective_mv = offset_mv + comparator_mv / GAIN;
    int  code = int'($floor(effective_mv / STEP_MV + MIDSCALE));
    if (code < 0) code = 0;
    if (code > MAX_CODE) code = MAX_CODE;
    return code;
  endfunction

  // Count checks
  int failures = 0;
  int checks = 0;
  int group_failures = 0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      group_failures++;
      if (failures <= SHOWN_FAILURES) $display("FAIL %s", what);
      if (failures == SHOWN_FAILURES) $display("further failures are counted, not shown");
    end
  endtask

  function automatic logic [10:0] outputs();
    return {arm, run, done, trim, strobe, preset, cal};
  endfunction

  function automatic string describe(input logic [10:0] value);
    return $sformatf("cal %b preset %b strobe %b trim %b done %b run %b arm %b",
                     value[0], value[1], value[2], value[7:3], value[8], value[9], value[10]);
  endfunction

  localparam logic [10:0] RESET_OUTPUTS = {1'b0, 1'b1, 1'b0, 5'd0, 1'b0, 1'b1, 1'b0};

  // Check that strobe switches only on a falling clock edge, or falls in reset
  realtime falling_edge_ns = -1.0;

  always @(negedge clk) falling_edge_ns = $realtime;

  always @(strobe)
    if ($realtime > 0.0)
      check($realtime == falling_edge_ns || (strobe === 1'b0 && rst_n === 1'b0),
            $sformatf("strobe went %b at %.1f ns, last falling edge at %.1f ns", strobe, $realtime, falling_edge_ns));

  // Rebuild the trial codes from the decisions
  logic [4:0] trial [STEPS];
  logic [4:0] final_code;

  task automatic plan_codes();
    logic [4:0] prefix = '0;
    for (int s = 0; s < STEPS; s++) begin
      trial[s] = prefix | (5'b10000 >> s);
      prefix = overshoot[s] ? prefix : trial[s];
    end
    final_code = prefix;
  endtask

  // Predict the outputs of clock n after release
  function automatic logic [10:0] expected(input int n);
    int s, k;
    if (n < BIAS_CLOCKS)
      return RESET_OUTPUTS;
    if (n < WAKE_CLOCKS) begin
      s = (n - BIAS_CLOCKS) / STEP_CLOCKS;
      k = (n - BIAS_CLOCKS) % STEP_CLOCKS;
      return {1'(n >= WAKE_CLOCKS - HANDOVER_LEAD), 1'b1, 1'b0, trial[s], 1'(k == STEP_CLOCKS - 1),
              1'(k < PRESET_CLOCKS), 1'b1};
    end
    return {1'b1, 1'b0, 1'b1, final_code, 1'b0, 1'b0, 1'b1};
  endfunction

  // Drive reset
  task automatic hold_reset();
    if (through_synchroniser) pd = 1'b1;
    else direct_rst_n = 1'b0;
  endtask

  task automatic assert_reset(input timing_t timing);
    @(posedge clk);
    if (timing != AT_EDGE) #(PERIOD_NS / 10);
    hold_reset();
  endtask

  task automatic release_reset(input timing_t timing);
    @(posedge clk);
    case (timing)
      MID_CYCLE:   #(PERIOD_NS / 4);
      BEFORE_EDGE: #(PERIOD_NS - 1.0);
      AFTER_EDGE:  #1.0;
      default: ;
    endcase
    if (through_synchroniser) pd = 1'b0;
    else direct_rst_n = 1'b1;
  endtask

  task automatic check_reset_held(input int clocks, input string label);
    #1;
    check(outputs() === RESET_OUTPUTS, $sformatf("%s: outputs on reset assertion, %s", label, describe(outputs())));
    repeat (clocks) begin
      next_sample();
      check(outputs() === RESET_OUTPUTS, $sformatf("%s: outputs in reset, %s", label, describe(outputs())));
    end
  endtask

  // Release reset, record one wake and check it
  logic [10:0] observed [SAMPLES];

  task automatic wake(input timing_t timing, input bit exact_code, input string label);
    int lead, mismatches, first_bad, alignment, best, best_bad;
    int strobes, search_presets, first_cal, first_done, first_arm, armed, distance;

    decisions = 0;
    release_reset(timing);
    for (int i = 0; i < SAMPLES; i++) begin
      next_sample();
      observed[i] = outputs();
    end
    check(decisions == STEPS, $sformatf("%s: %0d comparator strobes in the wake", label, decisions));
    plan_codes();

    // Count clocks before the first sample
    lead = (timing == BEFORE_EDGE) ? 1 : 0;
    if (through_synchroniser) lead -= 2;

    // Match the sequence, allowing either edge when released exactly at it
    best = -1;
    best_bad = 0;
    for (alignment = lead; alignment <= lead + (timing == AT_EDGE ? 1 : 0) && best_bad >= 0; alignment++) begin
      mismatches = 0;
      first_bad = -1;
      for (int i = 0; i < SAMPLES; i++)
        if (observed[i] !== expected(i + alignment)) begin
          mismatches++;
          if (first_bad < 0) first_bad = i;
        end
      if (best < 0 || mismatches == 0) begin
        best = alignment;
        best_bad = first_bad;
      end
    end
    if (best_bad < 0) check(1'b1, label);
    else check(1'b0, $sformatf("%s: clock %0d has %s, expected %s", label, best_bad + best,
                               describe(observed[best_bad]), describe(expected(best_bad + best))));

    // Count clocks of each phase
    strobes = 0;
    search_presets = 0;
    first_cal = -1;
    first_done = -1;
    first_arm = -1;
    armed = 0;
    for (int i = 0; i < SAMPLES; i++) begin
      if (observed[i][0] === 1'b1 && first_cal < 0) first_cal = i;
      if (observed[i][8] === 1'b1 && first_done < 0) first_done = i;
      if (observed[i][10] === 1'b1 && first_arm < 0) first_arm = i;
      if (observed[i][10] === 1'b1) armed++;
      if (observed[i][2] === 1'b1) strobes++;
      if (observed[i][1] === 1'b1 && observed[i][0] === 1'b1) search_presets++;
    end
    check(first_cal >= 0 && first_cal + best == BIAS_CLOCKS,
          $sformatf("%s: cal rose in clock %0d", label, first_cal + best));
    check(first_done >= 0 && first_done - first_cal == STEPS * STEP_CLOCKS,
          $sformatf("%s: search took %0d clocks", label, first_done - first_cal));
    check(strobes == STEPS && search_presets == STEPS * PRESET_CLOCKS,
          $sformatf("%s: %0d strobe and %0d preset clocks in the search", label, strobes, search_presets));
    check(first_arm >= 0 && first_done - first_arm == HANDOVER_LEAD && armed == SAMPLES - first_arm,
          $sformatf("%s: arm rose %0d clocks before done and stayed high in %0d of %0d clocks", label,
                    first_done - first_arm, armed, SAMPLES - first_arm));

    // Compare the code with the comparator's trial codes and the ideal one
    for (int s = 0; s < STEPS; s++)
      check(strobed_code[s] === trial[s],
            $sformatf("%s: step %0d strobed code %0d, trial %0d", label, s, strobed_code[s], trial[s]));
    distance = int'(observed[SAMPLES - 1][7:3]) - ideal_code();
    if (distance < 0) distance = -distance;
    check((^observed[SAMPLES - 1][7:3]) !== 1'bx && (exact_code ? distance == 0 : distance <= 1),
          $sformatf("%s: code %0d, ideal %0d", label, observed[SAMPLES - 1][7:3], ideal_code()));
  endtask

  // Pick offsets beyond the DAC range
  localparam int OUT_OF_RANGE = 10;

  function automatic real out_of_range_mv(input int index);
    case (index % 5)
      0: out_of_range_mv = 9.4;
      1: out_of_range_mv = 10.0;
      2: out_of_range_mv = 15.0;
      3: out_of_range_mv = 50.0;
      default: out_of_range_mv = 500.0;
    endcase
    if (index >= 5) out_of_range_mv = -out_of_range_mv;
  endfunction

  // Sweep offsets with one comparator
  int off_by_one;

  task automatic sweep(input real first_mv, input real last_mv, input real increment_mv,
                       input comparator_t kind, input real own_offset_mv, input string name);
    int cases = 0;
    group_failures = 0;
    off_by_one = 0;
    comparator = kind;
    comparator_mv = own_offset_mv;
    for (int index = 0; first_mv + index * increment_mv <= last_mv; index++) begin
      offset_mv = first_mv + index * increment_mv;
      wake(MID_CYCLE, kind == EXACT, $sformatf("%s, offset %.3f mV", name, offset_mv));
      if (observed[SAMPLES - 1][7:3] != ideal_code()) off_by_one++;
      assert_reset(MID_CYCLE);
      check_reset_held(1, name);
      cases++;
    end
    $display("%s: %0d wakes, %0d codes off by one, %0d failed checks", name, cases, off_by_one, group_failures);
  endtask

  // Run every case
  initial begin
    string label;
    int    cases;

    through_synchroniser = 1'b0;
    direct_rst_n = 1'b0;
    repeat (2) @(posedge clk);

    // Sweep offsets across the DAC range, skewed off the code boundaries
    sweep(-12.0 + 0.013, 12.0, 0.05, EXACT, 0.0, "fine sweep, exact comparator");
    sweep(-10.0 + 0.007, 10.0, 0.1, EXACT, SIGMA3_MV, "comparator offset +15 mV");
    sweep(-10.0 + 0.007, 10.0, 0.1, EXACT, -SIGMA3_MV, "comparator offset -15 mV");

    // Saturate outside the range
    group_failures = 0;
    comparator = EXACT;
    comparator_mv = 0.0;
    for (int i = 0; i < OUT_OF_RANGE; i++) begin
      offset_mv = out_of_range_mv(i);
      wake(MID_CYCLE, 1'b1, $sformatf("out of range, offset %.1f mV", offset_mv));
      check(observed[SAMPLES - 1][7:3] === (offset_mv < 0.0 ? 5'd0 : 5'd31),
            $sformatf("out of range, offset %.1f mV: code %0d not saturated", offset_mv, observed[SAMPLES - 1][7:3]));
      assert_reset(MID_CYCLE);
      check_reset_held(1, "out of range");
    end
    $display("out of range: %0d wakes, %0d failed checks", OUT_OF_RANGE, group_failures);

    // Let the comparator err near zero
    near_zero_decisions = 0;
    sweep(-10.0 + 0.003, 10.0, 0.02, RANDOM_NEAR_ZERO, 0.0, "random comparator near zero");
    sweep(-10.0 + 0.003, 10.0, 0.02, WRONG_NEAR_ZERO, 0.0, "wrong comparator near zero");
    check(near_zero_decisions > 100 && off_by_one > 0,
          $sformatf("near zero: only %0d decisions in the band, %0d codes moved", near_zero_decisions, off_by_one));
    $display("near zero: %0d decisions inside +-%.1f mV at the comparator", near_zero_decisions, NEAR_ZERO_MV);

    // Assert pd in every clock of a wake and release it around an edge
    group_failures = 0;
    comparator = EXACT;
    comparator_mv = 0.0;
    cases = 0;
    for (int path = 0; path < 2; path++) begin
      for (int stop = 0; stop <= WAKE_CLOCKS + 2; stop++) begin
        for (int entry = 0; entry < 2; entry++) begin
          for (int timing = MID_CYCLE; timing <= AFTER_EDGE; timing++) begin
            label = $sformatf("%s asserted in clock %0d%s, released %s",
                              path ? "pd" : "rst_n", stop, entry ? " at its edge" : "",
                              timing_t'(timing) == MID_CYCLE ? "mid-cycle" :
                              timing_t'(timing) == AT_EDGE ? "at an edge" :
                              timing_t'(timing) == BEFORE_EDGE ? "1 ns before an edge" : "1 ns after an edge");

            // Interrupt a wake
            offset_mv = -9.0 + 0.3 * ((cases * 7) % 61) + 0.011;
            through_synchroniser = 1'(path);
            release_reset(MID_CYCLE);
            if (path) repeat (2) @(posedge clk);
            repeat (stop) @(posedge clk);
            if (entry) @(posedge clk);
            else #(PERIOD_NS / 10);
            hold_reset();
            check_reset_held(3, label);

            // Run the next wake whole
            wake(timing_t'(timing), 1'b1, label);
            assert_reset(MID_CYCLE);
            check_reset_held(1, label);
            cases++;
          end
        end
      end
    end
    $display("reset in every clock: %0d wakes, %0d failed checks", cases, group_failures);

    $display("%0d checks", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
