// Loop logic

module bosun_logic (
  input  logic        ref_clk,
  input  logic        rst_n,
  /* verilator lint_off UNUSEDSIGNAL */
  // No logic here reads the divider outputs, which stay in the port list of the IP.
  input  logic        fb_a,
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
  output logic [5:0]  kick_slow,
  output logic [5:0]  kick_fast,
  output logic [4:0]  n,
  output logic        arm,
  output logic        clear,
  output logic        lock,
  output logic        cal_fail
);

  logic [1:0]  reset_sync;
  logic        reset_n;
  logic        enable;
  logic        start;
  logic        start_warm;
  logic [15:0] kick_table;
  logic [3:0]  kick_units;
  logic [7:0]  step;
  logic        integral_write;
  logic [15:0] integral;
  logic        at_rail;
  logic [1:0]  kick_shift;
  logic [2:0]  step_shift;
  logic        lock_lost;

  // Release reset at REF fall
  always_ff @(negedge ref_clk or negedge rst_n) begin
    if (!rst_n)
      reset_sync <= 2'b00;
    else
      reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n = reset_sync[1];

  assign dco_en = enable;
  assign arm = 1'b0;
  assign clear = 1'b0;
  assign cal_fail = 1'b0;

  // Select the kick units of the band
  assign kick_units = coarse[5:4] == 2'd0 ? kick_table[3:0]
                    : coarse[5:4] == 2'd1 ? kick_table[7:4]
                    : coarse[5:4] == 2'd2 ? kick_table[11:8]
                    : kick_table[15:12];

  bosun_regs registers (
    .ref_clk        (ref_clk),
    .reset_n        (reset_n),
    .reg_we         (reg_we),
    .reg_addr       (reg_addr),
    .reg_wdata      (reg_wdata),
    .disagree       (disagree),
    .lock           (lock),
    .lock_lost      (lock_lost),
    .cal_fail       (cal_fail),
    .integral       (integral),
    .reg_rdata      (reg_rdata),
    .enable         (enable),
    .start          (start),
    .start_warm     (start_warm),
    .modulus        (n),
    .coarse         (coarse),
    .kick_table     (kick_table),
    .step           (step),
    .integral_write (integral_write)
  );

  bosun_gears gears (
    .ref_clk       (ref_clk),
    .reset_n       (reset_n),
    .enable        (enable),
    .start         (start),
    .start_warm    (start_warm),
    .decision_slow (slow),
    .decision_fast (fast),
    .mismatch      (mismatch),
    .at_rail       (at_rail),
    .kick_shift    (kick_shift),
    .step_shift    (step_shift),
    .lock          (lock),
    .lock_lost     (lock_lost)
  );

  bosun_filter filter (
    .ref_clk        (ref_clk),
    .reset_n        (reset_n),
    .enable         (enable),
    .decision_slow  (slow),
    .decision_fast  (fast),
    .kick_units     (kick_units),
    .kick_shift     (kick_shift),
    .step           (step),
    .step_shift     (step_shift),
    .integral_write (integral_write),
    .write_data     (reg_wdata),
    .integral       (integral),
    .at_rail        (at_rail),
    .fine_therm     (fine_therm),
    .fine_bin       (fine_bin),
    .kick_slow      (kick_slow),
    .kick_fast      (kick_fast)
  );

endmodule
