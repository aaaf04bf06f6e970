// Kick table reset values

// Kick units for each group of eight bands, entry i in bits 4i+3..4i, indexed by coarse[5:3]
// One unit in groups 0 to 3 and two in groups 4 to 7 hold K within about 1.6 to 4.0 ps per REF cycle at
// every N from 10 to 20 at the three corners, which keeps the model's bandwidth under 5 MHz. Whole
// units of today's kick cannot hold 2 to 3.5 ps: the slowest bands of a group at one corner share it
// with the fastest at another, and the kick per period moves by a quarter across a band's fine range.
localparam logic [31:0] KICK_TABLE_RESET = 32'h2222_1111;
