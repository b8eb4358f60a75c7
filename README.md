# GRISA

GRISA is a 10-bit, 10 MS/s pipelined SAR ADC channel on IHP SG13G2, built as a hard macro for the baseband of a software-defined radio receiver. It uses 1.2 V sg13_lv devices only and draws no static current. A bootstrapped switch samples the 1.6 V peak-to-peak differential input onto a 4-bit coarse SAR with one redundant decision. A complementary dynamic residue amplifier then integrates the residue onto an 8-bit fine SAR with a gain of 4, set by a current-starved delay line and trimmed through a 4-bit code. A gate-level sequencer on sg13g2_stdcell runs both steps from a 200 MHz clock and has a production test mode that reads the residue gain.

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

The figures come from the whole `signoff run` made by `.ci/run` on a clean clone of commit 9eead51 (called the CI run below), on the schematic of every block. Rows that are not met, and every part not built yet, stand in `signoff/pending` with their reasons.

| Row | Limit | Typical | Slow | Fast | State |
|---|---|---|---|---|---|
| Main function, largest code error (`convert`) | 24 LSB | 4 | 6 | 1 | met |
| Residue gain, untrimmed code 8 (`gain`) | 3.5 to 4.5 | 4.130 | 3.892 | 3.668 | met |
| Residue gain after trim (`gain`) | 3.92 to 4.08 | 3.969 | 3.822 | 4.108 | open |
| Linearity after trim (`linearity`) | 2 LSB | 2.16 | 3.47 | no straddle at 3\|4 | open |
| Linearity, five mismatch samples at typical | 2 LSB | 3.16, 1.97, 3.60 and two with no straddle | | | open |
| Test-mode gain reading error (`testmode`) | 3 % | 0.22 | 1.42 | 0.56 | met |
| Third conversion after enable (`enable`) | 1 LSB | 0 | 0 | 0 | met |
| First conversion after enable, stretch (`enable`) | 1 LSB | 4 | 1 | 3 | stretch, missed |
| Residue amplifier noise, estimate from .noise (`noise`) | 200 uV rms | 93 | 85 | 113 | met |
| Power at 10 MS/s (`power`) | 0.6 mW | 0.466 | | | met |
| Powered-down current at 85 C (`sleep`) | 5 uA | | | 2.36 | met |
| SNDR of the model, model agreement, logic bench, reset test, flow | | | | | not built, open |

Every `convert` run shows a `dvalid` period of 20 clock cycles and codes of 0 and 1023 for inputs 0.1 V beyond full scale. The interrupted conversion of the `enable` bench gives no `dvalid` at any corner. The planted fault (a wrong net in the fine DAC, `tests/faults/`) fails the test-mode row. The transfer and the trim readings of the CI run are plotted in `doc/plots/`.

## Getting started

The machine needs ngspice 45 with d_cosim, Icarus Verilog, Yosys with `read_slang`, Python 3 with pytest and the IHP SG13G2 PDK under `$PDK_ROOT`; `make plots`, which redraws the datasheet curves from a signoff run, also needs matplotlib. The project also needs `signoff`, the sign-off command of the project's tool set. Only a run whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

Run one whole-channel conversion job at the typical corner (production trim, then 18 DC inputs), which prints the output codes:

```
make convert
```

Run the tests, as CI does (the project's own tests, then the whole `signoff run`):

```
make test
```

## Layout of the repository

| Folder | Content |
|---|---|
| `blocks/` | One SPICE subcircuit a file, the analog top `grisa_analog` and the top `grisa` |
| `blocks/tb/` | Block testbenches used while designing, with their own configurations |
| `rtl/`, `synth/` | Sequencer SystemVerilog, the d_cosim wrapper, the Yosys script and the netlist-to-SPICE writer |
| `benches/` | The sign-off benches, plain ngspice decks, and the scripts they share |
| `measure/` | Python that turns bench output into figures, tested in `tests/` |
| `sizing/` | gm/ID, threshold and delay tables at the three corners, with their generators |
| `signoff/` | The configuration, the locked limits and the pending list |
| `doc/` | Datasheet, design review and design failures |

## Run time

One whole-channel conversion took 22 s of CPU with `reltol=1e-3` and about 1.3 times that with `reltol=5e-4`, which the benches use (see `doc/design_review.rst`, R8). The table gives each bench run's elapsed time in the CI run, where eight runs shared eight cores, so it is close to the CPU time of one run.

| Bench | Conversions a run | Minutes a run |
|---|---|---|
| `convert` | 28 (10 for trim) | 15 at each corner |
| `gain` | 14 (10 for trim) | 7.5 to 7.8 |
| `linearity` | 34 (10 for trim, 16 for bisection) | 18 to 20 at the corners, 20 to 22 in each of five samples |
| `testmode` | 4 | 2.4 to 3.3 |
| `enable` | 7 | 5.2 to 5.9 |
| `noise` | .noise and 45 ns of transient | 0.1 |
| `power` | 5, gate-level sequencer | 27.3, typical only |
| `sleep` | 1, then 220 ns with `en` low, gate-level | 9.7, fast only |

The whole CI run took 57 minutes of wall time (296 minutes of CPU) on 8 cores, well above the 30 minutes aimed at. `linearity` costs most (eight runs of about 20 minutes), then the gate-level `power` run, which runs alone at the end.
