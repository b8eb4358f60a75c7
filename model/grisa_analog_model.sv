// Real-number model of grisa_analog: sampler, both SAR stages and the residue amplifier.
// The control lines come from the sequencer, exactly as in the channel. The top plates are
// tracked as charge: each one holds what was sampled with every bottom plate at rest, and
// a DAC move adds C dV / C_total. Parameters come from +parameters=PATH, or are ideal
// without one (gain 4, matched capacitors, no parasitics, offsets or noise).
`timescale 1ps / 1ps

module grisa_analog_model (
  input  real        vdda,
  input  real        vddd,
  input  real        vss,
  input  real        inp,
  input  real        inn,
  input  real        vcm,
  input  real        vrefp,
  input  real        vrefn,
  input  logic [3:0] dly,
  input  logic       trk,
  input  logic       cmpc,
  input  logic [4:0] cp,
  input  logic [4:0] cn,
  input  logic       amp_go,
  input  logic       rst_amp,
  input  logic       cmpf,
  input  logic [6:0] fp,
  input  logic [6:0] fn,
  output logic       ccmp,
  output logic       fcmp
);

  // The supplies are ideal. Their ports only keep the pin list of grisa_analog.

  localparam real BOLTZMANN = 1.380649e-23;
  localparam real PI = 3.14159265358979;
  localparam int COARSE_BITS = 5;
  localparam int FINE_BITS = 7;
  localparam int MAX_CODES = 16;
  localparam int MAX_UNITS = 64;

  // Both latches decide well inside the high phase. Their clear follows rst_amp through the
  // analog top's buffers, after the output register has taken the last fine decision.
  localparam int DECISION_DELAY = 300;
  localparam int CLEAR_DELAY = 150;

  // Random streams, one a source, so that switching one off leaves the others unchanged
  localparam int COARSE_MISMATCH = 0;
  localparam int FINE_MISMATCH = 1;
  localparam int SAMPLING = 2;
  localparam int COARSE_DECISION = 3;
  localparam int AMPLIFIER = 4;
  localparam int FINE_DECISION = 5;
  localparam int STREAMS = 6;

  grisa_parameter_table parameter_set ();

  bit ready = 1'b0;
  bit noise_on = 1'b0;
  int seed = 1;
  longint unsigned stream_state[STREAMS];

  real temperature;
  real sample_cap;
  real coarse_unit_sigma;
  real fine_unit_sigma;
  real coarse_offset;
  real coarse_noise;
  real fine_offset;
  real fine_noise;
  real amp_noise;

  int coarse_units[COARSE_BITS];
  real coarse_nominal_p[COARSE_BITS];
  real coarse_nominal_n[COARSE_BITS];
  real coarse_parasitic_p;
  real coarse_parasitic_n;
  int fine_units[FINE_BITS];
  real fine_nominal_p[FINE_BITS];
  real fine_nominal_n[FINE_BITS];
  real fine_parasitic_p;
  real fine_parasitic_n;

  int amp_code_count;
  real amp_codes[MAX_CODES];
  real amp_poly[MAX_CODES * 4];

  // Drawn capacitance of each switched half: upper halves rest on vrefp, lower on vrefn
  real coarse_upper_p[COARSE_BITS];
  real coarse_lower_p[COARSE_BITS];
  real coarse_upper_n[COARSE_BITS];
  real coarse_lower_n[COARSE_BITS];
  real coarse_total_p;
  real coarse_total_n;
  real fine_upper_p[FINE_BITS];
  real fine_lower_p[FINE_BITS];
  real fine_upper_n[FINE_BITS];
  real fine_lower_n[FINE_BITS];
  real fine_total_p;
  real fine_total_n;

  // Random numbers

  function automatic longint unsigned splitmix(input longint unsigned x);
    x = x + 64'h9E3779B97F4A7C15;
    x = (x ^ (x >> 30)) * 64'hBF58476D1CE4E5B9;
    x = (x ^ (x >> 27)) * 64'h94D049BB133111EB;
    return x ^ (x >> 31);
  endfunction

  // xorshift64*, open interval (0, 1)
  function automatic real uniform(input int stream);
    longint unsigned x = stream_state[stream];
    x ^= x >> 12;
    x ^= x << 25;
    x ^= x >> 27;
    stream_state[stream] = x;
    return (real'((x * 64'h2545F4914F6CDD1D) >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  // Box-Muller
  function automatic real normal(input int stream);
    real radius = $sqrt(-2.0 * $ln(uniform(stream)));
    return radius * $cos(2.0 * PI * uniform(stream));
  endfunction

  function automatic real noise(input int stream, input real sigma);
    if (!noise_on || sigma == 0.0) return 0.0;
    return sigma * normal(stream);
  endfunction

  // Parameters

  task automatic ideal_parameters;
    temperature = 300.0;
    sample_cap = 1e-12;
    coarse_unit_sigma = 0.0;
    fine_unit_sigma = 0.0;
    coarse_offset = 0.0;
    coarse_noise = 0.0;
    fine_offset = 0.0;
    fine_noise = 0.0;
    amp_noise = 0.0;
    for (int k = 0; k < COARSE_BITS; k++) begin
      coarse_units[k] = (k < 4) ? 8 >> k : 1;
      coarse_nominal_p[k] = coarse_units[k];
      coarse_nominal_n[k] = coarse_units[k];
    end
    for (int k = 0; k < FINE_BITS; k++) begin
      fine_units[k] = 64 >> k;
      fine_nominal_p[k] = fine_units[k];
      fine_nominal_n[k] = fine_units[k];
    end
    coarse_parasitic_p = 0.0;
    coarse_parasitic_n = 0.0;
    // the fine array's unswitched dummy unit, which makes its 128
    fine_parasitic_p = 1.0;
    fine_parasitic_n = 1.0;
    amp_code_count = 1;
    amp_codes[0] = 8;
    amp_poly[0] = 0.0;
    amp_poly[1] = 4.0;
    amp_poly[2] = 0.0;
    amp_poly[3] = 0.0;
  endtask

  function automatic real positive(input string name, input real level, input bit zero_allowed);
    if (level < 0.0 || (!zero_allowed && level == 0.0))
      $fatal(1, "parameter file %s: %s = %g is out of range", parameter_set.path, name, level);
    return level;
  endfunction

  function automatic int unit_count(input string name, input int index);
    real units = parameter_set.value(name, index);
    if (units != $floor(units) || units < 1.0 || units > MAX_UNITS)
      $fatal(1, "parameter file %s: %s holds %g, not a unit count from 1 to %0d", parameter_set.path,
             name, units, MAX_UNITS);
    return int'(units);
  endfunction

  task automatic read_parameters;
    real code;
    string poly_name;
    bit nominal_found = 1'b0;

    // The levels reach the model through its ports, but the file must still hold them.
    void'(parameter_set.scalar("vdd"));
    void'(parameter_set.scalar("vcm"));
    void'(parameter_set.scalar("vrefp"));
    void'(parameter_set.scalar("vrefn"));

    temperature = parameter_set.scalar("temp_c") + 273.15;
    sample_cap = positive("sample_cap", parameter_set.scalar("sample_cap"), 1'b0);
    coarse_unit_sigma = positive("coarse_unit_sigma", parameter_set.scalar("coarse_unit_sigma"), 1'b1);
    fine_unit_sigma = positive("fine_unit_sigma", parameter_set.scalar("fine_unit_sigma"), 1'b1);
    coarse_offset = parameter_set.scalar("coarse_comparator_offset");
    coarse_noise = positive("coarse_comparator_noise", parameter_set.scalar("coarse_comparator_noise"), 1'b1);
    fine_offset = parameter_set.scalar("fine_comparator_offset");
    fine_noise = positive("fine_comparator_noise", parameter_set.scalar("fine_comparator_noise"), 1'b1);
    amp_noise = positive("amp_noise", parameter_set.scalar("amp_noise"), 1'b1);

    parameter_set.expect_count("coarse_bit_units", COARSE_BITS);
    parameter_set.expect_count("coarse_bit_caps_p", COARSE_BITS);
    parameter_set.expect_count("coarse_bit_caps_n", COARSE_BITS);
    for (int k = 0; k < COARSE_BITS; k++) begin
      coarse_units[k] = unit_count("coarse_bit_units", k);
      coarse_nominal_p[k] = positive("coarse_bit_caps_p", parameter_set.value("coarse_bit_caps_p", k), 1'b0);
      coarse_nominal_n[k] = positive("coarse_bit_caps_n", parameter_set.value("coarse_bit_caps_n", k), 1'b0);
    end
    coarse_parasitic_p = positive("coarse_parasitic_p", parameter_set.scalar("coarse_parasitic_p"), 1'b1);
    coarse_parasitic_n = positive("coarse_parasitic_n", parameter_set.scalar("coarse_parasitic_n"), 1'b1);

    parameter_set.expect_count("fine_bit_units", FINE_BITS);
    parameter_set.expect_count("fine_bit_caps_p", FINE_BITS);
    parameter_set.expect_count("fine_bit_caps_n", FINE_BITS);
    for (int k = 0; k < FINE_BITS; k++) begin
      fine_units[k] = unit_count("fine_bit_units", k);
      fine_nominal_p[k] = positive("fine_bit_caps_p", parameter_set.value("fine_bit_caps_p", k), 1'b0);
      fine_nominal_n[k] = positive("fine_bit_caps_n", parameter_set.value("fine_bit_caps_n", k), 1'b0);
    end
    fine_parasitic_p = positive("fine_parasitic_p", parameter_set.scalar("fine_parasitic_p"), 1'b1);
    fine_parasitic_n = positive("fine_parasitic_n", parameter_set.scalar("fine_parasitic_n"), 1'b1);

    amp_code_count = parameter_set.count("amp_codes");
    if (amp_code_count > MAX_CODES)
      $fatal(1, "parameter file %s: amp_codes holds more than %0d codes", parameter_set.path, MAX_CODES);
    for (int i = 0; i < amp_code_count; i++) begin
      code = parameter_set.value("amp_codes", i);
      if (code != $floor(code) || code < 0.0 || code > 15.0 || (i > 0 && code <= amp_codes[i - 1]))
        $fatal(1, "parameter file %s: amp_codes must be delay codes from 0 to 15 in ascending order",
               parameter_set.path);
      amp_codes[i] = code;
      if (code == 8.0) nominal_found = 1'b1;
      poly_name = $sformatf("amp_poly_%0d", int'(code));
      parameter_set.expect_count(poly_name, 4);
      for (int j = 0; j < 4; j++) amp_poly[4 * i + j] = parameter_set.value(poly_name, j);
    end
    if (!nominal_found)
      $fatal(1, "parameter file %s: amp_codes must include the nominal code 8", parameter_set.path);
  endtask

  // Each half of a weight of W units is W half-unit capacitors, each drawn on its own.
  // The unit sigma belongs to a whole unit, so a half-unit varies by sqrt(2) times more.
  function automatic real drawn_half(input real nominal_weight, input int units, input real unit_sigma,
                                     input int stream);
    real half_unit = nominal_weight / (2.0 * units);
    real total = 0.0;
    for (int i = 0; i < units; i++) total += half_unit * (1.0 + $sqrt(2.0) * unit_sigma * normal(stream));
    return total;
  endfunction

  task automatic draw_capacitors;
    coarse_total_p = coarse_parasitic_p;
    coarse_total_n = coarse_parasitic_n;
    for (int k = 0; k < COARSE_BITS; k++) begin
      coarse_upper_p[k] = drawn_half(coarse_nominal_p[k], coarse_units[k], coarse_unit_sigma, COARSE_MISMATCH);
      coarse_lower_p[k] = drawn_half(coarse_nominal_p[k], coarse_units[k], coarse_unit_sigma, COARSE_MISMATCH);
      coarse_upper_n[k] = drawn_half(coarse_nominal_n[k], coarse_units[k], coarse_unit_sigma, COARSE_MISMATCH);
      coarse_lower_n[k] = drawn_half(coarse_nominal_n[k], coarse_units[k], coarse_unit_sigma, COARSE_MISMATCH);
      coarse_total_p += coarse_upper_p[k] + coarse_lower_p[k];
      coarse_total_n += coarse_upper_n[k] + coarse_lower_n[k];
    end
    fine_total_p = fine_parasitic_p;
    fine_total_n = fine_parasitic_n;
    for (int k = 0; k < FINE_BITS; k++) begin
      fine_upper_p[k] = drawn_half(fine_nominal_p[k], fine_units[k], fine_unit_sigma, FINE_MISMATCH);
      fine_lower_p[k] = drawn_half(fine_nominal_p[k], fine_units[k], fine_unit_sigma, FINE_MISMATCH);
      fine_upper_n[k] = drawn_half(fine_nominal_n[k], fine_units[k], fine_unit_sigma, FINE_MISMATCH);
      fine_lower_n[k] = drawn_half(fine_nominal_n[k], fine_units[k], fine_unit_sigma, FINE_MISMATCH);
      fine_total_p += fine_upper_p[k] + fine_lower_p[k];
      fine_total_n += fine_upper_n[k] + fine_lower_n[k];
    end
  endtask

  initial begin
    parameter_set.load();
    if (parameter_set.given) read_parameters();
    else ideal_parameters();
    noise_on = parameter_set.given && !$test$plusargs("noiseless");
    void'($value$plusargs("seed=%d", seed));
    for (int stream = 0; stream < STREAMS; stream++)
      stream_state[stream] = splitmix(64'(seed) * 64'd1000003 + 64'(stream));
    draw_capacitors();
    ready = 1'b1;
  end

  // Split-capacitor DACs
  // A set cp takes the p-side upper half and the n-side lower half of its weight across the
  // reference, and a set cn the other two halves, so each decision moves both top plates.
  function automatic real coarse_dac(input bit side_p);
    real reference = vrefp - vrefn;
    real charge = 0.0;
    for (int k = 0; k < COARSE_BITS; k++)
      if (side_p) begin
        if (cp[k]) charge -= reference * coarse_upper_p[k];
        if (cn[k]) charge += reference * coarse_lower_p[k];
      end else begin
        if (cn[k]) charge -= reference * coarse_upper_n[k];
        if (cp[k]) charge += reference * coarse_lower_n[k];
      end
    return charge / (side_p ? coarse_total_p : coarse_total_n);
  endfunction

  function automatic real fine_dac(input bit side_p);
    real reference = vrefp - vrefn;
    real charge = 0.0;
    for (int k = 0; k < FINE_BITS; k++)
      if (side_p) begin
        if (fp[k]) charge -= reference * fine_upper_p[k];
        if (fn[k]) charge += reference * fine_lower_p[k];
      end else begin
        if (fn[k]) charge -= reference * fine_upper_n[k];
        if (fp[k]) charge += reference * fine_lower_n[k];
      end
    return charge / (side_p ? fine_total_p : fine_total_n);
  endfunction

  // Sampler: bootstrapped switch, kT/C on each top plate as it opens
  real held_p;
  real held_n;
  real sampled_difference;

  function automatic real thermal(input real capacitance);
    return $sqrt(BOLTZMANN * temperature / capacitance);
  endfunction

  always @(negedge trk) if (ready) begin
    sampled_difference = inp - inn;
    held_p = inp + noise(SAMPLING, thermal(sample_cap)) - coarse_dac(1'b1);
    held_n = inn + noise(SAMPLING, thermal(sample_cap)) - coarse_dac(1'b0);
  end

  function automatic real coarse_top(input bit side_p);
    if (trk) return side_p ? inp : inn;
    return (side_p ? held_p : held_n) + coarse_dac(side_p);
  endfunction

  // Coarse comparator, trips where the difference crosses its offset
  real coarse_input;

  always @(posedge cmpc) if (ready) begin
    coarse_input = coarse_top(1'b1) - coarse_top(1'b0) + noise(COARSE_DECISION, coarse_noise);
    ccmp <= #DECISION_DELAY coarse_input > coarse_offset;
  end

  // Residue amplifier: cubic in the coarse residue, coefficients linear in the delay code
  // between the simulated codes (and extended along the end segments beyond them)
  function automatic real amplifier(input real residue_in, input real code);
    int low = 0;
    real weight = 0.0;
    real coefficient;
    real result = 0.0;
    if (amp_code_count > 1) begin
      while (low < amp_code_count - 2 && code > amp_codes[low + 1]) low++;
      weight = (code - amp_codes[low]) / (amp_codes[low + 1] - amp_codes[low]);
    end
    for (int j = 3; j >= 0; j--) begin
      coefficient = amp_poly[4 * low + j];
      if (amp_code_count > 1) coefficient += weight * (amp_poly[4 * (low + 1) + j] - coefficient);
      result = result * residue_in + coefficient;
    end
    return result;
  endfunction

  // Last amplification, kept for the run log
  real residue;
  real amplified;
  logic [4:0] amplified_cp;

  real fine_signal;
  real fine_rest_p;
  real fine_rest_n;

  always @(posedge amp_go) if (ready) begin
    residue = coarse_top(1'b1) - coarse_top(1'b0);
    amplified = amplifier(residue + noise(AMPLIFIER, amp_noise), real'(dly));
    amplified_cp = cp;
    fine_signal = amplified;
  end

  // Fine top plates: reset to vcm, then the amplified residue split between them. The kT/C
  // of the reset is not added here, because amp_noise carries it referred to the input.
  always @(posedge rst_amp) fine_signal = 0.0;

  always @(negedge rst_amp) if (ready) begin
    fine_rest_p = vcm - fine_dac(1'b1);
    fine_rest_n = vcm - fine_dac(1'b0);
  end

  function automatic real fine_top(input bit side_p);
    if (rst_amp) return vcm;
    if (side_p) return fine_rest_p + 0.5 * fine_signal + fine_dac(1'b1);
    return fine_rest_n - 0.5 * fine_signal + fine_dac(1'b0);
  endfunction

  // Fine comparator
  real fine_input;

  always @(posedge cmpf) if (ready) begin
    fine_input = fine_top(1'b1) - fine_top(1'b0) + noise(FINE_DECISION, fine_noise);
    fcmp <= #DECISION_DELAY fine_input > fine_offset;
  end

  // rst_amp clears both set-reset latches
  always @(posedge rst_amp) begin
    #CLEAR_DELAY;
    if (rst_amp === 1'b1) begin
      ccmp <= 1'b0;
      fcmp <= 1'b0;
    end
  end

endmodule
