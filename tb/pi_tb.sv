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
  localparam int MOVE = 6;
  localparam int MOVE_PULL = 7;
  localparam int MOVE_8K = 8;
  localparam int MOVE_4K = 9;
  localparam int BOOST_4K = 10;
  localparam int PULL = 11;
  localparam int SETTLE = 12;
  localparam int SETTLE_4K = 13;

  localparam logic [3:0] CONTROL = 4'd0;
  localparam logic [3:0] STATUS = 4'd1;
  localparam logic [3:0] BAND = 4'd2;
  localparam logic [3:0] INTEGRAL = 4'd3;
  localparam logic [3:0] KICK_LOW = 4'd4;
  localparam logic [3:0] KICK_HIGH = 4'd5;
  localparam logic [3:0] STEP = 4'd6;
  localparam logic [3:0] RESYNC = 4'd7;
  localparam logic [3:0] BAND_STEP = 4'd8;
  localparam logic [3:0] KICK_STEP = 4'd9;
  localparam logic [3:0] KICK_RATIO = 4'd10;

  localparam int KICK_HALF = 255;

  localparam logic [15:0] CONTROL_RESET = 16'h0050;
  localparam logic [15:0] WARM_START = 16'h0053;
  localparam logic [15:0] COLD_START = 16'h0051;

  // Sequencer states in STATUS[7:5]
  localparam int SEARCH = 2;
  localparam int FINE = 4;
  localparam int LOOP = 6;
  localparam int FAILED = 7;

  // Feedback sources for fb_a
  localparam int FB_OFF = 0;
  localparam int FB_REF = 1;
  localparam int FB_PERIOD = 2;
  localparam int FB_DCO = 3;

  `include "bosun_kick_table.svh"

  logic        ref_clk;
  logic        rst_n = 1'b1;
  logic        fb_a = 1'b0;
  logic        fb_b = 1'b0;
  logic        slow;
  logic        fast;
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
  logic [7:0]  kick_slow;
  logic [7:0]  kick_fast;
  logic [4:0]  n_a;
  logic [4:0]  n_b;
  logic        arm_a;
  logic        arm_b;
  logic        clear;
  logic        lock;
  logic        cal_fail;

  logic [28:0] packed_in;
  logic [31:0] packed_low;
  logic [24:0] packed_high;

  int  passed = 0;
  int  failed = 0;
  int  wrapper_cycles = 0;
  int  wrapper_errors = 0;
  bit  comparing = 1'b0;
  int  kick_units = 1;
  int  step_size = 2;
  int  last_sign = 0;
  int  kick_ratio = int'(KICK_RATIO_RESET);
  int  arm_spacing[16];
  int  search_band = -1;
  logic [15:0] settled_step;
  logic [7:0]  half_step;
  logic [15:0] step_resets[8] = '{16'h6f00, 16'h6400, 16'h5e00, 16'h5b00, 16'h5800, 16'h5700,
                                  16'h5600, 16'h5500};

  // Feedback and detector models
  int  fb_mode = FB_OFF;
  real fb_period = 20.0;
  real dco_base = 610.0;
  real dco_coarse_step = 30.0;
  real dco_fine_step = 0.3;
  bit  detecting = 1'b0;
  bit  slipping = 1'b0;
  bit  far_late = 1'b0;
  int  ref_rises;
  int  fb_align_rise = 0;

  initial begin
    ref_clk = 1'b0;
    forever #10 ref_clk = ~ref_clk;
  end

  initial begin
    ref_rises = 0;
    forever @(posedge ref_clk) ref_rises++;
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
    .n_a        (n_a),
    .n_b        (n_b),
    .arm_a      (arm_a),
    .arm_b      (arm_b),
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

  function automatic int fine_code();
    return $countones(fine_therm) * 16 + int'(fine_bin);
  endfunction

  // Model the DCO period in ps from its codes, higher codes slower
  function automatic real dco_period();
    return dco_base + dco_coarse_step * real'(int'(coarse)) + dco_fine_step * real'(fine_code());
  endfunction

  // Drive divider A from the selected source
  // FB_REF rises 1 ns before each REF rise, FB_PERIOD runs at fb_period, FB_DCO at N DCO
  // periods. Each high phase lasts 40 % of the period. A cold start realigns the source 17 ns
  // after a REF rise, so that the band search's counts do not depend on the cases run before.
  // With that phase the count in the fine-270 case ends one band too fast, as the case needs.
  initial begin
    real period;
    #3.3;
    forever begin
      if (fb_mode == FB_OFF) begin
        fb_a = 1'b0;
        #1;
      end else if (fb_mode == FB_REF) begin
        @(negedge ref_clk);
        #9;
        fb_a = 1'b1;
        #8;
        fb_a = 1'b0;
      end else begin
        if (fb_align_rise != 0) begin
          wait (ref_rises >= fb_align_rise);
          #17;
          fb_align_rise = 0;
        end
        period = fb_mode == FB_PERIOD ? fb_period : real'(int'(n_a)) * dco_period() / 1000.0;
        fb_a = 1'b1;
        /* verilator lint_off ZERODLY */
        #(0.4 * period);
        fb_a = 1'b0;
        #(0.6 * period);
        /* verilator lint_on ZERODLY */
      end
    end
  end

  // Answer like the detectors from the DCO model: slow while N DCO periods are short of REF
  initial begin
    forever begin
      @(posedge ref_clk);
      if (slipping) begin
        #1;
        slow = ref_rises % 16 < 8;
        fast = !slow;
      end else if (detecting && far_late && real'(int'(n_a)) * dco_period() < 19700.0) begin
        // Read late once the phase has run past the feedback's high time within the wait
        #1;
        slow = 1'b0;
        fast = 1'b1;
      end else if (detecting) begin
        #1;
        slow = real'(int'(n_a)) * dco_period() < 20000.0;
        fast = real'(int'(n_a)) * dco_period() > 20000.0;
      end
    end
  end

  task automatic check(input bit ok, input string what);
    if (ok) begin
      passed++;
    end else begin
      failed++;
      $display("pi_tb: FAIL at %0t ns: %s", $time, what);
    end
  endtask

  // Compare four-state values, so that an unknown bit fails
  // Icarus can report a concatenation of nets as unknown in $isunknown, so unknown bits are
  // found by a reduction XOR instead.
  task automatic check_value(input string what, input logic [31:0] got, input logic [31:0] expected);
    check(got === expected, $sformatf("%s is %0d (%h), expected %0d", what, got, got, expected));
  endtask

  task automatic check_fine(input string what, input int expected);
    bit known;
    int code;
    known = (^{fine_therm, fine_bin}) !== 1'bx;
    code = fine_code();
    check(known && code == expected,
          $sformatf("%s, fine code is %0d, expected %0d", what, code, expected));
  endtask

  // Compare the wrapper with the core after every edge
  task automatic compare_wrapper();
    if (!comparing)
      return;
    wrapper_cycles++;
    if ({packed_high, packed_low} !== {cal_fail, lock, clear, arm_b, arm_a, n_b, n_a, kick_fast,
                                       kick_slow, fine_bin, fine_therm, coarse, dco_en})
      wrapper_errors++;
  endtask

  // Let one REF fall pass, then settle
  task automatic tick();
    @(negedge ref_clk);
    #1;
    compare_wrapper();
  endtask

  task automatic ticks(input int count);
    for (int i = 0; i < count; i++)
      tick();
  endtask

  task automatic read(input logic [3:0] address, output logic [15:0] value);
    reg_addr = address;
    #1;
    value = reg_rdata;
  endtask

  task automatic write(input logic [3:0] address, input logic [15:0] data);
    reg_we = 1'b1;
    reg_addr = address;
    reg_wdata = data;
    tick();
    reg_we = 1'b0;
    reg_wdata = 16'd0;
  endtask

  task automatic check_register(input logic [3:0] address, input logic [15:0] expected,
                                input string what);
    logic [15:0] value;
    read(address, value);
    check_value(what, {16'd0, value}, {16'd0, expected});
  endtask

  task automatic read_state(output logic [2:0] state);
    reg_addr = STATUS;
    #1;
    state = reg_rdata[7:5];
  endtask

  // Tick until the sequencer reaches a state, for at most limit cycles
  task automatic run_to_state(input logic [2:0] target, input int limit, output int cycles);
    logic [2:0] state;
    cycles = 0;
    do begin
      tick();
      cycles++;
      read_state(state);
    end while (state !== target && cycles < limit);
  endtask

  task automatic check_state(input int expected, input string what);
    logic [2:0] state;
    read_state(state);
    check_value({what, ", sequencer state"}, {29'd0, state}, expected);
  endtask

  // Pick the table entry of the switched load, coarse x step + fine, as the logic does
  function automatic int table_entry(input logic [5:0] band, input logic [7:0] fine,
                                     input logic [15:0] step, input logic [31:0] table_value);
    int load;
    int group;
    load = (int'(band) * int'(step)) / 256 + int'(fine);
    group = (load + KICK_LOAD_OFFSET) >> KICK_GROUP_SHIFT;
    if (group > 7)
      group = 7;
    return int'(table_value[4 * group +: 4]);
  endfunction

  function automatic int kick_multiple(input int gear);
    case (gear)
      G8, MOVE_PULL, MOVE_8K, PULL: return 32;
      G4, BOOST, MOVE_4K, SETTLE:   return 12;
      G2, MOVE, BOOST_4K, SETTLE_4K: return 4;
      default:                return 1;
    endcase
  endfunction

  // Integral step of a gear in units of the STEP register's S; the low gear takes 4S until lock
  function automatic int step_multiple(input int gear, input bit locked);
    case (gear)
      MOVE_PULL:              return 256;
      G8, MOVE_8K:            return 64;
      G4, MOVE_4K:            return 16;
      G2, MOVE:               return 8;
      G1:                     return 4;
      LOW:                    return locked ? 1 : 4;
      default:                return 1;
    endcase
  endfunction

  function automatic string gear_name(input int gear);
    case (gear)
      G8:      return "32K";
      G4:      return "12K";
      G2:      return "4K";
      G1:      return "1K";
      LOW:     return "low gear";
      BOOST:   return "boost at 12K";
      BOOST_4K: return "boost at 4K";
      PULL:    return "pull-in at 32K";
      SETTLE:  return "pull-in ladder at 12K";
      SETTLE_4K: return "pull-in ladder at 4K";
      MOVE_PULL: return "band move at 8K and 64 S";
      MOVE_8K: return "band move at 8K";
      MOVE_4K: return "band move at 4K";
      default: return "band move at 2K";
    endcase
  endfunction

  // Kick that a pull-in may add up before lock falls, in K: one DCO period at N at the least K
  // of 2.03 ps, with 10 % and two 32K kicks to spare
  function automatic int pull_limit(input int modulus);
    int n;
    n = modulus < 10 ? 10 : modulus > 20 ? 20 : modulus;
    return int'($ceil(1.1 * 20000.0 / (n * 2.03))) + 64;
  endfunction

  // A 32K kick in K, clipped to one kick half
  function automatic int pull_multiple(input int units);
    return 32 * units > KICK_HALF ? KICK_HALF / units : 32;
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

  // Check the slow half against a kick on top of the fraction's offset in lock
  // The offset is the fraction times KICK_RATIO in whole kick codes. Its remainder is dithered,
  // so one code more is also right whenever there is a remainder.
  task automatic check_slow_half(input string what, input int kick, input logic [7:0] fraction,
                                 input bit locked);
    int product;
    int expected;
    bit dithered;
    product = locked ? int'(fraction) * kick_ratio : 0;
    expected = kick + product / 65536;
    dithered = product % 65536 != 0;
    if (expected > KICK_HALF)
      expected = KICK_HALF;
    check((^kick_slow) !== 1'bx && (int'(kick_slow) == expected
                                     || (dithered && expected < KICK_HALF
                                         && int'(kick_slow) == expected + 1)),
          $sformatf("%s, kick_slow is %0d, expected %0d%s", what, kick_slow, expected,
                    dithered && expected < KICK_HALF ? " or one more" : ""));
  endtask

  // Apply one decision (+1 slow, -1 fast, 0 hold) and check kick and integral
  task automatic decide(input int sign, input int gear, input string what);
    logic [15:0] start_value;
    logic [15:0] end_value;
    int kick;
    int expected;
    bit locked;
    logic [2:0] state;
    read_state(state);
    read(INTEGRAL, start_value);
    locked = lock;
    slow = sign > 0;
    fast = sign < 0;
    tick();
    slow = 1'b0;
    fast = 1'b0;

    kick = kick_multiple(gear) * kick_units;
    if (kick > KICK_HALF)
      kick = KICK_HALF;
    expected = int'(start_value) + sign * step_multiple(gear, locked) * step_size;
    if (expected < 0)
      expected = 0;
    if (expected > 65535)
      expected = 65535;

    // The offset follows the integral of the cycle before the decision
    read(INTEGRAL, end_value);
    check_slow_half($sformatf("%s, %s", what, gear_name(gear)), sign > 0 ? kick : 0,
                    start_value[7:0], locked && state == 3'(LOOP));
    check_value($sformatf("%s, %s, kick_fast", what, gear_name(gear)), {24'd0, kick_fast},
                sign < 0 ? KICK_HALF - kick : KICK_HALF);
    check_value($sformatf("%s, %s, integral", what, gear_name(gear)), {16'd0, end_value},
                expected);
    if (sign != 0)
      last_sign = sign;
  endtask

  task automatic hold(input int count, input int gear, input string what);
    for (int i = 0; i < count; i++)
      decide(0, gear, what);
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

  // Hold through the four stages of a band move, eight cycles each
  task automatic hold_move(input string what);
    hold(8, MOVE_PULL, what);
    hold(8, MOVE_8K, what);
    hold(8, MOVE_4K, what);
    hold(8, MOVE, what);
  endtask

  // Disable, load codes and start warm in lock, in the boost, at the control word's N
  task automatic warm_start_control(input logic [5:0] band, input logic [15:0] integral,
                                    input logic [15:0] units, input logic [7:0] step,
                                    input logic [15:0] control);
    logic [15:0] kick_step;
    write(CONTROL, CONTROL_RESET);
    write(BAND, {10'd0, band});
    write(INTEGRAL, integral);
    write(KICK_LOW, units);
    write(KICK_HIGH, units);
    write(STEP, {8'd0, step});
    write(STATUS, 16'h0102);
    write(CONTROL, control);
    read(KICK_STEP, kick_step);
    kick_units = table_entry(band, integral[15:8], kick_step, {units, units});
    step_size = int'(step);
    last_sign = 0;
  endtask

  task automatic warm_start_boost(input logic [5:0] band, input logic [15:0] integral,
                                  input logic [15:0] units, input logic [7:0] step);
    warm_start_control(band, integral, units, step, WARM_START);
  endtask

  // Start warm and leave the boost for the low gear with two opposite decisions, the first away
  // from the integral's nearer rail so that the integral ends where it was loaded
  task automatic warm_start(input logic [5:0] band, input logic [15:0] integral,
                            input logic [15:0] units, input logic [7:0] step);
    int first;
    warm_start_boost(band, integral, units, step);
    first = integral[15] ? -1 : 1;
    decide(first, BOOST, "warm start boost");
    decide(-first, BOOST, "warm start boost ended");
  endtask

  // Run a run of eight into a boost of sixteen, which steps up to the pull-in with lock held
  task automatic run_to_pull(input int sign, input string what);
    fresh_run(sign, LOW);
    same(8, sign, LOW, {what, ", run into boost"});
    same(8, sign, BOOST_4K, {what, ", boost"});
    same(8, sign, BOOST, {what, ", boost"});
    check_value({what, ", boost of sixteen, lock"}, {31'd0, lock}, 1);
  endtask

  // Pull in up to the limit of one DCO period, keeping lock, from a run that has added `moved`
  task automatic pull_to_limit(input int sign, input int moved, input string what);
    int count;
    count = 0;
    while (moved + pull_multiple(kick_units) <= pull_limit(int'(n_a))) begin
      decide(sign, PULL, what);
      moved += pull_multiple(kick_units);
      count++;
    end
    check_value($sformatf("%s, pull-in of %0d at the limit, lock", what, count), {31'd0, lock}, 1);
  endtask

  // Reach 32K acquisition from a warm start through a pull-in that runs past one DCO period
  // The run carries on into acquisition, so the next decision of its sign restarts the
  // step-down count.
  task automatic acquire(input logic [5:0] band, input logic [15:0] units, input logic [7:0] step);
    warm_start(band, 16'h8000, units, step);
    run_to_pull(1, "to acquisition");
    pull_to_limit(1, 136, "to acquisition");
    decide(1, PULL, "to acquisition, pull-in past one period");
    check_value("pull-in past one period, lock", {31'd0, lock}, 0);
  endtask

  task automatic check_reset_values(input string what);
    check((^{reg_rdata, dco_en, coarse, fine_therm, fine_bin, kick_slow, kick_fast, n_a, n_b, arm_a,
             arm_b, clear, lock, cal_fail}) !== 1'bx, {what, ", no unknown output"});
    check_value({what, ", dco_en"}, {31'd0, dco_en}, 0);
    check_value({what, ", coarse"}, {26'd0, coarse}, 32);
    check_value({what, ", fine_therm"}, {17'd0, fine_therm}, 'h00ff);
    check_value({what, ", fine_bin"}, {28'd0, fine_bin}, 0);
    check_value({what, ", kick_slow"}, {24'd0, kick_slow}, 0);
    check_value({what, ", kick_fast"}, {24'd0, kick_fast}, KICK_HALF);
    check_value({what, ", n_a"}, {27'd0, n_a}, 20);
    check_value({what, ", n_b"}, {27'd0, n_b}, 20);
    check_value({what, ", arm_a"}, {31'd0, arm_a}, 0);
    check_value({what, ", arm_b"}, {31'd0, arm_b}, 0);
    check_value({what, ", clear"}, {31'd0, clear}, 0);
    check_value({what, ", lock"}, {31'd0, lock}, 0);
    check_value({what, ", cal_fail"}, {31'd0, cal_fail}, 0);
    check_register(CONTROL, 16'h0050, {what, ", CONTROL"});
    check_register(STATUS, 16'h0000, {what, ", STATUS"});
    check_register(BAND, 16'd32, {what, ", BAND"});
    check_register(INTEGRAL, 16'h8000, {what, ", INTEGRAL"});
    check_register(KICK_LOW, KICK_TABLE_RESET[15:0], {what, ", KICK_LOW"});
    check_register(KICK_HIGH, KICK_TABLE_RESET[31:16], {what, ", KICK_HIGH"});
    check_register(STEP, 16'd2, {what, ", STEP"});
    check_register(RESYNC, 16'd8, {what, ", RESYNC"});
    check_register(BAND_STEP, 16'h5800, {what, ", BAND_STEP"});
    check_register(KICK_STEP, KICK_STEP_RESET, {what, ", KICK_STEP"});
    check_register(KICK_RATIO, KICK_RATIO_RESET, {what, ", KICK_RATIO"});
    for (int address = 11; address < 16; address++)
      check_register(4'(address), 16'd0, $sformatf("%s, register %0d", what, address));
  endtask

  // Run a cold start until the loop closes or fails, counting cycles and arm spacing
  task automatic cold_start(input int limit, output int cycles, output int arms);
    logic [2:0] state;
    int last_arm;
    write(CONTROL, CONTROL_RESET);
    ticks(80);
    write(STATUS, 16'h0102);
    write(CONTROL, COLD_START);
    fb_align_rise = ref_rises + 3;
    cycles = 0;
    arms = 0;
    last_arm = 0;
    for (int i = 0; i < 16; i++)
      arm_spacing[i] = 0;
    search_band = -1;
    do begin
      tick();
      cycles++;
      if (arm_a === 1'b1) begin
        if (arms < 16)
          arm_spacing[arms] = cycles - last_arm;
        if (arms == 0)
          search_band = int'(coarse);
        last_arm = cycles;
        arms++;
      end
      read_state(state);
    end while (state !== 3'(LOOP) && state !== 3'(FAILED) && cycles < limit);
  endtask

  initial begin
    logic [15:0] value;
    int sum;
    int cycles;
    int arms;
    logic [2:0] state;
    slow = 1'b0;
    fast = 1'b0;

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

    // Read the band step of every group after reset
    for (int group = 0; group < 8; group++) begin
      write(BAND, 16'(8 * group + 7));
      check_register(BAND_STEP, step_resets[group],
                     $sformatf("reset BAND_STEP of group %0d", group));
    end
    write(BAND, 16'd32);

    // Toggle clear at every REF fall
    $display("pi_tb: clear toggle");
    for (int i = 0; i < 6; i++) begin
      value[0] = clear;
      tick();
      check(clear === !value[0], $sformatf("clear toggles at fall %0d", i + 1));
    end

    // Decode every fine code while the loop is disabled
    $display("pi_tb: fine decode");
    for (int code = 0; code < 256; code++) begin
      write(INTEGRAL, 16'(code * 256 + (code % 3 == 0 ? 255 : 0)));
      check_value($sformatf("fine %0d, fine_therm", code), {17'd0, fine_therm},
                  (1 << (code / 16)) - 1);
      check_value($sformatf("fine %0d, fine_bin", code), {28'd0, fine_bin}, code % 16);
    end

    // Write and read back every register
    $display("pi_tb: register access");
    write(BAND, 16'hffff);
    check_register(BAND, 16'h003f, "BAND");
    check_value("BAND, coarse", {26'd0, coarse}, 63);
    write(KICK_LOW, 16'h9a5c);
    check_register(KICK_LOW, 16'h9a5c, "KICK_LOW");
    write(KICK_HIGH, 16'h1e87);
    check_register(KICK_HIGH, 16'h1e87, "KICK_HIGH");
    write(STEP, 16'hff37);
    check_register(STEP, 16'h0037, "STEP");
    write(RESYNC, 16'h00f5);
    check_register(RESYNC, 16'h0005, "RESYNC");
    write(BAND, 16'h0011);
    write(BAND_STEP, 16'h4a80);
    check_register(BAND_STEP, 16'h4a80, "BAND_STEP of group 2");
    write(BAND, 16'h0009);
    check_register(BAND_STEP, 16'h6400, "BAND_STEP of group 1");
    write(KICK_STEP, 16'h5a3c);
    check_register(KICK_STEP, 16'h5a3c, "KICK_STEP");
    check_register(BAND_STEP, 16'h6400, "BAND_STEP of group 1 after a KICK_STEP write");
    write(KICK_RATIO, 16'hc3a5);
    check_register(KICK_RATIO, 16'hc3a5, "KICK_RATIO");
    write(CONTROL, 16'hffac);
    check_register(CONTROL, 16'h002c, "CONTROL");
    check_value("CONTROL, n_a", {27'd0, n_a}, 11);
    check_value("CONTROL, n_b", {27'd0, n_b}, 11);
    check_value("CONTROL, dco_en", {31'd0, dco_en}, 0);
    write(STATUS, 16'hfffd);
    check_register(STATUS, 16'h0000, "STATUS");
    for (int address = 11; address < 16; address++) begin
      write(4'(address), 16'hffff);
      check_register(4'(address), 16'd0, $sformatf("register %0d", address));
    end
    write(CONTROL, CONTROL_RESET);
    write(STEP, 16'h0002);
    write(RESYNC, 16'h0008);
    write(BAND, 16'h0011);
    write(BAND_STEP, 16'h5000);
    write(KICK_STEP, KICK_STEP_RESET);
    write(KICK_RATIO, KICK_RATIO_RESET);
    fb_mode = FB_REF;

    // Start warm from the band and integral registers
    $display("pi_tb: warm start");
    write(BAND, 16'h002a);
    write(INTEGRAL, 16'h5a40);
    write(KICK_LOW, 16'h4321);
    write(KICK_HIGH, 16'h8765);
    check_value("before warm start, dco_en", {31'd0, dco_en}, 0);
    check_value("before warm start, lock", {31'd0, lock}, 0);
    write(CONTROL, WARM_START);
    check_value("warm start, dco_en", {31'd0, dco_en}, 1);
    check_value("warm start, lock", {31'd0, lock}, 1);
    check_value("warm start, coarse", {26'd0, coarse}, 42);
    check_value("warm start, n_a", {27'd0, n_a}, 20);
    check_value("warm start, n_b", {27'd0, n_b}, 20);
    check_register(STATUS, 16'h00c1, "warm start, STATUS");
    check_register(INTEGRAL, 16'h5a40, "warm start, INTEGRAL");
    kick_units = table_entry(6'd42, 8'h5a, KICK_STEP_RESET, 32'h8765_4321);
    step_size = 2;
    last_sign = 0;
    // Leave the warm start's boost after three holds, as a start in phase does
    // In lock the fine code is the integer part, and the fraction 1/4 rides on the slow half as
    // 3.125 kick codes.
    for (int i = 1; i <= 8; i++) begin
      hold(1, i <= 3 ? BOOST : LOW, "warm start hold");
      check_fine($sformatf("warm start hold %0d", i), 90);
      check_value($sformatf("warm start hold %0d, kick_slow", i), {24'd0, kick_slow},
                  i == 8 ? 4 : 3);
    end
    decide(-1, LOW, "warm start in phase, first pass");
    alternate(4, LOW, "warm start pass");
    fresh_run(1, LOW);
    same(8, 1, LOW, "warm start run to eight");
    decide(1, BOOST_4K, "boost in lock");
    decide(-1, BOOST_4K, "boost in lock ended");
    check_value("warm start, arm_a", {31'd0, arm_a}, 0);

    // Drop lock and search again when N is written in lock
    $display("pi_tb: write of N in lock");
    check_value("before N write, lock", {31'd0, lock}, 1);
    write(CONTROL, 16'h0037);
    check_value("N write, n_a", {27'd0, n_a}, 13);
    check_value("N write, n_b", {27'd0, n_b}, 13);
    tick();
    check_value("after N write, lock", {31'd0, lock}, 0);
    check_value("after N write, coarse", {26'd0, coarse}, 32);
    tick();
    check_register(STATUS, 16'h0042, "after N write, STATUS");
    write(CONTROL, CONTROL_RESET);
    check_value("after disable, dco_en", {31'd0, dco_en}, 0);

    // Show each decision on the kick bank in every band group
    // The entry is registered, so each change of load group is held for a cycle before a decision.
    $display("pi_tb: kick outputs");
    // A step of 64 LSB puts band 8g + 1 at fine 128 in load group g.
    warm_start(6'd42, 16'h8000, 16'h4321, 8'd2);
    write(KICK_HIGH, 16'h8765);
    write(KICK_STEP, 16'h4000);
    for (int group = 0; group < 8; group++) begin
      write(BAND, 16'(group * 8 + 1));
      tick();
      kick_units = group + 1;
      decide(1, LOW, $sformatf("group %0d slow", group));
      decide(-1, LOW, $sformatf("group %0d fast", group));
      decide(0, LOW, $sformatf("group %0d hold", group));
      read(INTEGRAL, value);
      slow = 1'b1;
      fast = 1'b1;
      tick();
      slow = 1'b0;
      fast = 1'b0;
      check_slow_half($sformatf("group %0d both", group), 0, value[7:0], 1'b1);
      check_value($sformatf("group %0d both, kick_fast", group), {24'd0, kick_fast}, KICK_HALF);
      check_register(INTEGRAL, value, $sformatf("group %0d both, INTEGRAL", group));
    end

    // Pick the entry by the switched load, which grows with the measured step
    $display("pi_tb: kick step");
    write(BAND, 16'd4);
    write(KICK_STEP, 16'h2000);
    write(INTEGRAL, 16'h7c00);
    tick();
    kick_units = 1;
    decide(1, LOW, "band 4, step 32, fine 124, load 252");
    decide(-1, LOW, "band 4, step 32, fine 124, load 252");
    write(INTEGRAL, 16'h7d00);
    tick();
    kick_units = 2;
    decide(1, LOW, "band 4, step 32, fine 125, load 253");
    decide(-1, LOW, "band 4, step 32, fine 125, load 253");
    write(KICK_STEP, 16'h1800);
    tick();
    kick_units = 1;
    decide(1, LOW, "band 4, step 24, fine 125");
    write(INTEGRAL, 16'h7c00);
    write(KICK_STEP, 16'h2800);
    tick();
    kick_units = 2;
    decide(1, LOW, "band 4, step 40, fine 124");
    decide(-1, LOW, "band 4, step 40, fine 124");
    write(INTEGRAL, 16'h7b00);
    write(KICK_STEP, 16'h207f);
    tick();
    kick_units = 1;
    decide(1, LOW, "band 4, step 32.496, fine 123, load 252.98");
    write(KICK_STEP, 16'h2080);
    tick();
    kick_units = 2;
    decide(1, LOW, "band 4, step 32.5, fine 123, load 253");
    write(BAND, 16'd63);
    write(INTEGRAL, 16'hff00);
    write(KICK_STEP, 16'hc000);
    tick();
    kick_units = 8;
    decide(-1, LOW, "band 63, step 192, fine 255, last group");
    check_value("kick step, lock", {31'd0, lock}, 1);
    write(KICK_STEP, KICK_STEP_RESET);

    // Saturate the integral at both rails, at the coarse rails where no band move is made
    $display("pi_tb: saturation");
    warm_start(6'd63, 16'hfffc, 16'h2222, 8'd2);
    decide(1, LOW, "top rail");
    check_fine("top rail", 255);
    for (int i = 0; i < 3; i++) begin
      decide(0, LOW, "top rail hold");
      check_fine("top rail hold", 255);
    end
    decide(-1, LOW, "off top rail");
    warm_start(6'd0, 16'h0004, 16'h2222, 8'd2);
    decide(-1, LOW, "bottom rail");
    check_fine("bottom rail", 0);
    decide(1, LOW, "off bottom rail");
    acquire(6'd63, 16'hffff, 8'hff);
    write(INTEGRAL, 16'hf800);
    decide(1, G8, "top rail in 32K");
    check_value("32K clipped to the kick half", {24'd0, kick_slow}, KICK_HALF);
    decide(-1, G8, "off top rail in 32K");
    write(INTEGRAL, 16'h0800);
    decide(-1, G8, "bottom rail in 32K");

    // Pass a kick wider than six bits unclipped on either half
    acquire(6'd18, 16'h7000, 8'd4);
    decide(1, G8, "32K of entry 7, slow");
    check_value("32K of entry 7, kick_slow", {24'd0, kick_slow}, 224);
    decide(-1, G8, "32K of entry 7, fast");
    check_value("32K of entry 7, kick_fast", {24'd0, kick_fast}, 31);

    // Average the fine code over 256 cycles out of lock
    // STEP 0 keeps the integral still through slow decisions at 32K, whose runs hold the gear.
    $display("pi_tb: delta-sigma average out of lock");
    for (int k = 0; k < 8; k++) begin
      logic [7:0] whole;
      logic [7:0] fraction;
      int stray;
      whole = k == 7 ? 8'hff : 8'd100;
      fraction = fraction_case(k);
      acquire(6'd20, 16'h2222, 8'd0);
      write(INTEGRAL, {whole, fraction});
      sum = 0;
      stray = 0;
      for (int i = 0; i < 256; i++) begin
        decide(1, G8, $sformatf("integral %02x.%02x out of lock", whole, fraction));
        sum += fine_code();
        if (fine_code() != int'(whole) && fine_code() != int'(whole) + 1)
          stray++;
      end
      check_value($sformatf("integral %02x.%02x out of lock, fine code sum over 256", whole,
                            fraction), sum,
                  whole == 8'hff ? 256 * 255 : 256 * int'(whole) + int'(fraction));
      check_value($sformatf("integral %02x.%02x out of lock, codes off the two nearest", whole,
                            fraction), stray, 0);
      check_value($sformatf("integral %02x.%02x out of lock, lock", whole, fraction),
                  {31'd0, lock}, 0);
    end

    // Hold the fine code at the integer part in lock and average the offset over 256 holds
    // The offset's dither keeps a 16-bit remainder, so 256 holds sum to within one code of the
    // exact product.
    $display("pi_tb: fraction on the slow half in lock");
    warm_start(6'd63, 16'h6400, 16'h2222, 8'd2);
    for (int k = 0; k < 8; k++) begin
      logic [7:0] whole;
      logic [7:0] fraction;
      int stray;
      real exact;
      whole = k == 7 ? 8'hff : 8'd100;
      fraction = fraction_case(k);
      write(INTEGRAL, {whole, fraction});
      sum = 0;
      stray = 0;
      for (int i = 0; i < 256; i++) begin
        decide(0, LOW, $sformatf("integral %02x.%02x in lock", whole, fraction));
        sum += int'(kick_slow);
        if (fine_code() != int'(whole))
          stray++;
      end
      exact = real'(fraction) * real'(kick_ratio) / 256.0;
      check(real'(sum) > exact - 1.0 && real'(sum) < exact + 1.0,
            $sformatf("integral %02x.%02x in lock, kick_slow sum over 256 is %0d, expected %.2f",
                      whole, fraction, sum, exact));
      check_value($sformatf("integral %02x.%02x in lock, fine codes off the integer part", whole,
                            fraction), stray, 0);
    end
    check_value("after the offset average, lock", {31'd0, lock}, 1);

    // Keep the offset on the slow half at hold, under a slow kick and under a fast kick
    // Fraction 1/2 is 6.25 kick codes at the reset ratio.
    $display("pi_tb: kick halves with the offset");
    warm_start(6'd20, 16'h6480, 16'h5555, 8'd2);
    for (int i = 0; i < 4; i++) begin
      hold(1, LOW, "offset at hold");
      check_value("offset at hold, kick_fast", {24'd0, kick_fast}, KICK_HALF);
      decide(1, LOW, "offset under a slow kick");
      check(int'(kick_slow) >= 6 + kick_units, "offset under a slow kick, offset kept");
      decide(-1, LOW, "offset under a fast kick");
      check(int'(kick_slow) >= 6, "offset under a fast kick, offset kept");
      check_value("offset under a fast kick, kick_fast", {24'd0, kick_fast},
                  KICK_HALF - kick_units);
    end
    fresh_run(1, LOW);
    same(8, 1, LOW, "offset, run into boost");
    same(2, 1, BOOST_4K, "offset under a boost");
    decide(-1, BOOST_4K, "offset under a fast boost");

    // Follow an integral write with the offset one cycle later
    for (int k = 0; k < 8; k++) begin
      write(INTEGRAL, {8'h64, fraction_case(k)});
      tick();
      check_slow_half($sformatf("offset after a write of 64.%02x", fraction_case(k)), 0,
                      fraction_case(k), 1'b1);
      decide(0, LOW, $sformatf("offset after a write of 64.%02x, hold", fraction_case(k)));
    end

    // Take a new ratio at once
    write(KICK_RATIO, 16'h1000);
    kick_ratio = 'h1000;
    write(INTEGRAL, 16'h64c0);
    tick();
    check_value("ratio 16, fraction 3/4, kick_slow", {24'd0, kick_slow}, 12);
    decide(1, LOW, "ratio 16, fraction 3/4");
    decide(-1, LOW, "ratio 16, fraction 3/4");

    // Clip the slow half at 255 with a large offset under a slow kick
    write(KICK_RATIO, 16'hff00);
    kick_ratio = 'hff00;
    write(INTEGRAL, 16'h64fd);
    tick();
    check_slow_half("offset 252, hold", 0, 8'hfd, 1'b1);
    decide(1, LOW, "offset 254 under a slow kick");
    check_value("offset 254 under a slow kick, kick_slow", {24'd0, kick_slow}, KICK_HALF);
    decide(-1, LOW, "offset 252 under a fast kick");
    check(int'(kick_slow) >= 252, "offset 252 under a fast kick, offset kept");
    write(KICK_RATIO, KICK_RATIO_RESET);
    kick_ratio = int'(KICK_RATIO_RESET);

    // Follow the integral's new fraction at a band move and through its re-acquisition
    write(BAND_STEP, 16'h5040);
    // The move's own cycle still carries the written fraction, and the decisions after it check
    // the moved one.
    write(INTEGRAL, 16'hd7c0);
    tick();
    check_value("fraction moved, coarse", {26'd0, coarse}, 21);
    check_register(INTEGRAL, 16'h8780, "fraction moved, INTEGRAL");
    check_value("fraction moved, fine code", fine_code(), 'h87);
    check_slow_half("fraction moved, cycle of the move", 0, 8'hc0, 1'b1);
    fresh_run(1, MOVE_PULL);
    same(4, 1, MOVE_PULL, "fraction moved, run");
    alternate(8, MOVE_PULL, "fraction moved, 32K and 256 S");
    alternate(8, MOVE_8K, "fraction moved, 32K");
    alternate(8, MOVE_4K, "fraction moved, 12K");
    alternate(8, MOVE, "fraction moved, 4K");
    decide(1, LOW, "after the fraction moved");
    check_value("after the fraction moved, lock", {31'd0, lock}, 1);

    // Hold the slow half at 0 out of lock, at hold and under a fast kick
    acquire(6'd20, 16'h5555, 8'd4);
    write(INTEGRAL, 16'h6480);
    decide(0, G8, "out of lock, hold");
    check_value("out of lock, hold, kick_slow", {24'd0, kick_slow}, 0);
    decide(-1, G8, "out of lock, fast");
    check_value("out of lock, fast, kick_slow", {24'd0, kick_slow}, 0);
    decide(1, G8, "out of lock, slow");
    check_value("out of lock, slow, kick_slow", {24'd0, kick_slow}, 32 * kick_units);

    // Keep the mean frequency across lock rising and falling
    // With STEP 0 the integral stays at 64.a7 through the gears and the boost. The code is read as
    // fine LSB plus the slow half's offset over the ratio, and each window's mean must lie
    // within 1/32 LSB of the integral.
    $display("pi_tb: mean code across lock changes");
    begin
      real mean_before;
      real mean_after;
      real target;
      int count;
      acquire(6'd20, 16'h2222, 8'd0);
      write(INTEGRAL, 16'h64a7);
      target = real'(16'h64a7) / 256.0;
      mean_before = 0.0;
      count = 0;
      while (lock !== 1'b1 && count < 200) begin
        decide(0, lock ? LOW : G8, "holds to lock");
        if (lock !== 1'b1) begin
          mean_before += real'(fine_code()) + real'(kick_slow) * 256.0 / real'(kick_ratio);
          count++;
        end
      end
      check_value("holds to lock, lock", {31'd0, lock}, 1);
      mean_before /= real'(count);
      mean_after = 0.0;
      for (int i = 0; i < 256; i++) begin
        hold(1, LOW, "holds after lock");
        mean_after += real'(fine_code()) + real'(kick_slow) * 256.0 / real'(kick_ratio);
      end
      mean_after /= 256.0;
      $display("pi_tb: integral %.4f LSB, mean %.4f over %0d cycles before lock, %.4f after",
               target, mean_before, count, mean_after);
      check(mean_before > target - 1.0 / 32 && mean_before < target + 1.0 / 32,
            $sformatf("mean before lock %.4f, integral %.4f", mean_before, target));
      check(mean_after > target - 1.0 / 32 && mean_after < target + 1.0 / 32,
            $sformatf("mean after lock %.4f, integral %.4f", mean_after, target));
      run_to_pull(1, "lock falling");
      pull_to_limit(1, 136, "lock falling");
      decide(1, PULL, "lock falling, pull-in past one period");
      check_value("lock falling, lock", {31'd0, lock}, 0);
      mean_after = 0.0;
      for (int i = 0; i < 64; i++) begin
        decide(0, G8, "holds after the loss");
        mean_after += real'(fine_code()) + real'(kick_slow) * 256.0 / real'(kick_ratio);
      end
      mean_after /= 64.0;
      $display("pi_tb: mean %.4f over 64 cycles after the loss", mean_after);
      check(mean_after > target - 1.0 / 32 && mean_after < target + 1.0 / 32,
            $sformatf("mean after the loss %.4f, integral %.4f", mean_after, target));
    end

    // Step down the acquisition gears, holds counting
    $display("pi_tb: gear ladder");
    acquire(6'd20, 16'h2222, 8'd4);
    decide(1, G8, "32K pass 1");
    decide(-1, G8, "32K pass 2");
    decide(1, G8, "32K pass 3");
    hold(1, G8, "32K hold");
    decide(1, G8, "32K pass 4, run 2");
    hold(1, G8, "32K hold");
    decide(1, G8, "32K pass 5, run 3");
    decide(1, G8, "32K run 4 restarts the count");
    alternate(3, G8, "32K counted pass");
    hold(4, G8, "32K counted hold");
    decide(last_sign > 0 ? -1 : 1, G8, "32K eighth counted cycle");
    hold(8, G4, "12K counted hold");
    same(3, -1, G2, "4K run of three, minus");
    same(3, 1, G2, "4K run of three, plus");
    decide(-1, G2, "4K cycle 7");
    decide(1, G2, "4K eighth cycle");
    same(8, last_sign > 0 ? -1 : 1, G1, "1K run of eight restarts the count");
    same(5, last_sign > 0 ? -1 : 1, G1, "1K run of five, counted");
    alternate(2, G1, "1K counted pass");
    decide(last_sign > 0 ? -1 : 1, G1, "1K eighth counted pass");
    hold(5, LOW, "low gear hold");
    fresh_run(1, LOW);
    same(8, 1, LOW, "low gear run to eight");
    check_value("boost before lock, lock", {31'd0, lock}, 0);
    decide(-1, BOOST_4K, "boost before lock ended");
    for (int i = 1; i < 32; i++) begin
      if (i % 3 == 0)
        decide(last_sign > 0 ? -1 : 1, LOW, $sformatf("low gear cycle %0d", i));
      else
        hold(1, LOW, $sformatf("low gear cycle %0d", i));
      check_value($sformatf("low gear cycle %0d, lock", i), {31'd0, lock}, 0);
    end
    hold(1, LOW, "low gear cycle 32");
    check_value("low gear cycle 32, lock", {31'd0, lock}, 1);
    // In lock the low gear integrates at S, a quarter of its step before lock
    alternate(2, LOW, "low gear in lock");

    // Boost on a run of eight
    $display("pi_tb: boost");
    fresh_run(1, LOW);
    same(4, 1, LOW, "run to eight");
    hold(1, LOW, "run to eight, hold");
    same(4, 1, LOW, "run to eight, after hold");
    same(2, 1, BOOST_4K, "boost");
    decide(-1, BOOST_4K, "boost ended by an opposite decision");
    decide(1, LOW, "after boost");
    decide(-1, LOW, "after boost");
    same(7, 1, LOW, "run of seven");
    decide(-1, LOW, "run of seven ended");
    check_value("after boost, lock", {31'd0, lock}, 1);

    // Square decision patterns of period 10 and 16
    $display("pi_tb: square decision patterns");
    fresh_run(1, LOW);
    for (int half = 0; half < 8; half++)
      same(5, half % 2 == 0 ? 1 : -1, LOW, $sformatf("period 10, half %0d", half));
    fresh_run(1, LOW);
    same(8, 1, LOW, "period 16, half 0");
    for (int half = 1; half < 6; half++) begin
      decide(half % 2 == 0 ? 1 : -1, BOOST_4K, $sformatf("period 16, half %0d start", half));
      same(7, half % 2 == 0 ? 1 : -1, LOW, $sformatf("period 16, half %0d", half));
    end
    decide(1, BOOST_4K, "period 16 ended");
    check_value("square patterns, lock", {31'd0, lock}, 1);

    // Step up to a pull-in when a boost lasts sixteen passed decisions, and lose lock when the
    // pull-in passes one DCO period
    $display("pi_tb: loss of lock on a long pull-in");
    write(STATUS, 16'h0002);
    fresh_run(-1, LOW);
    same(8, -1, LOW, "run into boost");
    same(8, -1, BOOST_4K, "boost");
    hold(2, BOOST, "boost hold");
    same(7, -1, BOOST, "boost");
    decide(-1, BOOST, "boost of sixteen");
    check_value("boost of sixteen, lock", {31'd0, lock}, 1);
    check_register(STATUS, 16'h00c1, "boost of sixteen, STATUS");
    pull_to_limit(-1, 136, "long pull-in");
    check_register(STATUS, 16'h00c1, "pull-in at the limit, STATUS");
    decide(-1, PULL, "pull-in past one period");
    check_value("pull-in past one period, lock", {31'd0, lock}, 0);
    tick();
    check_register(STATUS, 16'h00c2, "pull-in past one period, STATUS");
    decide(-1, G8, "after loss of lock");
    decide(1, G8, "after loss of lock");
    write(STATUS, 16'h0100);
    check_register(STATUS, 16'h00c2, "sticky loss kept, STATUS");
    write(STATUS, 16'h0002);
    check_register(STATUS, 16'h00c0, "sticky loss cleared, STATUS");
    same(30, 1, G8, "long run without lock");
    check_register(STATUS, 16'h00c0, "long run without lock, STATUS");

    // Start every boost at 4K and step it to 12K after eight boosted decisions of its sign
    $display("pi_tb: boost ladder");
    warm_start(6'd20, 16'h8000, 16'h2222, 8'd2);
    fresh_run(1, LOW);
    same(8, 1, LOW, "ladder, run into boost");
    same(4, 1, BOOST_4K, "ladder at 4K");
    hold(2, BOOST_4K, "ladder hold");
    same(4, 1, BOOST_4K, "ladder at 4K after holds");
    same(2, 1, BOOST, "ladder at 12K");
    decide(-1, BOOST, "12K boost ended by an opposite decision");
    decide(-1, LOW, "after the 12K boost");
    check_value("after the ladder, lock", {31'd0, lock}, 1);

    // Keep the warm start's boost at 12K and step up to the pull-in at its 16th passed decision
    $display("pi_tb: warm start boost at 12K");
    warm_start_boost(6'd20, 16'h8000, 16'h2222, 8'd2);
    same(10, -1, BOOST, "warm start boost");
    decide(1, BOOST, "warm start boost ended");
    decide(1, LOW, "after the warm start boost");
    warm_start_boost(6'd20, 16'h8000, 16'h2222, 8'd2);
    same(16, -1, BOOST, "long warm start boost");
    check_value("warm start boost of sixteen, lock", {31'd0, lock}, 1);
    pull_to_limit(-1, 16 * 12, "warm start pull-in");
    decide(-1, PULL, "warm start pull-in past one period");
    check_value("warm start pull-in past one period, lock", {31'd0, lock}, 0);
    decide(-1, G8, "after the warm start pull-in");

    // Step a pull-in down through 12K and 4K with lock held once it has crossed
    $display("pi_tb: pull-in ladder");
    warm_start(6'd20, 16'h8000, 16'h2222, 8'd2);
    run_to_pull(1, "ladder");
    same(5, 1, PULL, "ladder, pull-in");
    decide(-1, PULL, "ladder, pull-in crossed");
    alternate(3, SETTLE, "ladder at 12K");
    hold(1, SETTLE, "ladder hold at 12K");
    same(3, last_sign > 0 ? -1 : 1, SETTLE, "ladder at 12K, run of three");
    decide(last_sign > 0 ? -1 : 1, SETTLE, "ladder at 12K, eighth counted cycle");
    same(4, last_sign > 0 ? -1 : 1, SETTLE_4K, "ladder at 4K, run of four restarts the count");
    alternate(7, SETTLE_4K, "ladder at 4K");
    decide(last_sign > 0 ? -1 : 1, SETTLE_4K, "ladder at 4K, eighth counted cycle");
    check_value("after the pull-in ladder, lock", {31'd0, lock}, 1);
    alternate(4, LOW, "after the pull-in ladder");

    // End a pull-in on three holds
    warm_start(6'd20, 16'h8000, 16'h2222, 8'd2);
    run_to_pull(-1, "holds");
    decide(-1, PULL, "holds, pull-in");
    hold(3, PULL, "holds in the pull-in");
    alternate(8, SETTLE, "holds, ladder at 12K");
    alternate(8, SETTLE_4K, "holds, ladder at 4K");
    decide(last_sign > 0 ? -1 : 1, LOW, "holds, after the ladder");
    check_value("pull-in ended by holds, lock", {31'd0, lock}, 1);

    // Lose lock at a second pull-in from the ladder within 128 cycles of the first
    $display("pi_tb: second pull-in");
    warm_start(6'd20, 16'h8000, 16'h2222, 8'd2);
    run_to_pull(1, "second from the ladder");
    decide(1, PULL, "second from the ladder, pull-in");
    decide(-1, PULL, "second from the ladder, pull-in crossed");
    same(7, 1, SETTLE, "second from the ladder, run of seven");
    check_value("run of seven in the ladder, lock", {31'd0, lock}, 1);
    decide(1, SETTLE, "second from the ladder, run of eight");
    check_value("run of eight in the ladder, lock", {31'd0, lock}, 0);
    decide(1, G8, "after the second pull-in");

    // Lose lock at a second pull-in from a boost 128 cycles after the first, and keep it one
    // cycle later. The holds in low gear clear the run, so the second boost starts afresh.
    for (int late = 0; late < 2; late++) begin
      warm_start(6'd20, 16'h8000, 16'h2222, 8'd2);
      run_to_pull(1, "second from a boost, first");
      decide(-1, PULL, "second from a boost, first crossed");
      alternate(8, SETTLE, "second from a boost, ladder at 12K");
      alternate(8, SETTLE_4K, "second from a boost, ladder at 4K");
      hold(87 + late, LOW, "second from a boost, low gear");
      same(8, -1, LOW, "second from a boost, run into boost");
      same(8, -1, BOOST_4K, "second from a boost, boost");
      same(7, -1, BOOST, "second from a boost, boost");
      check_value($sformatf("second pull-in %0d cycles after the first, boost of fifteen, lock",
                            128 + late), {31'd0, lock}, 1);
      decide(-1, BOOST, "second from a boost, boost of sixteen");
      check_value($sformatf("second pull-in %0d cycles after the first, lock", 128 + late),
                  {31'd0, lock}, late);
      decide(-1, late == 1 ? PULL : G8, "after the second pull-in from a boost");
    end

    // Return to acquisition from a boost of sixteen before lock
    acquire(6'd20, 16'h2222, 8'd4);
    alternate(8, G8, "before lock, ladder 32K");
    alternate(8, G4, "before lock, ladder 12K");
    alternate(8, G2, "before lock, ladder 4K");
    alternate(8, G1, "before lock, ladder 1K");
    fresh_run(1, LOW);
    same(8, 1, LOW, "before lock, run into boost");
    same(8, 1, BOOST_4K, "before lock, boost");
    same(8, 1, BOOST, "before lock, boost");
    check_value("before lock, boost of sixteen, lock", {31'd0, lock}, 0);
    decide(1, G8, "before lock, after the boost of sixteen");

    // Count a clipped 32K as the K that fit, and allow more of it at N = 10
    $display("pi_tb: pull-in limit at N = 10");
    warm_start_control(6'd20, 16'h8000, 16'haaaa, 8'd2, 16'h002b);
    check_value("N = 10 warm start, n_a", {27'd0, n_a}, 10);
    decide(-1, BOOST, "N = 10 warm start boost");
    decide(1, BOOST, "N = 10 warm start boost ended");
    run_to_pull(1, "N = 10");
    pull_to_limit(1, 136, "N = 10");
    decide(1, PULL, "N = 10, pull-in past one period");
    check_value("N = 10, pull-in past one period, lock", {31'd0, lock}, 0);

    // End a boost on three holds in a row, and start the next run afresh
    $display("pi_tb: boost ended by holds");
    warm_start(6'd20, 16'h8000, 16'h2222, 8'd2);
    fresh_run(1, LOW);
    same(8, 1, LOW, "run into boost");
    decide(1, BOOST_4K, "boost");
    hold(2, BOOST_4K, "two holds in the boost");
    decide(1, BOOST_4K, "boost after two holds");
    hold(2, BOOST_4K, "two more holds in the boost");
    decide(1, BOOST_4K, "boost after two more holds");
    hold(3, BOOST_4K, "three holds in the boost");
    same(7, 1, LOW, "new run after the holds");
    check_value("new run of seven, lock", {31'd0, lock}, 1);
    decide(1, LOW, "new run of eight");
    decide(1, BOOST_4K, "boost on the new run");
    hold(3, BOOST_4K, "three holds in the boost");
    decide(-1, LOW, "after the boost ended by holds");
    check_value("after the boost ended by holds, lock", {31'd0, lock}, 1);

    // Clear a run in low gear on three holds, and keep it through two
    fresh_run(1, LOW);
    same(5, 1, LOW, "run of five");
    hold(2, LOW, "two holds in the run");
    same(3, 1, LOW, "run of eight across two holds");
    decide(1, BOOST_4K, "boost after two holds");
    decide(-1, BOOST_4K, "boost ended");
    same(5, -1, LOW, "run of five");
    hold(3, LOW, "three holds in the run");
    same(7, -1, LOW, "new run of seven after three holds");
    decide(-1, LOW, "new run of eight");
    decide(-1, BOOST_4K, "boost on the new run");
    decide(1, BOOST_4K, "boost ended");

    // Hold the count of holds while the dividers disagree
    fresh_run(1, LOW);
    same(8, 1, LOW, "run into boost before mismatch");
    hold(1, BOOST_4K, "boost hold before mismatch");
    mismatch = 1'b1;
    hold(10, BOOST_4K, "boost hold during mismatch");
    mismatch = 1'b0;
    hold(1, BOOST_4K, "boost hold after mismatch");
    decide(1, BOOST_4K, "boost kept through the mismatch");
    hold(3, BOOST_4K, "three holds after mismatch");
    decide(1, LOW, "after the boost ended by holds");

    // Count holds toward lock once holds have ended a boost before lock
    $display("pi_tb: holds count toward lock");
    acquire(6'd20, 16'h2222, 8'd4);
    alternate(8, G8, "ladder 32K");
    alternate(8, G4, "ladder 12K");
    alternate(8, G2, "ladder 4K");
    alternate(8, G1, "ladder 1K");
    fresh_run(1, LOW);
    same(8, 1, LOW, "run into boost before lock");
    decide(1, BOOST_4K, "boost before lock");
    hold(3, BOOST_4K, "holds in the boost before lock");
    for (int i = 1; i < 32; i++) begin
      hold(1, LOW, $sformatf("hold %0d in low gear", i));
      check_value($sformatf("hold %0d in low gear, lock", i), {31'd0, lock}, 0);
    end
    hold(1, LOW, "hold 32 in low gear");
    check_value("hold 32 in low gear, lock", {31'd0, lock}, 1);

    // Freeze gears, runs and lock while the dividers disagree
    $display("pi_tb: freeze on mismatch");
    acquire(6'd20, 16'h2222, 8'd4);
    alternate(7, G8, "32K before mismatch");
    mismatch = 1'b1;
    same(5, last_sign, G8, "32K during mismatch");
    alternate(3, G8, "32K during mismatch");
    mismatch = 1'b0;
    decide(last_sign > 0 ? -1 : 1, G8, "32K eighth counted pass after mismatch");
    decide(last_sign > 0 ? -1 : 1, G4, "12K after mismatch");

    warm_start(6'd20, 16'h8000, 16'h2222, 8'd2);
    mismatch = 1'b1;
    same(30, 1, LOW, "run of thirty during mismatch");
    check_value("run of thirty during mismatch, lock", {31'd0, lock}, 1);
    mismatch = 1'b0;
    decide(1, LOW, "run of one after mismatch");
    check_value("after mismatch, lock", {31'd0, lock}, 1);

    acquire(6'd20, 16'h2222, 8'd4);
    alternate(8, G8, "ladder 32K");
    alternate(8, G4, "ladder 12K");
    alternate(8, G2, "ladder 4K");
    alternate(8, G1, "ladder 1K");
    hold(10, LOW, "low gear before mismatch");
    mismatch = 1'b1;
    hold(40, LOW, "low gear during mismatch");
    check_value("low gear during mismatch, lock", {31'd0, lock}, 0);
    mismatch = 1'b0;
    hold(21, LOW, "low gear after mismatch");
    check_value("low gear cycle 31 counted, lock", {31'd0, lock}, 0);
    hold(1, LOW, "low gear after mismatch");
    check_value("low gear cycle 32 counted, lock", {31'd0, lock}, 1);

    // Count disagreeing cycles
    $display("pi_tb: disagreement count");
    write(STATUS, 16'h0102);
    disagree = 1'b1;
    hold(3, LOW, "disagree");
    disagree = 1'b0;
    check_register(STATUS, 16'h03c1, "three disagreements, STATUS");
    disagree = 1'b1;
    hold(300, LOW, "disagree");
    disagree = 1'b0;
    check_register(STATUS, 16'hffc1, "saturated count, STATUS");
    write(STATUS, 16'h0002);
    check_register(STATUS, 16'hffc1, "count kept, STATUS");
    write(STATUS, 16'h0100);
    check_register(STATUS, 16'h00c1, "cleared count, STATUS");
    write(CONTROL, CONTROL_RESET);
    disagree = 1'b1;
    hold(5, LOW, "disagree while disabled");
    disagree = 1'b0;
    check_register(STATUS, 16'h0000, "disagree while disabled, STATUS");

    // Arm both dividers after eight mismatching cycles, not after seven
    $display("pi_tb: resynchronisation");
    warm_start(6'd20, 16'h8000, 16'h2222, 8'd2);
    write(RESYNC, 16'h0108);
    mismatch = 1'b1;
    for (int i = 1; i <= 7; i++) begin
      tick();
      check_value($sformatf("mismatch %0d of 7, arm_a", i), {31'd0, arm_a}, 0);
      check_value($sformatf("mismatch %0d of 7, arm_b", i), {31'd0, arm_b}, 0);
    end
    mismatch = 1'b0;
    tick();
    check_value("after seven, arm_a", {31'd0, arm_a}, 0);
    check_value("after seven, arm_b", {31'd0, arm_b}, 0);
    check_register(RESYNC, 16'h0008, "after seven, RESYNC");
    mismatch = 1'b1;
    for (int i = 1; i <= 8; i++) begin
      tick();
      check_value($sformatf("mismatch %0d of 8, arm_a", i), {31'd0, arm_a}, {31'd0, i == 8});
      check_value($sformatf("mismatch %0d of 8, arm_b", i), {31'd0, arm_b}, {31'd0, i == 8});
    end
    mismatch = 1'b0;
    tick();
    check_value("after eight, arm_a", {31'd0, arm_a}, 0);
    check_value("after eight, arm_b", {31'd0, arm_b}, 0);
    check_register(RESYNC, 16'h0108, "after eight, RESYNC");
    check_value("after eight, lock", {31'd0, lock}, 1);
    write(RESYNC, 16'h0003);
    mismatch = 1'b1;
    ticks(2);
    check_value("threshold 3, two mismatches, arm_a", {31'd0, arm_a}, 0);
    tick();
    check_value("threshold 3, three mismatches, arm_a", {31'd0, arm_a}, 1);
    ticks(3);
    check_value("threshold 3, six mismatches, arm_b", {31'd0, arm_b}, 1);
    mismatch = 1'b0;
    check_register(RESYNC, 16'h0303, "threshold 3, RESYNC");
    write(RESYNC, 16'h0108);
    write(CONTROL, CONTROL_RESET);
    mismatch = 1'b1;
    for (int i = 1; i <= 10; i++) begin
      tick();
      check_value($sformatf("disabled, mismatch %0d, arm_a", i), {31'd0, arm_a}, 0);
    end
    mismatch = 1'b0;

    // Check the frequency count in lock
    $display("pi_tb: frequency count in lock");
    warm_start(6'd20, 16'h8000, 16'h2222, 8'd2);
    for (int i = 0; i < 300; i++) begin
      tick();
      if (lock !== 1'b1) begin
        check(1'b0, $sformatf("count at the reference rate, lock lost at cycle %0d", i));
        break;
      end
    end
    check_value("count at the reference rate, lock", {31'd0, lock}, 1);
    fb_mode = FB_PERIOD;
    fb_period = 21.5;
    warm_start(6'd20, 16'h8000, 16'h2222, 8'd2);
    cycles = 0;
    while (lock === 1'b1 && cycles < 300) begin
      tick();
      cycles++;
    end
    // A warm start judges its first window. A window left running by the previous start may
    // delay it by up to 64 cycles.
    check(cycles >= 64 && cycles <= 150,
          $sformatf("count 7 %% low, lock lost after %0d cycles, expected the first window", cycles));
    tick();
    check_state(SEARCH, "count 7 % low");
    check_register(STATUS, 16'h0042, "count 7 % low, STATUS");
    write(CONTROL, CONTROL_RESET);
    fb_period = 20.0 * 65.0 / 64.0;
    warm_start(6'd20, 16'h8000, 16'h2222, 8'd2);
    ticks(300);
    check_value("count 63, lock", {31'd0, lock}, 1);
    fb_period = 20.0 * 64.0 / 66.5;
    warm_start(6'd20, 16'h8000, 16'h2222, 8'd2);
    for (int i = 0; i < 300; i++) begin
      mismatch = i % 40 == 20;
      tick();
    end
    mismatch = 1'b0;
    check_value("count 66 with a mismatch in every window, lock", {31'd0, lock}, 1);
    ticks(150);
    check_value("count 66 without mismatch, lock", {31'd0, lock}, 0);
    write(CONTROL, CONTROL_RESET);

    // Search the band on divider A's edges, then the fine code in two bands on the detectors' sign
    // The DCO model has a band step of 100 fine LSB and a fine range of 2.55 band steps.
    $display("pi_tb: band and fine search");
    fb_mode = FB_DCO;
    detecting = 1'b1;
    dco_base = 610.0;
    dco_coarse_step = 30.0;
    write(BAND, 16'd5);
    write(INTEGRAL, 16'h1234);
    cold_start(2000, cycles, arms);
    check_state(LOOP, "fine 200 in band 11");
    check_value("fine 200 in band 11, band found by the count", search_band, 11);
    check_value("fine 200 in band 11, band kept", {26'd0, coarse}, 12);
    check(fine_code() >= 98 && fine_code() <= 102,
          $sformatf("fine 200 in band 11, fine code %0d within 2 of 100", fine_code()));
    check_value("fine 200 in band 11, cal_fail", {31'd0, cal_fail}, 0);
    check_value("fine 200 in band 11, restarts", arms, 13);
    for (int i = 0; i < 2; i++) begin
      check_value($sformatf("search %0d, cycles to the second restart", i + 1), arm_spacing[6 * i + 1], 5);
      check_value($sformatf("search %0d, cycles to the third restart", i + 1), arm_spacing[6 * i + 2], 5);
      check_value($sformatf("search %0d, cycles to the fourth restart", i + 1), arm_spacing[6 * i + 3], 9);
      check_value($sformatf("search %0d, cycles to the fifth restart", i + 1), arm_spacing[6 * i + 4], 17);
      check_value($sformatf("search %0d, cycles to the sixth restart", i + 1), arm_spacing[6 * i + 5], 17);
      check_value($sformatf("search %0d, cycles to the seventh restart", i + 1), arm_spacing[6 * i + 6], 17);
    end
    read(BAND_STEP, value);
    check(value >= 16'h6000 && value <= 16'h6800,
          $sformatf("fine 200 in band 11, learned band step %04x within 4 LSB of 100", value));
    // Band 11 ends in two ones, so the kick step is the band step less their excess.
    read(KICK_STEP, value);
    sum = 100 - int'(KICK_CARRY_EXCESS[16 +: 8]);
    check(int'(value[15:8]) >= sum - 4 && int'(value[15:8]) <= sum + 4,
          $sformatf("fine 200 in band 11, kick step %04x within 4 LSB of %0d", value, sum));
    check(cycles < 700, $sformatf("fine 200 in band 11, search took %0d cycles", cycles));
    $display("pi_tb: band and fine search in %0d REF cycles", cycles);
    detecting = 1'b0;
    slow = 1'b0;
    fast = 1'b0;
    kick_units = 2;
    step_size = 2;
    last_sign = 0;
    tick();
    decide(1, G8, "first decision after the search");
    check_value("first decision after the search, lock", {31'd0, lock}, 0);

    // Raise the first fine code in the band the count kept, even when the detectors read fast
    $display("pi_tb: first fine step in the counted band");
    detecting = 1'b1;
    far_late = 1'b1;
    dco_base = 610.0;
    cold_start(2000, cycles, arms);
    check_state(LOOP, "DCO 2 % fast read late");
    check_value("DCO 2 % fast read late, band found by the count", search_band, 11);
    check_value("DCO 2 % fast read late, band kept", {26'd0, coarse}, 12);
    check(fine_code() >= 98 && fine_code() <= 102,
          $sformatf("DCO 2 %% fast read late, fine code %0d within 2 of 100", fine_code()));
    check_value("DCO 2 % fast read late, restarts", arms, 13);
    far_late = 1'b0;
    detecting = 1'b0;
    slow = 1'b0;
    fast = 1'b0;

    // Keep the band whose fine code is nearer mid range when the count ends a band too fast
    detecting = 1'b1;
    dco_base = 619.0;
    cold_start(2000, cycles, arms);
    $display("pi_tb: count ended in band %0d with fine 270 needed there", search_band);
    check_value("fine 270 in band 10, band found by the count", search_band, 10);
    check_value("fine 270 in band 10, band kept", {26'd0, coarse}, 11);
    check(fine_code() >= 168 && fine_code() <= 172,
          $sformatf("fine 270 in band 10, fine code %0d within 2 of 170", fine_code()));

    // Search the fine code again when acquisition slips cycles, and fail on a second stall
    // Runs of eight decisions of each sign stand for a loop that slips cycles against a fine
    // code far from the reference, so the loop neither locks nor reaches a rail.
    $display("pi_tb: stalled acquisition");
    dco_base = 610.0;
    cold_start(2000, cycles, arms);
    check_state(LOOP, "stalled acquisition, after the search");
    slipping = 1'b1;
    run_to_state(3'(FINE), 700, cycles);
    check(cycles >= 505 && cycles <= 525,
          $sformatf("stalled acquisition, fine search again %0d cycles into acquisition", cycles));
    check_value("stalled acquisition, first stall, cal_fail", {31'd0, cal_fail}, 0);
    $display("pi_tb: first stall ended %0d cycles into acquisition in band %0d", cycles, coarse);
    run_to_state(3'(FAILED), 1000, cycles);
    check(cycles >= 560 && cycles <= 760,
          $sformatf("stalled acquisition, failed %0d cycles after the second search began", cycles));
    check_value("stalled acquisition, second stall, cal_fail", {31'd0, cal_fail}, 1);
    check_value("stalled acquisition, second stall, lock", {31'd0, lock}, 0);
    $display("pi_tb: second stall failed %0d cycles after the second search began", cycles);
    slipping = 1'b0;

    // Search the faster band after a first code below mid range
    // A stall's second search has no count to raise its first step, so in band 12 it ends near
    // fine 100, searches band 11 and keeps band 12.
    $display("pi_tb: faster neighbour band");
    cold_start(2000, cycles, arms);
    check_state(LOOP, "faster neighbour, after the search");
    slipping = 1'b1;
    run_to_state(3'(FINE), 700, cycles);
    slipping = 1'b0;
    cycles = 0;
    arms = 0;
    do begin
      tick();
      cycles++;
      if (arm_a === 1'b1) begin
        if (arms == 6)
          search_band = int'(coarse);
        arms++;
      end
      read_state(state);
    end while (state !== 3'(LOOP) && cycles < 700);
    check_state(LOOP, "faster neighbour");
    check_value("faster neighbour, band searched second", search_band, 11);
    check_value("faster neighbour, band kept", {26'd0, coarse}, 12);
    check(fine_code() >= 98 && fine_code() <= 102,
          $sformatf("faster neighbour, fine code %0d within 2 of 100", fine_code()));
    check_value("faster neighbour, restarts", arms, 12);
    read(KICK_STEP, value);
    sum = 100 - int'(KICK_CARRY_EXCESS[16 +: 8]);
    check(int'(value[15:8]) >= sum - 4 && int'(value[15:8]) <= sum + 4,
          $sformatf("faster neighbour, kick step %04x within 4 LSB of %0d", value, sum));
    detecting = 1'b0;
    slow = 1'b0;
    fast = 1'b0;
    write(CONTROL, CONTROL_RESET);
    detecting = 1'b1;

    // Wait twice as long in the fine search at N = 12 and below
    $display("pi_tb: fine search waits at N = 10");
    slow = 1'b0;
    fast = 1'b0;
    dco_base = 1000.0;
    write(CONTROL, CONTROL_RESET);
    ticks(80);
    write(CONTROL, 16'h0029);
    fb_align_rise = ref_rises + 3;
    cycles = 0;
    arms = 0;
    sum = 0;
    do begin
      tick();
      cycles++;
      if (arm_a === 1'b1) begin
        if (arms >= 1 && arms <= 3)
          arm_spacing[arms] = cycles - sum;
        sum = cycles;
        arms++;
      end
      read_state(state);
    end while (state !== 3'(LOOP) && state !== 3'(FAILED) && cycles < 2000);
    check_state(LOOP, "N = 10, after the search");
    check_value("N = 10, cycles to the second restart", arm_spacing[1], 9);
    check_value("N = 10, cycles to the third restart", arm_spacing[2], 9);
    check_value("N = 10, cycles to the fourth restart", arm_spacing[3], 17);
    write(CONTROL, CONTROL_RESET);

    // Recount at fine 0 before failing at coarse 0
    $display("pi_tb: rail recount");
    dco_base = 1000.0;
    cold_start(2000, cycles, arms);
    check_state(LOOP, "top band at exactly the reference");
    check_value("top band at exactly the reference, coarse", {26'd0, coarse}, 0);
    check_value("top band at exactly the reference, cal_fail", {31'd0, cal_fail}, 0);
    check(fine_code() <= 2, $sformatf("top band at exactly the reference, fine code %0d", fine_code()));
    check_value("top band at exactly the reference, one fine search, restarts", arms, 7);
    ticks(300);
    check_state(LOOP, "top band at exactly the reference, 300 cycles later");
    check_value("top band at exactly the reference, lock", {31'd0, lock}, 1);
    check_value("top band at exactly the reference, cal_fail after 300 cycles", {31'd0, cal_fail}, 0);

    // Fail an acquisition pinned at the top band's fine 0 after the recount has passed
    $display("pi_tb: hopeless acquisition");
    dco_base = 1015.0;
    cold_start(2000, cycles, arms);
    check_state(LOOP, "top band 1.5 % short, after the search");
    check_value("top band 1.5 % short, coarse", {26'd0, coarse}, 0);
    run_to_state(3'(FAILED), 400, cycles);
    check(cycles >= 255 && cycles <= 300,
          $sformatf("top band 1.5 %% short, failed %0d cycles into acquisition", cycles));
    check_value("top band 1.5 % short, cal_fail", {31'd0, cal_fail}, 1);
    check_value("top band 1.5 % short, lock", {31'd0, lock}, 0);
    dco_base = 1040.0;
    cold_start(2000, cycles, arms);
    check_state(FAILED, "top band 4 % short");
    check_value("top band 4 % short, cal_fail", {31'd0, cal_fail}, 1);
    check_value("top band 4 % short, coarse", {26'd0, coarse}, 0);
    check_value("top band 4 % short, lock", {31'd0, lock}, 0);
    check_register(STATUS, 16'h00e4, "top band 4 % short, STATUS");
    dco_coarse_step = 5.0;
    dco_base = 608.5;
    cold_start(2000, cycles, arms);
    check_state(LOOP, "bottom band at exactly the reference");
    check_value("bottom band at exactly the reference, coarse", {26'd0, coarse}, 63);
    check_value("bottom band at exactly the reference, cal_fail", {31'd0, cal_fail}, 0);
    check(fine_code() >= 253, $sformatf("bottom band at exactly the reference, fine code %0d", fine_code()));
    check_value("bottom band at exactly the reference, restarts", arms, 7);
    dco_base = 570.0;
    cold_start(2000, cycles, arms);
    check_state(FAILED, "bottom band 4 % long");
    check_value("bottom band 4 % long, cal_fail", {31'd0, cal_fail}, 1);
    detecting = 1'b0;
    slow = 1'b0;
    fast = 1'b0;
    write(CONTROL, CONTROL_RESET);
    check_value("after disable, cal_fail", {31'd0, cal_fail}, 1);
    fb_mode = FB_REF;
    warm_start(6'd20, 16'h8000, 16'h2222, 8'd2);
    check_value("new start, cal_fail", {31'd0, cal_fail}, 0);

    // Move the band before the fine code reaches its end
    $display("pi_tb: band moves");
    warm_start(6'd20, 16'h8000, 16'h2222, 8'd2);
    write(BAND_STEP, 16'h5000);
    write(INTEGRAL, 16'hd600);
    check_value("fine 214, coarse", {26'd0, coarse}, 20);
    write(INTEGRAL, 16'hd700);
    check_value("fine 215, coarse", {26'd0, coarse}, 20);
    tick();
    check_value("fine 215, moved up, coarse", {26'd0, coarse}, 21);
    check_register(INTEGRAL, 16'h8700, "fine 215, moved up, INTEGRAL");
    check_value("moved up, lock", {31'd0, lock}, 1);
    check_register(STATUS, 16'h00c9, "moved up, STATUS");
    fresh_run(1, MOVE_PULL);
    same(10, 1, MOVE_PULL, "run of ten in a move");
    alternate(8, MOVE_PULL, "move at 8K and 64 S");
    fresh_run(1, MOVE_8K);
    same(3, 1, MOVE_8K, "run of three in a move");
    decide(1, MOVE_8K, "run of four in a move");
    alternate(8, MOVE_8K, "move at 8K");
    alternate(8, MOVE_4K, "move at 4K");
    alternate(4, MOVE, "move at 2K");
    hold(4, MOVE, "move at 2K");
    check_value("after the move, lock", {31'd0, lock}, 1);
    read(INTEGRAL, value);
    settled_step = 16'hd700 - value;
    decide(1, LOW, "after the move");
    check_register(BAND_STEP, settled_step, "settled step");
    check_register(KICK_STEP, settled_step, "settled step, KICK_STEP, no carry below band 21");
    check(settled_step != 16'h5000, "settled step differs from the shift");
    half_step = {1'b0, settled_step[15:9]};
    write(INTEGRAL, {half_step + 8'd1, 8'h00});
    check_value("half a step and one above, coarse", {26'd0, coarse}, 21);
    write(INTEGRAL, {half_step, 8'h00});
    tick();
    check_value("half a step, moved down, coarse", {26'd0, coarse}, 20);
    check_register(INTEGRAL, {half_step, 8'h00} + settled_step, "half a step, moved down, INTEGRAL");
    hold_move("second move");
    write(INTEGRAL, {8'd255 - half_step, 8'h00});
    tick();
    check_value("third move, coarse", {26'd0, coarse}, 21);
    check_value("third move, cal_fail", {31'd0, cal_fail}, 1);
    check_value("third move, lock", {31'd0, lock}, 1);
    check_register(STATUS, 16'h00dd, "third move, STATUS");

    // Forget moves after 1024 locked cycles
    warm_start(6'd20, 16'h8000, 16'h2222, 8'd2);
    write(BAND_STEP, 16'h5000);
    write(INTEGRAL, 16'hd800);
    tick();
    check_register(STATUS, 16'h00c9, "one move, STATUS");
    hold_move("move");
    write(INTEGRAL, 16'h8000);
    ticks(1020);
    check_register(STATUS, 16'h00c9, "1021 cycles after the move, STATUS");
    ticks(4);
    check_register(STATUS, 16'h00c1, "1025 cycles after the move, STATUS");

    // Block a reverse move until the fine code crosses mid range
    warm_start(6'd20, 16'h8000, 16'h2222, 8'd2);
    write(BAND_STEP, 16'h6e00);
    write(INTEGRAL, 16'hc800);
    tick();
    check_value("step 110, moved up, coarse", {26'd0, coarse}, 21);
    check_register(INTEGRAL, 16'h5a00, "step 110, moved up, INTEGRAL");
    hold_move("move");
    check_register(BAND_STEP, 16'h6e00, "settled step 110");
    write(INTEGRAL, 16'h2000);
    ticks(3);
    check_value("reverse before mid range, coarse", {26'd0, coarse}, 21);
    write(INTEGRAL, 16'h8100);
    write(INTEGRAL, 16'h2000);
    tick();
    check_value("reverse after mid range, coarse", {26'd0, coarse}, 20);

    // End a move that never settles after 256 cycles and keep the old step
    $display("pi_tb: unsettled band move");
    warm_start(6'd20, 16'h8000, 16'h2222, 8'd2);
    write(BAND_STEP, 16'h6e00);
    write(INTEGRAL, 16'hc800);
    tick();
    check_value("unsettled move, coarse", {26'd0, coarse}, 21);
    same(256, 1, MOVE_PULL, "unsettled move");
    check_value("unsettled move, coarse after 256 cycles", {26'd0, coarse}, 21);
    check_register(BAND_STEP, 16'h6e00, "unsettled move, step kept");
    tick();
    check_value("after the unsettled move, next move", {26'd0, coarse}, 22);
    write(CONTROL, CONTROL_RESET);

    // Drop lock on a pinned fine code away from the coarse rails
    $display("pi_tb: pinned fine code");
    warm_start(6'd20, 16'h8000, 16'h2222, 8'd2);
    write(BAND_STEP, 16'h6e00);
    write(INTEGRAL, 16'hc800);
    ticks(66);
    write(INTEGRAL, 16'h0000);
    cycles = 0;
    while (lock === 1'b1 && cycles < 100) begin
      slow = cycles % 2 == 1;
      fast = cycles % 2 == 0;
      tick();
      cycles++;
    end
    slow = 1'b0;
    fast = 1'b0;
    check(cycles >= 16 && cycles <= 32,
          $sformatf("pinned at 0 in band 21, lock lost after %0d cycles", cycles));
    check_state(SEARCH, "pinned at 0 in band 21");
    write(CONTROL, CONTROL_RESET);

    // Keep lock at the coarse rails with the fine code pinned and the count right
    warm_start(6'd63, 16'hff00, 16'h2222, 8'd2);
    for (int i = 0; i < 200; i++)
      decide(i % 4 == 3 ? -1 : 1, LOW, "pinned at 255 in band 63");
    check_value("pinned at 255 in band 63, lock", {31'd0, lock}, 1);
    check_value("pinned at 255 in band 63, coarse", {26'd0, coarse}, 63);
    warm_start(6'd0, 16'h0000, 16'h2222, 8'd2);
    for (int i = 0; i < 200; i++)
      decide(i % 4 == 3 ? 1 : -1, LOW, "pinned at 0 in band 0");
    check_value("pinned at 0 in band 0, lock", {31'd0, lock}, 1);

    // Let the count of the last run end, so that the first window opens with the warm start
    write(CONTROL, CONTROL_RESET);
    ticks(80);
    fb_mode = FB_PERIOD;
    fb_period = 21.5;
    warm_start(6'd63, 16'hff00, 16'h2222, 8'd2);
    ticks(160);
    check_value("pinned at 255 in band 63 with a count error, lock", {31'd0, lock}, 0);
    fb_mode = FB_REF;
    write(CONTROL, CONTROL_RESET);

    // Reset in the middle of a cycle
    $display("pi_tb: asynchronous reset");
    warm_start(6'h3f, 16'h9234, 16'h4321, 8'd2);
    decide(1, LOW, "before reset");
    #4 rst_n = 1'b0;
    #1;
    check_reset_values("reset in mid cycle");
    tick();
    #4 rst_n = 1'b1;
    write(BAND, 16'h0011);
    check_register(BAND, 16'd32, "write one cycle after reset, BAND");
    write(BAND, 16'h0011);
    check_register(BAND, 16'd32, "write two cycles after reset, BAND");
    write(BAND, 16'h0011);
    check_register(BAND, 16'd17, "write three cycles after reset, BAND");

    check_value("wrapper mismatches", wrapper_errors, 0);
    $display("pi_tb: wrapper compared on %0d cycles", wrapper_cycles);
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0)
      $fatal(1, "pi_tb: logic test failed");
    $finish;
  end

endmodule
