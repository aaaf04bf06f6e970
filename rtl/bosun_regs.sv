// Register block

module bosun_regs (
  input  logic        ref_clk,
  input  logic        reset_n,
  input  logic        reg_we,
  input  logic [3:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  input  logic        disagree,
  input  logic        lock,
  input  logic        lock_lost,
  input  logic        cal_fail,
  input  logic [15:0] integral,
  output logic [15:0] reg_rdata,
  output logic        enable,
  output logic        start,
  output logic        start_warm,
  output logic [4:0]  modulus,
  output logic [5:0]  coarse,
  output logic [15:0] kick_table,
  output logic [7:0]  step,
  output logic        integral_write
);

  localparam logic [3:0] ADDR_CONTROL = 4'd0;
  localparam logic [3:0] ADDR_STATUS = 4'd1;
  localparam logic [3:0] ADDR_BAND = 4'd2;
  localparam logic [3:0] ADDR_INTEGRAL = 4'd3;
  localparam logic [3:0] ADDR_KICK_TABLE = 4'd4;
  localparam logic [3:0] ADDR_STEP = 4'd5;
  localparam logic [3:0] ADDR_RESYNC = 4'd6;

  logic       warm_start;
  logic       lock_lost_sticky;
  logic [7:0] disagree_count;
  logic [3:0] resync_threshold;
  logic       status_write;

  assign status_write = reg_we && reg_addr == ADDR_STATUS;
  assign integral_write = reg_we && reg_addr == ADDR_INTEGRAL;
  assign start = reg_we && reg_addr == ADDR_CONTROL && reg_wdata[0];
  assign start_warm = reg_wdata[1];

  // Write the control registers
  always_ff @(negedge ref_clk or negedge reset_n) begin
    if (!reset_n) begin
      enable <= 1'b0;
      warm_start <= 1'b0;
      modulus <= 5'd20;
      coarse <= 6'd32;
      kick_table <= 16'h1111;
      step <= 8'd8;
      resync_threshold <= 4'd8;
    end else if (reg_we) begin
      case (reg_addr)
        ADDR_CONTROL: begin
          enable <= reg_wdata[0];
          warm_start <= reg_wdata[1];
          modulus <= reg_wdata[6:2];
        end
        ADDR_BAND:       coarse <= reg_wdata[5:0];
        ADDR_KICK_TABLE: kick_table <= reg_wdata;
        ADDR_STEP:       step <= reg_wdata[7:0];
        ADDR_RESYNC:     resync_threshold <= reg_wdata[3:0];
        default: ;
      endcase
    end
  end

  // Keep the status flags and counts
  // A loss of lock in the same cycle as a clearing write wins, so no event is missed.
  always_ff @(negedge ref_clk or negedge reset_n) begin
    if (!reset_n) begin
      lock_lost_sticky <= 1'b0;
      disagree_count <= 8'd0;
    end else begin
      if (lock_lost)
        lock_lost_sticky <= 1'b1;
      else if (status_write && reg_wdata[1])
        lock_lost_sticky <= 1'b0;

      if (status_write && reg_wdata[8])
        disagree_count <= 8'd0;
      else if (enable && disagree && disagree_count != 8'hff)
        disagree_count <= disagree_count + 8'd1;
    end
  end

  // Read back
  always_comb begin
    case (reg_addr)
      ADDR_CONTROL:    reg_rdata = {9'd0, modulus, warm_start, enable};
      ADDR_STATUS:     reg_rdata = {disagree_count, 5'd0, cal_fail, lock_lost_sticky, lock};
      ADDR_BAND:       reg_rdata = {10'd0, coarse};
      ADDR_INTEGRAL:   reg_rdata = integral;
      ADDR_KICK_TABLE: reg_rdata = kick_table;
      ADDR_STEP:       reg_rdata = {8'd0, step};
      ADDR_RESYNC:     reg_rdata = {12'd0, resync_threshold};
      default:         reg_rdata = 16'd0;
    endcase
  end

endmodule
