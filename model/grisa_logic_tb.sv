// Self-checking bench of the sequencer RTL around the ideal real-number model
`timescale 1ps / 1ps

module grisa_logic_tb;

  localparam int HALF_PERIOD = 2500;
  localparam int SETTLE = 1000;
  localparam real LSB = 1.6 / 1024.0;
  localparam real FINE_LSB = 6.25e-3;
  localparam real GAIN = 4.0;
  localparam int WATCHDOG_CYCLES = 100000;
  localparam int REPORTED_FAILURES = 40;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic en = 1'b1;
  logic test = 1'b0;
  logic [3:0] dly = 4'd8;
  real vin = 0.0;
  real vcm = 0.6;
  real vrefp = 1.0;
  real vrefn = 0.2;
  real vdd = 1.2;
  real inp = 0.6;
  real inn = 0.6;

  logic trk, cmpc, amp_go, rst_amp, cmpf, dvalid, ccmp, fcmp;
  logic [4:0] cp, cn;
  logic [6:0] fp, fn;
  logic [9:0] dout;

  grisa_model channel (.*);

  always #HALF_PERIOD clk = ~clk;

  always @(vin) begin
    inp = vcm + 0.5 * vin;
    inn = vcm - 0.5 * vin;
  end

  // Fixed-seed random numbers (xorshift32)
  int unsigned random_state = 32'd20251;

  function automatic int unsigned random_word;
    random_state ^= random_state << 13;
    random_state ^= random_state >> 17;
    random_state ^= random_state << 5;
    return random_state;
  endfunction

  function automatic int random_below(input int limit);
    return random_word() % limit;
  endfunction

  // An input a random fraction of an LSB inside code k, away from every decision level
  function automatic real inside_code(input int code);
    return -0.8 + (code + 0.2 + 0.6 * (random_below(1000) / 1000.0)) * LSB;
  endfunction

  // Reference conversion: decisions and word from the sampled input, by the ideal code
  // arithmetic. We never compare against recorded outputs, so the reference below is all the
  // bench knows about what the sequencer should do.
  logic [4:0] target_cp, target_cn;
  logic [6:0] target_fp, target_fn;
  logic [9:0] target_word;

  function automatic int clamp(input int value, input int low, input int high);
    return value < low ? low : (value > high ? high : value);
  endfunction

  task automatic decide(input real level, input bit test_mode, input bit up);
    real residue = level;
    real fine;
    int weight;
    int fine_code;

    if (test_mode) begin
      // b1 to b4 step between 1000 and 0111, b5 rests: half a unit above or below the input
      target_cp = up ? 5'b00001 : 5'b01110;
      target_cn = up ? 5'b01110 : 5'b00001;
      residue = level + (up ? -0.05 : 0.05);
    end else begin
      for (int k = 0; k < 5; k++) begin
        weight = (k < 4) ? 8 >> k : 1;
        target_cp[k] = residue > 0.0;
        target_cn[k] = !target_cp[k];
        residue += (target_cp[k] ? -0.05 : 0.05) * weight;
      end
    end

    fine = GAIN * residue;
    for (int j = 0; j < 7; j++) begin
      target_fp[j] = fine > 0.0;
      target_fn[j] = !target_fp[j];
      fine += (target_fp[j] ? -FINE_LSB : FINE_LSB) * (64 >> j);
    end

    if (test_mode) begin
      fine_code = clamp(int'($floor(GAIN * residue / FINE_LSB)) + 128, 0, 255);
      target_word = {1'b0, up, fine_code[7:0]};
    end else target_word = 10'(clamp(int'($floor((level + 0.8) / LSB)), 0, 1023));
  endtask

  // Reference sequencer state, moved on the falling clock edges that the core sees
  bit ref_running = 1'b0;
  int ref_release = 0;
  int ref_cycle = 19;
  bit ref_test_run = 1'b0;
  bit ref_step_up = 1'b1;
  real ref_vin;

  logic exp_trk, exp_cmpc_en, exp_cmpf_en, exp_amp_go, exp_rst_amp, exp_dvalid;
  logic [4:0] exp_cp, exp_cn;
  logic [6:0] exp_fp, exp_fn;
  logic [9:0] exp_dout;

  // Coverage
  int normal_words = 0;
  int test_up_words = 0;
  int test_down_words = 0;
  int clipped_high = 0;
  int clipped_low = 0;
  int dropped_by_en = 0;
  int dropped_by_reset = 0;
  int test_changes_inside = 0;
  bit word_seen[1024];

  task automatic hold_state;
    if (ref_running && ref_cycle != 19) begin
      if (!en) dropped_by_en++;
      else dropped_by_reset++;
    end
    ref_running = 1'b0;
    ref_release = 0;
    ref_cycle = 19;
    ref_test_run = 1'b0;
    ref_step_up = 1'b1;
    exp_trk = 1'b0;
    exp_cmpc_en = 1'b0;
    exp_cmpf_en = 1'b0;
    exp_amp_go = 1'b0;
    exp_rst_amp = 1'b1;
    exp_dvalid = 1'b0;
    exp_cp = '0;
    exp_cn = '0;
    exp_fp = '0;
    exp_fn = '0;
    exp_dout = '0;
  endtask

  task automatic load_word;
    exp_dout = target_word;
    if (ref_test_run) begin
      if (ref_step_up) test_up_words++;
      else test_down_words++;
    end else begin
      normal_words++;
      word_seen[target_word] = 1'b1;
      if (ref_vin + 0.8 >= 1.6) clipped_high++;
      if (ref_vin + 0.8 < 0.0) clipped_low++;
    end
    ref_step_up = !ref_test_run || !ref_step_up;
  endtask

  task automatic advance;
    int previous = ref_cycle;
    int next = (previous == 19) ? 0 : previous + 1;

    if (previous == 19) ref_test_run = test;
    if (previous == 2) begin
      ref_vin = vin;
      decide(ref_vin, ref_test_run, ref_step_up);
    end
    if (previous >= 3 && previous <= 7) begin
      exp_cp[previous - 3] = target_cp[previous - 3];
      exp_cn[previous - 3] = target_cn[previous - 3];
    end
    if (previous >= 11 && previous <= 17) begin
      exp_fp[previous - 11] = target_fp[previous - 11];
      exp_fn[previous - 11] = target_fn[previous - 11];
    end
    exp_dvalid = previous == 18;
    if (previous == 18) begin
      exp_cp = '0;
      exp_cn = '0;
      exp_fp = '0;
      exp_fn = '0;
      load_word();
    end

    exp_trk = next < 3;
    exp_cmpc_en = !ref_test_run && next >= 3 && next <= 7;
    exp_cmpf_en = next >= 11 && next <= 18;
    exp_amp_go = next >= 9 && next <= 18;
    exp_rst_amp = next == 19;
    ref_cycle = next;
  endtask

  initial hold_state();

  always @(rst_n or en) if (!(rst_n && en)) hold_state();

  // The core counts falling edges of clk only while rst_n and en are high, and runs after two.
  always @(negedge clk) if (rst_n && en) begin
    if (ref_running) advance();
    if (ref_release < 2) ref_release++;
    ref_running = ref_release == 2;
  end

  // Comparison
  int checks = 0;
  int failures = 0;

  task automatic fail(input string message);
    failures++;
    if (failures <= REPORTED_FAILURES) $display("FAIL at %0t ps: %s", $time, message);
  endtask

  task automatic check(input string name, input logic [9:0] actual, input logic [9:0] expected);
    checks++;
    if (actual !== expected)
      fail($sformatf("%s is %b, expected %b (reference cycle %0d, input %.6f V, test %b)", name,
                     actual, expected, ref_cycle, ref_vin, ref_test_run));
  endtask

  task automatic compare;
    check("trk", trk, exp_trk);
    check("cmpc", cmpc, exp_cmpc_en & clk & en);
    check("cmpf", cmpf, exp_cmpf_en & clk & en);
    check("amp_go", amp_go, exp_amp_go);
    check("rst_amp", rst_amp, exp_rst_amp);
    check("cp", cp, exp_cp);
    check("cn", cn, exp_cn);
    check("fp", fp, exp_fp);
    check("fn", fn, exp_fn);
    check("dout", dout, exp_dout);
    check("dvalid", dvalid, exp_dvalid);
  endtask

  always @(negedge clk) begin
    #SETTLE;
    compare();
  end

  always @(posedge clk) begin
    #SETTLE;
    compare();
  end

  // A hold acts at once, without a clock edge
  always @(negedge rst_n or negedge en) begin
    #100;
    compare();
  end

  // Stimulus steps, timed from the reference so that a broken output cannot stall them

  task automatic wait_cycle(input int cycle);
    do begin
      @(negedge clk);
      #1;
    end while (!(ref_running && ref_cycle == cycle));
  endtask

  // Inputs of the next conversion, set in the output cycle of the one before
  task automatic next_conversion(input real level, input bit test_mode);
    wait_cycle(19);
    #2000;
    vin = level;
    test = test_mode;
  endtask

  // A moment inside the current clock period that keeps 300 ps from either edge
  task automatic random_phase;
    int offset = 300 + random_below(1900);
    if (random_below(2)) offset += 2500;
    #(offset);
  endtask

  task automatic drop_en(input int low_cycles);
    en = 1'b0;
    if (low_cycles == 0) #(400 + random_below(1500));
    else repeat (low_cycles) @(negedge clk);
    random_phase();
    en = 1'b1;
  endtask

  task automatic pulse_reset(input int low_cycles);
    rst_n = 1'b0;
    if (low_cycles == 0) #(400 + random_below(1500));
    else repeat (low_cycles) @(negedge clk);
    random_phase();
    rst_n = 1'b1;
  endtask

  // Inputs for test conversions: shorted at vcm but for a few LSB and a fraction, so that no
  // fine decision sits exactly on its level
  function automatic real near_zero;
    return (random_below(2) ? 1 : -1) * (random_below(8) + 0.2 + 0.6 * (random_below(1000) / 1000.0)) * LSB;
  endfunction

  int drop_cycles[6] = '{2, 5, 10, 15, 18, 19};

  initial begin
    int cycles;
    int code;

    // Reset, asserted by an edge because the core's flops reset on one, and released inside a phase
    #100 rst_n = 1'b0;
    #10900 rst_n = 1'b1;

    // Every code once
    for (code = 0; code < 1024; code++) next_conversion(inside_code(code), 1'b0);

    // Beyond full scale at both ends, in steps of an LSB and further out
    for (int k = 0; k < 32; k++) begin
      next_conversion(0.8 + (k + 0.5) * LSB, 1'b0);
      next_conversion(-0.8 - (k + 0.5) * LSB, 1'b0);
    end
    next_conversion(0.9, 1'b0);
    next_conversion(-0.9, 1'b0);
    next_conversion(1.3, 1'b0);
    next_conversion(-1.3, 1'b0);

    // Test mode: alternate steps, again from a step up after a normal conversion
    repeat (12) next_conversion(near_zero(), 1'b1);
    repeat (2) next_conversion(inside_code(random_below(1024)), 1'b0);
    repeat (7) next_conversion(near_zero(), 1'b1);
    next_conversion(inside_code(random_below(1024)), 1'b0);

    // test moving inside a conversion takes effect at the next one
    repeat (24) begin
      next_conversion(random_below(2) ? near_zero() : inside_code(random_below(1024)), test);
      wait_cycle(1 + random_below(17));
      random_phase();
      test = !test;
      test_changes_inside++;
    end
    test = 1'b0;

    // en dropped at chosen points of a conversion: tracking, coarse, amplifying, fine,
    // the load edge and the output cycle
    for (int point = 0; point < 6; point++) begin
      next_conversion(inside_code(random_below(1024)), 1'b0);
      wait_cycle(drop_cycles[point]);
      #1000;
      drop_en(2);
      repeat (3) next_conversion(inside_code(random_below(1024)), 1'b0);
    end

    // en dropped at random cycles and phases, for up to eight cycles or less than one,
    // with random inputs and modes around it
    repeat (40) begin
      cycles = random_below(50);
      fork
        begin
          repeat (cycles / 20 + 1) next_conversion(random_below(3) ? inside_code(random_below(1024)) : near_zero(),
                                                   random_below(3) == 0);
        end
        begin
          repeat (cycles) @(negedge clk);
          random_phase();
          drop_en(random_below(9));
        end
      join
    end
    test = 1'b0;

    // rst_n at random moments, with en high and with en low
    repeat (12) begin
      repeat (random_below(40)) @(negedge clk);
      random_phase();
      pulse_reset(random_below(4));
      next_conversion(inside_code(random_below(1024)), random_below(4) == 0);
      next_conversion(inside_code(random_below(1024)), 1'b0);
    end
    en = 1'b0;
    #3000 rst_n = 1'b0;
    #7000 en = 1'b1;
    #4000 rst_n = 1'b1;
    repeat (4) next_conversion(inside_code(random_below(1024)), 1'b0);
    wait_cycle(19);
    #(2 * SETTLE);

    // Coverage of the bench itself
    for (code = 0; code < 1024; code++)
      if (!word_seen[code]) fail($sformatf("code %0d never came out of a normal conversion", code));
    if (clipped_high == 0 || clipped_low == 0) fail("clipping was not reached at both ends");
    if (test_up_words == 0 || test_down_words == 0) fail("test mode gave no step up or no step down");
    if (dropped_by_en == 0 || dropped_by_reset == 0) fail("no conversion was dropped by en and by rst_n");

    $display("normal words %0d, test words %0d up and %0d down, clipped %0d high and %0d low",
             normal_words, test_up_words, test_down_words, clipped_high, clipped_low);
    $display("conversions dropped by en %0d and by rst_n %0d, test changes inside a conversion %0d",
             dropped_by_en, dropped_by_reset, test_changes_inside);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  // Watchdog by clock count
  initial begin
    repeat (WATCHDOG_CYCLES) @(posedge clk);
    $fatal(1, "watchdog: the bench did not finish in %0d cycles", WATCHDOG_CYCLES);
  end

endmodule
