// Gear selection and lock detection

module bosun_gears (
  input  logic       ref_clk,
  input  logic       reset_n,
  input  logic       active,
  input  logic       enter_warm,
  input  logic       decision_slow,
  input  logic       decision_fast,
  input  logic       mismatch,
  input  logic       moving,
  input  logic       pinned,
  input  logic       coarse_rail,
  output logic [1:0] kick_shift,
  output logic [3:0] step_shift,
  output logic       lock,
  output logic       low_gear,
  output logic       pinned_loss
);

  typedef enum logic [2:0] {
    ACQUIRE_32K,
    ACQUIRE_12K,
    ACQUIRE_4K,
    ACQUIRE_1K,
    LOW_GEAR,
    BOOST_4K,
    BOOST_12K
  } gear_t;

  localparam logic [3:0] RUN_TOP = 4'd8;

  // Three holds in a row end a boost and clear the run in every gear. A hold means the phase
  // sits between the two switching points, so a boost parked there ends within 60 ns, and the
  // lone passed decisions that a parked phase gives every few cycles no longer add up to runs
  // that stall acquisition or start boosts. The 300 ps warm start gives no hold until it is
  // within 30 ps of REF. One or two holds are too few, because they end boosts near a switching
  // point that the residual frequency error still needs.
  localparam logic [2:0] HOLD_RUN = 3'd3;

  gear_t      gear;
  logic       run_slow;
  logic [3:0] run_length;
  logic [2:0] cycle_count;
  logic [4:0] lock_count;
  logic [3:0] boost_count;
  logic [2:0] hold_count;
  logic [4:0] frame_count;
  logic [4:0] pinned_count;

  logic       passed;
  logic       same_sign;
  logic [3:0] run_next;
  logic       boost_loss;
  logic       boosting;
  logic       hold_end;
  gear_t      gear_down;

  // Hold a gear of acquisition while a run shows the phase still slewing
  // The K gear takes the low gear's kick and step, and its own limit cycle, with the fine code's
  // dither of several K, gives runs of four and more. A run of four there held one cold start at ss
  // in acquisition for 6 us, so that gear steps down unless a run reaches the low gear's boost run.
  logic [3:0] run_limit;
  assign run_limit = gear == ACQUIRE_1K ? RUN_TOP : 4'd4;

  // Track the run of same-sign passed decisions
  assign passed = decision_slow ^ decision_fast;
  assign same_sign = decision_slow == run_slow;
  assign hold_end = !passed && hold_count == HOLD_RUN - 3'd1;

  always_comb begin
    if (hold_end)
      run_next = 4'd0;
    else if (!passed)
      run_next = run_length;
    else if (!same_sign || run_length == 4'd0)
      run_next = 4'd1;
    else if (run_length == RUN_TOP)
      run_next = RUN_TOP;
    else
      run_next = run_length + 4'd1;
  end

  // Find the two losses that the gears judge
  // The 16th passed decision of one boost, or a fine code pinned for 16 cycles of a 32-cycle
  // frame away from the coarse rails. The pinned loss sends the sequencer back to band search.
  assign boosting = gear == BOOST_4K || gear == BOOST_12K;
  assign boost_loss = active && !mismatch && !moving && boosting && passed && same_sign
                      && boost_count == 4'd15;
  assign pinned_loss = active && !mismatch && !moving && lock && !coarse_rail && pinned
                       && pinned_count == 5'd15;

  assign low_gear = gear == LOW_GEAR;

  // Scale kick and integral step by gear
  // The kick code selects 1, 4, 12 or 32 times K in the filter, and the step shift 1 to 64 times the
  // step register's S. In lock the low gear and the boost integrate at S, a quarter of the step
  // that the K gear of acquisition and the low gear before lock use: a bang-bang loop whose
  // integral gains more than one K while the proportional kick pulls a phase error E back rings
  // for hundreds of cycles once E passes K*K/S, which at S of 1/32 LSB is only 30 ps at tt. At
  // 1/128 LSB it is 120 to 160 ps, above a boost's overshoot. Acquisition keeps its steps, so cold
  // start is unchanged. The two boost gears share the 4K and 12K codes with acquisition. During a
  // band move the filter takes the mover's ladder instead.
  always_comb begin
    case (gear)
      ACQUIRE_32K: begin kick_shift = 2'd3; step_shift = 4'd6; end
      ACQUIRE_12K: begin kick_shift = 2'd2; step_shift = 4'd4; end
      ACQUIRE_4K:  begin kick_shift = 2'd1; step_shift = 4'd3; end
      BOOST_4K:    begin kick_shift = 2'd1; step_shift = 4'd0; end
      BOOST_12K:   begin kick_shift = 2'd2; step_shift = 4'd0; end
      ACQUIRE_1K:  begin kick_shift = 2'd0; step_shift = 4'd2; end
      default:     begin kick_shift = 2'd0; step_shift = lock ? 4'd0 : 4'd2; end
    endcase
  end

  // Pick the next gear down the ladder
  always_comb begin
    case (gear)
      ACQUIRE_32K: gear_down = ACQUIRE_12K;
      ACQUIRE_12K: gear_down = ACQUIRE_4K;
      ACQUIRE_4K:  gear_down = ACQUIRE_1K;
      default:     gear_down = LOW_GEAR;
    endcase
  end

  // Step through the gears
  // Every counter and the lock flag hold while the dividers disagree, because the decisions
  // of those cycles may come from an upset divider.
  always_ff @(negedge ref_clk or negedge reset_n) begin
    if (!reset_n) begin
      gear <= ACQUIRE_32K;
      lock <= 1'b0;
      run_slow <= 1'b0;
      run_length <= 4'd0;
      cycle_count <= 3'd0;
      lock_count <= 5'd0;
      boost_count <= 4'd0;
      hold_count <= 3'd0;
      frame_count <= 5'd0;
      pinned_count <= 5'd0;
    end else if (!active) begin
      // Start a warm start's boost at 12K, not at 4K like a boost from low gear. The 300 ps
      // start must arrive within the 16 passed decisions a boost may last. From 4K the loop
      // lost lock at ff even with an exact preset, and at tt with the preset 0.2 LSB low.
      if (enter_warm)
        gear <= BOOST_12K;
      else
        gear <= ACQUIRE_32K;
      lock <= enter_warm;
      run_length <= 4'd0;
      cycle_count <= 3'd0;
      lock_count <= 5'd0;
      boost_count <= 4'd0;
      hold_count <= 3'd0;
      frame_count <= 5'd0;
      pinned_count <= 5'd0;
    end else if (moving) begin
      if (!mismatch) begin
        run_length <= 4'd0;
        hold_count <= 3'd0;
        frame_count <= 5'd0;
        pinned_count <= 5'd0;
      end
    end else if (!mismatch) begin
      run_length <= run_next;
      if (passed) begin
        run_slow <= decision_slow;
        hold_count <= 3'd0;
      end else if (hold_count != HOLD_RUN) begin
        hold_count <= hold_count + 3'd1;
      end

      frame_count <= frame_count + 5'd1;
      if (frame_count == 5'd31)
        pinned_count <= 5'd0;
      else if (pinned)
        pinned_count <= pinned_count + 5'd1;

      if (pinned_loss) begin
        lock <= 1'b0;
      end else if (boost_loss) begin
        gear <= ACQUIRE_32K;
        lock <= 1'b0;
        cycle_count <= 3'd0;
        lock_count <= 5'd0;
        boost_count <= 4'd0;
      end else begin
        case (gear)
          ACQUIRE_32K, ACQUIRE_12K, ACQUIRE_4K, ACQUIRE_1K: begin
            if (passed && run_next >= run_limit) begin
              cycle_count <= 3'd0;
            end else if (cycle_count == 3'd7) begin
              cycle_count <= 3'd0;
              lock_count <= 5'd0;
              gear <= gear_down;
            end else begin
              cycle_count <= cycle_count + 3'd1;
            end
          end

          LOW_GEAR: begin
            if (passed && run_next == RUN_TOP) begin
              gear <= BOOST_4K;
              boost_count <= 4'd0;
              lock_count <= 5'd0;
            end else if (lock_count == 5'd31) begin
              lock <= 1'b1;
            end else begin
              lock_count <= lock_count + 5'd1;
            end
          end

          default: begin
            // The first passed decision of a warm start sets the boost's sign.
            if (passed && !same_sign && run_length != 4'd0) begin
              gear <= LOW_GEAR;
            end else if (passed) begin
              // Step up to 12K after eight boosted decisions of the boost's sign
              boost_count <= boost_count + 4'd1;
              if (boost_count == 4'd7)
                gear <= BOOST_12K;
            end else if (hold_end) begin
              gear <= LOW_GEAR;
            end
          end
        endcase
      end
    end
  end

endmodule
