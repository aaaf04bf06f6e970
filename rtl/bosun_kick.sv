// Kick table lookup

module bosun_kick (
  input  logic        ref_clk,
  input  logic        reset_n,
  input  logic [5:0]  coarse,
  input  logic [7:0]  fine,
  input  logic [31:0] kick_table,
  input  logic        learn,
  input  logic [5:0]  learn_band,
  input  logic [15:0] learn_step,
  input  logic        write,
  input  logic [15:0] write_data,
  output logic [15:0] kick_step,
  output logic [3:0]  kick_units
);

  // The header also holds the table's reset value, which the register block takes.
  /* verilator lint_off UNUSEDPARAM */
  `include "bosun_kick_table.svh"
  /* verilator lint_on UNUSEDPARAM */

  localparam logic [15:0] STEP_LOW = 16'h1000;
  localparam logic [15:0] STEP_HIGH = 16'hc000;
  localparam logic [15:0] LOAD_OFFSET = 16'(KICK_LOAD_OFFSET);

  logic [2:0]  ones;
  logic [7:0]  excess;
  logic [15:0] corrected;
  /* verilator lint_off UNUSEDSIGNAL */
  // The load drops the step's fraction after the product.
  logic [21:0] coarse_load;
  /* verilator lint_on UNUSEDSIGNAL */
  logic [15:0] load;
  logic [15:0] group_wide;
  logic [2:0]  group;

  // Count the trailing ones of the boundary's lower band, up to the five of band 31
  always_comb begin
    ones = 3'd0;
    for (int i = 0; i < 5; i++)
      if (learn_band[i] && ones == 3'(i))
        ones = 3'(i + 1);
  end

  assign excess = KICK_CARRY_EXCESS[8 * ones +: 8];
  assign corrected = learn_step - {excess, 8'h00};

  // Keep the last plausible step, or a register write
  always_ff @(negedge ref_clk or negedge reset_n) begin
    if (!reset_n)
      kick_step <= KICK_STEP_RESET;
    else if (write)
      kick_step <= write_data;
    else if (learn && learn_step >= STEP_LOW && learn_step < STEP_HIGH)
      kick_step <= corrected;
  end

  // Weigh the switched load in fine LSB and pick its group
  // The load stays under 16 384 LSB (63 x 255 + 255), so 16 bits hold it with the offset.
  assign coarse_load = 22'(coarse) * 22'(kick_step);
  assign load = {2'b00, coarse_load[21:8]} + {8'd0, fine};
  assign group_wide = (load + LOAD_OFFSET) >> KICK_GROUP_SHIFT;
  assign group = group_wide > 16'd7 ? 3'd7 : group_wide[2:0];

  // Register the entry, because the product above and the gears' kick sum behind it do not fit in
  // one REF cycle at the slow corner. The kick follows a change of group one cycle late.
  always_ff @(negedge ref_clk or negedge reset_n) begin
    if (!reset_n)
      kick_units <= KICK_TABLE_RESET[3:0];
    else
      kick_units <= kick_table[4 * group +: 4];
  end

endmodule
