GRISA datasheet
===============

GRISA is a 10-bit, 10 MS/s pipelined SAR ADC channel for IHP SG13G2 with 1.2 V sg13_lv devices. It converts a 1.6 V peak-to-peak differential input in 20 cycles of a 200 MHz clock, draws no bias current and can be duty-cycled between bursts with ``en``. The residue amplifier core is drawn and extracted, and every channel figure below is simulated with that extracted core. The other blocks are schematics with junction areas and estimated wire loads. The sequencer is placed and routed by the kit's OpenROAD flow, and the SNDR comes from a real-number model whose parameters are taken from block runs at each corner.

Operation
---------

The input is sampled by two bootstrapped NMOS switches directly onto the top plates of the coarse DAC, 16 units of 62.5 fF a side. Each unit is split into an upper half, whose bottom plate rests at ``vrefp``, and a lower half at ``vrefn``, so the bottom plates average ``vcm`` and no switch has to pass ``vcm``. The coarse SAR makes five decisions with weights of 8, 4, 2, 1 and 1 units. A decision that finds ``topp`` above ``topn`` moves the upper half of the p side to ``vrefn`` and the lower half of the n side to ``vrefp``, which lowers the differential top-plate voltage by 50 mV a unit. The coarse sum C = 8 b1 + 4 b2 + 2 b3 + b4 + b5 then leaves a residue within half a unit of 100 mV, and the redundant last unit corrects a coarse error of up to about 75 mV. A 49 fF MIM capacitor from each coarse top plate to ground brings the coarse parasitic fraction up to the fine one at typical.

The residue amplifier integrates that residue onto the top plates of the fine DAC (128 units of 3.9 fF a side, each half-unit its own MIM capacitor). An NMOS pair and two PMOS half-pairs, each PMOS with its own tail, carry one current, and a common-mode pair with its gates on the pair drains sinks the NMOS side's current so that the drains stay near ``vcm``. The drains reach the fine DAC through switches that close only while the amplifier integrates. When ``amp_go`` rises the switches close first and the tails follow two gate delays later. When the delay line's output rises after t_amp, the tails open first and the switches two gate delays later, so the pairs never join the two fine top plates during the fine conversion. The gain is gm t_amp / C_L. While the switches are open, equalisers join the two drains and the two PMOS sources, and the sources are clamped to ``vcm`` from the end of amplification to the end of the conversion. In cycle 19 the outputs and drains are reset to ``vcm``. Everything then floats through tracking and the coarse decisions, so the pairs neither remember the last conversion nor load the sampling node with a nonlinear charge.

The delay line has four current-starved falling stages. Each stage node discharges through a rail-gated NMOS (0.3 um wide) and a PMOS whose gate is on ``vss`` and whose well is on the node (0.4 um wide), both 0.5 um long like the pairs. The PMOS sees ``vdd``/2 at the inverter threshold, as the PMOS pair does, and the NMOS carries about half the line's current, so that heat and the skewed processes move t_amp as they move the pairs' gm and the slow corner stays inside the window. The stage loads are MIM capacitors, so t_amp follows the fine DAC's MIM corner. The 4-bit code ``dly`` adds binary-weighted MIM units, each its own instance, and a larger code gives more gain. An unselected unit's bottom node is held at ``vdd`` while the line rests, when its stage node is precharged to ``vdd`` too, so every amplification starts from the same charge. It floats while the line runs, so an off unit adds only its series load through the 9 to 11 fF of parasitics on its bottom node. That load does not grow with the number of units on the node, so each of the two units of ``dly3`` on a stage weighs more than the single unit of ``dly0``, ``dly1`` or ``dly2``. The single units are therefore 2.60 um squares against 2.47 um for ``dly3``, which keeps the step from code 7 to 8 in line with its neighbours. Coupling between the trim nodes of a stage still makes the weights of ``dly0`` and ``dly1`` depend on ``dly2``, so the steps are uneven: at typical about 2.0 to 2.2 % a code from code 0 to 3, 2.9 % from 3 to 4, 1.3 to 1.7 % from 4 to 11, 0.6 % from 11 to 12 and 1.0 to 1.2 % from 12 to 15, and 3.0 and 0.8 % for the two uneven steps at slow (``core_gain`` at every code, extracted core of commit f25a14c, design runs). Codes 1 to 14 span the whole operating range (see Operating range).

The fine SAR resolves the amplified residue in eight decisions. The sequencer forms D = 64 C + F - 128, clipped to 0 to 1023, and pulses ``dvalid`` for one clock cycle. One output LSB is 1.5625 mV at the input.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - ``vdda``, ``vddd``, ``vss``
     - supply
     - Analog and digital 1.2 V supplies (1.08 V to 1.32 V), one ground
   * - ``inp``, ``inn``
     - in
     - Differential input, 1.6 V peak-to-peak full scale around ``vcm``
   * - ``vcm``
     - in
     - Common-mode reference, ``vdda``/2
   * - ``vrefp``, ``vrefn``
     - in
     - DAC references, ``vcm`` + 0.4428 V and ``vcm`` - 0.4428 V
   * - ``clk``
     - in
     - Conversion clock, 200 MHz for 10 MS/s
   * - ``rst_n``
     - in
     - Asynchronous reset, active low
   * - ``en``
     - in
     - Enable. While low, the clock stops at the input NAND and every block is quiet
   * - ``test``
     - in
     - Production test mode
   * - ``dly[3:0]``
     - in
     - Residue gain trim code
   * - ``dout[9:0]``
     - out
     - Output code
   * - ``dvalid``
     - out
     - One clock pulse for each new code

The references are 1.107 times the nominal 0.4 V because the top-plate parasitics attenuate the DAC steps but not the sampled input. At typical both DACs carry a parasitic fraction of 9.69 % (the ``model`` bench's charge-step runs in the clean-clone CI run of commit f25a14c), so one reference serves both. In the ``testmode`` bench at typical of the same run the coarse step between the two test codes was probed at 99.94 mV against the nominal 100 mV.

Supply and references
---------------------

``vdda`` and ``vddd`` may lie anywhere from 1.08 V to 1.32 V, and the temperature from -20 C to 85 C. ``vcm`` must be ``vdda``/2, and ``vrefp`` and ``vrefn`` must sit 0.4428 V above and below it. The benches feed the references through 2 ohm with 1 nF of decoupling at the pins, and the clock and control pins through 50 ohm onto a 300 fF pad with 50 ps edges. The input is driven through 50 ohm a side.

Timing
------

A cycle runs from one falling edge of ``clk`` to the next, and the sequencer moves every control line on a falling edge. Comparators evaluate while ``clk`` is high.

.. list-table::
   :header-rows: 1

   * - Cycles
     - Step
   * - 0 to 2
     - Track (15 ns)
   * - 3 to 7
     - Coarse decisions b1 to b5
   * - 8 to 10
     - ``amp_go`` rises at the end of cycle 8, and the delay line ends the amplification after t_amp. The window up to the first fine decision is 12.5 ns
   * - 11 to 18
     - Fine decisions. The output register loads at the end of cycle 18 and ``dvalid`` is high for cycle 19
   * - 19
     - Both DACs return to rest, the amplifier's outputs and drains are reset to ``vcm`` and both comparator latches are cleared

``dout`` and ``dvalid`` change just after the falling edge of ``clk`` that ends cycle 18. ``dout`` then holds for 20 cycles and ``dvalid`` for one, so a receiver takes the code on the rising edge of ``clk`` in the middle of cycle 19. The sequencer's timing constraints hold both outputs to settle within that half cycle.

``en`` may change at any time. While it is low the clock stops at the input NAND, the sequencer is held in reset and both comparator latches are held cleared, so the channel wakes from a defined state. After ``rst_n`` and ``en`` are both high, the reset is released through two flip-flops on the restarted clock and the first track phase starts at the third falling edge of ``clk``, so the first ``dvalid`` comes about 21 cycles after ``en`` rises. A conversion that ``en`` interrupts gives no ``dvalid``, and the first conversion after ``en`` rises is already within 1 LSB of the settled code (wake-up rows below). ``rst_n`` is asynchronous and acts like ``en``. ``test`` is taken at the start of each conversion, so it may move at any time and a conversion never mixes test and normal decisions. t_amp at code 15 is 9.59 ns at the slow corner (``delay_line_tb``, schematic), which leaves 2.9 ns of the window.

Sequencer
---------

The sequencer is synthesised from ``rtl/`` and placed and routed by the kit's stock OpenROAD flow (``make flow``, ``flow/config.mk``) on a die of 141 by 142 um. It has 271 cells, 49 of them flip-flops, with 4482 um2 of cells at 45 % utilisation, and a clock tree of sg13g2_buf_2 with at most eight flip-flops on a leaf. The ``power`` and ``sleep`` benches simulate this routed netlist as kit cells, with the capacitance that the flow extracted on every net.

``flow/grisa_sequencer.sdc`` times the paths that leave and return through the analog blocks against the comparator strobes, with decision and settling times of the blocks at the slow and fast corners. The ``flow`` bench times the routed design at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with a 5 % derate, one corner at a time. The critical path runs from the fine comparator's strobe through a 1 mV decision (1.64 ns at the slow corner, ``fine_comparator_tb`` with the channel's strobe and output buffers, schematic) into the fine decision registers on the falling edge. To keep that path short, each fine decision register takes ``fcmp`` through one multiplexer whose select is decoded early in the cycle, and only ``dout[0]`` waits for ``fcmp``, because the sum with the last decision low is even and that decision can neither carry nor move a clip bound.

The ``logic`` bench runs the sequencer's RTL around the real-number model with ideal parameters in Icarus Verilog. It keeps its own reference of the sequencer, driven only by the pins, and compares every output with it twice a clock cycle through normal conversions of every code, inputs beyond full scale at both ends, test mode, ``test`` moved inside conversions, ``en`` dropped at six places of a conversion and at 40 random moments from a fixed seed, and ``rst_n`` pulsed at random moments. A reset test starts with every flip-flop unknown and counts the outputs that are still unknown after ``rst_n``.

Sizing
------

Every device that works with its gate or source near ``vdd``/2 is sized from the tables in ``sizing/`` at the slow corner (ss, 1.08 V, -20 C), with at least 0.1 V of drive above threshold. In this kit only the NMOS threshold falls steadily with length. The PMOS threshold is lowest between 0.5 um and 2 um and rises again beyond, so a 10 um PMOS has no drive at all at the slow corner (sizing/vt_drive.csv).

.. list-table:: Chosen lengths, drive at ``vdd``/2 at the slow corner (sizing/vt_drive.csv, from the device models by ``make sizing``)
   :header-rows: 1

   * - Devices
     - Length
     - Drive
   * - Residue amplifier NMOS pair, common-mode pair, NMOS starving devices
     - 0.5 um
     - 0.19 V
   * - Residue amplifier PMOS pair, PMOS starving devices
     - 0.5 um
     - 0.11 V
   * - Coarse and fine comparator input pairs (NMOS)
     - 0.5 um
     - 0.19 V
   * - Reset and output switches that pass ``vcm`` (NMOS and PMOS in parallel)
     - 0.5 um
     - 0.19 V and 0.11 V

The untrimmed gain at code 8 predicted from the tables and the delay table (``sizing/gain_prediction.csv``) reads about 30 % above the simulated gain, because it leaves out the part of the integration that happens while the tails turn on and off. It serves to rank starving mixes, not to set the gain.

Test mode and trim
------------------

With ``test`` high and the input shorted at ``vcm``, the sequencer skips the coarse decisions and steps b1 to b4 between 1000 and 0111 in alternate conversions, the step up first, with both halves of the redundant unit b5 at rest. The two test codes are one coarse LSB apart and sit half an LSB each side of the shorted input, so the amplifier sees residues of -50 mV (step up) and +50 mV (step down), the same range as in a conversion. ``dout[7:0]`` carries the fine code, ``dout[8]`` is high for the step up and ``dout[9]`` is low. The gain reading and the fine comparator offset are

   G = (F_down - F_up) / 16

   offset = (F_up + F_down)/2 - 128 fine LSBs

For example, F_up = 96 and F_down = 159 read G = 3.9375. One reading resolves 1.6 %. The reading is the residue gain times the ratio of the coarse DAC's attenuation to the fine DAC's, so it equals the gain only where the two parasitic fractions are equal. The 49 fF on each coarse top plate makes them equal at typical. The fine fraction comes mostly from junctions and wiring, which move differently from a MIM capacitor over the corners, so the reading sits 0.24 % below the gain at slow and 0.30 % above it at fast (the ``model`` bench's charge-step runs in the clean-clone CI run of commit f25a14c). The target is 4.

Production trim, as every bench that needs trim runs it (``benches/common/trim.ctl``, re-derived from its log by ``measure/trim.py``):

1. Set ``dly`` to 8 and read G8 from the first step-up and step-down pair after reset.
2. Predict the code c that gives 4 as 8 + (4/G8 - 1)/0.012, rounded, and run one conversion at each of the five codes c - 4, c - 2, c, c + 2 and c + 4 (shifted to stay within 0 to 15), lowest code first. The conversions keep stepping up and down in turn.
3. Fit F = m + s (a + b (c - c0)) by least squares through the five fine codes, with s = -1 on a step up and +1 on a step down and c0 the middle code. The reading at code c is (a + b (c - c0))/8, the fine offset m drops out as it does within a pair, and the code whose reading is nearest to 4 is kept.

This takes 7 conversions. One count of a single conversion is 1/8 in G (3 %). Between neighbouring codes a fine code moves by only about half a count, so a line through five neighbouring codes took its slope from one or two counts and often crossed 4 exactly on a half code. Codes two apart move each fine code by about one count, which fixes the line better. The prediction in step 2 takes a step of 1.2 %, which only centres the five codes. Over the 20 operating points the trimmed gain lies within 1.31 % of 4 (see Operating range), so at least 0.7 % of the 2 % window is left after trim. The trim holds for the supply and temperature at which it was made. The gain at a fixed code moves by about 0.5 % for each 1 % of supply and by about 1 % for each 20 C, so the test mode must be run again whenever the supply moves by more than about 1.4 % (17 mV at 1.2 V) or the temperature by more than about 14 C from the trim point.

Operating range
---------------

The specification allows 1.08 to 1.32 V and -20 to 85 C. The operating-range runs take the five processes tt, ss, ff, sf and fs to each end of both, 20 points in all, with the ``wcs`` passives on ss and the ``bcs`` passives on ff. Points are named by process, supply and temperature (``sf_1v08_hot`` is sf, 1.08 V, 85 C). On sf the NMOS is slow and the PMOS fast.

The gain of the extracted core alone at fixed codes spreads by 19.7 % at code 8 over the 20 points, while codes 0 to 15 span 24.5 to 30.5 % at any one point (``make range-fixed``, ``blocks/tb/range_fixed.txt``, extracted core of commit f25a14c). The core alone reads 1.0 to 1.5 % above the channel at code 8 (the core_gain and untrimmed gain rows of the clean-clone CI run of commit f25a14c). t_amp at code 15 stays 1.9 ns inside the 12.5 ns window at ss, 1.08 V, 85 C.

.. list-table::
   :header-rows: 1

   * - Point
     - Code 0
     - Code 8
     - Code 15
     - Range of code 0 to 15
     - t_amp at code 15 (ns)
   * - tt_1v08_cold
     - 3.4207
     - 3.9468
     - 4.3014
     - 25.7 %
     - 6.755
   * - tt_1v08_hot
     - 3.3763
     - 3.9022
     - 4.2591
     - 26.1 %
     - 7.655
   * - tt_1v32_cold
     - 3.7957
     - 4.3841
     - 4.7759
     - 25.8 %
     - 4.558
   * - tt_1v32_hot
     - 3.5327
     - 4.0923
     - 4.4751
     - 26.7 %
     - 5.520
   * - ss_1v08_cold
     - 3.2293
     - 3.7603
     - 4.1260
     - 27.8 %
     - 9.729
   * - ss_1v08_hot
     - 3.3766
     - 3.9304
     - 4.3336
     - 28.3 %
     - 10.627
   * - ss_1v32_cold
     - 3.8296
     - 4.4347
     - 4.8517
     - 26.7 %
     - 6.126
   * - ss_1v32_hot
     - 3.6062
     - 4.2009
     - 4.6153
     - 28.0 %
     - 7.209
   * - ff_1v08_cold
     - 3.5235
     - 4.0450
     - 4.3863
     - 24.5 %
     - 4.872
   * - ff_1v08_hot
     - 3.3689
     - 3.8753
     - 4.2141
     - 25.1 %
     - 5.723
   * - ff_1v32_cold
     - 3.7798
     - 4.3425
     - 4.7121
     - 24.7 %
     - 3.499
   * - ff_1v32_hot
     - 3.4733
     - 4.0012
     - 4.3649
     - 25.7 %
     - 4.334
   * - sf_1v08_cold
     - 3.2225
     - 3.7828
     - 4.1748
     - 29.6 %
     - 6.887
   * - sf_1v08_hot
     - 3.2644
     - 3.8388
     - 4.2317
     - 29.6 %
     - 7.630
   * - sf_1v32_cold
     - 3.5143
     - 4.1185
     - 4.5476
     - 29.4 %
     - 4.625
   * - sf_1v32_hot
     - 3.4240
     - 4.0424
     - 4.4681
     - 30.5 %
     - 5.494
   * - fs_1v08_cold
     - 3.4009
     - 3.9189
     - 4.2661
     - 25.4 %
     - 6.657
   * - fs_1v08_hot
     - 3.4593
     - 4.0044
     - 4.3682
     - 26.3 %
     - 7.708
   * - fs_1v32_cold
     - 3.8806
     - 4.5004
     - 4.9076
     - 26.5 %
     - 4.522
   * - fs_1v32_hot
     - 3.7104
     - 4.3115
     - 4.7197
     - 27.2 %
     - 5.581

The production trim at each point, on the whole channel with the extracted core (``make range``, ``blocks/tb/range_results.txt``, commit f25a14c), chooses codes 2 to 14, so every point keeps a spare code at each end of the range. The trimmed gain is the chord probed over the +-50 mV test-mode pair at the chosen code, and the untrimmed gain the trim's own first pair at code 8, both integrated at up to 0.1 ns. All 20 points land within 2 % of 4, the farthest at ss, 1.08 V, -20 C (4.0524, 1.31 % high).

.. list-table::
   :header-rows: 1

   * - Point
     - Untrimmed (code 8)
     - Chosen code
     - Code on the fitted line
     - Trimmed
     - Drains' common mode (V)
     - Within 2 %
     - Spare code at each end
   * - tt_1v08_cold
     - 3.8969
     - 10
     - 10.00
     - 4.0139
     - 0.5391
     - yes
     - yes
   * - tt_1v08_hot
     - 3.8568
     - 10
     - 10.17
     - 3.9804
     - 0.5681
     - yes
     - yes
   * - tt_1v32_cold
     - 4.2917
     - 3
     - 3.44
     - 3.9681
     - 0.6744
     - yes
     - yes
   * - tt_1v32_hot
     - 4.0492
     - 7
     - 7.00
     - 3.9768
     - 0.7130
     - yes
     - yes
   * - ss_1v08_cold
     - 3.7305
     - 14
     - 13.62
     - 4.0524
     - 0.5440
     - yes
     - yes
   * - ss_1v08_hot
     - 3.9091
     - 10
     - 10.00
     - 4.0458
     - 0.5724
     - yes
     - yes
   * - ss_1v32_cold
     - 4.3620
     - 3
     - 3.00
     - 4.0026
     - 0.6816
     - yes
     - yes
   * - ss_1v32_hot
     - 4.1706
     - 5
     - 5.41
     - 3.9866
     - 0.7153
     - yes
     - yes
   * - ff_1v08_cold
     - 3.9763
     - 8
     - 7.58
     - 3.9706
     - 0.5394
     - yes
     - yes
   * - ff_1v08_hot
     - 3.8285
     - 11
     - 11.24
     - 4.0101
     - 0.5729
     - yes
     - yes
   * - ff_1v32_cold
     - 4.2548
     - 4
     - 3.67
     - 4.0432
     - 0.6762
     - yes
     - yes
   * - ff_1v32_hot
     - 3.9549
     - 9
     - 8.58
     - 4.0166
     - 0.7226
     - yes
     - yes
   * - sf_1v08_cold
     - 3.8093
     - 11
     - 10.67
     - 4.0324
     - 0.6051
     - yes
     - yes
   * - sf_1v08_hot
     - 3.8271
     - 10
     - 10.17
     - 3.9905
     - 0.6359
     - yes
     - yes
   * - sf_1v32_cold
     - 4.1425
     - 6
     - 6.11
     - 4.0024
     - 0.7344
     - yes
     - yes
   * - sf_1v32_hot
     - 4.0333
     - 7
     - 7.00
     - 3.9775
     - 0.7755
     - yes
     - yes
   * - fs_1v08_cold
     - 3.9551
     - 9
     - 8.58
     - 4.0005
     - 0.4913
     - yes
     - yes
   * - fs_1v08_hot
     - 4.0007
     - 8
     - 7.58
     - 3.9947
     - 0.5130
     - yes
     - yes
   * - fs_1v32_cold
     - 4.5039
     - 2
     - 1.56
     - 4.0452
     - 0.6281
     - yes
     - yes
   * - fs_1v32_hot
     - 4.2897
     - 4
     - 3.87
     - 4.0449
     - 0.6587
     - yes
     - yes

At a fixed code the gain still moves with supply and temperature. Over tt the core reads 3.902 to 4.384 at code 8 against 4.104 at 1.2 V and 27 C, so the test mode must be run again after a move of supply or temperature (see Test mode and trim). At the skewed processes the drains' common mode is set only by the balance of the NMOS and PMOS currents, since the common-mode pair has no ``vcm`` reference. The amplifier's block bench at code 8 (``residue_amp_tb`` at the crossings of ``blocks/tb/crossed.toml``, extracted core of commit d8fc39c, design runs) gives:

.. list-table::
   :header-rows: 1

   * - Point
     - +-75 mV chord against +-25 mV
     - Drains above ``vdd``/2, mean while integrating
     - Drain-switch drop
   * - sf, 1.08 V, -20 C
     - +7.98 %
     - 63 mV
     - 41.5 mV
   * - sf, 1.32 V, 85 C
     - -0.22 %
     - 118 mV
     - 43.5 mV
   * - fs, 1.08 V, -20 C
     - -1.34 %
     - -48 mV
     - 19.6 mV
   * - fs, 1.32 V, 85 C
     - -2.17 %
     - 0 mV
     - 21.3 mV

At sf the drains ride high, the PMOS pair loses headroom and the drain switches drop more than the 30 mV they were sized for, and at 1.08 V, -20 C the large residues gain more than the small ones. These stand in ``signoff/pending``. The whole ``make crossed`` table, ``blocks/tb/crossed_results.txt``, is from the earlier core and does not hold the skewed crossings yet. In that table every block testbench ran at every crossing of supply and temperature, except that the fine DAC testbench found no operating point at tt, 1.32 V, -20 C, and the fine comparator's noise estimate reached 446 uV at tt, 1.08 V, 85 C and 481 uV at ss, 1.32 V, 85 C, above its 400 uV budget. These misses stand in ``signoff/pending`` too.

Device ratings
--------------

The bootstrapped sampler drives its switch gate above the supply. In its block testbench at the fast corner with inputs 0.468 V a side from ``vcm`` (``sampler_tb`` run at fast while designing, schematic) the largest gate-oxide voltage on any device is 1.42 V, within the 1.65 V that the SG13G2 Process Specification (sections 2.1 and 2.2) allows for the thin oxide. That figure holds for the testbench only. In the channel the gate node of ``mx`` (``late``), which ``mlaten`` holds only weakly, is kicked below ``vss`` when track ends and above ``vdd`` when it starts, through the gate-drain capacitance of ``mx`` from the bottom plate, so the largest gate-oxide voltage there is higher than 1.42 V. It has not been taken in the channel. The largest drain-source voltage is 1.68 V on the guard device while it is off, below the 2.0 V minimum drain breakdown of the same sections, and the floating n-wells reach 2.30 V against a 12 V well junction breakdown.

Performance
-----------

Corners are typical (tt, 1.2 V, 27 C), slow (ss, 1.08 V, -20 C, ``wcs`` passives) and fast (ff, 1.32 V, 85 C, ``bcs`` passives). The table is written by ``doc/results.py``, and its Netlist column says where each figure comes from: transistors (schematic blocks with the extracted amplifier core), the real-number model, the RTL or the routed sequencer.

.. results:begin
.. Written by doc/results.py from the spec/values.csv of the clean-clone CI run of commit f25a14c; do not edit by hand.

Figures from the clean-clone CI run of commit f25a14c.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Typical
     - Slow
     - Fast
     - Netlist
     - State
   * - Residue gain of the drawn and extracted residue_amp core alone at delay code 8, a +-50 mV step from the coarse DAC's capacitance, loaded by the fine DAC and comparator
     - 3.5 to 4.5
     - 4.104
     - 3.76
     - 4
     - extracted
     - met
   * - Largest code error against the ideal transfer, 16 DC inputs over full scale, trimmed, transistors
     - at most 24 LSB
     - 2
     - -
     - -
     - schematic, core extracted
     - met
   * - Largest code error against the ideal transfer, 16 DC inputs over full scale, trimmed, transistors
     - at most 24 LSB
     - 2
     - 4
     - 3
     - schematic, core extracted
     - met
   * - Residue gain at the untrimmed delay code 8, extracted core
     - 3.5 to 4.5
     - 4.042
     - 3.723
     - 3.958
     - schematic, core extracted
     - met
   * - Residue gain after trim (within 2 % of 4), extracted core
     - 3.92 to 4.08
     - 3.982
     - 4.052
     - 4.017
     - schematic, core extracted
     - met
   * - Eight DC inputs straddling coarse transitions, largest distance from their best-fit line, after trim, extracted core
     - at most 2 LSB
     - 0.8193
     - 0.6367
     - 0.1181
     - schematic, core extracted
     - met
   * - The linearity row in five fixed-seed mismatch samples at the typical corner
     - at most 2 LSB
     - 0.161, 0.611, 0.361, 0.621, 0.611 (5 samples)
     - -
     - -
     - schematic, core extracted
     - met
   * - Test-mode gain reading against the directly measured residue gain, transistors
     - at most 3 %
     - 0.6365
     - 0.5987
     - 0.2707
     - schematic, core extracted
     - met
   * - Third conversion after enable rises, distance from the settled code, transistors
     - at most 1 LSB
     - 0
     - 0
     - 0
     - schematic, core extracted
     - met
   * - First conversion after enable rises, distance from the settled code, transistors
     - at most 1 LSB
     - 0
     - 0
     - 0
     - schematic, core extracted
     - stretch, met
   * - Residue amplifier input-referred noise, an estimate from .noise, extracted core
     - at most 200 uV rms
     - 91.03
     - 87.41
     - 116.5
     - schematic, core extracted
     - met
   * - SNDR of the real-number model at a near-Nyquist input, after trim
     - at least 56 dB
     - 59.6
     - 59.77
     - 59.79
     - model, parameters from block runs (schematic, core extracted)
     - met
   * - SNDR of the real-number model at a near-Nyquist input, after trim
     - at least 59 dB
     - 59.6
     - 59.77
     - 59.79
     - model, parameters from block runs (schematic, core extracted)
     - stretch, met
   * - Residue gain of the model against the transistor channel
     - at most 3 %
     - 0.006526
     - 0.1173
     - 0.318
     - model against transistors (schematic, core extracted)
     - met
   * - Power at 10 MS/s from every supply and reference, sequencer included, transistors
     - at most 0.6 mW
     - 0.4965
     - -
     - -
     - schematic, core extracted
     - met
   * - Current from every supply and reference with enable low and the clock running, transistors
     - at most 5 uA
     - -
     - -
     - 2.692
     - schematic, core extracted
     - met
   * - Failed checks of the self-checking sequencer bench around the model
     - at most 0
     - 0
     - -
     - -
     - RTL in Icarus
     - met
   * - Outputs still unknown after reset in Icarus
     - at most 0
     - 0
     - -
     - -
     - RTL in Icarus
     - met
   * - Worst setup slack of the routed sequencer, slow and fast corners, 5 % derate
     - at least 0 ns
     - 0.1423
     - -
     - -
     - routed netlist, the flow's extraction
     - met
   * - Worst hold slack of the routed sequencer, slow and fast corners, 5 % derate
     - at least 0 ns
     - 0.1259
     - -
     - -
     - routed netlist, the flow's extraction
     - met
   * - Detailed-route violations of the sequencer
     - at most 0
     - 0
     - -
     - -
     - routed netlist, the flow's extraction
     - met
.. results:end

The transfer curve and the trim readings below come from the run folders of the clean-clone CI run of commit f25a14c (``make plots``): ``convert`` at the three corners, and the trim of ``gain`` at the three corners, with each single conversion's reading taken against the fitted fine offset.

.. image:: plots/transfer.png

.. image:: plots/trim.png

The noise estimate integrates the input-referred density of the amplifier, frozen while it integrates, over 1/(2 t_amp), and adds each side's fine DAC reset kT/C referred to the input.

The channel's thermal noise referred to its input, an estimate from ``.noise`` and not a transient figure, adds the sampling kT/C of both coarse top plates, the amplifier with the fine reset (the row above, taken by the ``model`` bench's own block runs), and the fine comparator referred back through the residue gain at the trimmed code. The coarse comparator's noise is left out, because the redundant decision corrects it. The ``model`` bench prints each part (clean-clone CI run of commit f25a14c, extracted core, other blocks schematic):

.. list-table::
   :header-rows: 1

   * - uV rms at the input
     - Typical
     - Slow
     - Fast
   * - Sampling kT/C, both plates
     - 86.5
     - 76.0
     - 99.2
   * - Residue amplifier with the fine reset
     - 89.4
     - 83.9
     - 116.4
   * - Fine comparator over the residue gain
     - 132.8
     - 100.4
     - 173.7
   * - Total
     - 182.0
     - 151.3
     - 231.5

With the 451 uV of quantisation noise, the total at the fast corner alone would allow about 60.4 dB of SNDR for a -0.5 dBFS sine. The fine comparator is the largest thermal term.

Inputs beyond the sign-off benches
----------------------------------

Every sign-off bench drives DC levels at chosen places, so the stress runs (``make stress``, ``blocks/tb/stress_results.txt``) convert inputs that none of them uses, at the three corners, after the production trim: a coherent sine of 13 cycles in 32 conversions at -0.5 dBFS (4.06 MHz) through the 50 ohm source, and DC levels in 3 mV steps from 0.776 to 0.797 V beyond ``vcm`` at both ends of the range. Before the d_cosim bridges drove their nets through 1 kohm, the same sine stopped at the slow corner with "Timestep too small" (``doc/failures.rst``). Every run now completes (design runs on the circuits of commit f25a14c, extracted core). The sine's distance from a fitted sine covers the codes' own quantisation and the transistor channel's distortion, without device noise, and is not an SNDR.

.. list-table::
   :header-rows: 1

   * - Run
     - Corner
     - Trim code
     - Outcome
   * - sine, 13 cycles in 32 conversions, -0.5 dBFS
     - typical
     - 8
     - completed, codes 30 to 993, fitted amplitude 0.7536 V, largest distance from the fitted sine 0.87 LSB
   * - sine, 13 cycles in 32 conversions, -0.5 dBFS
     - slow
     - 14
     - completed, codes 32 to 991, fitted amplitude 0.7500 V, largest distance from the fitted sine 0.73 LSB
   * - sine, 13 cycles in 32 conversions, -0.5 dBFS
     - fast
     - 9
     - completed, codes 27 to 997, fitted amplitude 0.7585 V, largest distance from the fitted sine 0.69 LSB
   * - DC, 3 mV steps from +-0.776 to +-0.797 V
     - typical
     - 8
     - completed, codes 1007 1009 1011 1013 1015 1017 1019 1021 16 14 12 10 9 7 5 3, largest error against the ideal transfer +2 LSB
   * - DC, 3 mV steps from +-0.776 to +-0.797 V
     - slow
     - 14
     - completed, codes 1004 1006 1008 1010 1012 1014 1016 1018 19 17 15 13 11 9 7 5, largest error against the ideal transfer -4 LSB
   * - DC, 3 mV steps from +-0.776 to +-0.797 V
     - fast
     - 9
     - completed, codes 1011 1013 1015 1017 1019 1021 1023 1023 13 11 9 7 5 3 1 0, largest error against the ideal transfer +3 LSB

Real-number model
-----------------

The model (``model/``) is SystemVerilog with real-valued nodes, run in Icarus Verilog. It stands in for the analog top and is driven by the sequencer's own RTL, so the code arithmetic, the clipping and the test mode are exactly the chip's. Each top plate is tracked as charge. The sampled input gets a kT/C sample on each plate, and every DAC move adds C dV / C_total, with the parasitic capacitance in C_total, so the top-plate attenuation comes out of the same sum.

.. list-table::
   :header-rows: 1

   * - Block
     - In the model
     - Parameters from the block runs
   * - Sampler
     - kT/C on each sampled plate
     - Capacitance of each coarse top plate
   * - Coarse and fine DAC
     - Every half-unit capacitor drawn with its own mismatch, top-plate attenuation
     - Capacitance that each weight switches, the rest of each top plate, the kit's cap_cmim matching rule on the unit's area
   * - Comparators
     - Threshold and input-referred noise
     - A 0.1 mV input staircase, and a .noise estimate over the integration time
   * - Residue amplifier
     - Output as a cubic in the residue, interpolated in the delay code, and input-referred noise
     - Amplifications over +-100 mV at codes 0, 3, 4, 7, 8, 11, 12 and 15, the ends of each run of codes with ``dly3`` and ``dly2`` held, and a .noise estimate with the fine DAC's reset kT/C

The ``model`` bench runs these block simulations at the corner being judged, with the residue amplifier core extracted and the other blocks as schematics. It trims the model through its own test mode by the production rule, then converts 4096 samples of a -0.5 dBFS sine in bin 2039 (4.978 MHz at 10 MS/s). The SNDR comes from an FFT of the codes without a window, because the record is coherent. Every noise source and each array's mismatch has its own generator, each with a fixed seed. Nothing is taken from another bench or an earlier run.

The ``agree`` bench compares the model's residue gain at delay code 8 with the chord gain probed on the transistor channel over one test-mode pair at the same corner. The residue gain is the figure compared because everything after the coarse decisions hangs on it. The trim sets it, the test mode reads it, the code arithmetic assumes it, and a gain error of 1 % alone costs about 1 dB of SNDR at full scale. It is also the parameter that the model takes from a block run with a stand-in source and load, so a block run that missed the channel's loading or timing shows here first.

The spectra and the gain against delay code come from the ``model`` runs of the same CI run. The gain is the chord of each fitted cubic over +-50 mV, from the block runs with the extracted amplifier core.

.. image:: plots/spectrum.png

.. image:: plots/gain_code.png

Layout
------

The residue amplifier core, with its delay line and reset switches, is drawn by ``layout/residue_amp.py`` (``make layout``), a gdstk script with its own small drawing functions. The NMOS pair and the common-mode pair are common-centroid with dummies. The PMOS pair is one active, A-B-B-A, with off dummies between the source groups of the two halves, because each half has its own tail. A p+ ring to ``vss`` surrounds the NMOS pair and an n+ ring to ``vdd`` the PMOS pair, and the delay line, whose inverters switch while the pairs integrate, starts 5 um past the amplifier's taps. The two sides are mirrored, ``sn`` runs between ``dn`` and ``dp``, and blank lanes keep each twin's neighbours alike. Each unselected trim unit's bottom node has a lane of its own, because wiring there still loads the stage node through the unit.

``core_gain`` prints the extracted capacitance of each twin net. The drains carry 31.23 and 31.36 fF, the outputs 21.45 and 21.06 fF, the inputs 13.88 and 13.61 fF and the PMOS sources 26.34 and 25.41 fF, and each delay-line stage node 15.5 to 17.2 fF of wiring (``core_gain`` and the extracted netlist of ``signoff run signoff/residue_amp.toml`` in the clean-clone CI run of commit f25a14c, extracted). The core is 5292 um2.

.. image:: plots/layout.png

Known limitations
-----------------

- The gain at a fixed delay code moves by up to about 7 % between the ends of the supply and temperature range, so the test mode must be run again after a supply or temperature change (see Operating range).
- The trim steps are uneven, 2.9 % from code 3 to 4 and 0.6 % from 11 to 12 at typical against 1.0 to 2.2 % elsewhere, because the trim nodes of a stage couple to each other (see Operation).
- The amplifier's chord gain over +-75 mV differs from its chord over +-25 mV by -1.65, -1.20 and +1.50 % (typical, slow, fast, ``residue_amp_tb``, schematic), against the 1 % that the plan asks for. The tails open about 200 ps before the drain switches, and the charge integrated in that gap compresses.
- Both DACs carry about 10 % of top-plate parasitics, against a 3 % budget. The fractions are equal at typical and 0.2 to 0.3 % apart at slow and fast, so the trim and the code arithmetic hold, but the references are 10.7 % above nominal.
- The fine comparator's noise estimate exceeds its 400 uV budget at the hot crossed corners.
- The fine comparator's noise estimate exceeds its 400 uV budget at the typical and fast corners, since its integration capacitors were cut so that its decisions meet the sequencer's setup time at the slow corner. The model carries that noise, and its SNDR meets the row at every corner.
- The channel benches other than ``gain`` integrate with steps of up to 0.5 ns, which reads the probed residue gain of one test-mode pair 0.8 % low at slow and 0.6 % high at fast against 0.1 ns steps. The ``gain`` bench and the ``agree`` bench's transistor pair run at 0.1 ns.


Everything open stands in ``signoff/pending``.
