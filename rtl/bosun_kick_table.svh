// Kick table reset values

// Kick units for each group of eight bands, entry i in bits 4i+3..4i, indexed by coarse[5:3]
localparam logic [31:0] KICK_TABLE_RESET = 32'h1111_1111;
