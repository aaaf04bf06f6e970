// Reset test of the loop logic

`timescale 1ns / 1ps

module reset_tb;

  localparam int RELEASES = 6;
  localparam int CYCLES_AFTER = 400;

  logic        ref_clk = 1'b0;
  logic        rst_n;
  logic        fb_a = 1'b0;
  logic        fb_b = 1'b0;
  logic        slow = 1'b0;
  logic        fast = 1'b0;
  logic        disagree = 1'b0;
  logic        mismatch = 1'b0;
  logic        reg_we = 1'b0;
  logic [3:0]  reg_addr = 4'd0;
  logic [15:0] reg_wdata = 16'd0;

  logic [15:0] reg_rdata;
  logic        dco_en;
  logic [5:0]  coarse;
  logic [14:0] fine_therm;
  logic [3:0]  fine_bin;
  logic [7:0]  kick_slow;
  logic [7:0]  kick_fast;
  logic [4:0]  n_a;
  logic [4:0]  n_b;
  logic        arm_a;
  logic        arm_b;
  logic        clear;
  logic        lock;
  logic        cal_fail;

  int unknown_outputs = 0;
  int samples = 0;
  int unknown_before_reset = 0;

  // Release points in ns after a REF rise, none of them on an edge
  real release_at [RELEASES] = '{3.7, 9.3, 11.1, 14.6, 19.2, 0.45};

  bosun_logic dut (
    .ref_clk    (ref_clk),
    .rst_n      (rst_n),
    .fb_a       (fb_a),
    .fb_b       (fb_b),
    .slow       (slow),
    .fast       (fast),
    .disagree   (disagree),
    .mismatch   (mismatch),
    .reg_we     (reg_we),
    .reg_addr   (reg_addr),
    .reg_wdata  (reg_wdata),
    .reg_rdata  (reg_rdata),
    .dco_en     (dco_en),
    .coarse     (coarse),
    .fine_therm (fine_therm),
    .fine_bin   (fine_bin),
    .kick_slow  (kick_slow),
    .kick_fast  (kick_fast),
    .n_a        (n_a),
    .n_b        (n_b),
    .arm_a      (arm_a),
    .arm_b      (arm_b),
    .clear      (clear),
    .lock       (lock),
    .cal_fail   (cal_fail)
  );

  // Run REF at 50 MHz and the dividers near it, on their own phases
  always #10 ref_clk = ~ref_clk;
  always #10.37 fb_a = ~fb_a;
  always #10.41 fb_b = ~fb_b;

  // Vary the detector and compare inputs away from the REF edges
  initial begin
    int k;
    k = 0;
    forever begin
      #7.3;
      k++;
      slow = k % 3 == 0;
      fast = k % 5 == 0;
      disagree = k % 7 == 0;
      mismatch = k % 11 < 3;
    end
  end

  // Count the unknown bits of one output
  function automatic int unknown_bits(input logic [15:0] value, input int width);
    int count;
    count = 0;
    for (int i = 0; i < width; i++)
      if (value[i] !== 1'b0 && value[i] !== 1'b1)
        count++;
    return count;
  endfunction

  function automatic int unknown_now();
    return unknown_bits(reg_rdata, 16) + unknown_bits({15'd0, dco_en}, 1)
         + unknown_bits({10'd0, coarse}, 6) + unknown_bits({1'b0, fine_therm}, 15)
         + unknown_bits({12'd0, fine_bin}, 4) + unknown_bits({8'd0, kick_slow}, 8)
         + unknown_bits({8'd0, kick_fast}, 8) + unknown_bits({11'd0, n_a}, 5)
         + unknown_bits({11'd0, n_b}, 5) + unknown_bits({15'd0, arm_a}, 1)
         + unknown_bits({15'd0, arm_b}, 1) + unknown_bits({15'd0, clear}, 1)
         + unknown_bits({15'd0, lock}, 1) + unknown_bits({15'd0, cal_fail}, 1);
  endfunction

  // Sample every output twice a cycle, 3 ns after each REF edge, over every register address
  task automatic sample_cycles(input int count);
    for (int i = 0; i < count; i++) begin
      @(posedge ref_clk);
      #3;
      unknown_outputs += unknown_now();
      samples++;
      @(negedge ref_clk);
      #3;
      if (!reg_we)
        reg_addr = 4'(i);
      #0.1;
      unknown_outputs += unknown_now();
      samples++;
    end
  endtask

  task automatic write(input logic [3:0] address, input logic [15:0] data);
    @(posedge ref_clk);
    #2;
    reg_we = 1'b1;
    reg_addr = address;
    reg_wdata = data;
    @(negedge ref_clk);
    #2;
    reg_we = 1'b0;
  endtask

  initial begin
    // Check that the count sees the unknown outputs before the first reset
    #0.2;
    unknown_before_reset = unknown_now();
    rst_n = 1'b0;
    $display("reset_tb: %0d unknown output bits before reset", unknown_before_reset);

    for (int r = 0; r < RELEASES; r++) begin
      // Hold reset for three cycles, then release it between REF edges
      repeat (3) @(posedge ref_clk);
      #(release_at[r]);
      rst_n = 1'b1;
      $display("reset_tb: released %.2f ns after a REF rise at %0t ps", release_at[r], $time);
      sample_cycles(8);

      // Start cold, warm or not at all, and keep sampling
      if (r % 3 == 0) begin
        write(4'd0, 16'h0051);
      end else if (r % 3 == 1) begin
        write(4'd2, 16'h0015);
        write(4'd3, 16'h7a80);
        write(4'd0, 16'h0053);
      end
      sample_cycles(CYCLES_AFTER);
      $display("reset_tb: %0d unknown output bits after release %0d", unknown_outputs, r + 1);

      // Assert reset again at an arbitrary point
      #(release_at[(r + 2) % RELEASES] + 1.3);
      rst_n = 1'b0;
      sample_cycles(2);
    end

    if (unknown_before_reset == 0)
      $fatal(1, "reset_tb: no unknown output before reset, so the count cannot be trusted");
    $display("reset_tb: %0d output samples", samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
