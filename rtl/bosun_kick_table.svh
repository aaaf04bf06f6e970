// Kick table reset values

// Kick units for each group of eight bands, entry i in bits 4i+3..4i, indexed by coarse[5:3]
// Units keep K near 2 to 4 ps per REF cycle from 500 to 1000 MHz at each corner, so that the
// loop bandwidth of the 10 ps tone stays under 5 MHz.
localparam logic [31:0] KICK_TABLE_RESET = 32'h3322_2111;
