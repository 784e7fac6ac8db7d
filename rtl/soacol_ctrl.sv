// Soacol wake and trim controller

`timescale 1ns/1ps

module soacol_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       comp,
  output logic       cal,
  output logic       preset,
  output logic       strobe,
  output logic [4:0] trim,
  output logic       done,
  output logic       run,
  output logic       arm
);

  // Comp level of an over-correcting trial code, which clears the trial bit
  localparam logic COMP_OVERSHOOT = 1'b1;

  localparam int BIAS_CLOCKS = 6;
  localparam int STEP_CLOCKS = 4;
  localparam int PRESET_CLOCKS = 2;
  localparam int STROBE_SLOT = STEP_CLOCKS - 1;
  localparam int LAST_STEP   = 4;

  // Raise arm this many clocks before done, at step ARM_STEP, count ARM_COUNT
  localparam int HANDOVER_LEAD = 6;
  localparam int ARM_STEP  = LAST_STEP - (HANDOVER_LEAD - 1) / STEP_CLOCKS;
  localparam int ARM_COUNT = STROBE_SLOT - (HANDOVER_LEAD - 1) % STEP_CLOCKS;

  // State bit 0 drives cal directly. Every legal transition flips one bit, so done and run
  // decode without glitches. Pattern 2'b10 is unused and must not stop the clock, because
  // it can only leave through the next clock edge.
  typedef enum logic [1:0] {
    WAIT   = 2'b00,
    SEARCH = 2'b01,
    HOLD   = 2'b11
  } state_t;

  state_t     state, state_next;
  logic [4:0] count, count_next;
  logic [2:0] step, step_next;
  logic [4:0] trim_next;
  logic       preset_next;
  logic       strobe_next;
  logic       arm_next;

  // Compute next state
  always_comb begin
    state_next = WAIT;
    count_next = '0;
    step_next  = '0;
    trim_next  = '0;

    case (state)
      WAIT: begin
        if (count == 5'(BIAS_CLOCKS - 1)) begin
          state_next = SEARCH;
          trim_next  = 5'b10000;
        end else if (count < 5'(BIAS_CLOCKS - 1)) begin
          count_next = count + 5'd1;
        end
      end

      SEARCH: begin
        if (count < 5'(STROBE_SLOT) && step <= 3'(LAST_STEP)) begin
          state_next = SEARCH;
          count_next = count + 5'd1;
          step_next  = step;
          trim_next  = trim;
        end else if (count == 5'(STROBE_SLOT) && step <= 3'(LAST_STEP)) begin
          trim_next = trim;
          if (comp == COMP_OVERSHOOT)
            trim_next[3'(LAST_STEP) - step] = 1'b0;

          if (step == 3'(LAST_STEP)) begin
            state_next = HOLD;
          end else begin
            state_next = SEARCH;
            step_next  = step + 3'd1;
            trim_next[3'(LAST_STEP) - step - 3'd1] = 1'b1;
          end
        end
      end

      HOLD: begin
        state_next = HOLD;
        trim_next  = trim;
      end

      default: ;
    endcase
  end

  // Decode preset and arm from next state
  always_comb begin
    preset_next = (state_next == WAIT) || (state_next == SEARCH && count_next < 5'(PRESET_CLOCKS));
    arm_next    = (state_next == HOLD) ||
                  (state_next == SEARCH && (step_next > 3'(ARM_STEP) ||
                                            (step_next == 3'(ARM_STEP) && count_next >= 5'(ARM_COUNT))));
  end

  // Decode strobe from present state
  // The strobe register runs on the falling edge, so the output integrates for 1.5 clocks after
  // preset and the comparator still has half a clock before comp is sampled.
  assign strobe_next = (state == SEARCH && count == 5'(STROBE_SLOT) && step <= 3'(LAST_STEP));

  // Update registers
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state  <= WAIT;
      count  <= '0;
      step   <= '0;
      trim   <= '0;
      preset <= 1'b1;
      arm    <= 1'b0;
    end else begin
      state  <= state_next;
      count  <= count_next;
      step   <= step_next;
      trim   <= trim_next;
      preset <= preset_next;
      arm    <= arm_next;
    end
  end

  // Update strobe on the falling edge
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) strobe <= 1'b0;
    else        strobe <= strobe_next;
  end

  // Decode outputs
  assign cal  = state[0];
  assign done = (state == HOLD);
  assign run  = (state != HOLD);

endmodule
