GRISA datasheet
===============

GRISA is a 10-bit, 10 MS/s pipelined SAR ADC channel for IHP SG13G2 with 1.2 V sg13_lv devices. It converts a 1.6 V peak-to-peak differential input in 20 cycles of a 200 MHz clock, draws no bias current and can be duty-cycled between bursts with ``en``. The residue amplifier core is drawn and extracted, and every channel figure below is simulated with that extracted core. The other blocks are schematics with junction areas and estimated wire loads. The sequencer is placed and routed by the kit's OpenROAD flow, and the SNDR comes from a real-number model whose parameters are taken from block runs at each corner.

Operation
---------

The input is sampled by two bootstrapped NMOS switches directly onto the top plates of the coarse DAC, 16 units of 62.5 fF a side. Each unit is split into an upper half, whose bottom plate rests at ``vrefp``, and a lower half at ``vrefn``, so the bottom plates average ``vcm`` and no switch has to pass ``vcm``. The coarse SAR makes five decisions with weights of 8, 4, 2, 1 and 1 units. A decision that finds ``topp`` above ``topn`` moves the upper half of the p side to ``vrefn`` and the lower half of the n side to ``vrefp``, which lowers the differential top-plate voltage by 50 mV a unit. The coarse sum C = 8 b1 + 4 b2 + 2 b3 + b4 + b5 then leaves a residue within half a unit of 100 mV, and the redundant last unit corrects a coarse error of up to about 75 mV. A 56 fF MIM capacitor from each coarse top plate to ground brings the coarse parasitic fraction up to the fine one.

The residue amplifier integrates that residue onto the top plates of the fine DAC (128 units of 3.9 fF a side, each half-unit its own MIM capacitor). An NMOS pair and two PMOS half-pairs, each PMOS with its own tail, carry one current, and a common-mode pair with its gates on the pair drains sinks the NMOS side's current so that the drains stay near ``vcm``. The drains reach the fine DAC through switches that close only while the amplifier integrates. When ``amp_go`` rises the switches close first and the tails follow two gate delays later. When the delay line's output rises after t_amp, the tails open first and the switches two gate delays later, so the pairs never join the two fine top plates during the fine conversion. The gain is gm t_amp / C_L. While the switches are open, equalisers join the two drains and the two PMOS sources, and the sources are clamped to ``vcm`` from the end of amplification to the end of the conversion. In cycle 19 the outputs and drains are reset to ``vcm``. Everything then floats through tracking and the coarse decisions, so the pairs neither remember the last conversion nor load the sampling node with a nonlinear charge.

The delay line has four current-starved falling stages. Each stage node discharges through a rail-gated NMOS and a PMOS whose gate is on ``vss`` and whose well is on the node, both 0.5 um long like the pairs. The PMOS sees ``vdd``/2 at the inverter threshold, as the PMOS pair does, and the NMOS keeps the slow corner inside the window. The stage loads are MIM capacitors, so t_amp follows the fine DAC's MIM corner. The 4-bit code ``dly`` adds binary-weighted MIM units, each its own instance, and a larger code gives more gain (about 1.3 % a code, ``residue_amp_gain_tb`` at the three corners, schematic).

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
     - DAC references, ``vcm`` + 0.4456 V and ``vcm`` - 0.4456 V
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

The references are 1.114 times the nominal 0.4 V because the top-plate parasitics attenuate the DAC steps but not the sampled input. Both DACs carry the same parasitic fraction, about 10.2 %, so one reference serves both. In the ``testmode`` bench at typical of the clean-clone CI run of commit 6013b54 (extracted core) the coarse step between the two test codes was probed at 99.99 mV against the nominal 100 mV.

Supply and references
---------------------

``vdda`` and ``vddd`` may lie anywhere from 1.08 V to 1.32 V, and the temperature from -20 C to 85 C. ``vcm`` must be ``vdda``/2, and ``vrefp`` and ``vrefn`` must sit 0.4456 V above and below it. The benches feed the references through 2 ohm with 1 nF of decoupling at the pins, and the clock and control pins through 50 ohm onto a 300 fF pad with 50 ps edges. The input is driven through 50 ohm a side.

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

For example, F_up = 96 and F_down = 159 read G = 3.9375. One reading resolves 1.6 %. Because both DACs carry the same parasitic fraction, the reading is the residue gain itself and the target is 4.

Production trim, as every bench that needs trim runs it (``benches/common/trim.ctl``, re-derived from its log by ``measure/trim.py``):

1. Set ``dly`` to 8 and read G8 from the first step-up and step-down pair after reset.
2. Predict the code that gives 4 as 8 + (4/G8 - 1)/0.012, rounded, and run one conversion at each of the five codes centred on it (shifted to stay within 0 to 15), lowest code first. The conversions keep stepping up and down in turn.
3. Fit F = m + s (a + b (c - c0)) by least squares through the five fine codes, with s = -1 on a step up and +1 on a step down and c0 the middle code. The reading at code c is (a + b (c - c0))/8, the fine offset m drops out as it does within a pair, and the code whose reading is nearest to 4 is kept.

This takes 7 conversions. One count of a single conversion is 1/8 in G (3 %), and the quantisation alone leaves the crossing of 4 uncertain by about 0.4 of a code (one standard deviation, estimated from a uniform quantisation error on five points), against a trim step of 1.2 %. Replayed on the pairs that the earlier rule (a pair at each of the five codes) logged in the clean-clone CI run of commit 6013b54, the single conversions of this rule pick the same code in 12 of the 14 trims and the neighbouring code in two mismatch samples of ``linearity``, where their crossing lies on a half code. The trim holds for the supply and temperature at which it was made. The drift at a fixed code is given below, and the test mode must be run again whenever the supply moves by more than about 2 % (24 mV at 1.2 V) or the temperature by more than about 20 C from the trim point, because about 1 % of the 2 % window is left after trim and the gain moves by about 0.5 % for each 1 % of supply and by about 1 % for each 20 C.

Drift at a fixed code
---------------------

The delay line follows the pairs across process corners but not across supply, because only its starving PMOS shares the pairs' dependence on ``vdd``/2, and more of that PMOS would leave the slow corner outside the amplification window. The gain at code 8, relative to its value at 1.2 V and 27 C on the same process, is (``make drift``, ``blocks/tb/drift_results.txt``, schematic of the core before it was drawn):

.. list-table::
   :header-rows: 1

   * - Process
     - 1.08 V
     - 1.32 V
     - -20 C
     - 85 C
   * - tt
     - -5.31 %
     - +4.46 %
     - +2.56 %
     - -2.59 %
   * - ss
     - -6.74 %
     - +5.45 %
     - +1.95 %
     - -1.91 %
   * - ff
     - -4.32 %
     - +3.59 %
     - +3.29 %
     - -3.85 %

The crossed corners were run once with the extracted core at the code found at typical (code 7, ``make crossed``, ``blocks/tb/crossed_results.txt``). The gain left the 2 % window at every supply crossing (-5.81 % at tt 1.08 V 85 C, +6.92 % at tt 1.32 V -20 C, -2.66 % at ff 1.08 V -20 C, +2.56 % at ss 1.32 V 85 C) and stayed within it at the two MIM corners (-0.46 % with ``wcs``, +0.39 % with ``bcs``). Every other block testbench ran at every crossing, except that the fine DAC testbench found no operating point at tt 1.32 V -20 C. The fine comparator's noise estimate reached 446 uV at tt 1.08 V 85 C and 481 uV at ss 1.32 V 85 C, above its 400 uV budget. These misses stand in ``signoff/pending``.

Device ratings
--------------

The bootstrapped sampler drives its switch gate above the supply. At the fast corner with inputs 0.468 V a side from ``vcm`` (``sampler_tb`` run at fast while designing, schematic) the largest gate-oxide voltage on any device is 1.42 V, within the 1.65 V that the SG13G2 Process Specification (sections 2.1 and 2.2) allows for the thin oxide. The largest drain-source voltage is 1.68 V on the guard device while it is off, below the 2.0 V minimum drain breakdown of the same sections, and the floating n-wells reach 2.30 V against a 12 V well junction breakdown.

Performance
-----------

Corners are typical (tt, 1.2 V, 27 C), slow (ss, 1.08 V, -20 C, ``wcs`` passives) and fast (ff, 1.32 V, 85 C, ``bcs`` passives). The table is written by ``doc/results.py``, and its Netlist column says where each figure comes from: transistors (schematic blocks with the extracted amplifier core), the real-number model, the RTL or the routed sequencer.

.. results:begin
.. Written by doc/results.py from the spec/values.csv of the clean-clone CI run of commit 153a5b6; do not edit by hand.

Figures from the clean-clone CI run of commit 153a5b6.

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
     - 4.111
     - 3.904
     - 3.917
     - extracted
     - met
   * - Largest code error against the ideal transfer, 16 DC inputs over full scale, trimmed, transistors
     - at most 24 LSB
     - 1
     - -
     - -
     - schematic, core extracted
     - met
   * - Largest code error against the ideal transfer, 16 DC inputs over full scale, trimmed, transistors
     - at most 24 LSB
     - 1
     - 4
     - 3
     - schematic, core extracted
     - met
   * - Residue gain at the untrimmed delay code 8, extracted core
     - 3.5 to 4.5
     - 4.041
     - 3.83
     - 3.868
     - schematic, core extracted
     - met
   * - Residue gain after trim (within 2 % of 4), extracted core
     - 3.92 to 4.08
     - 3.962
     - 4.016
     - 3.984
     - schematic, core extracted
     - met
   * - Eight DC inputs straddling coarse transitions, largest distance from their best-fit line, after trim, extracted core
     - at most 2 LSB
     - 0.6329
     - 0.602
     - 0.6562
     - schematic, core extracted
     - met
   * - The linearity row in five fixed-seed mismatch samples at the typical corner
     - at most 2 LSB
     - 0.361, 0.161, 0.885, 0.161, 0.622 (5 samples)
     - -
     - -
     - schematic, core extracted
     - met
   * - Test-mode gain reading against the directly measured residue gain, transistors
     - at most 3 %
     - 0.5596
     - 0.9404
     - 1.459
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
     - 90.91
     - 83.16
     - 116.7
     - schematic, core extracted
     - met
   * - SNDR of the real-number model at a near-Nyquist input, after trim
     - at least 56 dB
     - 59.72
     - 58.98
     - 57.37
     - model, parameters from block runs (schematic, core extracted)
     - met
   * - SNDR of the real-number model at a near-Nyquist input, after trim
     - at least 59 dB
     - 59.72
     - 58.98
     - 57.37
     - model, parameters from block runs (schematic, core extracted)
     - stretch, missed
   * - Residue gain of the model against the transistor channel
     - at most 3 %
     - 0.2342
     - 0.01849
     - 0.4504
     - model against transistors (schematic, core extracted)
     - met
   * - Power at 10 MS/s from every supply and reference, sequencer included, transistors
     - at most 0.6 mW
     - 0.4956
     - -
     - -
     - schematic, core extracted
     - met
   * - Current from every supply and reference with enable low and the clock running, transistors
     - at most 5 uA
     - -
     - -
     - 2.655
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

The transfer curve and the trim readings below come from the run folders of the clean-clone CI run of commit 153a5b6 (``make plots``): ``convert`` at the three corners, and the trim of ``gain`` at the three corners, with each single conversion's reading taken against the fitted fine offset.

.. image:: plots/transfer.png

.. image:: plots/trim.png

The noise estimate integrates the input-referred density of the amplifier, frozen while it integrates, over 1/(2 t_amp), and adds each side's fine DAC reset kT/C referred to the input.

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
     - Amplifications over +-100 mV at codes 0, 4, 8, 12 and 15, and a .noise estimate with the fine DAC's reset kT/C

The ``model`` bench runs these block simulations at the corner being judged, with the residue amplifier core extracted and the other blocks as schematics. It trims the model through its own test mode by the production rule, then converts 4096 samples of a -0.5 dBFS sine in bin 2039 (4.978 MHz at 10 MS/s). The SNDR comes from an FFT of the codes without a window, because the record is coherent. Every noise source and each array's mismatch has its own generator, each with a fixed seed. Nothing is taken from another bench or an earlier run.

The ``agree`` bench compares the model's residue gain at delay code 8 with the chord gain probed on the transistor channel over one test-mode pair at the same corner. The residue gain is the figure compared because everything after the coarse decisions hangs on it. The trim sets it, the test mode reads it, the code arithmetic assumes it, and a gain error of 1 % alone costs about 1 dB of SNDR at full scale. It is also the parameter that the model takes from a block run with a stand-in source and load, so a block run that missed the channel's loading or timing shows here first.

The spectra and the gain against delay code come from the ``model`` runs of the same CI run. The gain is the chord of each fitted cubic over +-50 mV, from the block runs with the extracted amplifier core.

.. image:: plots/spectrum.png

.. image:: plots/gain_code.png

Layout
------

The residue amplifier core, with its delay line and reset switches, is drawn by ``layout/residue_amp.py`` (``make layout``), a gdstk script with its own small drawing functions. The NMOS pair and the common-mode pair are common-centroid with dummies, and the PMOS half-pairs sit in three islands with dummies, because their sources are separate. The two sides are mirrored and each pair of twin tracks has the same span. The core is 4080 um2 and extracts to 438 fF of wiring. The outputs carry 23.2 and 24.9 fF, the drains 30.1 and 31.9 fF, and each delay-line node 13 to 14 fF (pex of ``signoff run signoff/residue_amp.toml`` on the layout of commit 6013b54, extracted; the clean-clone CI run gives the same area).

.. image:: plots/layout.png

Known limitations
-----------------

- The gain at a fixed delay code drifts by about 5 % for a 10 % change of supply, so the test mode must be run again after a supply change (see Drift at a fixed code).
- The amplifier's chord gain over +-75 mV differs from its chord over +-25 mV by -1.65, -1.20 and +1.50 % (typical, slow, fast, ``residue_amp_tb``, schematic), against the 1 % that the plan asks for. The tails open about 200 ps before the drain switches, and the charge integrated in that gap compresses.
- Both DACs carry about 10 % of top-plate parasitics, against a 3 % budget. The fractions are equal, so the trim and the code arithmetic hold, but the references are 11 % above nominal.
- The fine comparator's noise estimate exceeds its 400 uV budget at the hot crossed corners.
- The fine comparator's noise estimate exceeds its 400 uV budget at the typical and fast corners, since its integration capacitors were cut so that its decisions meet the sequencer's setup time at the slow corner. The model carries that noise, and its SNDR meets the row at every corner.
- The channel benches integrate with steps of up to 0.5 ns, which reads the probed residue gain of one test-mode pair 0.8 % low at slow and 0.6 % high at fast against 0.1 ns steps. The ``agree`` bench's transistor pair runs at 0.1 ns.

- The model's SNDR misses the 59 dB stretch at the fast corner (57.37 dB in the clean-clone CI run of commit 153a5b6). There the trim lands on a reading of 4.0625, and the model's residue gain at the chosen code 14 is 4.053, 1.3 % above its target.

Everything open stands in ``signoff/pending``.
