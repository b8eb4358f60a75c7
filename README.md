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
<!-- Written by doc/results.py from the spec/values.csv of the clean-clone CI run of commit bcb95a2; do not edit by hand. -->

Figures from the clean-clone CI run of commit bcb95a2.

| Row | Limit | Typical | Slow | Fast | Netlist | State |
|---|---|---|---|---|---|---|
| Residue gain of the drawn and extracted residue_amp core alone at delay code 8, a +-50 mV step from the coarse DAC's capacitance, loaded by the fine DAC and comparator | 3.5 to 4.5 | 4.111 | 3.904 | 3.917 | extracted | met |
| Largest code error against the ideal transfer, 16 DC inputs over full scale, trimmed, transistors | at most 24 LSB | 1 |  |  | schematic, core extracted | met |
| Largest code error against the ideal transfer, 16 DC inputs over full scale, trimmed, transistors | at most 24 LSB | 1 | 4 | 3 | schematic, core extracted | met |
| Residue gain at the untrimmed delay code 8, extracted core | 3.5 to 4.5 | 4.041 | 3.83 | 3.868 | schematic, core extracted | met |
| Residue gain after trim (within 2 % of 4), extracted core | 3.92 to 4.08 | 3.962 | 4.016 | 3.982 | schematic, core extracted | met |
| Eight DC inputs straddling coarse transitions, largest distance from their best-fit line, after trim, extracted core | at most 2 LSB | 0.5891 | 0.6176 | 0.6562 | schematic, core extracted | met |
| The linearity row in five fixed-seed mismatch samples at the typical corner | at most 2 LSB | 0.861, 0.161, 0.885, 0.161, 0.494 (5 samples) |  |  | schematic, core extracted | met |
| Test-mode gain reading against the directly measured residue gain, transistors | at most 3 % | 0.5608 | 0.9409 | 1.466 | schematic, core extracted | met |
| Third conversion after enable rises, distance from the settled code, transistors | at most 1 LSB | 0 | 0 | 0 | schematic, core extracted | met |
| First conversion after enable rises, distance from the settled code, transistors | at most 1 LSB | 0 | 0 | 0 | schematic, core extracted | stretch, met |
| Residue amplifier input-referred noise, an estimate from .noise, extracted core | at most 200 uV rms | 90.91 | 83.16 | 116.7 | schematic, core extracted | met |
| SNDR of the real-number model at a near-Nyquist input, after trim | at least 56 dB |  |  |  |  | not run, pending |
| SNDR of the real-number model at a near-Nyquist input, after trim | at least 59 dB |  |  |  |  | not run |
| Residue gain of the model against the transistor channel | at most 3 % |  |  |  |  | not run, pending |
| Power at 10 MS/s from every supply and reference, sequencer included, transistors | at most 0.6 mW | 0.4664 |  |  | schematic, core extracted | met |
| Current from every supply and reference with enable low and the clock running, transistors | at most 5 uA |  |  | 2.486 | schematic, core extracted | met |
| Failed checks of the self-checking sequencer bench around the model | at most 0 |  |  |  |  | not run, pending |
| Outputs still unknown after reset in Icarus | at most 0 |  |  |  |  | not run, pending |
| Worst setup slack of the routed sequencer, slow and fast corners, 5 % derate | at least 0 ns |  |  |  |  | not run, pending |
| Worst hold slack of the routed sequencer, slow and fast corners, 5 % derate | at least 0 ns |  |  |  |  | not run, pending |
| Detailed-route violations of the sequencer | at most 0 |  |  |  |  | not run, pending |
<!-- results:end -->

Every `convert` run shows a `dvalid` period of 20 clock cycles and codes of 0 and 1023 for inputs 0.1 V beyond full scale. The interrupted conversion of the `enable` bench gives no `dvalid` at any corner. In the `power` run the output register takes the last fine decision 573 ps before the fine comparator's latch is cleared. The two planted faults are caught: a wrong net in the fine DAC (`tests/faults/fine_dac_msb_net.patch`) fails the test-mode row, and a well tap of the starving PMOS devices drawn to `vdd` (`tests/faults/starve_well_tap.patch`) fails LVS of the drawn core. Crossed corners, the drift of the gain at a fixed code and the device ratings of the sampler are in `doc/datasheet.rst`.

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

The table gives each run's elapsed time in the clean-clone CI run of commit bcb95a2, where up to eight runs shared eight cores.

| Bench | Conversions a run | Minutes a run |
|---|---|---|
| `convert` | 25 (7 for trim, 18 inputs) | 14.1 to 14.8 |
| `gain` | 11 (7 for trim, two pairs) | 5.2 to 5.8 |
| `linearity` | 15 to 19 (7 for trim, 8 to 12 for the walks to the four transitions) | 7.5 to 8.9 at the corners and in four samples, 11.6 in sample 3, whose transitions lie 8 to 16 mV from their nominal places |
| `testmode` | 4 | 2.0 to 2.3 |
| `enable` | 11 (one interrupted) | 7.1 to 7.2 |
| `noise` | .noise and a short transient | 0.1 to 0.2 |
| `power` | 1, gate-level sequencer | 5.5, typical only |
| `sleep` | 70 ns with `en` low, gate-level | 1.2, fast only |
| `core_gain` (`signoff/residue_amp.toml`) | 2 amplifications of the extracted core | under 1 at each corner |

The whole CI run (`.ci/run`, with the build, the project's tests and both sign-off runs) took 25.5 minutes of wall time and 170 minutes of CPU on 8 cores. The spec check of `signoff/grisa.toml` took 23.2 minutes and its fault check, the planted fine-DAC fault at three corners, 1.8 minutes. The longest run was `convert` at the slow corner, 14.8 minutes. The run that came before took 64.8 minutes; three changes brought it down. The trim reads one conversion at each of its five codes instead of a pair (7 conversions instead of 10 or 12). The `linearity` bench walks from each transition's nominal place in 8 mV steps instead of bisecting a 64 mV bracket twice (8 to 12 conversions instead of 16). The `power` bench averages over the first conversion after reset, trk to trk, instead of five conversions: the gate-level sequencer's 2,690 PSP devices make every nanosecond of that run cost about 2 s of CPU run alone (design run of `power` at typical). A three-conversion design run at typical read 0.4662 mW over the first conversion and 0.4686 and 0.4697 mW over the next two periods, so the figure is about 0.6 % below a later conversion. It includes the sequencer with a wire load on every net from the kit's wire-load table and its clock split over five buffers. It still leaves out the routed clock tree and extracted wiring of the sequencer, the power of the clock and pin sources, the other corners and a moving input.
