// Kick table reset values

// The low-gear kick is picked by the switched load in fine LSB, coarse x step + fine, where the
// step is the coarse step that the logic measured, less the excess of a carry boundary. The load
// follows the MIM corner, so the entry does too. Group g starts at 512 g - 259 LSB, and every load
// from 3325 LSB up is in group 7.
// Groups 0 to 7 take 3, 3, 4, 5, 6, 7, 8 and 10 quarter units, which hold K within 2 to 3.5 ps per
// REF cycle at every N from 10 to 20 and every band at the three sign-off corners and the four
// crossings (DCO bench, schematic with estimated wiring), with the step up to 4 LSB off. The
// offset is the middle of the 245 to 273 LSB that allow that error. The tightest case is
// ff 125 C 1.71 V at N = 19 in band 16, 2.02 ps at 4 quarter units.

localparam logic [31:0] KICK_TABLE_RESET = 32'ha876_5433;
localparam int          KICK_LOAD_OFFSET = 259;
localparam int          KICK_GROUP_SHIFT = 9;

// Step reset value, 83 LSB at 8 fractional bits, the step of the bands that hold 1 GHz at tt
// (93 LSB at ss, 65 at ff)
localparam logic [15:0] KICK_STEP_RESET = 16'h5300;

// Excess step of a boundary in fine LSB by the trailing ones of its lower band, 0 to 5
// A carry switches the larger units' extra plate and wiring in, which adds about the same LSB at
// every corner, so it is taken off before the step scales the load.
localparam logic [47:0] KICK_CARRY_EXCESS = {8'd16, 8'd14, 8'd12, 8'd8, 8'd4, 8'd0};

// Fine LSB in kick codes, 8.8, that carries the integral's fraction on the slow half in lock
// Both banks are MOS gates on ring1, so the ratio reads 12.4 to 12.7 at the three corners and
// needs no trim. A 5 % error leaves a step of 0.05 LSB where the fine code carries.
localparam logic [15:0] KICK_RATIO_RESET = 16'h0c80;
