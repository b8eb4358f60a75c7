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

Every figure below comes from the schematic (no block is drawn yet), from the run named in its row. Rows that are not met, and every part not built yet, stand in `signoff/pending` with their reasons.

RESULTS_TABLE

## Getting started

The machine needs ngspice 45 with d_cosim, Icarus Verilog, Yosys with `read_slang`, Python 3 and the IHP SG13G2 PDK under `$PDK_ROOT`. The project also needs `signoff`, the sign-off command of the project's tool set. Only a run whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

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

CPU_TABLE
