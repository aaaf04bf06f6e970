// Kick table reset values

// Low-gear kick in quarter units for each group of eight bands, entry i in bits 4i+3..4i, indexed
// by coarse[5:3]. Groups 0 to 7 take 3, 4, 5, 6, 6, 8, 9 and 9 quarter units, which hold K within
// 2.04 to 3.44 ps per REF cycle at every N from 10 to 20 and every band at the three corners (DCO
// bench, schematic). Groups 0 to 3 hold it at one value each, and half units cannot hold group 2,
// whose K spans 1.76 to 2.63 ps at 4 quarter units and 2.68 to 3.99 ps at 6. No band of group 7
// reaches 500 MHz at these corners, so it repeats group 6.
localparam logic [31:0] KICK_TABLE_RESET = 32'h9986_6543;
