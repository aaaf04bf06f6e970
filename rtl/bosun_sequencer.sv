// Start-up sequencer and frequency check

module bosun_sequencer (
  input  logic        ref_clk,
  input  logic        reset_n,
  input  logic        control_write,
  input  logic        control_enable,
  input  logic        control_warm,
  input  logic        band_write,
  input  logic [5:0]  band_data,
  input  logic        decision_slow,
  input  logic        decision_fast,
  input  logic        mismatch,
  input  logic        lock,
  input  logic [7:0]  fine_code,
  input  logic        moving,
  input  logic        pinned_loss,
  input  logic        move_up,
  input  logic        move_down,
  input  logic        move_fail,
  input  logic        long_wait,
  input  logic        count_busy,
  input  logic        count_done,
  input  logic [6:0]  count_edges,
  output logic        count_start,
  output logic [5:0]  coarse,
  output logic        integral_load,
  output logic [15:0] integral_value,
  output logic        restart,
  output logic        dco_en,
  output logic        running,
  output logic        enter_warm,
  output logic        cal_fail,
  output logic        step_learn,
  output logic [5:0]  step_band,
  output logic [15:0] step_value,
  output logic [2:0]  state_code
);

  typedef enum logic [2:0] {
    OFF,
    WAKE,
    SEARCH,
    RECOUNT,
    FINE,
    SETTLE,
    LOOP,
    FAILED
  } state_t;

  localparam logic [5:0]  COARSE_MID = 6'd32;
  localparam logic [15:0] INTEGRAL_MID = 16'h8000;
  localparam logic [4:0]  WAKE_LAST = 5'd9;
  localparam logic [6:0]  TARGET = 7'd64;
  localparam logic [7:0]  FINE_LOW = 8'd10;
  localparam logic [7:0]  FINE_HIGH = 8'd246;
  localparam logic [7:0]  FINE_RAISE = 8'd80;

  state_t      state;
  state_t      state_next;
  logic [4:0]  timer;
  logic [4:0]  timer_next;
  logic [2:0]  bit_index;
  logic [2:0]  bit_next;
  logic [6:0]  offset;
  logic [6:0]  offset_next;
  logic [7:0]  fine;
  logic [7:0]  fine_next;
  logic [5:0]  coarse_next;
  logic        neighbour;
  logic        neighbour_next;
  logic        faster;
  logic        faster_next;
  logic [7:0]  first_fine;
  logic [7:0]  first_fine_next;
  logic [5:0]  first_coarse;
  logic [5:0]  first_coarse_next;
  logic        measuring;
  logic        measuring_next;
  logic        clean;
  logic        clean_next;
  logic        first_window;
  logic        first_next;
  logic        fail;
  logic [8:0]  acquire_count;
  logic        hopeless;
  logic        stalled;
  logic        retried;
  logic        retried_next;
  logic        counted_fast;
  logic        counted_next;

  logic        too_fast;
  logic [5:0]  trial;
  logic        count_error;
  logic        passed_slow;
  logic        passed_fast;
  logic [7:0]  stepped;

  assign dco_en = state != OFF;
  assign running = state == LOOP;
  assign state_code = state;

  // Fail an acquisition held at a coarse rail's fine extreme for 256 cycles without lock
  // The count cannot tell a band 2 % short of the reference from one that reaches it, so the
  // rail recount can pass a DCO whose range stops short, and only the loop itself shows it.
  assign hopeless = state == LOOP && !lock && acquire_count >= 9'd255
                    && ((coarse == 6'd0 && fine_code == 8'd0)
                        || (coarse == 6'd63 && fine_code == 8'd255));

  // Search the fine code again after 512 cycles of acquisition without lock
  // A fine code tens of codes off makes the loop slip cycles, so it neither locks nor reaches a
  // rail, and the frequency count is judged only in lock. A pull-in of 50 codes can take 300
  // cycles. A second stall before lock fails the calibration.
  assign stalled = state == LOOP && !lock && acquire_count == 9'd511;

  assign passed_slow = decision_slow && !decision_fast;
  assign passed_fast = decision_fast && !decision_slow;

  // Judge a count: above 64 edges the band is too fast and a higher code is needed
  assign too_fast = count_edges > TARGET;
  assign count_error = count_edges < TARGET - 7'd1 || count_edges > TARGET + 7'd1;

  // Keep or clear the bit under trial, then try the next one
  always_comb begin
    trial = too_fast ? coarse : coarse & ~(6'd1 << bit_index);
    if (bit_index != 3'd0)
      trial = trial | (6'd1 << (bit_index - 3'd1));
  end

  // Measure a fine code's distance from mid range
  function automatic logic [7:0] off_mid(input logic [7:0] code);
    return code >= 8'd128 ? code - 8'd128 : 8'd128 - code;
  endfunction

  // Wait longer as the fine search narrows: W times the bound stays under 4 ns
  // A restart can leave the feedback almost one DCO period early, and a DCO that is too slow
  // reads late only once its phase has run past that. At N = 12 and below the period is
  // 1.67 ns or more and a fine code moves the phase only 5 to 7 ps a cycle, so the waits are
  // doubled there. W times the bound then stays under about 7 ns, inside the feedback's high time.
  function automatic logic [4:0] wait_cycles(input logic [6:0] size);
    if (long_wait)
      return size >= 7'd32 ? 5'd8 : 5'd16;
    else if (size >= 7'd32)
      return 5'd4;
    else if (size == 7'd16)
      return 5'd8;
    else
      return 5'd16;
  endfunction

  always_comb begin
    state_next = state;
    timer_next = timer;
    bit_next = bit_index;
    offset_next = offset;
    fine_next = fine;
    coarse_next = coarse;
    measuring_next = measuring;
    neighbour_next = neighbour;
    faster_next = faster;
    first_fine_next = first_fine;
    first_coarse_next = first_coarse;
    clean_next = clean;
    first_next = first_window;
    retried_next = retried && !lock;
    counted_next = counted_fast;
    count_start = 1'b0;
    integral_load = 1'b0;
    integral_value = INTEGRAL_MID;
    restart = 1'b0;
    enter_warm = 1'b0;
    fail = 1'b0;
    step_learn = 1'b0;
    step_band = faster ? coarse : first_coarse;
    step_value = 16'h0000;
    stepped = fine;

    if (control_write && !control_enable) begin
      state_next = OFF;
    end else if (control_write && state == OFF) begin
      // Start warm in lock from the registers, or cold from mid band
      if (control_warm) begin
        // Judge the first window, because a warm start leaves the dividers running and a wrong
        // band must drop lock within about 90 cycles.
        state_next = LOOP;
        enter_warm = 1'b1;
        measuring_next = 1'b0;
        first_next = 1'b0;
      end else begin
        state_next = WAKE;
        timer_next = 5'd0;
        coarse_next = COARSE_MID;
        integral_load = 1'b1;
        retried_next = 1'b0;
      end
    end else if (control_write || pinned_loss || (state == LOOP && measuring && count_done
                                                   && clean && count_error)) begin
      // Search again after a write of N or a loss of frequency
      state_next = SEARCH;
      coarse_next = COARSE_MID;
      integral_load = 1'b1;
      bit_next = 3'd5;
      measuring_next = 1'b0;
      retried_next = 1'b0;
    end else begin
      case (state)
        WAKE: begin
          if (timer == WAKE_LAST) begin
            state_next = SEARCH;
            bit_next = 3'd5;
            measuring_next = 1'b0;
          end else begin
            timer_next = timer + 5'd1;
          end
        end

        SEARCH, RECOUNT: begin
          if (!measuring) begin
            if (!count_busy) begin
              count_start = 1'b1;
              measuring_next = 1'b1;
            end
          end else if (count_done) begin
            measuring_next = 1'b0;
            if (state == RECOUNT) begin
              // Fail only if the fine extreme cannot reach the reference either
              fail = coarse == 6'd63 ? count_edges > TARGET + 7'd1 : count_edges < TARGET - 7'd1;
            end else if (bit_index != 3'd0) begin
              coarse_next = trial;
              bit_next = bit_index - 3'd1;
            end else begin
              coarse_next = trial;
              if (trial == 6'd63 || trial == 6'd0) begin
                state_next = RECOUNT;
                integral_load = 1'b1;
                integral_value = trial == 6'd63 ? 16'hff00 : 16'h0000;
              end
            end

            if (fail) begin
              state_next = FAILED;
            end else if (state == RECOUNT || (bit_index == 3'd0 && trial != 6'd63
                                                && trial != 6'd0)) begin
              // Restart both dividers and begin the fine search at mid code
              state_next = FINE;
              counted_next = state == SEARCH;
              neighbour_next = 1'b0;
              faster_next = 1'b0;
              fine_next = 8'd128;
              offset_next = 7'd64;
              timer_next = wait_cycles(7'd64);
              integral_load = 1'b1;
              integral_value = INTEGRAL_MID;
              restart = 1'b1;
            end
          end
        end

        FINE: begin
          if (timer != 5'd0) begin
            timer_next = timer - 5'd1;
          end else begin
            // Step the fine code on the detectors' sign and restart the dividers
            // The first step in the band that the count kept always raises the code, because that
            // count judged the band fast at mid range. A DCO that ends up beyond fine 255 there can
            // run past the divider's high time within the wait and read late (ss, N = 19).
            counted_next = 1'b0;
            if (counted_fast || passed_slow)
              stepped = fine + {1'b0, offset};
            else if (passed_fast)
              stepped = fine - {1'b0, offset};
            fine_next = stepped;
            offset_next = offset >> 1;
            timer_next = wait_cycles(offset >> 1);

            // Search a neighbour band too, and learn the band step from the two codes
            // After a first code above mid range the slower band is searched, and otherwise the
            // faster one, because the slower band would hold the target a whole step lower or not
            // at all and its search would read the wrong sign. A first code of FINE_RAISE or more
            // puts the target above mid range in the faster band, since every step exceeds 50 LSB,
            // so that band's first step is raised: at mid code its phase can run past the
            // feedback's high time within the wait. The band whose code is nearer mid range is
            // kept, the first on a tie, and a difference of two codes inside the range is the band
            // step. A coarse rail has no neighbour to search.
            if (offset == 7'd2 && !neighbour
                && (stepped > 8'd128 ? coarse != 6'd63 : coarse != 6'd0)) begin
              neighbour_next = 1'b1;
              faster_next = stepped <= 8'd128;
              first_fine_next = stepped;
              first_coarse_next = coarse;
              coarse_next = stepped > 8'd128 ? coarse + 6'd1 : coarse - 6'd1;
              counted_next = stepped <= 8'd128 && stepped >= FINE_RAISE;
              fine_next = 8'd128;
              offset_next = 7'd64;
              timer_next = wait_cycles(7'd64);
            end else if (offset == 7'd2) begin
              state_next = SETTLE;
              neighbour_next = 1'b0;
              faster_next = 1'b0;
              if (neighbour && faster) begin
                step_learn = first_fine > FINE_LOW && stepped < FINE_HIGH && stepped > first_fine;
                step_value = {stepped - first_fine, 8'h00};
                if (stepped >= FINE_HIGH || off_mid(first_fine) <= off_mid(stepped)) begin
                  coarse_next = first_coarse;
                  fine_next = first_fine;
                end
              end else if (neighbour) begin
                step_learn = first_fine < FINE_HIGH && stepped > FINE_LOW && first_fine > stepped;
                step_value = {first_fine - stepped, 8'h00};
                if (stepped <= FINE_LOW || off_mid(first_fine) <= off_mid(stepped)) begin
                  coarse_next = first_coarse;
                  fine_next = first_fine;
                end
              end
            end

            integral_load = 1'b1;
            integral_value = {fine_next, 8'h00};
            restart = 1'b1;
          end
        end

        SETTLE: begin
          // Skip the decision of the restart edge itself
          state_next = LOOP;
          measuring_next = 1'b0;
          first_next = 1'b1;
        end

        LOOP: begin
          if (hopeless || (stalled && retried)) begin
            state_next = FAILED;
            fail = 1'b1;
          end else if (stalled) begin
            state_next = FINE;
            retried_next = 1'b1;
            neighbour_next = 1'b0;
            faster_next = 1'b0;
            fine_next = 8'd128;
            offset_next = 7'd64;
            timer_next = wait_cycles(7'd64);
            measuring_next = 1'b0;
            integral_load = 1'b1;
            integral_value = INTEGRAL_MID;
            restart = 1'b1;
          end

          if (move_up)
            coarse_next = coarse + 6'd1;
          else if (move_down)
            coarse_next = coarse - 6'd1;

          // Keep a frequency count running, judged only over a clean window in lock
          if (!measuring) begin
            if (!count_busy) begin
              count_start = 1'b1;
              measuring_next = 1'b1;
              clean_next = !first_window && lock && !moving && !mismatch;
              first_next = 1'b0;
            end
          end else begin
            clean_next = clean && lock && !moving && !mismatch;
            if (count_done)
              measuring_next = 1'b0;
          end
        end

        default: ;
      endcase
    end

    if (band_write)
      coarse_next = band_data;
  end

  always_ff @(negedge ref_clk or negedge reset_n) begin
    if (!reset_n) begin
      state <= OFF;
      timer <= 5'd0;
      bit_index <= 3'd5;
      offset <= 7'd64;
      fine <= 8'd128;
      coarse <= COARSE_MID;
      measuring <= 1'b0;
      neighbour <= 1'b0;
      faster <= 1'b0;
      first_fine <= 8'd128;
      first_coarse <= COARSE_MID;
      clean <= 1'b0;
      first_window <= 1'b0;
      cal_fail <= 1'b0;
      acquire_count <= 9'd0;
      retried <= 1'b0;
      counted_fast <= 1'b0;
    end else begin
      state <= state_next;
      timer <= timer_next;
      bit_index <= bit_next;
      offset <= offset_next;
      fine <= fine_next;
      coarse <= coarse_next;
      measuring <= measuring_next;
      neighbour <= neighbour_next;
      faster <= faster_next;
      first_fine <= first_fine_next;
      first_coarse <= first_coarse_next;
      clean <= clean_next;
      first_window <= first_next;
      retried <= retried_next;
      counted_fast <= counted_next && state_next == FINE;

      // Count the cycles of acquisition in the loop state
      if (state_next != LOOP || lock)
        acquire_count <= 9'd0;
      else if (acquire_count != 9'd511)
        acquire_count <= acquire_count + 9'd1;

      if (control_write && control_enable && state == OFF)
        cal_fail <= 1'b0;
      else if (fail || move_fail)
        cal_fail <= 1'b1;
    end
  end

endmodule
