GRISA datasheet
===============

GRISA is a 10-bit, 10 MS/s pipelined SAR ADC channel for IHP SG13G2 with 1.2 V sg13_lv devices. It converts a 1.6 V peak-to-peak differential input in 20 cycles of a 200 MHz clock, draws no bias current and can be duty-cycled between bursts with ``en``. This first cut is simulated from the schematic at the typical, slow and fast corners. No block is drawn yet.

Operation
---------

The input is sampled by two bootstrapped NMOS switches directly onto the top plates of the coarse DAC, 16 units of 62.5 fF a side. Each unit is split into an upper half, whose bottom plate rests at ``vrefp``, and a lower half at ``vrefn``, so the bottom plates average ``vcm`` and no switch has to pass ``vcm``. The coarse SAR makes five decisions with weights of 8, 4, 2, 1 and 1 units. A decision that finds ``topp`` above ``topn`` moves the upper half of the p side to ``vrefn`` and the lower half of the n side to ``vrefp``, which lowers the differential top-plate voltage by 50 mV a unit. The coarse sum C = 8 b1 + 4 b2 + 2 b3 + b4 + b5 then leaves a residue within half a unit of 100 mV, and the redundant last unit corrects a coarse error of up to about 75 mV.

The residue amplifier integrates that residue onto the top plates of the fine DAC (128 units of 3.9 fF a side). An NMOS pair and a PMOS pair carry one current between two tail switches, and a common-mode pair in the NMOS tail keeps the output common mode near ``vcm``. The tails close when ``amp_go`` rises and open when the delay line's output rises, after t_amp. The gain is gm t_amp / C_L. The delay line is built from current-starved inverters whose starving devices match the pairs in length. Each stage starves through a series NMOS and PMOS joined at their sources, which loses drive at the slow corner as the pairs do, beside a small rail-gated NMOS that sets the mix. Its loads are cap_cmim, so t_amp follows the fine DAC's MIM corner. The 4-bit code ``dly`` adds binary-weighted MIM loads, and a larger code gives more gain.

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
     - DAC references, ``vcm`` + 0.418 V and ``vcm`` - 0.418 V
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

The references are 1.045 times the nominal 0.4 V because the top-plate parasitics attenuate the DAC steps but not the sampled input. In the ``testmode`` bench at typical (schematic) a coarse unit of 98.9 mV was probed with 1.03 times the nominal reference, which puts the coarse fraction near 4.1 %, so a 0.4 V reference would make the code reach 1023 about 30 mV before full scale.

Timing
------

A cycle runs from one falling edge of ``clk`` to the next, and the sequencer moves every control line on a falling edge. Comparators evaluate while ``clk`` is high.

.. list-table::
   :header-rows: 1

   * - Cycles
     - Step
   * - 0 to 2
     - Track (15 ns). Residue amplifier outputs held at ``vcm``
   * - 3 to 7
     - Coarse decisions b1 to b5
   * - 8 to 10
     - ``amp_go`` rises at the end of cycle 8, and the delay line ends the amplification after t_amp. The window up to the first fine decision is 12.5 ns
   * - 11 to 18
     - Fine decisions. The output register loads at the end of cycle 18 and ``dvalid`` is high for cycle 19
   * - 19
     - Both DACs and the amplifier reset

After ``rst_n`` and ``en`` are both high, the first track phase starts at the third falling edge of ``clk``. A conversion that ``en`` interrupts gives no ``dvalid``. Tracking lasts three cycles, not four, because the slow corner needs up to 11 ns of amplification (residue_amp block testbench, schematic). The sampler settles a full-scale step to 12 bits in 2.3 ns at the slow corner (sampler block testbench, schematic).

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

The untrimmed gain predicted from the tables, as gm t_amp / C_L at code 8, is 4.92 at typical, 4.17 at slow and 4.62 at fast (sizing/gain_prediction.csv, from the tables of ``make sizing``). The prediction leaves out the output switches and the common-mode pair, which is why it reads above the simulated gain of 4.13, 3.89 and 3.67 (``gain`` bench in the clean-clone CI run of commit 9eead51, schematic). That spread over the corners is what the mixed starving devices were chosen for.

Test mode and trim
------------------

With ``test`` high and the input shorted at ``vcm``, the sequencer skips the coarse decisions and sets the coarse sum to 9 and 7 in alternate conversions, 9 first. ``dout[7:0]`` carries the fine code, ``dout[8]`` is high for the sum-9 conversion (the step up) and ``dout[9]`` is low. The amplifier then sees residues of -100 mV and +100 mV. The gain reading is

   G = (F_down - F_up) / 32

and the fine comparator offset is (F_up + F_down)/2 - 128 fine LSBs. One reading resolves 0.8 %.

The trim rule takes a reading at codes 6, 7, 8, 9 and 10, fits a straight line through the five readings and keeps the code nearest to the target 4 x 0.993 = 3.972. The factor 0.993 is the designed ratio of the chord gain over +-100 mV to the chord gain over +-50 mV at code 8, from the residue amplifier's block testbench at the typical corner (schematic). Every bench that needs trim finds its code by this rule in the same run.

Performance
-----------

All figures are from the schematic, in the clean-clone CI run of commit 9eead51 (``signoff run signoff/grisa.toml``), at typical (tt, 1.2 V, 27 C), slow (ss, 1.08 V, -20 C) and fast (ff, 1.32 V, 85 C) with the matching passive corners.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Typical
     - Slow
     - Fast
   * - Largest code error, 16 DC inputs after trim
     - 24 LSB
     - 4
     - 6
     - 1
   * - Residue gain at code 8, probed over +-50 mV
     - 3.5 to 4.5
     - 4.130
     - 3.892
     - 3.668
   * - Residue gain after trim
     - 3.92 to 4.08
     - 3.969
     - 3.822 (missed)
     - 4.108 (missed)
   * - Linearity at eight inputs straddling four transitions, after trim
     - 2 LSB
     - 2.16 (missed)
     - 3.47 (missed)
     - pair at 3|4 does not straddle
   * - Test-mode gain reading against the probed gain
     - 3 %
     - 0.22
     - 1.42
     - 0.56
   * - Third conversion after ``en`` rises, from the settled code
     - 1 LSB
     - 0
     - 0
     - 0
   * - Residue amplifier input noise, estimate from .noise
     - 200 uV rms
     - 93
     - 85
     - 113
   * - Power at 10 MS/s, sequencer included
     - 0.6 mW
     - 0.466
     -
     -
   * - Current with ``en`` low and the clock running, 85 C
     - 5 uA
     -
     -
     - 2.36

.. image:: plots/transfer.png

.. image:: plots/trim.png

The first conversion after ``en`` rises is within 4 LSB of the settled code, and the third is exact at every corner. The noise estimate integrates the input-referred density of the amplifier, frozen while it integrates, over 1/(2 t_amp), and adds the fine DAC's reset kT/C referred to the input.

Known limitations of this cut
-----------------------------

- The trimmed gain misses the 2 % window at slow and fast. The amplifier's chord gain over +-100 mV is 3.8 % above its chord over +-50 mV at slow and 1.7 % below it at fast, so a reading taken in test mode does not stand for the gain that conversions see. The test-mode reading also falls from code 6 to code 7 at typical and fast.
- Linearity misses its row, and a decision at the 3|4 transition repeats only to a few millivolts from one conversion to the next.
- The top-plate parasitic fractions are about 4.1 % (coarse) and 3.6 % (fine), above the 3 % budget, and they differ by 0.5 %. The references are raised to compensate for the coarse one.
- The fine comparator's noise estimate is 403 uV at typical and 525 uV at fast against a 400 uV budget, and the sampler's main switch sees up to 1.27 V across its oxide for under a nanosecond at the slow corner (block testbenches, schematic).
- The comparators' set-reset latches have no defined power-up state. In simulation they stay metastable until first clocked, which is why the ``sleep`` bench runs one conversion before ``en`` falls.
- The gate-level sequencer alone draws about 400 uW at typical (its own gate-level testbench, one conversion), above the 300 uW that the power budget gives it. The whole channel still meets its 0.6 mW row at 0.466 mW.
- The capacitors of each fine DAC weight are one instance with a multiplier, so in mismatch runs they share one draw, which overstates the weight errors.
- The real-number model, its SNDR and the drawn residue amplifier core are not built yet. Everything open stands in ``signoff/pending``.
