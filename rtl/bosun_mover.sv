// Band moves in lock

module bosun_mover (
  input  logic        ref_clk,
  input  logic        reset_n,
  input  logic        active,
  input  logic        lock,
  input  logic        low_gear,
  input  logic        mismatch,
  input  logic [5:0]  coarse,
  input  logic [15:0] integral,
  input  logic        step_write,
  input  logic [15:0] step_data,
  input  logic        step_learn,
  input  logic [2:0]  step_group,
  input  logic [15:0] step_value,
  output logic        move_up,
  output logic        move_down,
  output logic [15:0] move_integral,
  output logic        moving,
  output logic [1:0]  move_count,
  output logic        move_fail,
  output logic [15:0] band_step
);

  localparam logic [15:0] STEP_RESET = 16'h5000;
  localparam logic [15:0] STEP_LOW = 16'h1000;
  localparam logic [15:0] STEP_HIGH = 16'hc000;
  localparam logic [7:0]  FINE_MID = 8'd128;

  logic [15:0] steps [8];
  logic [2:0]  group_below;
  logic [15:0] step_up;
  logic [15:0] step_down;
  logic [7:0]  fine;
  logic [7:0]  up_threshold;
  logic        allowed;
  logic [16:0] lowered;
  logic [16:0] raised;
  logic [5:0]  move_timer;
  logic [9:0]  held_count;
  logic        block_up;
  logic        block_down;
  logic        moved_up;
  logic [2:0]  step_index;
  logic [15:0] integral_before;
  logic [15:0] settled_step;

  // Look up the steps of the boundaries above and below the band
  // A step is kept for each group of eight bands, at the lower band of its boundary.
  assign group_below = coarse[5:3] - {2'b00, coarse[2:0] == 3'd0};
  assign step_up = steps[coarse[5:3]];
  assign step_down = steps[group_below];
  assign band_step = step_up;

  // Move at half a step from either end of the fine range
  assign fine = integral[15:8];
  assign up_threshold = 8'd255 - {1'b0, step_up[15:9]};
  assign allowed = active && lock && low_gear && !moving && !mismatch;
  assign move_up = allowed && coarse != 6'd63 && !block_up && fine >= up_threshold;
  assign move_down = allowed && coarse != 6'd0 && !block_down && fine <= {1'b0, step_down[15:9]} && !move_up;

  // Shift the integral by the step, saturating
  assign lowered = {1'b0, integral} - {1'b0, step_up};
  assign raised = {1'b0, integral} + {1'b0, step_down};
  assign move_integral = move_up ? (lowered[16] ? 16'h0000 : lowered[15:0])
                       : (raised[16] ? 16'hffff : raised[15:0]);

  // Measure the step that the re-acquisition settled to
  assign settled_step = moved_up ? integral_before - integral : integral - integral_before;

  assign move_fail = (move_up || move_down) && move_count == 2'd2;

  always_ff @(negedge ref_clk or negedge reset_n) begin
    if (!reset_n) begin
      for (int i = 0; i < 8; i++)
        steps[i] <= STEP_RESET;
      moving <= 1'b0;
      move_timer <= 6'd0;
      move_count <= 2'd0;
      held_count <= 10'd0;
      block_up <= 1'b0;
      block_down <= 1'b0;
      moved_up <= 1'b0;
      step_index <= 3'd0;
      integral_before <= 16'h0000;
    end else begin
      // Take a step measured by the fine search, if it is plausible, or a register write
      if (step_learn && step_value >= STEP_LOW && step_value < STEP_HIGH)
        steps[step_group] <= step_value;
      if (step_write)
        steps[coarse[5:3]] <= step_data;

      if (!active) begin
        moving <= 1'b0;
        move_timer <= 6'd0;
        move_count <= 2'd0;
        held_count <= 10'd0;
        block_up <= 1'b0;
        block_down <= 1'b0;
      end else if (move_up || move_down) begin
        moving <= 1'b1;
        move_timer <= 6'd0;
        held_count <= 10'd0;
        if (move_count != 2'd3)
          move_count <= move_count + 2'd1;
        block_down <= move_up;
        block_up <= move_down;
        moved_up <= move_up;
        step_index <= move_up ? coarse[5:3] : group_below;
        integral_before <= integral;
      end else begin
        // Re-acquire for 64 cycles, then keep the settled step if it is plausible
        if (moving && !mismatch) begin
          move_timer <= move_timer + 6'd1;
          if (move_timer == 6'd63) begin
            moving <= 1'b0;
            if (!step_write && settled_step >= STEP_LOW && settled_step < STEP_HIGH)
              steps[step_index] <= settled_step;
          end
        end

        // Allow a reverse move once the fine code has reached the other half
        if (fine >= FINE_MID)
          block_down <= 1'b0;
        if (fine < FINE_MID)
          block_up <= 1'b0;

        // Forget the moves after 1024 locked cycles
        if (lock && !moving) begin
          held_count <= held_count + 10'd1;
          if (held_count == 10'd1023)
            move_count <= 2'd0;
        end
      end
    end
  end

endmodule
