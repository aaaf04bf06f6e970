// Kick table reset values

// Low-gear kick in quarter units for each group of eight bands, entry i in bits 4i+3..4i, indexed
// by coarse[5:3]. Groups 0 to 7 take 3, 4, 5, 6, 6, 8, 8 and 8 quarter units. Half units cannot hold
// K between 2 and 3.5 ps per REF cycle at every N from 10 to 20 at the three corners, because
// group 2 then needs between 1.12 and 1.34 of them.
localparam logic [31:0] KICK_TABLE_RESET = 32'h8886_6543;
