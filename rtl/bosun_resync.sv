// Divider resynchronisation

module bosun_resync (
  input  logic       ref_clk,
  input  logic       reset_n,
  input  logic       enabled,
  input  logic       mismatch,
  input  logic [3:0] threshold,
  input  logic       restart,
  output logic       clear,
  output logic       arm_a,
  output logic       arm_b,
  output logic       resync
);

  logic [3:0] run_length;

  // Divider B's arm flop holds the complement, so that synthesis cannot merge it with
  // divider A's: a keep attribute on a variable does not reach the flop cell in Yosys.
  (* keep *) logic arm_a_flop;
  (* keep *) logic arm_b_flop_n;

  // Arm on the threshold's mismatching cycle; a threshold of 0 acts as 1
  assign resync = enabled && mismatch && run_length + 4'd1 >= threshold;

  always_ff @(negedge ref_clk or negedge reset_n) begin
    if (!reset_n) begin
      clear <= 1'b0;
      run_length <= 4'd0;
      arm_a_flop <= 1'b0;
      arm_b_flop_n <= 1'b1;
    end else begin
      clear <= !clear;
      if (resync || !enabled || !mismatch)
        run_length <= 4'd0;
      else if (run_length != 4'd15)
        run_length <= run_length + 4'd1;
      arm_a_flop <= resync || restart;
      arm_b_flop_n <= !(resync || restart);
    end
  end

  assign arm_a = arm_a_flop;
  assign arm_b = !arm_b_flop_n;

endmodule
