// Self-checking testbench for the sequencer with an ideal converter around it
`timescale 1ps / 1ps

module grisa_sequencer_tb;

  localparam int HALF_PERIOD = 2500;
  localparam real LSB = 1.6 / 1024.0;
  // the comparators' latch clear follows rst_amp through the analog top's buffers
  localparam int CLEAR_DELAY = 150;

  logic clk = 1'b0;
  logic rst_n;
  logic en = 1'b1;
  logic test = 1'b0;
  logic ccmp = 1'b0;
  logic fcmp = 1'b0;

  logic trk, cmpc, amp_go, rst_amp, cmpf, dvalid;
  logic [4:0] cp, cn;
  logic [6:0] fp, fn;
  logic [9:0] dout;

  grisa_sequencer dut (.*);

  always #HALF_PERIOD clk = ~clk;

  // Ideal converter stand-in
  real vin = 0.0;
  real coarse_offset = 0.0;
  real coarse_top;
  real fine_top;
  int coarse_weight[5] = '{8, 4, 2, 1, 1};

  always @* begin
    coarse_top = vin;
    for (int k = 0; k < 5; k++) coarse_top -= 0.05 * coarse_weight[k] * (real'(cp[k]) - real'(cn[k]));
    fine_top = 4.0 * coarse_top;
    for (int k = 0; k < 7; k++) fine_top -= 6.25e-3 * (1 << (6 - k)) * (real'(fp[k]) - real'(fn[k]));
  end

  always @(posedge cmpc) ccmp <= coarse_top + coarse_offset > 0.0;
  always @(posedge cmpf) fcmp <= fine_top > 0.0;

  // Both set-reset latches clear while rst_amp is high
  always @(posedge rst_amp) begin
    #CLEAR_DELAY;
    if (rst_amp) begin
      ccmp <= 1'b0;
      fcmp <= 1'b0;
    end
  end

  // Bookkeeping
  int failures = 0;
  int falling_edges = 0;
  int last_valid_edge = -1;
  int valid_count = 0;
  int coarse_clocks = 0;
  bit checking_x = 1'b0;
  bit reported_x = 1'b0;

  task automatic fail(input string message);
    failures++;
    $display("FAIL at %0t ps: %s", $time, message);
  endtask

  always @(negedge clk) falling_edges++;
  always @(posedge cmpc) coarse_clocks++;

  always @(posedge dvalid) begin
    if (last_valid_edge >= 0 && falling_edges - last_valid_edge != 20)
      fail($sformatf("dvalid period %0d cycles", falling_edges - last_valid_edge));
    last_valid_edge = falling_edges;
    valid_count++;
  end

  always @(clk) begin
    #1;
    if (checking_x && !reported_x && ^{trk, cmpc, cp, cn, amp_go, rst_amp, cmpf, fp, fn, dout, dvalid} === 1'bx) begin
      fail($sformatf("x or z at an output: trk %b cmpc %b cp %b cn %b amp_go %b rst_amp %b cmpf %b fp %b fn %b dout %b dvalid %b",
                     trk, cmpc, cp, cn, amp_go, rst_amp, cmpf, fp, fn, dout, dvalid));
      reported_x = 1'b1;
    end
  end

  // Comparator clocks only in the high phase of clk
  always @(posedge cmpc or posedge cmpf) if (!clk) fail("comparator clock high while clk is low");

  task automatic wait_valid(output logic [9:0] code);
    @(posedge dvalid);
    #1 code = dout;
  endtask

  task automatic reset_sequencer;
    rst_n = 1'b0;
    repeat (3) @(negedge clk);
    @(posedge clk);
    rst_n = 1'b1;
    last_valid_edge = -1;
  endtask

  function automatic int ideal_code(input real volts);
    real code = $floor(volts / LSB) + 512.0;
    if (code < 0.0) return 0;
    if (code > 1023.0) return 1023;
    return int'(code);
  endfunction

  task automatic check_code(input real volts);
    logic [9:0] code;
    vin = volts;
    wait_valid(code);
    wait_valid(code);
    if (code != ideal_code(volts))
      fail($sformatf("vin %0.5f V gave %0d, expected %0d", volts, code, ideal_code(volts)));
    else $display("vin %8.5f V  code %4d", volts, code);
  endtask

  // Schedule of one conversion, from the falling edge that raises trk
  task automatic check_schedule(input bit test_conversion);
    int cycle;
    @(posedge trk);
    for (int edge_index = 0; edge_index < 20; edge_index++) begin
      cycle = edge_index;
      @(posedge clk);
      #1;
      if (cmpc !== (!test_conversion && cycle >= 3 && cycle <= 7)) fail($sformatf("cmpc %b in cycle %0d", cmpc, cycle));
      if (cmpf !== (cycle >= 11 && cycle <= 18)) fail($sformatf("cmpf %b in cycle %0d", cmpf, cycle));
      if (trk !== (cycle <= 2)) fail($sformatf("trk %b in cycle %0d", trk, cycle));
      if (rst_amp !== (cycle == 19)) fail($sformatf("rst_amp %b in cycle %0d", rst_amp, cycle));
      if (amp_go !== (cycle >= 9 && cycle <= 18)) fail($sformatf("amp_go %b in cycle %0d", amp_go, cycle));
      if (dvalid !== (cycle == 19)) fail($sformatf("dvalid %b in cycle %0d", dvalid, cycle));
      if (cycle == 19 && (|{cp, cn, fp, fn})) fail("DAC lines not cleared in cycle 19");
      if (cycle == 3 && (|{cp, cn})) fail("coarse DAC lines set before cycle 3");
      if (!test_conversion && cycle == 4 && (cp[0] ^ cn[0]) !== 1'b1) fail("b1 not applied in cycle 4");
    end
  endtask

  task automatic check_reset_state(input string where);
    if (trk !== 1'b0 || cmpc !== 1'b0 || cmpf !== 1'b0 || amp_go !== 1'b0 || rst_amp !== 1'b1
        || |{cp, cn, fp, fn} !== 1'b0 || dout !== 10'd0 || dvalid !== 1'b0)
      fail({"outputs not in the reset state ", where});
  endtask

  task automatic check_latches_clear(input string where);
    if (ccmp !== 1'b0 || fcmp !== 1'b0) fail({"comparator latches not cleared ", where});
  endtask

  // One test conversion: its coarse lines, its residue and no coarse decision
  task automatic check_test_conversion(input bit up, input logic [9:0] expected);
    logic [9:0] code;
    int clocks_before;
    @(posedge trk);
    clocks_before = coarse_clocks;
    repeat (9) @(negedge clk);
    #1;
    if (up && (cp !== 5'b00001 || cn !== 5'b01110) || !up && (cp !== 5'b01110 || cn !== 5'b00001))
      fail($sformatf("step %s lines cp %b cn %b", up ? "up" : "down", cp, cn));
    if ((coarse_top - vin) * (up ? -1.0 : 1.0) < 0.0499 || (coarse_top - vin) * (up ? -1.0 : 1.0) > 0.0501)
      fail($sformatf("step %s residue %0.4f V", up ? "up" : "down", coarse_top - vin));
    wait_valid(code);
    if (coarse_clocks != clocks_before) fail("coarse comparator clocked in a test conversion");
    if (code !== expected) fail($sformatf("step %s word %0d, expected %0d", up ? "up" : "down", code, expected));
  endtask

  logic [9:0] code;
  int valid_before;
  int release_edge;

  // Test words for an input half an LSB above zero: the residue is -50 mV on the step up
  // and +50 mV on the step down, so F is 96 and 160 at a gain of 4.
  localparam logic [9:0] WORD_UP = 10'd256 + 10'd96;
  localparam logic [9:0] WORD_DOWN = 10'd160;

  initial begin
    rst_n = 1'b0;
    #1 check_reset_state("with rst_n low");
    #(CLEAR_DELAY) check_latches_clear("with rst_n low");
    reset_sequencer();
    checking_x = 1'b1;

    // Release latency and schedule
    release_edge = falling_edges;
    @(posedge trk);
    if (falling_edges - release_edge != 3)
      fail($sformatf("trk rose %0d falling edges after reset release", falling_edges - release_edge));
    check_schedule(1'b0);

    // Codes across the range
    check_code(0.0 + 0.5 * LSB);
    check_code(-0.5 * LSB);
    check_code(0.3141);
    check_code(-0.6543);
    check_code((1023 - 512 + 0.5) * LSB);
    check_code((-512 + 0.5) * LSB);
    check_code((100 - 512 + 0.5) * LSB);
    check_code((101 - 512 + 0.5) * LSB);

    // Redundancy covers a coarse offset
    coarse_offset = 0.03;
    check_code(0.0123);
    check_code(-0.2466);
    coarse_offset = -0.03;
    check_code(0.2519);
    coarse_offset = 0.0;

    // Clipping
    check_code(0.9);
    check_code(-0.9);

    // Test mode from reset: step up first, then alternate
    vin = 0.5 * LSB;
    test = 1'b1;
    reset_sequencer();
    check_test_conversion(1'b1, WORD_UP);
    check_test_conversion(1'b0, WORD_DOWN);
    check_test_conversion(1'b1, WORD_UP);
    check_test_conversion(1'b0, WORD_DOWN);
    check_schedule(1'b1);
    $display("test mode words %0d, %0d, %0d, %0d as expected", WORD_UP, WORD_DOWN, WORD_UP, WORD_DOWN);

    // test rising in the middle of a normal conversion leaves it normal, and the test
    // conversions that follow start with a step up, although five came before
    test = 1'b0;
    check_code(0.1234);
    vin = 0.2345;
    @(posedge dvalid);
    @(posedge trk);
    repeat (10) @(negedge clk);
    #100 test = 1'b1;
    wait_valid(code);
    if (code !== 10'(ideal_code(0.2345))) fail($sformatf("conversion with test rising gave %0d", code));
    vin = 0.5 * LSB;
    check_test_conversion(1'b1, WORD_UP);

    // test falling in the middle of a test conversion leaves it a test conversion
    @(posedge trk);
    repeat (12) @(negedge clk);
    #100 test = 1'b0;
    wait_valid(code);
    if (code !== WORD_DOWN) fail($sformatf("test conversion with test falling gave %0d", code));
    check_code(-0.4321);
    check_schedule(1'b0);

    // en interruption drops the conversion
    vin = 0.1003;
    reset_sequencer();
    @(posedge dvalid);
    repeat (12) @(negedge clk);
    valid_before = valid_count;
    #100 en = 1'b0;
    repeat (2) @(posedge clk);
    #1 check_reset_state("with en low");
    check_latches_clear("with en low");
    repeat (30) @(negedge clk);
    if (valid_count != valid_before) fail("dvalid while en was low");
    if (rst_amp !== 1'b1) fail("rst_amp low while en is low");
    @(posedge clk);
    #700 en = 1'b1;
    last_valid_edge = -1;
    @(posedge dvalid);
    #1 if (valid_count != valid_before + 1) fail("extra dvalid around the en interruption");
    #1 if (dout !== 10'(ideal_code(0.1003))) fail($sformatf("first code after en %0d", dout));
    wait_valid(code);
    if (code !== 10'(ideal_code(0.1003))) fail($sformatf("second code after en %0d", code));

    // en dropped in the middle of a clock high phase
    @(posedge clk);
    #1000 en = 1'b0;
    last_valid_edge = -1;
    #1 if (cmpc !== 1'b0 || cmpf !== 1'b0) fail("comparator clock high after en fell");
    if (rst_amp !== 1'b1) fail("rst_amp did not rise with en falling");
    repeat (5) @(posedge clk);
    #1300 en = 1'b1;
    wait_valid(code);
    wait_valid(code);
    if (code !== 10'(ideal_code(0.1003))) fail($sformatf("code after a mid-phase en %0d", code));

    // test mode through an en interruption starts again with a step up
    test = 1'b1;
    vin = 0.5 * LSB;
    check_test_conversion(1'b1, WORD_UP);
    @(posedge trk);
    repeat (5) @(negedge clk);
    #100 en = 1'b0;
    last_valid_edge = -1;
    repeat (4) @(posedge clk);
    #700 en = 1'b1;
    check_test_conversion(1'b1, WORD_UP);
    test = 1'b0;

    if (failures == 0) begin
      $display("PASS grisa_sequencer_tb");
      $finish;
    end
    $display("FAILED grisa_sequencer_tb with %0d failures", failures);
    $fatal(1);
  end

  // Watchdog by clock count
  initial begin
    repeat (3000) @(posedge clk);
    fail("watchdog: the test did not finish in 3000 cycles");
    $fatal(1);
  end

endmodule
