// Co-simulation wrapper

module bosun_cosim (
  input  logic [28:0] digital_in,
  output logic [31:0] digital_out_low,
  output logic [24:0] digital_out_high
);

  logic [56:0] digital_out;

  // The register read port stays out of the co-simulation, which never reads it.
  /* verilator lint_off UNUSEDSIGNAL */
  logic [15:0] reg_rdata;
  /* verilator lint_on UNUSEDSIGNAL */

  bosun_logic logic_core (
    .ref_clk    (digital_in[0]),
    .rst_n      (digital_in[1]),
    .slow       (digital_in[2]),
    .fast       (digital_in[3]),
    .disagree   (digital_in[4]),
    .mismatch   (digital_in[5]),
    .fb_a       (digital_in[6]),
    .fb_b       (digital_in[7]),
    .reg_we     (digital_in[8]),
    .reg_addr   (digital_in[12:9]),
    .reg_wdata  (digital_in[28:13]),
    .reg_rdata  (reg_rdata),
    .dco_en     (digital_out[0]),
    .coarse     (digital_out[6:1]),
    .fine_therm (digital_out[21:7]),
    .fine_bin   (digital_out[25:22]),
    .kick_slow  (digital_out[33:26]),
    .kick_fast  (digital_out[41:34]),
    .n_a        (digital_out[46:42]),
    .n_b        (digital_out[51:47]),
    .arm_a      (digital_out[52]),
    .arm_b      (digital_out[53]),
    .clear      (digital_out[54]),
    .lock       (digital_out[55]),
    .cal_fail   (digital_out[56])
  );

  // Split the outputs at 32 bits
  // The d_cosim shim reads output bits with a 32-bit shift, so a wider port
  // returns wrong values from bit 31 up.
  assign digital_out_low = digital_out[31:0];
  assign digital_out_high = digital_out[56:32];

endmodule
