# GRISA

GRISA is a 10-bit, 10 MS/s pipelined SAR ADC channel on IHP SG13G2, built as a hard macro for the baseband of a software-defined radio receiver. It uses 1.2 V sg13_lv devices only and draws no static current. A bootstrapped switch samples the 1.6 V peak-to-peak differential input onto a 4-bit coarse SAR with one redundant decision. A complementary dynamic residue amplifier then integrates the residue onto an 8-bit fine SAR with a gain of 4, set by a current-starved delay line and trimmed through a 4-bit code. The amplifier core, with its delay line and reset switches, is drawn by a gdstk script and every channel bench simulates its extracted netlist. A sequencer on sg13g2_stdcell, placed and routed by the kit's OpenROAD flow, runs both steps from a 200 MHz clock and has a production test mode that reads the residue gain. A real-number SystemVerilog model of the channel, with parameters from block runs at each corner, gives the SNDR.

```
                 vrefp vrefn vcm                               dly[3:0]
                       |                                          |
 inp --[sampler]--+--[coarse_dac]     +--------[residue_amp + delay_line]--------+--[fine_dac]
 inn --[sampler]--+        |          |        N and P pairs, one current        |       |
                  |  [coarse_comparator]                                         | [fine_comparator]
                  +--------+----------+                                          +-------+
                           |                                                             |
                           +-----------------------[sequencer]---------------------------+
                                    clk rst_n en test  ->  dout[9:0] dvalid
```

## Results

The table is written by `doc/results.py` from the `spec/values.csv` files of a whole sign-off run. Rows that are not met, and every part not built yet, stand in `signoff/pending` with their reasons. The residue amplifier core is extracted from its layout in every row. The other blocks are schematics with junction areas and estimated wire loads.

<!-- results:begin -->
<!-- Written by doc/results.py from the spec/values.csv of the clean-clone CI run of commit f25a14c; do not edit by hand. -->

Figures from the clean-clone CI run of commit f25a14c.

| Row | Limit | Typical | Slow | Fast | Netlist | State |
|---|---|---|---|---|---|---|
| Residue gain of the drawn and extracted residue_amp core alone at delay code 8, a +-50 mV step from the coarse DAC's capacitance, loaded by the fine DAC and comparator | 3.5 to 4.5 | 4.104 | 3.76 | 4 | extracted | met |
| Largest code error against the ideal transfer, 16 DC inputs over full scale, trimmed, transistors | at most 24 LSB | 2 |  |  | schematic, core extracted | met |
| Largest code error against the ideal transfer, 16 DC inputs over full scale, trimmed, transistors | at most 24 LSB | 2 | 4 | 3 | schematic, core extracted | met |
| Residue gain at the untrimmed delay code 8, extracted core | 3.5 to 4.5 | 4.042 | 3.723 | 3.958 | schematic, core extracted | met |
| Residue gain after trim (within 2 % of 4), extracted core | 3.92 to 4.08 | 3.982 | 4.052 | 4.017 | schematic, core extracted | met |
| Eight DC inputs straddling coarse transitions, largest distance from their best-fit line, after trim, extracted core | at most 2 LSB | 0.8193 | 0.6367 | 0.1181 | schematic, core extracted | met |
| The linearity row in five fixed-seed mismatch samples at the typical corner | at most 2 LSB | 0.161, 0.611, 0.361, 0.621, 0.611 (5 samples) |  |  | schematic, core extracted | met |
| Test-mode gain reading against the directly measured residue gain, transistors | at most 3 % | 0.6365 | 0.5987 | 0.2707 | schematic, core extracted | met |
| Third conversion after enable rises, distance from the settled code, transistors | at most 1 LSB | 0 | 0 | 0 | schematic, core extracted | met |
| First conversion after enable rises, distance from the settled code, transistors | at most 1 LSB | 0 | 0 | 0 | schematic, core extracted | stretch, met |
| Residue amplifier input-referred noise, an estimate from .noise, extracted core | at most 200 uV rms | 91.03 | 87.41 | 116.5 | schematic, core extracted | met |
| SNDR of the real-number model at a near-Nyquist input, after trim | at least 56 dB | 59.6 | 59.77 | 59.79 | model, parameters from block runs (schematic, core extracted) | met |
| SNDR of the real-number model at a near-Nyquist input, after trim | at least 59 dB | 59.6 | 59.77 | 59.79 | model, parameters from block runs (schematic, core extracted) | stretch, met |
| Residue gain of the model against the transistor channel | at most 3 % | 0.006526 | 0.1173 | 0.318 | model against transistors (schematic, core extracted) | met |
| Power at 10 MS/s from every supply and reference, sequencer included, transistors | at most 0.6 mW | 0.4965 |  |  | schematic, core extracted | met |
| Current from every supply and reference with enable low and the clock running, transistors | at most 5 uA |  |  | 2.692 | schematic, core extracted | met |
| Failed checks of the self-checking sequencer bench around the model | at most 0 | 0 |  |  | RTL in Icarus | met |
| Outputs still unknown after reset in Icarus | at most 0 | 0 |  |  | RTL in Icarus | met |
| Worst setup slack of the routed sequencer, slow and fast corners, 5 % derate | at least 0 ns | 0.1423 |  |  | routed netlist, the flow's extraction | met |
| Worst hold slack of the routed sequencer, slow and fast corners, 5 % derate | at least 0 ns | 0.1259 |  |  | routed netlist, the flow's extraction | met |
| Detailed-route violations of the sequencer | at most 0 | 0 |  |  | routed netlist, the flow's extraction | met |
<!-- results:end -->

Every `convert` run shows a `dvalid` period of 20 clock cycles and codes of 0 and 1023 for inputs 0.1 V beyond full scale. The interrupted conversion of the `enable` bench gives no `dvalid` at any corner. In the `power` run the output register takes the last fine decision 606 ps before the fine comparator's latch is cleared. The logic bench made 551,111 checks. The `gain` bench integrates at up to 0.1 ns, where the other channel decks take up to 0.5 ns, because at 0.5 ns one pair's probed gain came out up to 0.8 % off a run held to 0.1 ns, a third of the trimmed row's window. The model meets the 59 dB SNDR stretch at every corner, with 59.60 dB at typical the lowest. The four planted faults are caught: a wrong net in the fine DAC (`tests/faults/fine_dac_msb_net.patch`) fails the test-mode row, a coarse DAC capacitor typed at the wrong size (`tests/faults/coarse_unit_size.patch`) takes the model's SNDR down to 49.4 to 50.5 dB, an upper clipping bound one too high (`tests/faults/clip_bound.patch`) fails the logic bench, and a well tap of the starving PMOS devices drawn to `vdd` (`tests/faults/starve_well_tap.patch`) fails LVS of the drawn core. The trim at the 20 operating points, the stress runs, the crossed corners and the device ratings of the sampler are in `doc/datasheet.rst`.

## Getting started

The machine needs ngspice 45 with d_cosim, Icarus Verilog, Yosys with `read_slang`, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, Python 3 with pytest, NumPy and gdstk (`requirements.txt`) and the IHP SG13G2 PDK under `$PDK_ROOT`. `make plots`, which redraws the datasheet curves from a signoff run, also needs matplotlib, and `make layout-plot` needs KLayout's Python module (`$PYTHON_EXE`). The project also needs `signoff`, the sign-off command of the project's tool set. Only a run whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

Run one whole-channel conversion job at the typical corner (production trim, then 18 DC inputs), which prints the output codes:

```
make convert
```

Run the tests, as CI does (the project's own tests, then the whole `signoff run` of the drawn core, `signoff/residue_amp.toml`, and of the channel, `signoff/grisa.toml`):

```
make test
```

`make range` trims the channel by the production rule at the 20 operating points of process, supply and temperature, and `make range-fixed` tabulates the core's gain at fixed codes there. `make stress` converts a near-Nyquist sine and DC levels in small steps near both ends of the range at the three corners. These runs stay outside CI, and their tables are in `blocks/tb/`. `make flow` takes the sequencer through the OpenROAD flow into `build/flow`, and `make model-sine` converts a sine on the real-number model with the hand-written nominal parameters of `tests/cases/model_parameters_nominal.txt`. The model's sign-off figures come only from its own block runs at each corner (`signoff sim signoff/grisa.toml model --corner typical`).

## Layout of the repository

| Folder | Content |
|---|---|
| `blocks/` | One SPICE subcircuit a file, the analog top `grisa_analog` and the top `grisa` |
| `blocks/tb/` | Block testbenches used while designing, with their own configurations, and the crossed-corner runs (`make crossed`, `make drift`) |
| `layout/` | The gdstk script that draws the residue amplifier core (`make layout`) and its plot |
| `rtl/`, `synth/` | Sequencer SystemVerilog, the d_cosim wrapper, the Yosys script and the netlist-to-SPICE writers |
| `flow/` | The sequencer's OpenROAD flow configuration, its timing constraints and the bench that times the routed result (`make flow`) |
| `model/` | The real-number model, its block-run decks, and the `model`, `agree` and `logic` benches |
| `benches/` | The sign-off benches, plain ngspice decks, and the scripts they share |
| `measure/` | Python that turns bench output into figures, tested in `tests/` |
| `sizing/` | gm/ID, threshold and delay tables at the three corners, with their generators |
| `signoff/` | The configuration, the locked limits and the pending list |
| `doc/` | Datasheet, design review and design failures |

## Run time

The benches use trapezoidal integration at `reltol=1e-3` with `vntol=1e-5` and `abstol=1e-10`. On the 440 ns test-mode deck at typical, run alone with each setting while designing, this took 25 % fewer Newton iterations than gear integration at `reltol=5e-4`, with the same codes and amplifier outputs within 0.4 mV, and it completed a mismatch sample that stopped with "Timestep too small" under gear integration at `reltol=1e-3` (`doc/failures.rst`). About 87 % of the CPU time is spent evaluating the 530 PSP devices of the channel, and a conversion costs about 33 s of CPU run alone and about 40 s when eight runs share the eight cores (design runs of copies of the `testmode` deck at typical, one alone and eight at once; the eight took 1.27 times as long as the one). Looser solver settings were tried and not kept, because they moved the amplifier output by up to 1.5 % (`doc/attempts/run_time.rst`).

The table gives each run's elapsed time in the clean-clone CI run of commit f25a14c, where up to eight runs shared eight cores (taken from the times of each run folder's first and last files), and for the block runs of the model benches their CPU time, which the benches log in `cpu.txt`.

| Bench | Run | Minutes a run |
|---|---|---|
| `convert` | 25 conversions (7 for trim, 18 inputs) | 11.2 to 11.4 |
| `gain` | 11 conversions (7 for trim, two pairs), steps of up to 0.1 ns | 4.9 to 5.3 |
| `linearity` | 15 to 19 conversions (7 for trim, 8 to 12 for the walks to the four transitions) | 6.6 to 7.1 at the corners and in four samples, 9.0 in sample 3 |
| `testmode` | 4 conversions | 1.8 to 2.0 |
| `enable` | 11 conversions (one interrupted) | 5.6 to 6.1 |
| `noise` | .noise and a short transient | 0.2 to 0.3 |
| `model` | block runs (168 to 176 s of CPU, 138 to 146 s of it the amplifier at eight delay codes), then trim and 4096 conversions of the model in Icarus | 3.0 to 3.1 |
| `agree` | the same block runs and one test-mode pair of the channel at 0.1 ns steps (52 to 60 s of CPU) | 3.3 to 3.5 |
| `power` | 1 conversion, routed sequencer | 4.8, typical only |
| `sleep` | 70 ns with `en` low, routed sequencer | 1.4, fast only |
| `logic` | logic bench and reset test in Icarus | under 0.1 |
| `flow` | OpenSTA on the routed sequencer, two corners | under 0.1 |
| `core_gain` (`signoff/residue_amp.toml`) | 4 amplifications of the extracted core | under 1 at each corner |

The whole CI run (`.ci/run`, with the build, the OpenROAD flow of the sequencer, the project's tests and both sign-off runs) took 28.4 minutes of wall time in the clean-clone run of commit f25a14c, on eight cores with nothing beside it. The spec check of `signoff/grisa.toml` took 21.7 minutes and its fault check 4.8 minutes, the three planted faults running side by side. The `gain` bench now integrates at up to 0.1 ns and the model reads the amplifier at eight delay codes, which lengthened those runs by about a fifth and a quarter, but neither lies on the longest path, which is `convert` and the linearity samples. Two earlier clean-clone runs, of commits d8fc39c and 0cd628e with identical circuits, took 28.5 and 32.8 minutes on one machine (`convert` at slow 11.8 and 14.5 minutes), so the machine's own speed moves a run by about 15 %, and the 30 minutes aimed at are not held reliably. The item stays in `signoff/pending`. The flow of the sequencer takes about 1 minute of the build on 8 cores. The `power` bench simulates the routed sequencer, with its clock tree of sg13g2_buf_2 and the capacitance that the flow extracted on every net, and leaves out the power of the clock and pin sources, the other corners and a moving input.
