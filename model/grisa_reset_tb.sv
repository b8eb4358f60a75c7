// Reset test: the sequencer and the model start unknown, rst_n is asserted, and every output
// bit that is still x or z at any sample after that is counted.
`timescale 1ps / 1ps

module grisa_reset_tb;

  localparam int HALF_PERIOD = 2500;
  localparam int SETTLE = 1000;
  localparam int OUTPUT_BITS = 42;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic en = 1'b1;
  logic test = 1'b0;
  logic [3:0] dly = 4'd8;
  real vdd = 1.2;
  real vcm = 0.6;
  real vrefp = 1.0;
  real vrefn = 0.2;
  real inp = 0.65;
  real inn = 0.55;

  logic trk, cmpc, amp_go, rst_amp, cmpf, dvalid, ccmp, fcmp;
  logic [4:0] cp, cn;
  logic [6:0] fp, fn;
  logic [9:0] dout;

  grisa_model channel (.*);

  always #HALF_PERIOD clk = ~clk;

  // Every output of the sequencer and both comparator outputs of the model
  wire [OUTPUT_BITS - 1:0] outputs = {trk, cmpc, cp, cn, amp_go, rst_amp, cmpf, fp, fn, dout, dvalid,
                                      ccmp, fcmp};

  logic [OUTPUT_BITS - 1:0] unknown_before = '0;
  logic [OUTPUT_BITS - 1:0] unknown_after = '0;
  bit after_reset = 1'b0;
  int samples = 0;

  function automatic logic [OUTPUT_BITS - 1:0] unknown_bits(input logic [OUTPUT_BITS - 1:0] value);
    logic [OUTPUT_BITS - 1:0] result;
    for (int i = 0; i < OUTPUT_BITS; i++) result[i] = value[i] === 1'bx || value[i] === 1'bz;
    return result;
  endfunction

  task automatic sample;
    if (after_reset) begin
      unknown_after |= unknown_bits(outputs);
      samples++;
    end else unknown_before |= unknown_bits(outputs);
  endtask

  always @(clk) begin
    #SETTLE;
    sample();
  end

  initial begin
    // Unknown state with the clock running, then reset inside a clock phase
    repeat (6) @(negedge clk);
    #1200 rst_n = 1'b0;
    #SETTLE after_reset = 1'b1;
    sample();
    repeat (3) @(negedge clk);
    #1700 rst_n = 1'b1;

    // Three conversions after the release
    repeat (63) @(negedge clk);
    #SETTLE;

    $display("outputs unknown before reset %0d of %0d, samples after reset %0d",
             $countones(unknown_before), OUTPUT_BITS, samples);
    $display("unknown_outputs = %0d", $countones(unknown_after));
    if (unknown_before == '0) $fatal(1, "no output was unknown before reset, so the test shows nothing");
    $finish;
  end

endmodule
