// Divider A edge counter

module bosun_counter (
  input  logic       ref_clk,
  input  logic       reset_n,
  input  logic       fb_a,
  input  logic       start,
  output logic       busy,
  output logic       done,
  output logic [6:0] edges
);

  localparam logic [5:0] WINDOW_LAST = 6'd63;
  localparam logic [3:0] DRAIN_LAST = 4'd15;

  logic       run;
  logic       draining;
  logic [5:0] window_count;
  logic [3:0] drain_count;
  logic [1:0] seen_sync;
  logic       seen;
  logic [2:0] run_sync;
  logic [6:0] count;

  assign busy = run || draining;

  // Count divider A's rising edges in its own domain
  // The window opens and closes through the same two-flop synchroniser, so both ends move
  // by the same latency and the count spans 64 REF cycles to within one edge. Reset is
  // released on REF, but every flop here holds its reset value until the window flag
  // arrives, so a release close to a divider edge is harmless.
  always_ff @(posedge fb_a or negedge reset_n) begin
    if (!reset_n) begin
      run_sync <= 3'b000;
      count <= 7'd0;
    end else begin
      run_sync <= {run_sync[1:0], run};
      if (run_sync[1] && !run_sync[2])
        count <= 7'd1;
      else if (run_sync[1] && count != 7'h7f)
        count <= count + 7'd1;
    end
  end

  // Time the window on REF and wait for the counter to stop
  // The count is read once the synchronised window flag has come back low. If divider A
  // never answered, the count reads 0; a divider that stops mid-window is read after
  // the drain limit.
  always_ff @(negedge ref_clk or negedge reset_n) begin
    if (!reset_n) begin
      run <= 1'b0;
      draining <= 1'b0;
      window_count <= 6'd0;
      drain_count <= 4'd0;
      seen_sync <= 2'b00;
      seen <= 1'b0;
      done <= 1'b0;
      edges <= 7'd0;
    end else begin
      seen_sync <= {seen_sync[0], run_sync[2]};
      done <= 1'b0;
      if (start && !busy) begin
        run <= 1'b1;
        window_count <= 6'd0;
        seen <= 1'b0;
      end else if (run) begin
        if (seen_sync[1])
          seen <= 1'b1;
        if (window_count == WINDOW_LAST) begin
          run <= 1'b0;
          draining <= 1'b1;
          drain_count <= 4'd0;
        end else begin
          window_count <= window_count + 6'd1;
        end
      end else if (draining) begin
        if (seen_sync[1])
          seen <= 1'b1;
        if ((seen && !seen_sync[1]) || drain_count == DRAIN_LAST) begin
          draining <= 1'b0;
          done <= 1'b1;
          edges <= seen || seen_sync[1] ? count : 7'd0;
        end else begin
          drain_count <= drain_count + 4'd1;
        end
      end
    end
  end

endmodule
