# Real-number model of the channel

`grisa_analog_model.sv` replaces the analog top `grisa_analog` with real-valued SystemVerilog, and `grisa_model.sv` joins it to the sequencer's own RTL (`rtl/grisa_sequencer.sv` and `rtl/grisa_sequencer_core.sv`) as the channel that the sine run (`grisa_model_run.sv`) and the logic benches drive. The code arithmetic, the clipping and the test mode are therefore exactly the chip's. Everything runs in Icarus Verilog (`iverilog -g2012`) and is driven from Python in `model/run.py`.

## Signal path

Every top plate is tracked as charge. When `trk` falls, each coarse top plate keeps its input plus a kT/C sample, with every bottom plate at rest. A DAC move then shifts the plate by C dV / C_total, where C_total includes the parasitic capacitance, so the top-plate attenuation comes out of the same sum.

| Block | Model |
|---|---|
| `sampler` | Ideal track, then the input plus a normal sample of sqrt(kT / `sample_cap`) on each plate as `trk` falls |
| `coarse_dac` | Split array. A set `cp[k]` takes the p-side upper half and the n-side lower half of weight k across `vrefp - vrefn`, a set `cn[k]` the other two halves. Every half-unit capacitor is drawn on its own |
| `coarse_comparator` | On the rising edge of `cmpc`, `ccmp` is high when the top-plate difference plus noise exceeds the offset. `rst_amp` clears it |
| `residue_amp` | On the rising edge of `amp_go`, the fine plates receive g0 + g1 x + g2 x^2 + g3 x^3 of the coarse difference x plus the input-referred noise. The coefficients are interpolated linearly in `dly` |
| `fine_dac`, `fine_comparator` | As the coarse ones, with seven weights on top plates reset to `vcm` by `rst_amp` |

The supplies are ideal. The comparators decide 300 ps after their clock rises, and `rst_amp` clears their latches 150 ps after it rises, as the analog top's buffers do.

Each source of noise and each array's mismatch has its own random stream. Every stream starts from seed 1 (`run.SEED`), so every run is repeatable and a run with noise off keeps the same capacitors.

## Parameter file

The model reads `+parameters=PATH`, one `name = value` or `name = v1 v2 ...` line per parameter in SI units, with `#` comments. `model/parameters.py` writes it from the block runs at a corner. A missing name, a garbled line or a list of the wrong length stops the run with a message that names the parameter. Names the model does not use are allowed. Without a file every parameter is ideal: gain exactly 4 at every code, matched capacitors, no parasitic capacitance, no offset and no noise, with references of 0.2 V and 1.0 V around a `vcm` of 0.6 V.

| Name | Meaning |
|---|---|
| `vdd`, `temp_c`, `vcm`, `vrefp`, `vrefn` | Corner supply and temperature, and the reference levels of the channel benches |
| `sample_cap` | Capacitance on each sampled top plate, for the kT/C |
| `coarse_bit_units`, `coarse_bit_caps_p`, `coarse_bit_caps_n` | Units of b1 to b5 (8 4 2 1 1) and the capacitance each weight switches on either plate, both halves together |
| `coarse_parasitic_p`, `coarse_parasitic_n` | The rest of each coarse top plate, fixed capacitors included |
| `coarse_unit_sigma` | Relative sigma of one whole unit |
| `fine_*` | The same for f1 to f7 (64 to 1 units). The unswitched dummy unit belongs in the parasitic entry |
| `coarse_comparator_offset`, `fine_comparator_offset` | Differential input at which the decision flips |
| `coarse_comparator_noise`, `fine_comparator_noise` | Input-referred rms noise |
| `amp_codes`, `amp_poly_<code>` | Delay codes of the block runs, ascending and including 8, and the cubic at each one |
| `amp_noise` | The amplifier's input-referred rms noise, including the kT/C of the fine top-plate reset |

A weight of W units is W half-unit capacitors in each half. The model draws each half-unit with sqrt(2) times the unit sigma, so that a whole unit varies by `*_unit_sigma`. Outside the range of `amp_codes` the coefficients follow the end segments.

`tests/cases/model_parameters_nominal.txt` is a hand-written file with nominal design values and the noise budgets. It serves the tests and `make model-sine`, and no bench reads it.

## Benches

`python3 -m model.bench` (bench `model`) calls `model.parameters.extract` in `$SIGNOFF_DIR`. It then trims the model through its own test mode by the production rule of `measure/trim.py`, with the input shorted at `vcm`. Quantised readings often put the target exactly on a half code, and the model then takes the upper code, as `benches/common/trim.ctl` does. In one run from reset it repeats the seven trim conversions, adds a test pair at the chosen code, and converts a coherent sine of 4096 samples in bin 2039 (4.978 MHz at 10 MS/s) at -0.5 dBFS of 1.6 V peak-to-peak. `model/spectrum.py` takes the FFT of the codes without a window. The bench writes `spectrum.txt` (frequency in Hz, level in dBFS) and `codes.txt` (conversion, code) and prints these figures.

| Figure | Meaning |
|---|---|
| `sndr_db`, `sfdr_db`, `enob`, `signal_dbfs` | From the spectrum, with DC left out |
| `trim_code` | The delay code the trim chose |
| `gain_read_first`, `gain_read` | Test-mode reading (F_down - F_up)/16 at code 8 and at the chosen code |
| `residue_gain` | The model's own chord gain over the two test residues at the chosen code, noise off |

`model.run.residue_gain(parameters, code)` gives that last figure for any code. It takes the coarse difference and the amplifier output straight from the model, not from codes.

`python3 -m model.logic` (bench `logic`) runs two Icarus benches on the ideal model. `grisa_logic_tb.sv` keeps its own reference of the sequencer, driven only by `clk`, `rst_n`, `en`, `test` and the input, and compares every sequencer output with it twice a clock cycle and 100 ps after each hold. Its stimulus converts every code once, inputs up to 0.5 V beyond full scale at both ends, test mode from reset and after normal conversions, `test` toggled inside conversions, `en` dropped at six fixed points of a conversion and at 40 random moments, and `rst_n` pulsed at 12 random moments. It prints `checks` and `failures`, and a coverage miss counts as a failure. `grisa_reset_tb.sv` starts with every flop unknown and the clock running, asserts `rst_n`, and prints `unknown_outputs`, the number of the 42 output bits (the sequencer's and both comparator outputs) that are x or z at any sample after that.

`tests/faults/clip_bound.patch` raises the upper clipping bound by one, so an input just above full scale wraps to code 0. `python3 -m model.logic`, run in a copy of the working tree with the patch applied, reports 40 failures (the wrong word in each check of one output cycle).

## Running

```
make model-logic     # the logic bench and reset test, into build/model_logic
make model-sine      # the sine run on the hand-written nominal parameters, into build/model_sine
signoff sim signoff/grisa.toml model --corner typical
```

The tests are in `tests/test_model_run.py`, `tests/test_model_spectrum.py` and `tests/test_model_logic.py`.
