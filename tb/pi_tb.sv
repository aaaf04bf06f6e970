// Loop logic testbench

`timescale 1ns / 1ps

module pi_tb;

  // Gears as seen from the ports
  localparam int G8 = 0;
  localparam int G4 = 1;
  localparam int G2 = 2;
  localparam int G1 = 3;
  localparam int LOW = 4;
  localparam int BOOST = 5;

  localparam logic [3:0] CONTROL = 4'd0;
  localparam logic [3:0] STATUS = 4'd1;
  localparam logic [3:0] BAND = 4'd2;
  localparam logic [3:0] INTEGRAL = 4'd3;
  localparam logic [3:0] KICK_TABLE = 4'd4;
  localparam logic [3:0] STEP = 4'd5;
  localparam logic [3:0] RESYNC = 4'd6;

  localparam logic [15:0] CONTROL_RESET = 16'h0050;

  logic        ref_clk;
  logic        rst_n = 1'b1;
  logic        fb_a = 1'b0;
  logic        fb_b = 1'b0;
  logic        slow = 1'b0;
  logic        fast = 1'b0;
  logic        disagree = 1'b0;
  logic        mismatch = 1'b0;
  logic        reg_we = 1'b0;
  logic [3:0]  reg_addr = INTEGRAL;
  logic [15:0] reg_wdata = 16'd0;

  logic [15:0] reg_rdata;
  logic        dco_en;
  logic [5:0]  coarse;
  logic [14:0] fine_therm;
  logic [3:0]  fine_bin;
  logic [5:0]  kick_slow;
  logic [5:0]  kick_fast;
  logic [4:0]  n;
  logic        arm;
  logic        clear;
  logic        lock;
  logic        cal_fail;

  logic [28:0] packed_in;
  logic [31:0] packed_low;
  logic [30:0] packed_high;

  int passed = 0;
  int failed = 0;
  int wrapper_cycles = 0;
  int wrapper_errors = 0;
  bit comparing = 1'b0;
  int kick_units = 1;
  int step_size = 8;
  int last_sign = 0;

  initial begin
    ref_clk = 1'b0;
    forever #10 ref_clk = ~ref_clk;
  end

  bosun_logic dut (
    .ref_clk    (ref_clk),
    .rst_n      (rst_n),
    .fb_a       (fb_a),
    .fb_b       (fb_b),
    .slow       (slow),
    .fast       (fast),
    .disagree   (disagree),
    .mismatch   (mismatch),
    .reg_we     (reg_we),
    .reg_addr   (reg_addr),
    .reg_wdata  (reg_wdata),
    .reg_rdata  (reg_rdata),
    .dco_en     (dco_en),
    .coarse     (coarse),
    .fine_therm (fine_therm),
    .fine_bin   (fine_bin),
    .kick_slow  (kick_slow),
    .kick_fast  (kick_fast),
    .n          (n),
    .arm        (arm),
    .clear      (clear),
    .lock       (lock),
    .cal_fail   (cal_fail)
  );

  // Run the co-simulation wrapper alongside
  assign packed_in = {reg_wdata, reg_addr, reg_we, fb_b, fb_a, mismatch, disagree, fast, slow,
                      rst_n, ref_clk};

  bosun_cosim wrapper (
    .digital_in       (packed_in),
    .digital_out_low  (packed_low),
    .digital_out_high (packed_high)
  );

  function automatic int kick_multiple(input int gear);
    case (gear)
      G8:      return 8;
      G4:      return 4;
      G2:      return 2;
      BOOST:   return 4;
      default: return 1;
    endcase
  endfunction

  function automatic int step_multiple(input int gear);
    case (gear)
      G8:      return 16;
      G4:      return 4;
      G2:      return 2;
      default: return 1;
    endcase
  endfunction

  function automatic string gear_name(input int gear);
    case (gear)
      G8:      return "8K";
      G4:      return "4K";
      G2:      return "2K";
      G1:      return "1K";
      LOW:     return "low gear";
      default: return "boost";
    endcase
  endfunction

  function automatic logic [7:0] fraction_case(input int k);
    case (k)
      0:       return 8'h00;
      1:       return 8'h01;
      2:       return 8'h40;
      3:       return 8'h55;
      4:       return 8'h80;
      5:       return 8'hc0;
      6:       return 8'hff;
      default: return 8'h80;
    endcase
  endfunction

  function automatic int fine_code();
    return $countones(fine_therm) * 16 + int'(fine_bin);
  endfunction

  task automatic check(input bit ok, input string what);
    if (ok) begin
      passed++;
    end else begin
      failed++;
      $display("pi_tb: FAIL at %0t ns: %s", $time, what);
    end
  endtask

  task automatic check_value(input string what, input int got, input int expected);
    check(got == expected, $sformatf("%s is %0d, expected %0d", what, got, expected));
  endtask

  // Compare the wrapper with the core after every edge
  task automatic compare_wrapper();
    if (!comparing)
      return;
    wrapper_cycles++;
    if ({packed_high, packed_low} !== {reg_rdata, cal_fail, lock, clear, arm, n, kick_fast,
                                       kick_slow, fine_bin, fine_therm, coarse, dco_en})
      wrapper_errors++;
  endtask

  // Let one REF fall pass, then settle
  task automatic tick();
    @(negedge ref_clk);
    #1;
    compare_wrapper();
  endtask

  task automatic read(input logic [3:0] address, output int value);
    reg_addr = address;
    #1;
    value = int'(reg_rdata);
  endtask

  task automatic write(input logic [3:0] address, input logic [15:0] data);
    reg_we = 1'b1;
    reg_addr = address;
    reg_wdata = data;
    tick();
    reg_we = 1'b0;
    reg_wdata = 16'd0;
  endtask

  task automatic check_register(input logic [3:0] address, input int expected, input string what);
    int value;
    read(address, value);
    check_value(what, value, expected);
  endtask

  // Apply one decision (+1 slow, -1 fast, 0 hold) and check kick and integral
  task automatic decide(input int sign, input int gear, input string what);
    int start_value;
    int end_value;
    int kick;
    int expected;
    read(INTEGRAL, start_value);
    slow = sign > 0;
    fast = sign < 0;
    tick();
    slow = 1'b0;
    fast = 1'b0;

    kick = kick_multiple(gear) * kick_units;
    if (kick > 63)
      kick = 63;
    expected = start_value + sign * step_multiple(gear) * step_size;
    if (expected < 0)
      expected = 0;
    if (expected > 65535)
      expected = 65535;

    check_value($sformatf("%s, %s, kick_slow", what, gear_name(gear)), int'(kick_slow),
                sign > 0 ? kick : 0);
    check_value($sformatf("%s, %s, kick_fast", what, gear_name(gear)), int'(kick_fast),
                sign < 0 ? 63 - kick : 63);
    read(INTEGRAL, end_value);
    check_value($sformatf("%s, %s, integral", what, gear_name(gear)), end_value, expected);
    if (sign != 0)
      last_sign = sign;
  endtask

  task automatic hold(input int count, input string what);
    for (int i = 0; i < count; i++)
      decide(0, LOW, what);
  endtask

  task automatic alternate(input int count, input int gear, input string what);
    for (int i = 0; i < count; i++)
      decide(last_sign > 0 ? -1 : 1, gear, $sformatf("%s %0d", what, i + 1));
  endtask

  task automatic same(input int count, input int sign, input int gear, input string what);
    for (int i = 0; i < count; i++)
      decide(sign, gear, $sformatf("%s %0d", what, i + 1));
  endtask

  // Begin a run of the given sign with the next passed decision
  task automatic fresh_run(input int sign, input int gear);
    if (last_sign == sign)
      decide(-sign, gear, "run break");
  endtask

  // Disable, load codes and restart the loop
  task automatic restart(input bit warm, input logic [5:0] band, input logic [15:0] integral,
                         input logic [15:0] units, input logic [7:0] step);
    write(CONTROL, CONTROL_RESET);
    write(BAND, {10'd0, band});
    write(INTEGRAL, integral);
    write(KICK_TABLE, units);
    write(STEP, {8'd0, step});
    write(CONTROL, CONTROL_RESET | {14'd0, warm, 1'b1});
    kick_units = int'(units[4 * band[5:4] +: 4]);
    step_size = int'(step);
    last_sign = 0;
  endtask

  task automatic check_reset_values(input string what);
    check(!$isunknown({reg_rdata, dco_en, coarse, fine_therm, fine_bin, kick_slow, kick_fast, n,
                       arm, clear, lock, cal_fail}), {what, ", no unknown output"});
    check_value({what, ", dco_en"}, int'(dco_en), 0);
    check_value({what, ", coarse"}, int'(coarse), 32);
    check_value({what, ", fine_therm"}, int'(fine_therm), 'h00ff);
    check_value({what, ", fine_bin"}, int'(fine_bin), 0);
    check_value({what, ", kick_slow"}, int'(kick_slow), 0);
    check_value({what, ", kick_fast"}, int'(kick_fast), 63);
    check_value({what, ", n"}, int'(n), 20);
    check_value({what, ", arm"}, int'(arm), 0);
    check_value({what, ", clear"}, int'(clear), 0);
    check_value({what, ", lock"}, int'(lock), 0);
    check_value({what, ", cal_fail"}, int'(cal_fail), 0);
    check_register(CONTROL, 'h0050, {what, ", CONTROL"});
    check_register(STATUS, 0, {what, ", STATUS"});
    check_register(BAND, 32, {what, ", BAND"});
    check_register(INTEGRAL, 'h8000, {what, ", INTEGRAL"});
    check_register(KICK_TABLE, 'h1111, {what, ", KICK_TABLE"});
    check_register(STEP, 8, {what, ", STEP"});
    check_register(RESYNC, 8, {what, ", RESYNC"});
    for (int address = 7; address < 16; address++)
      check_register(4'(address), 0, $sformatf("%s, register %0d", what, address));
  endtask

  initial begin
    int value;
    int sum;

    // Check reset values
    // Reset is asserted after two REF edges so that it is an edge in a two-state
    // simulator too.
    $display("pi_tb: reset values");
    tick();
    tick();
    #4 rst_n = 1'b0;
    #1;
    comparing = 1'b1;
    check_reset_values("power-on reset");
    rst_n = 1'b1;
    tick();
    tick();
    check_value("vector width in", $bits(packed_in), 29);
    check_value("vector width out", $bits(packed_low) + $bits(packed_high), 63);

    // Decode every fine code while the loop is disabled
    $display("pi_tb: fine decode");
    for (int code = 0; code < 256; code++) begin
      write(INTEGRAL, 16'(code * 256 + (code % 3 == 0 ? 255 : 0)));
      check_value($sformatf("fine %0d, fine_therm", code), int'(fine_therm),
                  (1 << (code / 16)) - 1);
      check_value($sformatf("fine %0d, fine_bin", code), int'(fine_bin), code % 16);
    end

    // Write and read back every register
    $display("pi_tb: register access");
    write(BAND, 16'hffff);
    check_register(BAND, 'h003f, "BAND");
    check_value("BAND, coarse", int'(coarse), 63);
    write(KICK_TABLE, 16'h9a5c);
    check_register(KICK_TABLE, 'h9a5c, "KICK_TABLE");
    write(STEP, 16'hff37);
    check_register(STEP, 'h0037, "STEP");
    write(RESYNC, 16'hfff5);
    check_register(RESYNC, 'h0005, "RESYNC");
    write(CONTROL, 16'hffae);
    check_register(CONTROL, 'h002e, "CONTROL");
    check_value("CONTROL, n", int'(n), 11);
    check_value("CONTROL, dco_en", int'(dco_en), 0);
    write(STATUS, 16'hfffd);
    check_register(STATUS, 0, "STATUS");
    for (int address = 7; address < 16; address++) begin
      write(4'(address), 16'hffff);
      check_register(4'(address), 0, $sformatf("register %0d", address));
    end
    write(CONTROL, CONTROL_RESET);
    write(STEP, 16'h0008);
    write(RESYNC, 16'h0008);

    // Start warm from the band and integral registers
    $display("pi_tb: warm start");
    write(BAND, 16'h002a);
    write(INTEGRAL, 16'h5a40);
    write(KICK_TABLE, 16'h4321);
    check_value("before warm start, dco_en", int'(dco_en), 0);
    check_value("before warm start, lock", int'(lock), 0);
    write(CONTROL, 16'h0053);
    check_value("warm start, dco_en", int'(dco_en), 1);
    check_value("warm start, lock", int'(lock), 1);
    check_value("warm start, coarse", int'(coarse), 42);
    check_value("warm start, n", int'(n), 20);
    check_register(STATUS, 1, "warm start, STATUS");
    check_register(INTEGRAL, 'h5a40, "warm start, INTEGRAL");
    kick_units = 3;
    step_size = 8;
    last_sign = 0;
    for (int i = 1; i <= 8; i++) begin
      hold(1, "warm start hold");
      check_value($sformatf("warm start hold %0d, fine code", i), fine_code(), i % 4 == 0 ? 91 : 90);
    end
    alternate(4, LOW, "warm start pass");
    fresh_run(1, LOW);
    same(8, 1, LOW, "warm start run to eight");
    decide(1, BOOST, "warm start boost");
    decide(-1, BOOST, "warm start boost ended");
    write(CONTROL, 16'h0037);
    check_value("modulus 13, n", int'(n), 13);
    check_value("modulus 13, lock", int'(lock), 1);
    check_value("modulus 13, dco_en", int'(dco_en), 1);
    write(CONTROL, 16'h0053);
    check_value("modulus 20, n", int'(n), 20);

    // Show each decision on the kick bank in every band quarter
    $display("pi_tb: kick outputs");
    for (int quarter = 0; quarter < 4; quarter++) begin
      write(BAND, 16'(quarter * 16 + 5));
      kick_units = quarter + 1;
      decide(1, LOW, $sformatf("quarter %0d slow", quarter));
      decide(-1, LOW, $sformatf("quarter %0d fast", quarter));
      decide(0, LOW, $sformatf("quarter %0d hold", quarter));
      read(INTEGRAL, value);
      slow = 1'b1;
      fast = 1'b1;
      tick();
      slow = 1'b0;
      fast = 1'b0;
      check_value($sformatf("quarter %0d both, kick_slow", quarter), int'(kick_slow), 0);
      check_value($sformatf("quarter %0d both, kick_fast", quarter), int'(kick_fast), 63);
      check_register(INTEGRAL, value, $sformatf("quarter %0d both, INTEGRAL", quarter));
    end

    // Saturate the integral at both rails
    $display("pi_tb: saturation");
    restart(1'b1, 6'd0, 16'hfffc, 16'h0002, 8'd8);
    decide(1, LOW, "top rail");
    check_value("top rail, fine code", fine_code(), 255);
    for (int i = 0; i < 3; i++) begin
      decide(0, LOW, "top rail hold");
      check_value("top rail hold, fine code", fine_code(), 255);
    end
    decide(-1, LOW, "off top rail");
    write(INTEGRAL, 16'h0004);
    decide(-1, LOW, "bottom rail");
    check_value("bottom rail, fine code", fine_code(), 0);
    decide(1, LOW, "off bottom rail");
    restart(1'b0, 6'd0, 16'hf800, 16'h000f, 8'hff);
    decide(1, G8, "top rail in 8K");
    decide(-1, G8, "off top rail in 8K");
    write(INTEGRAL, 16'h0800);
    decide(-1, G8, "bottom rail in 8K");

    // Average the fine code over 256 holds
    $display("pi_tb: delta-sigma average");
    restart(1'b1, 6'd0, 16'h6400, 16'h0002, 8'd8);
    for (int k = 0; k < 8; k++) begin
      logic [7:0] whole;
      logic [7:0] fraction;
      int stray;
      whole = k == 7 ? 8'hff : 8'd100;
      fraction = fraction_case(k);
      write(INTEGRAL, {whole, fraction});
      sum = 0;
      stray = 0;
      for (int i = 0; i < 256; i++) begin
        tick();
        sum += fine_code();
        if (fine_code() != int'(whole) && fine_code() != int'(whole) + 1)
          stray++;
      end
      check_value($sformatf("integral %02x.%02x, fine code sum over 256", whole, fraction), sum,
                  whole == 8'hff ? 256 * 255 : 256 * int'(whole) + int'(fraction));
      check_value($sformatf("integral %02x.%02x, codes off the two nearest", whole, fraction),
                  stray, 0);
    end
    check_value("after dithering, lock", int'(lock), 1);

    // Step down the acquisition gears
    $display("pi_tb: gear ladder");
    restart(1'b0, 6'd0, 16'h8000, 16'h0002, 8'd4);
    check_value("acquisition start, lock", int'(lock), 0);
    decide(1, G8, "8K pass 1");
    decide(-1, G8, "8K pass 2");
    decide(1, G8, "8K pass 3");
    hold(1, "8K hold");
    decide(1, G8, "8K pass 4, run 2");
    hold(1, "8K hold");
    decide(1, G8, "8K pass 5, run 3");
    decide(1, G8, "8K run 4 restarts the count");
    alternate(7, G8, "8K counted pass");
    decide(1, G8, "8K eighth counted pass");
    for (int i = 0; i < 7; i++) begin
      decide(last_sign > 0 ? -1 : 1, G4, $sformatf("4K counted pass %0d", i + 1));
      hold(2, "4K hold");
    end
    decide(last_sign > 0 ? -1 : 1, G4, "4K eighth counted pass");
    same(3, -1, G2, "2K run of three, minus");
    same(3, 1, G2, "2K run of three, plus");
    decide(-1, G2, "2K pass 7");
    decide(1, G2, "2K eighth pass");
    alternate(2, G1, "1K pass");
    same(5, last_sign > 0 ? -1 : 1, G1, "1K run of five restarts the count");
    alternate(7, G1, "1K counted pass");
    decide(last_sign > 0 ? -1 : 1, G1, "1K eighth counted pass");
    hold(5, "low gear hold");
    fresh_run(1, LOW);
    same(8, 1, LOW, "low gear run to eight");
    check_value("boost before lock, lock", int'(lock), 0);
    decide(-1, BOOST, "boost before lock ended");
    for (int i = 1; i < 32; i++) begin
      if (i % 3 == 0)
        decide(last_sign > 0 ? -1 : 1, LOW, $sformatf("low gear cycle %0d", i));
      else
        hold(1, $sformatf("low gear cycle %0d", i));
      check_value($sformatf("low gear cycle %0d, lock", i), int'(lock), 0);
    end
    hold(1, "low gear cycle 32");
    check_value("low gear cycle 32, lock", int'(lock), 1);

    // Boost on a run of eight
    $display("pi_tb: boost");
    fresh_run(1, LOW);
    same(4, 1, LOW, "run to eight");
    hold(1, "run to eight, hold");
    same(4, 1, LOW, "run to eight, after hold");
    same(2, 1, BOOST, "boost");
    decide(-1, BOOST, "boost ended by an opposite decision");
    decide(1, LOW, "after boost");
    decide(-1, LOW, "after boost");
    same(7, 1, LOW, "run of seven");
    decide(-1, LOW, "run of seven ended");
    check_value("after boost, lock", int'(lock), 1);

    // Square decision patterns of period 10 and 16
    $display("pi_tb: square decision patterns");
    fresh_run(1, LOW);
    for (int half = 0; half < 8; half++)
      same(5, half % 2 == 0 ? 1 : -1, LOW, $sformatf("period 10, half %0d", half));
    fresh_run(1, LOW);
    same(8, 1, LOW, "period 16, half 0");
    for (int half = 1; half < 6; half++) begin
      decide(half % 2 == 0 ? 1 : -1, BOOST, $sformatf("period 16, half %0d start", half));
      same(7, half % 2 == 0 ? 1 : -1, LOW, $sformatf("period 16, half %0d", half));
    end
    decide(1, BOOST, "period 16 ended");
    check_value("square patterns, lock", int'(lock), 1);

    // Lose lock on a run of sixteen
    $display("pi_tb: loss of lock on a run");
    fresh_run(1, LOW);
    same(8, 1, LOW, "run to sixteen");
    same(7, 1, BOOST, "run to sixteen, boost");
    check_value("run of fifteen, lock", int'(lock), 1);
    check_register(STATUS, 1, "run of fifteen, STATUS");
    decide(1, BOOST, "run of sixteen");
    check_value("run of sixteen, lock", int'(lock), 0);
    check_register(STATUS, 2, "run of sixteen, STATUS");
    decide(1, G8, "after loss of lock");
    decide(-1, G8, "after loss of lock");
    write(STATUS, 16'h0100);
    check_register(STATUS, 2, "sticky loss kept, STATUS");
    write(STATUS, 16'h0002);
    check_register(STATUS, 0, "sticky loss cleared, STATUS");
    same(20, -1, G8, "long run without lock");
    check_register(STATUS, 0, "long run without lock, STATUS");

    // Lose lock with the integral at a rail
    $display("pi_tb: loss of lock at a rail");
    restart(1'b1, 6'd0, 16'h8000, 16'h0002, 8'd8);
    write(INTEGRAL, 16'hffff);
    hold(15, "top rail");
    check_value("top rail 15 cycles, lock", int'(lock), 1);
    hold(1, "top rail");
    check_value("top rail 16 cycles, lock", int'(lock), 0);
    check_register(STATUS, 2, "top rail 16 cycles, STATUS");
    write(STATUS, 16'h0002);
    restart(1'b1, 6'd0, 16'h8000, 16'h0002, 8'd8);
    write(INTEGRAL, 16'h0000);
    hold(10, "bottom rail");
    write(INTEGRAL, 16'h0100);
    write(INTEGRAL, 16'h0000);
    hold(15, "bottom rail again");
    check_value("bottom rail restarted, 15 cycles, lock", int'(lock), 1);
    hold(1, "bottom rail again");
    check_value("bottom rail restarted, 16 cycles, lock", int'(lock), 0);
    write(STATUS, 16'h0002);

    // Freeze gears, runs and lock while the dividers disagree
    $display("pi_tb: freeze on mismatch");
    restart(1'b0, 6'd0, 16'h8000, 16'h0002, 8'd4);
    alternate(7, G8, "8K before mismatch");
    mismatch = 1'b1;
    same(5, last_sign, G8, "8K during mismatch");
    alternate(3, G8, "8K during mismatch");
    mismatch = 1'b0;
    decide(last_sign > 0 ? -1 : 1, G8, "8K eighth counted pass after mismatch");
    decide(last_sign > 0 ? -1 : 1, G4, "4K after mismatch");

    restart(1'b1, 6'd0, 16'h4000, 16'h0002, 8'd8);
    mismatch = 1'b1;
    same(20, 1, LOW, "run of twenty during mismatch");
    check_value("run of twenty during mismatch, lock", int'(lock), 1);
    mismatch = 1'b0;
    decide(1, LOW, "run of one after mismatch");
    check_value("after mismatch, lock", int'(lock), 1);

    write(INTEGRAL, 16'hffff);
    mismatch = 1'b1;
    hold(30, "top rail during mismatch");
    mismatch = 1'b0;
    check_value("top rail during mismatch, lock", int'(lock), 1);
    hold(15, "top rail after mismatch");
    check_value("top rail 15 cycles after mismatch, lock", int'(lock), 1);
    hold(1, "top rail after mismatch");
    check_value("top rail 16 cycles after mismatch, lock", int'(lock), 0);
    write(STATUS, 16'h0002);

    restart(1'b0, 6'd0, 16'h8000, 16'h0002, 8'd4);
    alternate(8, G8, "ladder 8K");
    alternate(8, G4, "ladder 4K");
    alternate(8, G2, "ladder 2K");
    alternate(8, G1, "ladder 1K");
    hold(10, "low gear before mismatch");
    mismatch = 1'b1;
    hold(40, "low gear during mismatch");
    check_value("low gear during mismatch, lock", int'(lock), 0);
    mismatch = 1'b0;
    hold(21, "low gear after mismatch");
    check_value("low gear cycle 31 counted, lock", int'(lock), 0);
    hold(1, "low gear after mismatch");
    check_value("low gear cycle 32 counted, lock", int'(lock), 1);

    // Count disagreeing cycles
    $display("pi_tb: disagreement count");
    write(STATUS, 16'h0100);
    disagree = 1'b1;
    hold(3, "disagree");
    disagree = 1'b0;
    check_register(STATUS, 'h0301, "three disagreements, STATUS");
    disagree = 1'b1;
    hold(300, "disagree");
    disagree = 1'b0;
    check_register(STATUS, 'hff01, "saturated count, STATUS");
    write(STATUS, 16'h0002);
    check_register(STATUS, 'hff01, "count kept, STATUS");
    write(STATUS, 16'h0100);
    check_register(STATUS, 'h0001, "cleared count, STATUS");
    write(CONTROL, CONTROL_RESET);
    disagree = 1'b1;
    hold(5, "disagree while disabled");
    disagree = 1'b0;
    check_register(STATUS, 'h0000, "disagree while disabled, STATUS");

    // Reset in the middle of a cycle
    $display("pi_tb: asynchronous reset");
    restart(1'b1, 6'h3f, 16'h1234, 16'h4321, 8'd8);
    decide(1, LOW, "before reset");
    #4 rst_n = 1'b0;
    #1;
    check_reset_values("reset in mid cycle");
    tick();
    #4 rst_n = 1'b1;
    write(BAND, 16'h0011);
    check_register(BAND, 32, "write one cycle after reset, BAND");
    write(BAND, 16'h0011);
    check_register(BAND, 32, "write two cycles after reset, BAND");
    write(BAND, 16'h0011);
    check_register(BAND, 17, "write three cycles after reset, BAND");

    check_value("wrapper mismatches", wrapper_errors, 0);
    $display("pi_tb: wrapper compared on %0d cycles", wrapper_cycles);
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0)
      $fatal(1, "pi_tb: logic test failed");
    $finish;
  end

endmodule
