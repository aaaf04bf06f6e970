// Register block

module bosun_regs (
  input  logic        ref_clk,
  input  logic        reset_n,
  input  logic        reg_we,
  input  logic [3:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  input  logic        disagree,
  input  logic        enabled,
  input  logic        lock,
  input  logic        cal_fail,
  input  logic        resync,
  input  logic [1:0]  move_count,
  input  logic [2:0]  state_code,
  input  logic [5:0]  coarse,
  input  logic [15:0] integral,
  input  logic [15:0] band_step,
  input  logic [15:0] kick_step,
  output logic [15:0] reg_rdata,
  output logic        control_write,
  output logic        band_write,
  output logic        integral_write,
  output logic        step_write,
  output logic        kick_step_write,
  output logic [4:0]  n_a,
  output logic [4:0]  n_b,
  output logic [31:0] kick_table,
  output logic [7:0]  step,
  output logic [3:0]  resync_threshold,
  output logic [15:0] kick_ratio
);

  // The header also holds the constants of the kick lookup.
  /* verilator lint_off UNUSEDPARAM */
  `include "bosun_kick_table.svh"
  /* verilator lint_on UNUSEDPARAM */

  localparam logic [3:0] ADDR_CONTROL = 4'd0;
  localparam logic [3:0] ADDR_STATUS = 4'd1;
  localparam logic [3:0] ADDR_BAND = 4'd2;
  localparam logic [3:0] ADDR_INTEGRAL = 4'd3;
  localparam logic [3:0] ADDR_KICK_LOW = 4'd4;
  localparam logic [3:0] ADDR_KICK_HIGH = 4'd5;
  localparam logic [3:0] ADDR_STEP = 4'd6;
  localparam logic [3:0] ADDR_RESYNC = 4'd7;
  localparam logic [3:0] ADDR_BAND_STEP = 4'd8;
  localparam logic [3:0] ADDR_KICK_STEP = 4'd9;
  localparam logic [3:0] ADDR_KICK_RATIO = 4'd10;
  localparam logic [4:0] N_RESET = 5'd20;

  logic        enable;
  logic        warm_start;
  logic [15:0] kick_low;
  logic [15:0] kick_high;
  logic        lock_before;
  logic        lock_lost_sticky;
  logic [7:0]  disagree_count;
  logic [7:0]  resync_count;
  logic        status_write;
  logic        resync_write;

  // Divider B's modulus flops hold the complement, so that synthesis cannot merge them with
  // divider A's: a keep attribute on a variable does not reach the flop cells in Yosys.
  (* keep *) logic [4:0] modulus_a;
  (* keep *) logic [4:0] modulus_b_n;

  assign control_write = reg_we && reg_addr == ADDR_CONTROL;
  assign status_write = reg_we && reg_addr == ADDR_STATUS;
  assign band_write = reg_we && reg_addr == ADDR_BAND;
  assign integral_write = reg_we && reg_addr == ADDR_INTEGRAL;
  assign resync_write = reg_we && reg_addr == ADDR_RESYNC;
  assign step_write = reg_we && reg_addr == ADDR_BAND_STEP;
  assign kick_step_write = reg_we && reg_addr == ADDR_KICK_STEP;

  assign kick_table = {kick_high, kick_low};
  assign n_a = modulus_a;
  assign n_b = ~modulus_b_n;

  // Write the control registers
  always_ff @(negedge ref_clk or negedge reset_n) begin
    if (!reset_n) begin
      enable <= 1'b0;
      warm_start <= 1'b0;
      modulus_a <= N_RESET;
      modulus_b_n <= ~N_RESET;
      kick_low <= KICK_TABLE_RESET[15:0];
      kick_high <= KICK_TABLE_RESET[31:16];
      step <= 8'd2;  // S, the integral step in lock: 2/256 = 1/128 LSB
      resync_threshold <= 4'd8;
      kick_ratio <= KICK_RATIO_RESET;
    end else if (reg_we) begin
      case (reg_addr)
        ADDR_CONTROL: begin
          enable <= reg_wdata[0];
          warm_start <= reg_wdata[1];
          modulus_a <= reg_wdata[6:2];
          modulus_b_n <= ~reg_wdata[6:2];
        end
        ADDR_KICK_LOW:  kick_low <= reg_wdata;
        ADDR_KICK_HIGH: kick_high <= reg_wdata;
        ADDR_STEP:      step <= reg_wdata[7:0];
        ADDR_RESYNC:    resync_threshold <= reg_wdata[3:0];
        ADDR_KICK_RATIO: kick_ratio <= reg_wdata;
        default: ;
      endcase
    end
  end

  // Keep the status flags and counts
  // A loss of lock in the same cycle as a clearing write wins, so no event is missed. Lock
  // that falls because the loop was disabled is no loss.
  always_ff @(negedge ref_clk or negedge reset_n) begin
    if (!reset_n) begin
      lock_before <= 1'b0;
      lock_lost_sticky <= 1'b0;
      disagree_count <= 8'd0;
      resync_count <= 8'd0;
    end else begin
      lock_before <= lock;
      if (lock_before && !lock && enabled)
        lock_lost_sticky <= 1'b1;
      else if (status_write && reg_wdata[1])
        lock_lost_sticky <= 1'b0;

      if (status_write && reg_wdata[8])
        disagree_count <= 8'd0;
      else if (enabled && disagree && disagree_count != 8'hff)
        disagree_count <= disagree_count + 8'd1;

      if (resync_write && reg_wdata[8])
        resync_count <= 8'd0;
      else if (resync && resync_count != 8'hff)
        resync_count <= resync_count + 8'd1;
    end
  end

  // Read back
  always_comb begin
    case (reg_addr)
      ADDR_CONTROL:   reg_rdata = {9'd0, modulus_a, warm_start, enable};
      ADDR_STATUS:    reg_rdata = {disagree_count, state_code, move_count, cal_fail,
                                   lock_lost_sticky, lock};
      ADDR_BAND:      reg_rdata = {10'd0, coarse};
      ADDR_INTEGRAL:  reg_rdata = integral;
      ADDR_KICK_LOW:  reg_rdata = kick_low;
      ADDR_KICK_HIGH: reg_rdata = kick_high;
      ADDR_STEP:      reg_rdata = {8'd0, step};
      ADDR_RESYNC:    reg_rdata = {resync_count, 4'd0, resync_threshold};
      ADDR_BAND_STEP: reg_rdata = band_step;
      ADDR_KICK_STEP: reg_rdata = kick_step;
      ADDR_KICK_RATIO: reg_rdata = kick_ratio;
      default:        reg_rdata = 16'd0;
    endcase
  end

endmodule
