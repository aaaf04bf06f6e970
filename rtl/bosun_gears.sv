// Gear selection and lock detection

module bosun_gears (
  input  logic       ref_clk,
  input  logic       reset_n,
  input  logic       enable,
  input  logic       start,
  input  logic       start_warm,
  input  logic       decision_slow,
  input  logic       decision_fast,
  input  logic       mismatch,
  input  logic       at_rail,
  output logic [1:0] kick_shift,
  output logic [2:0] step_shift,
  output logic       lock,
  output logic       lock_lost
);

  typedef enum logic [2:0] {
    ACQUIRE_8K,
    ACQUIRE_4K,
    ACQUIRE_2K,
    ACQUIRE_1K,
    LOW_GEAR,
    BOOST
  } gear_t;

  localparam logic [4:0] RUN_LIMIT = 5'd16;
  localparam logic [4:0] RAIL_LIMIT = 5'd16;

  gear_t      gear;
  logic       run_slow;
  logic [4:0] run_length;
  logic [2:0] pass_count;
  logic [4:0] lock_count;
  logic [4:0] rail_count;

  logic       passed;
  logic       same_sign;
  logic [4:0] run_next;
  logic [4:0] rail_next;
  logic       lose;
  gear_t      gear_down;

  // Track the run of same-sign passed decisions
  assign passed = decision_slow ^ decision_fast;
  assign same_sign = decision_slow == run_slow;

  always_comb begin
    if (!passed)
      run_next = run_length;
    else if (!same_sign)
      run_next = 5'd1;
    else if (run_length == RUN_LIMIT)
      run_next = RUN_LIMIT;
    else
      run_next = run_length + 5'd1;
  end

  // Count cycles with the integral at a rail
  assign rail_next = !at_rail ? 5'd0 : rail_count == RAIL_LIMIT ? RAIL_LIMIT : rail_count + 5'd1;

  assign lose = (passed && run_next == RUN_LIMIT) || rail_next == RAIL_LIMIT;
  assign lock_lost = enable && !mismatch && lose && lock;

  // Scale kick and integral step by gear
  always_comb begin
    case (gear)
      ACQUIRE_8K: begin kick_shift = 2'd3; step_shift = 3'd4; end
      ACQUIRE_4K: begin kick_shift = 2'd2; step_shift = 3'd2; end
      ACQUIRE_2K: begin kick_shift = 2'd1; step_shift = 3'd1; end
      BOOST:      begin kick_shift = 2'd2; step_shift = 3'd0; end
      default:    begin kick_shift = 2'd0; step_shift = 3'd0; end
    endcase
  end

  // Pick the next gear down the ladder
  always_comb begin
    case (gear)
      ACQUIRE_8K: gear_down = ACQUIRE_4K;
      ACQUIRE_4K: gear_down = ACQUIRE_2K;
      ACQUIRE_2K: gear_down = ACQUIRE_1K;
      default:    gear_down = LOW_GEAR;
    endcase
  end

  // Step through the gears
  // Every counter and the lock flag hold while the dividers disagree, because
  // the decisions of those cycles may come from an upset divider.
  always_ff @(negedge ref_clk or negedge reset_n) begin
    if (!reset_n) begin
      gear <= ACQUIRE_8K;
      lock <= 1'b0;
      run_slow <= 1'b0;
      run_length <= 5'd0;
      pass_count <= 3'd0;
      lock_count <= 5'd0;
      rail_count <= 5'd0;
    end else if (!enable) begin
      if (start && start_warm) begin
        gear <= LOW_GEAR;
        lock <= 1'b1;
      end else begin
        gear <= ACQUIRE_8K;
        lock <= 1'b0;
      end
      run_length <= 5'd0;
      pass_count <= 3'd0;
      lock_count <= 5'd0;
      rail_count <= 5'd0;
    end else if (!mismatch) begin
      run_length <= run_next;
      if (passed)
        run_slow <= decision_slow;
      rail_count <= rail_next;

      if (lose) begin
        gear <= ACQUIRE_8K;
        lock <= 1'b0;
        pass_count <= 3'd0;
        lock_count <= 5'd0;
        rail_count <= 5'd0;
      end else begin
        case (gear)
          ACQUIRE_8K, ACQUIRE_4K, ACQUIRE_2K, ACQUIRE_1K: begin
            if (passed) begin
              if (run_next >= 5'd4) begin
                pass_count <= 3'd0;
              end else if (pass_count == 3'd7) begin
                pass_count <= 3'd0;
                lock_count <= 5'd0;
                gear <= gear_down;
              end else begin
                pass_count <= pass_count + 3'd1;
              end
            end
          end

          LOW_GEAR: begin
            if (passed && run_next >= 5'd8) begin
              gear <= BOOST;
              lock_count <= 5'd0;
            end else if (lock_count == 5'd31) begin
              lock <= 1'b1;
            end else begin
              lock_count <= lock_count + 5'd1;
            end
          end

          default: begin
            if (passed && !same_sign)
              gear <= LOW_GEAR;
          end
        endcase
      end
    end
  end

endmodule
