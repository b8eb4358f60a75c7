// Channel run of the real-number model: the sequencer's RTL around grisa_analog_model
`timescale 1ps / 1ps

module grisa_model_run;

  localparam int HALF_PERIOD = 2500;
  localparam int RELEASE_TIME = 11000;
  localparam int MAX_CONVERSIONS = 16384;
  localparam int WATCHDOG_CYCLES = 60;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic en = 1'b1;
  logic test = 1'b0;
  logic [3:0] dly = 4'd8;
  real vdd = 1.2;
  real vcm = 0.6;
  real vrefp = 1.0;
  real vrefn = 0.2;
  real inp = 0.6;
  real inn = 0.6;

  logic trk, cmpc, amp_go, rst_amp, cmpf, dvalid, ccmp, fcmp;
  logic [4:0] cp, cn;
  logic [6:0] fp, fn;
  logic [9:0] dout;

  grisa_model channel (.*);

  grisa_parameter_table parameter_set ();

  always #HALF_PERIOD clk = ~clk;

  // Schedule: one line a conversion, "test delay_code input_difference"
  bit schedule_test[MAX_CONVERSIONS];
  logic [3:0] schedule_dly[MAX_CONVERSIONS];
  real schedule_input[MAX_CONVERSIONS];
  int conversions = 0;
  int done = 0;
  int log_file;
  int idle_cycles = 0;

  task automatic read_schedule;
    string path;
    string line;
    int file;
    int test_flag;
    int code;
    real level;
    string rest;

    if (!$value$plusargs("schedule=%s", path)) $fatal(1, "no +schedule=PATH given");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "schedule %s cannot be opened", path);
    while ($fgets(line, file)) begin
      if ($sscanf(line, "%d %d %f%s", test_flag, code, level, rest) != 3
          || test_flag < 0 || test_flag > 1 || code < 0 || code > 15)
        $fatal(1, "schedule %s line %0d is garbled: %s", path, conversions + 1, line);
      if (conversions == MAX_CONVERSIONS) $fatal(1, "schedule %s is too long", path);
      schedule_test[conversions] = test_flag[0];
      schedule_dly[conversions] = code[3:0];
      schedule_input[conversions] = level;
      conversions++;
    end
    $fclose(file);
    if (conversions == 0) $fatal(1, "schedule %s is empty", path);
  endtask

  task automatic apply(input int index);
    test = schedule_test[index];
    dly = schedule_dly[index];
    inp = vcm + 0.5 * schedule_input[index];
    inn = vcm - 0.5 * schedule_input[index];
  endtask

  initial begin
    string log_path;

    parameter_set.load();
    if (parameter_set.given) begin
      vdd = parameter_set.scalar("vdd");
      vcm = parameter_set.scalar("vcm");
      vrefp = parameter_set.scalar("vrefp");
      vrefn = parameter_set.scalar("vrefn");
    end
    read_schedule();
    if (!$value$plusargs("log=%s", log_path)) $fatal(1, "no +log=PATH given");
    log_file = $fopen(log_path, "w");
    if (log_file == 0) $fatal(1, "log %s cannot be written", log_path);

    apply(0);
    #RELEASE_TIME rst_n = 1'b1;
  end

  // One log line a code: index, test, delay code, output word, sampled input, the coarse
  // residue and amplified residue of the model, and the coarse sum it amplified
  always @(posedge dvalid) begin
    #1;
    $fdisplay(log_file, "%0d %0d %0d %0d %.12e %.12e %.12e %0d", done, test, dly, dout,
              channel.analog.sampled_difference, channel.analog.residue, channel.analog.amplified,
              8 * channel.analog.amplified_cp[0] + 4 * channel.analog.amplified_cp[1]
              + 2 * channel.analog.amplified_cp[2] + channel.analog.amplified_cp[3]
              + channel.analog.amplified_cp[4]);
    done++;
    idle_cycles = 0;
    if (done == conversions) begin
      $fclose(log_file);
      $finish;
    end
    apply(done);
  end

  always @(posedge clk) begin
    idle_cycles++;
    if (idle_cycles > WATCHDOG_CYCLES) $fatal(1, "no dvalid in %0d cycles", WATCHDOG_CYCLES);
  end

endmodule
