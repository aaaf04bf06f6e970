// Loop logic

module bosun_logic (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic        fb_a,
  /* verilator lint_off UNUSEDSIGNAL */
  // Only divider A is counted; divider B stays in the port list of the IP.
  input  logic        fb_b,
  /* verilator lint_on UNUSEDSIGNAL */
  input  logic        slow,
  input  logic        fast,
  input  logic        disagree,
  input  logic        mismatch,
  input  logic        reg_we,
  input  logic [3:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  output logic [15:0] reg_rdata,
  output logic        dco_en,
  output logic [5:0]  coarse,
  output logic [14:0] fine_therm,
  output logic [3:0]  fine_bin,
  output logic [7:0]  kick_slow,
  output logic [7:0]  kick_fast,
  output logic [4:0]  n_a,
  output logic [4:0]  n_b,
  output logic        arm_a,
  output logic        arm_b,
  output logic        clear,
  output logic        lock,
  output logic        cal_fail
);

  logic [1:0]  reset_sync;
  logic        reset_n;

  logic        control_write;
  logic        band_write;
  logic        integral_write;
  logic        step_write;
  logic        kick_step_write;
  logic [31:0] kick_table;
  logic [7:0]  step;
  logic [3:0]  resync_threshold;
  logic [3:0]  kick_units;
  logic [15:0] kick_ratio;

  logic        count_start;
  logic        count_busy;
  logic        count_done;
  logic [6:0]  count_edges;

  logic        sequencer_load;
  logic [15:0] sequencer_value;
  logic        restart;
  logic        running;
  logic        enter_warm;
  logic [2:0]  state_code;
  logic        step_learn;
  logic [5:0]  step_band;
  logic [15:0] step_value;

  logic [1:0]  kick_shift;
  logic [3:0]  step_shift;
  logic        low_gear;
  logic        pinned_loss;
  logic        pinned;
  logic        coarse_rail;

  logic        move_up;
  logic        move_down;
  logic [15:0] move_integral;
  logic        moving;
  logic [1:0]  move_kick_shift;
  logic [3:0]  move_step_shift;
  logic [1:0]  filter_kick_shift;
  logic [3:0]  filter_step_shift;
  logic [1:0]  move_count;
  logic        move_fail;
  logic [15:0] band_step;
  logic        settle_learn;
  logic [5:0]  settle_band;
  logic [15:0] settle_step;
  logic [15:0] kick_step;

  logic        integral_load;
  logic [15:0] integral_value;
  logic [15:0] integral;
  logic        resync;

  // Release reset at REF fall
  always_ff @(negedge ref_clk or negedge rst_n) begin
    if (!rst_n)
      reset_sync <= 2'b00;
    else
      reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n = reset_sync[1];

  // Take the gear of a band move from the mover
  assign filter_kick_shift = moving ? move_kick_shift : kick_shift;
  assign filter_step_shift = moving ? move_step_shift : step_shift;

  // Pin the fine code at its ends
  assign pinned = integral[15:8] == 8'h00 || integral[15:8] == 8'hff;
  assign coarse_rail = coarse == 6'd0 || coarse == 6'd63;

  // Load the integral from a register write or the sequencer, ahead of a band move
  assign integral_load = integral_write || sequencer_load;
  assign integral_value = integral_write ? reg_wdata : sequencer_value;

  bosun_regs registers (
    .ref_clk          (ref_clk),
    .reset_n          (reset_n),
    .reg_we           (reg_we),
    .reg_addr         (reg_addr),
    .reg_wdata        (reg_wdata),
    .disagree         (disagree),
    .enabled          (dco_en),
    .lock             (lock),
    .cal_fail         (cal_fail),
    .resync           (resync),
    .move_count       (move_count),
    .state_code       (state_code),
    .coarse           (coarse),
    .integral         (integral),
    .band_step        (band_step),
    .kick_step        (kick_step),
    .reg_rdata        (reg_rdata),
    .control_write    (control_write),
    .band_write       (band_write),
    .integral_write   (integral_write),
    .step_write       (step_write),
    .kick_step_write  (kick_step_write),
    .n_a              (n_a),
    .n_b              (n_b),
    .kick_table       (kick_table),
    .step             (step),
    .resync_threshold (resync_threshold),
    .kick_ratio       (kick_ratio)
  );

  bosun_counter counter (
    .ref_clk (ref_clk),
    .reset_n (reset_n),
    .fb_a    (fb_a),
    .start   (count_start),
    .busy    (count_busy),
    .done    (count_done),
    .edges   (count_edges)
  );

  bosun_sequencer sequencer (
    .ref_clk        (ref_clk),
    .reset_n        (reset_n),
    .control_write  (control_write),
    .control_enable (reg_wdata[0]),
    .control_warm   (reg_wdata[1]),
    .band_write     (band_write),
    .band_data      (reg_wdata[5:0]),
    .decision_slow  (slow),
    .decision_fast  (fast),
    .mismatch       (mismatch),
    .lock           (lock),
    .fine_code      (integral[15:8]),
    .moving         (moving),
    .pinned_loss    (pinned_loss),
    .move_up        (move_up),
    .move_down      (move_down),
    .move_fail      (move_fail),
    .long_wait      (n_a <= 5'd12),
    .count_busy     (count_busy),
    .count_done     (count_done),
    .count_edges    (count_edges),
    .count_start    (count_start),
    .coarse         (coarse),
    .integral_load  (sequencer_load),
    .integral_value (sequencer_value),
    .restart        (restart),
    .dco_en         (dco_en),
    .running        (running),
    .enter_warm     (enter_warm),
    .cal_fail       (cal_fail),
    .step_learn     (step_learn),
    .step_band      (step_band),
    .step_value     (step_value),
    .state_code     (state_code)
  );

  bosun_gears gears (
    .ref_clk       (ref_clk),
    .reset_n       (reset_n),
    .active        (running),
    .enter_warm    (enter_warm),
    .decision_slow (slow),
    .decision_fast (fast),
    .mismatch      (mismatch),
    .moving        (moving),
    .pinned        (pinned),
    .coarse_rail   (coarse_rail),
    .modulus       (n_a),
    .kick_units    (kick_units),
    .kick_shift    (kick_shift),
    .step_shift    (step_shift),
    .lock          (lock),
    .low_gear      (low_gear),
    .pinned_loss   (pinned_loss)
  );

  bosun_mover mover (
    .ref_clk         (ref_clk),
    .reset_n         (reset_n),
    .active          (running),
    .lock            (lock),
    .low_gear        (low_gear),
    .mismatch        (mismatch),
    .decision_slow   (slow),
    .decision_fast   (fast),
    .coarse          (coarse),
    .integral        (integral),
    .step_write      (step_write),
    .step_data       (reg_wdata),
    .step_learn      (step_learn),
    .step_group      (step_band[5:3]),
    .step_value      (step_value),
    .move_up         (move_up),
    .move_down       (move_down),
    .move_integral   (move_integral),
    .moving          (moving),
    .move_kick_shift (move_kick_shift),
    .move_step_shift (move_step_shift),
    .move_count      (move_count),
    .move_fail       (move_fail),
    .band_step       (band_step),
    .settle_learn    (settle_learn),
    .settle_band     (settle_band),
    .settle_step     (settle_step)
  );

  // Pick the kick from the load that the measured step implies
  bosun_kick kick (
    .ref_clk    (ref_clk),
    .reset_n    (reset_n),
    .coarse     (coarse),
    .fine       (integral[15:8]),
    .kick_table (kick_table),
    .learn      (settle_learn || step_learn),
    .learn_band (settle_learn ? settle_band : step_band),
    .learn_step (settle_learn ? settle_step : step_value),
    .write      (kick_step_write),
    .write_data (reg_wdata),
    .kick_step  (kick_step),
    .kick_units (kick_units)
  );

  bosun_filter filter (
    .ref_clk       (ref_clk),
    .reset_n       (reset_n),
    .track         (running),
    .lock          (lock),
    .decision_slow (slow),
    .decision_fast (fast),
    .kick_units    (kick_units),
    .kick_shift    (filter_kick_shift),
    .step          (step),
    .step_shift    (filter_step_shift),
    .load          (integral_load),
    .load_value    (integral_value),
    .move          (move_up || move_down),
    .move_value    (move_integral),
    .kick_ratio    (kick_ratio),
    .integral      (integral),
    .fine_therm    (fine_therm),
    .fine_bin      (fine_bin),
    .kick_slow     (kick_slow),
    .kick_fast     (kick_fast)
  );

  bosun_resync resynchroniser (
    .ref_clk   (ref_clk),
    .reset_n   (reset_n),
    .enabled   (dco_en),
    .mismatch  (mismatch),
    .threshold (resync_threshold),
    .restart   (restart),
    .clear     (clear),
    .arm_a     (arm_a),
    .arm_b     (arm_b),
    .resync    (resync)
  );

endmodule
