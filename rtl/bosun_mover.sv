// Band moves in lock

module bosun_mover (
  input  logic        ref_clk,
  input  logic        reset_n,
  input  logic        active,
  input  logic        lock,
  input  logic        low_gear,
  input  logic        mismatch,
  input  logic        decision_slow,
  input  logic        decision_fast,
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
  output logic [1:0]  move_kick_shift,
  output logic [3:0]  move_step_shift,
  output logic [1:0]  move_count,
  output logic        move_fail,
  output logic [15:0] band_step,
  output logic        settle_learn,
  output logic [5:0]  settle_band,
  output logic [15:0] settle_step
);

  localparam logic [2:0]  STAGE_LAST = 3'd3;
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
  logic [7:0]  move_timer;
  logic [2:0]  stage;
  logic [2:0]  stage_count;
  logic [2:0]  run_length;
  logic        run_slow;
  logic        passed;
  logic        run_four;
  logic        stage_done;
  logic [9:0]  held_count;
  logic        block_up;
  logic        block_down;
  logic        moved_up;
  logic [5:0]  boundary_band;
  logic [15:0] integral_before;
  logic [15:0] settled_step;

  // Start each group from its typical step
  // The values are the mean band steps of the tt, ss and ff model fits of the DCO before its
  // resize, in fine LSB of the slower band. The resized DCO's steps span 62 to 108 LSB over the
  // bands of 500 to 1000 MHz at those corners, so a reset value can be up to 32 LSB off. The
  // ladder below was sized for 30.
  function automatic logic [15:0] step_reset(input int group);
    case (group)
      0:       return 16'h6f00;
      1:       return 16'h6400;
      2:       return 16'h5e00;
      3:       return 16'h5b00;
      4:       return 16'h5800;
      5:       return 16'h5700;
      6:       return 16'h5600;
      default: return 16'h5500;
    endcase
  endfunction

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

  // Report a plausible settled step with its boundary, for the kick too
  assign settle_learn = active && !(move_up || move_down) && moving && !mismatch && stage_done
                        && stage == STAGE_LAST && !step_write && settled_step >= STEP_LOW
                        && settled_step < STEP_HIGH;
  assign settle_band = boundary_band;
  assign settle_step = settled_step;

  // Re-acquire on a ladder of gears after the shift
  // A reset or learned step can be 30 LSB off, over 200 ps per REF cycle. The first stage
  // integrates 2 LSB a decision, which takes that out before the phase passes 2 ns, and the
  // later stages scale kick and step down to the 4K gear, whose settled integral gives the step.
  // The step shifts count in the lock step S (1/128 LSB at reset): 256S is 2 LSB.
  always_comb begin
    case (stage)
      3'd0:    begin move_kick_shift = 2'd3; move_step_shift = 4'd8; end
      3'd1:    begin move_kick_shift = 2'd3; move_step_shift = 4'd6; end
      3'd2:    begin move_kick_shift = 2'd2; move_step_shift = 4'd4; end
      default: begin move_kick_shift = 2'd1; move_step_shift = 4'd3; end
    endcase
  end

  // Step down after eight counted cycles without a run of four, as acquisition does
  assign passed = decision_slow ^ decision_fast;
  assign run_four = passed && decision_slow == run_slow && run_length >= 3'd3;
  assign stage_done = !run_four && stage_count == 3'd7;

  always_ff @(negedge ref_clk or negedge reset_n) begin
    if (!reset_n) begin
      for (int i = 0; i < 8; i++)
        steps[i] <= step_reset(i);
      moving <= 1'b0;
      move_timer <= 8'd0;
      stage <= 3'd0;
      stage_count <= 3'd0;
      run_length <= 3'd0;
      run_slow <= 1'b0;
      move_count <= 2'd0;
      held_count <= 10'd0;
      block_up <= 1'b0;
      block_down <= 1'b0;
      moved_up <= 1'b0;
      boundary_band <= 6'd0;
      integral_before <= 16'h0000;
    end else begin
      // Take a step measured by the fine search, if it is plausible, or a register write
      if (step_learn && step_value >= STEP_LOW && step_value < STEP_HIGH)
        steps[step_group] <= step_value;
      if (step_write)
        steps[coarse[5:3]] <= step_data;

      if (!active) begin
        moving <= 1'b0;
        move_timer <= 8'd0;
        stage <= 3'd0;
        move_count <= 2'd0;
        held_count <= 10'd0;
        block_up <= 1'b0;
        block_down <= 1'b0;
      end else if (move_up || move_down) begin
        moving <= 1'b1;
        move_timer <= 8'd0;
        stage <= 3'd0;
        stage_count <= 3'd0;
        run_length <= 3'd0;
        held_count <= 10'd0;
        if (move_count != 2'd3)
          move_count <= move_count + 2'd1;
        block_down <= move_up;
        block_up <= move_down;
        moved_up <= move_up;
        boundary_band <= move_up ? coarse : coarse - 6'd1;
        integral_before <= integral;
      end else begin
        // Walk the ladder, then keep the settled step if it is plausible
        // A move that has not reached the last stage's end in 256 cycles ends without learning.
        if (moving && !mismatch) begin
          move_timer <= move_timer + 8'd1;
          if (passed) begin
            run_slow <= decision_slow;
            run_length <= decision_slow != run_slow || run_length == 3'd0 ? 3'd1
                        : run_length == 3'd7 ? 3'd7 : run_length + 3'd1;
          end

          if (run_four)
            stage_count <= 3'd0;
          else
            stage_count <= stage_count + 3'd1;

          if (stage_done && stage == STAGE_LAST) begin
            moving <= 1'b0;
            if (settle_learn)
              steps[boundary_band[5:3]] <= settled_step;
          end else if (move_timer == 8'd255) begin
            moving <= 1'b0;
          end else if (stage_done) begin
            stage <= stage + 3'd1;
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
