// Kick table reset values

// Kick units for each group of eight bands, entry i in bits 4i+3..4i, indexed by coarse[5:3]
// Units keep K near 10 ps per REF cycle at the kick unit measured at 500 to 1000 MHz at each corner.
localparam logic [31:0] KICK_TABLE_RESET = 32'h7776_5443;
