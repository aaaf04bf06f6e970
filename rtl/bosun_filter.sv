// Proportional-integral filter and fine-code modulator

module bosun_filter (
  input  logic        ref_clk,
  input  logic        reset_n,
  input  logic        track,
  input  logic        lock,
  input  logic        decision_slow,
  input  logic        decision_fast,
  input  logic [3:0]  kick_units,
  input  logic [1:0]  kick_shift,
  input  logic [7:0]  step,
  input  logic [3:0]  step_shift,
  input  logic        load,
  input  logic [15:0] load_value,
  input  logic        move,
  input  logic [15:0] move_value,
  input  logic [15:0] kick_ratio,
  output logic [15:0] integral,
  output logic [14:0] fine_therm,
  output logic [3:0]  fine_bin,
  output logic [7:0]  kick_slow,
  output logic [7:0]  kick_fast
);

  localparam logic [15:0] INTEGRAL_RESET = 16'h8000;
  localparam logic [15:0] INTEGRAL_TOP = 16'hffff;
  localparam logic [7:0]  KICK_HALF = 8'd255;

  logic [7:0]  fraction_sum;
  logic [15:0] offset_sum;
  logic        locked;
  logic        pass_slow;
  logic        pass_fast;
  logic [8:0]  kick_wide;
  logic [7:0]  kick_size;
  logic [16:0] step_wide;
  logic [16:0] raised;
  logic [16:0] lowered;
  logic [15:0] integral_next;
  logic [15:0] stepped_next;
  logic [8:0]  fraction_next;
  logic        carry;
  logic [7:0]  fine_code;
  logic [23:0] offset_exact;
  logic [16:0] offset_next;
  logic [8:0]  offset;
  logic [9:0]  slow_wide;
  logic [7:0]  slow_code;

  // Compare rather than convert, so that an unknown level stays unknown in simulation
  function automatic logic [14:0] thermometer(input logic [3:0] level);
    for (int i = 0; i < 15; i++)
      thermometer[i] = level > 4'(i);
  endfunction

  assign pass_slow = track && decision_slow && !decision_fast;
  assign pass_fast = track && decision_fast && !decision_slow;

  // Scale the kick by the gear's code, clipped to one kick half
  // The widest kick is 32 times entry 15 (480), so nine bits hold it before the clip.
  always_comb begin
    case (kick_shift)
      2'd0:    kick_wide = {5'd0, kick_units};
      2'd1:    kick_wide = {3'd0, kick_units, 2'b00};
      2'd2:    kick_wide = {2'd0, kick_units, 3'b000} + {3'd0, kick_units, 2'b00};
      default: kick_wide = {kick_units, 5'b00000};
    endcase
  end
  assign kick_size = kick_wide > {1'b0, KICK_HALF} ? KICK_HALF : kick_wide[7:0];

  // Integrate with saturation
  assign step_wide = {9'd0, step} << step_shift;
  assign raised = {1'b0, integral} + step_wide;
  assign lowered = {1'b0, integral} - step_wide;

  // A load or a band move replaces the decision of its cycle.
  assign stepped_next = load ? load_value
                      : pass_slow ? (raised[16] ? INTEGRAL_TOP : raised[15:0])
                      : pass_fast ? (lowered[16] ? 16'h0000 : lowered[15:0])
                      : integral;
  assign integral_next = !load && move ? move_value : stepped_next;

  // Dither the fine LSB from the fraction outside lock
  assign locked = track && lock;
  // Band moves come only in lock, so the dither leaves them out. That keeps the mover's
  // decision, which follows the dividers' mismatch of the same cycle, off the carry's path.
  assign fraction_next = {1'b0, fraction_sum} + {1'b0, stepped_next[7:0]};
  assign carry = track && !locked && fraction_next[8];
  assign fine_code = locked ? (load ? load_value[15:8] : move ? move_value[15:8] : integral[15:8])
                   : carry && stepped_next[15:8] != 8'hff ? stepped_next[15:8] + 8'd1
                   : stepped_next[15:8];

  // Carry the fraction on the slow kick half in lock
  // The ratio is kick codes per fine LSB in 8.8, so the product's top byte is whole kick codes
  // and the two bytes below it are dithered. The product is taken from the registered integral,
  // because from integral_next it would sit on the half-cycle path from the decisions. In lock the
  // fine code therefore follows the registered integral too, so that a carry reaches both codes in
  // the same cycle, and the integral's steps of 1/128 LSB reach the DCO one REF cycle late. A load
  // reaches the fine code at once, because a band move changes the coarse code in the same cycle,
  // and its fraction reaches the offset a cycle later.
  assign offset_exact = integral[7:0] * kick_ratio;
  assign offset_next = {1'b0, offset_sum} + {1'b0, offset_exact[15:0]};
  assign offset = locked ? {1'b0, offset_exact[23:16]} + {8'd0, offset_next[16]} : 9'd0;

  // Add a slow kick on top of the offset, clipped to the half
  assign slow_wide = {1'b0, offset} + (pass_slow ? {2'b00, kick_size} : 10'd0);
  assign slow_code = slow_wide > {2'b00, KICK_HALF} ? KICK_HALF : slow_wide[7:0];

  // Register the codes at REF fall
  always_ff @(negedge ref_clk or negedge reset_n) begin
    if (!reset_n) begin
      integral <= INTEGRAL_RESET;
      fraction_sum <= 8'd0;
      offset_sum <= 16'd0;
      fine_therm <= thermometer(INTEGRAL_RESET[15:12]);
      fine_bin <= INTEGRAL_RESET[11:8];
      kick_slow <= 8'd0;
      kick_fast <= KICK_HALF;
    end else begin
      integral <= integral_next;
      fraction_sum <= track && !locked ? fraction_next[7:0] : 8'd0;
      offset_sum <= locked ? offset_next[15:0] : 16'd0;
      fine_therm <= thermometer(fine_code[7:4]);
      fine_bin <= fine_code[3:0];
      kick_slow <= slow_code;
      kick_fast <= pass_fast ? KICK_HALF - kick_size : KICK_HALF;
    end
  end

endmodule
