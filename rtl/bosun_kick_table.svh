// Kick table reset values

// Low-gear kick in quarter units for each group of eight bands, entry i in bits 4i+3..4i, indexed
// by coarse[5:3]. Groups 0 to 7 take 3, 4, 5, 5, 6, 8, 9 and 9 quarter units, which hold K within
// 2.15 to 3.48 ps per REF cycle at every N from 10 to 20 and every band at the three corners (DCO
// bench, schematic with estimated wiring). Group 3 takes 5 since the DCO was resized for its wire
// estimates, because 6 reached 3.86 ps at ff and N = 19. Half units cannot hold group 2, whose K
// spans about 1.9 to 2.7 ps at 4 quarter units and 2.9 to 4.2 ps at 6.

localparam logic [31:0] KICK_TABLE_RESET = 32'h9986_5543;
