# GRISA

GRISA is a 10-bit, 10 MS/s pipelined SAR ADC channel on IHP SG13G2, built as a hard macro for the baseband of a software-defined radio receiver. It uses 1.2 V sg13_lv devices only and draws no static current. A bootstrapped switch samples the 1.6 V peak-to-peak differential input onto a 4-bit coarse SAR with one redundant decision. A complementary dynamic residue amplifier then integrates the residue onto an 8-bit fine SAR with a gain of 4, set by a current-starved delay line and trimmed through a 4-bit code. The amplifier core, with its delay line and reset switches, is drawn by a gdstk script and every channel bench simulates its extracted netlist. A sequencer on sg13g2_stdcell runs both steps from a 200 MHz clock and has a production test mode that reads the residue gain.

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
<!-- results:end -->

## Getting started

The machine needs ngspice 45 with d_cosim, Icarus Verilog, Yosys with `read_slang`, Python 3 with pytest and gdstk (`requirements.txt`) and the IHP SG13G2 PDK under `$PDK_ROOT`. `make plots`, which redraws the datasheet curves from a signoff run, also needs matplotlib, and `make layout-plot` needs KLayout's Python module (`$PYTHON_EXE`). The project also needs `signoff`, the sign-off command of the project's tool set. Only a run whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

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
