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
  input  logic [4:0] modulus,
  input  logic [3:0] kick_units,
  output logic [1:0] kick_shift,
  output logic [3:0] step_shift,
  output logic       lock,
  output logic       low_gear,
  output logic       pinned_loss
);

  typedef enum logic [3:0] {
    ACQUIRE_32K,
    ACQUIRE_12K,
    ACQUIRE_4K,
    ACQUIRE_1K,
    LOW_GEAR,
    BOOST_4K,
    BOOST_12K,
    PULL_32K,
    SETTLE_12K,
    SETTLE_4K
  } gear_t;

  localparam logic [3:0] RUN_TOP = 4'd8;

  // Three holds in a row end a boost and clear the run in every gear. A hold means the phase
  // sits between the two switching points, so a boost parked there ends within 60 ns, and the
  // lone passed decisions that a parked phase gives every few cycles no longer add up to runs
  // that stall acquisition or start boosts. The 300 ps warm start gives no hold until it is
  // within 30 ps of REF. One or two holds are too few, because they end boosts near a switching
  // point that the residual frequency error still needs.
  localparam logic [2:0] HOLD_RUN = 3'd3;

  // A second pull-in this soon after the first drops lock
  localparam logic [7:0] PULL_WINDOW = 8'd128;

  gear_t      gear;
  logic       run_slow;
  logic [3:0] run_length;
  logic [2:0] cycle_count;
  logic [4:0] lock_count;
  logic [3:0] boost_count;
  logic [2:0] hold_count;
  logic [4:0] frame_count;
  logic [4:0] pinned_count;
  logic [10:0] moved;
  logic [7:0] pull_age;

  logic       passed;
  logic       same_sign;
  logic [3:0] run_next;
  logic       boost_loss;
  logic       boosting;
  logic       settling;
  logic       hold_end;
  gear_t      gear_down;
  logic [5:0] gear_multiple;
  logic [5:0] pull_multiple;
  logic [11:0] moved_sum;
  logic [10:0] moved_next;
  logic [10:0] moved_limit;
  logic       pull_start;
  logic       pull_loss;
  logic       repeat_loss;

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

  // Weigh each gear's kick in K
  // A 32K kick clips at one kick half (255 codes) from eight units up, so it counts as the
  // whole K that fit.
  always_comb begin
    case (kick_units)
      4'd8:    pull_multiple = 6'd31;
      4'd9:    pull_multiple = 6'd28;
      4'd10:   pull_multiple = 6'd25;
      4'd11:   pull_multiple = 6'd23;
      4'd12:   pull_multiple = 6'd21;
      4'd13:   pull_multiple = 6'd19;
      4'd14:   pull_multiple = 6'd18;
      4'd15:   pull_multiple = 6'd17;
      default: pull_multiple = 6'd32;
    endcase

    case (gear)
      ACQUIRE_32K, PULL_32K:              gear_multiple = pull_multiple;
      ACQUIRE_12K, BOOST_12K, SETTLE_12K: gear_multiple = 6'd12;
      ACQUIRE_4K, BOOST_4K, SETTLE_4K:    gear_multiple = 6'd4;
      default:                            gear_multiple = 6'd1;
    endcase
  end

  // Add up the kick of the run, in K
  assign moved_sum = {1'b0, moved} + {6'd0, gear_multiple};

  always_comb begin
    if (hold_end)
      moved_next = 11'd0;
    else if (!passed)
      moved_next = moved;
    else if (!same_sign || run_length == 4'd0)
      moved_next = {5'd0, gear_multiple};
    else if (moved_sum[11])
      moved_next = 11'h7ff;
    else
      moved_next = moved_sum[10:0];
  end

  // Limit a pull-in to one DCO period at N, in K
  // Each entry is 1.1 x 20 ns / (N x 2.03 ps) plus two 32K kicks, rounded up. K is at least
  // 2.03 ps at every N and corner, so a one-period phase step lands before the limit, with 10 %
  // for a slow 32K that the kick bank's static offset shortens and two kicks for the loop's
  // delay. At the largest K of 3.5 ps the limit is about two periods.
  always_comb begin
    case (modulus)
      5'd10:   moved_limit = 11'd1148;
      5'd11:   moved_limit = 11'd1050;
      5'd12:   moved_limit = 11'd968;
      5'd13:   moved_limit = 11'd898;
      5'd14:   moved_limit = 11'd839;
      5'd15:   moved_limit = 11'd787;
      5'd16:   moved_limit = 11'd742;
      5'd17:   moved_limit = 11'd702;
      5'd18:   moved_limit = 11'd667;
      5'd19:   moved_limit = 11'd635;
      5'd20:   moved_limit = 11'd606;
      default: moved_limit = modulus < 5'd10 ? 11'd1148 : 11'd606;
    endcase
  end

  // Find the losses that the gears judge
  // Before lock the 16th passed decision of a boost returns to acquisition. In lock it starts a
  // 32K pull-in, because a strike on a DCO node steps the phase by up to one DCO period and
  // leaves the frequency alone. A frequency error that the count cannot see shows as a
  // pull-in that runs past one period, or as a train of pull-ins as the detectors' sign flips,
  // so lock drops on either. A fine code pinned for 16 cycles of a 32-cycle frame away from the
  // coarse rails sends the sequencer back to band search.
  assign boosting = gear == BOOST_4K || gear == BOOST_12K;
  assign settling = gear == SETTLE_12K || gear == SETTLE_4K;
  assign pull_start = active && !mismatch && !moving && lock && passed && same_sign
                      && ((boosting && boost_count == 4'd15) || (settling && run_next == RUN_TOP));
  assign boost_loss = active && !mismatch && !moving && !lock && boosting && passed && same_sign
                      && boost_count == 4'd15;
  assign repeat_loss = pull_start && pull_age < PULL_WINDOW;
  assign pull_loss = active && !mismatch && !moving && lock && gear == PULL_32K && passed
                     && same_sign && run_length != 4'd0 && moved_next > moved_limit;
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
  // start is unchanged. The boost, the pull-in and its ladder share the 4K, 12K and 32K codes
  // with acquisition. During a band move the filter takes the mover's ladder instead.
  always_comb begin
    case (gear)
      ACQUIRE_32K: begin kick_shift = 2'd3; step_shift = 4'd6; end
      ACQUIRE_12K: begin kick_shift = 2'd2; step_shift = 4'd4; end
      ACQUIRE_4K:  begin kick_shift = 2'd1; step_shift = 4'd3; end
      BOOST_4K, SETTLE_4K:   begin kick_shift = 2'd1; step_shift = 4'd0; end
      BOOST_12K, SETTLE_12K: begin kick_shift = 2'd2; step_shift = 4'd0; end
      PULL_32K:    begin kick_shift = 2'd3; step_shift = 4'd0; end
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
      SETTLE_12K:  gear_down = SETTLE_4K;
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
      moved <= 11'd0;
      pull_age <= PULL_WINDOW;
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
      moved <= 11'd0;
      pull_age <= PULL_WINDOW;
    end else if (moving) begin
      if (!mismatch) begin
        run_length <= 4'd0;
        moved <= 11'd0;
        hold_count <= 3'd0;
        frame_count <= 5'd0;
        pinned_count <= 5'd0;
      end
    end else if (!mismatch) begin
      run_length <= run_next;
      moved <= moved_next;
      if (pull_age != PULL_WINDOW)
        pull_age <= pull_age + 8'd1;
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
      end else if (boost_loss || repeat_loss || pull_loss) begin
        gear <= ACQUIRE_32K;
        lock <= 1'b0;
        cycle_count <= 3'd0;
        lock_count <= 5'd0;
        boost_count <= 4'd0;
      end else if (pull_start) begin
        gear <= PULL_32K;
        pull_age <= 8'd0;
      end else begin
        case (gear)
          ACQUIRE_32K, ACQUIRE_12K, ACQUIRE_4K, ACQUIRE_1K, SETTLE_12K, SETTLE_4K: begin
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

          // Step down through 12K and 4K once the pull-in has crossed, with lock held
          PULL_32K: begin
            if ((passed && !same_sign && run_length != 4'd0) || hold_end) begin
              gear <= SETTLE_12K;
              cycle_count <= 3'd0;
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
