Design review
=============

The plan of GRISA was reviewed before design work by reading the specification and the plan alone, working concrete cases by hand and running no simulation. A second reading of the plan added S1 to S4. Each finding below names its failing case, how serious it is, what was changed and which run now covers it. Rows whose part is not built yet say so, and their runs stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - With ``en`` low and the clock running, synchroniser flip-flops on the free clock draw 13 to 17 uA at the fast corner, against a 5 uA limit.
     - serious
     - The clock pin enters a NAND with ``en``. The sequencer is held in asynchronous reset while ``en`` is low and leaves it through two flip-flops on the gated clock, so nothing toggles in sleep.
     - ``sleep`` bench (gate-level sequencer, clock running, fast corner); ``enable`` bench for the wake-up.
   * - R2
     - At the slow corner short devices reach thresholds near 0.6 V, so pairs biased at ``vdd``/2 fall into deep weak inversion and the gain collapses.
     - serious
     - Pairs, starving devices, comparator inputs and ``vcm`` switches are sized from gm/ID tables at the slow corner with at least 0.1 V of drive. The tables showed that only NMOS devices gain from length. PMOS devices are best near 1 um and reach about 0.12 V (see ``doc/failures.rst``).
     - ``sizing/vt_drive.csv`` and ``sizing/gain_prediction.csv`` at three corners; ``gain`` bench at every corner.
   * - R3
     - A 3 % trim step, coarse readings and a ``gain`` bench that trims from its own direct sweep would hide a trimmed gain of 4.10.
     - serious
     - Every bench that trims uses the production rule in the same run: test-mode readings at five codes, a fitted line and the code nearest to the target. The ``gain`` bench reports the probed chord gain over +-50 mV at the chosen code.
     - ``gain`` and ``testmode`` benches; the trim choice is recomputed from the logged readings by ``measure/trim.py``, and a mismatch fails the run. The ``model`` bench takes its parameters from its own block runs and trims the model through its own test mode by the same rule.
   * - R4
     - The default ``adc_bridge`` band passes x into Icarus, so every clock edge is seen twice and the cycle count doubles.
     - serious
     - Every bridge into d_cosim has one threshold at ``vdd``/2 and 1 ps delays. The d_cosim wrapper prints an ERROR line and stops on any x or z at the sequencer ports, which voids the run.
     - ``convert`` prints ``dvalid_period_cycles``, which must be 20; the wrapper's x stop.
   * - R5
     - The sequencer's clock pins alone draw about 200 uW, above its first budget.
     - minor
     - The budget is 300 uW for the sequencer.
     - ``power`` bench with the gate-level sequencer.
   * - R6
     - The amplifier compresses by about 4.5 % at 150 mV, so a whole coarse unit of error would leave 4 LSB of code error.
     - minor
     - The correctable range is taken as about 75 mV, and the coarse comparator offset and DAC settling must stay inside 25 mV together.
     - ``linearity`` and ``convert`` benches; the coarse comparator's threshold and noise are parameters of the model, from its block runs at each corner.
   * - R7
     - A 10 mV coarse comparator offset can put both inputs of a linearity pair on one coarse code.
     - minor
     - The ``linearity`` run fails when a pair does not straddle its transition.
     - ``linearity`` and ``linearity_mismatch`` rows.
   * - R8
     - The CPU plan assumed 15 s for one conversion without measuring it.
     - minor
     - One conversion was timed first. It took 55 s at ``reltol=1e-4`` and 22 s at ``reltol=1e-3``, which moved the same residue by 0.4 mV at the fine top plates and left the codes unchanged. ``reltol=1e-3`` then stopped one slow-corner run, so the benches use ``reltol=5e-4``.
     - Bench CPU times in the README.
   * - S1
     - The top-plate parasitics attenuate the coarse DAC but not the sampled input. At 3 % the code reaches 1023 near +777 mV, so a full-scale sine clips.
     - serious
     - The references are ``vcm`` +- 0.4 V x 1.045. The ``testmode`` bench at typical probes a coarse unit of 98.9 mV with 1.03, which puts the coarse top-plate fraction near 4.1 %, so 1.045 keeps full scale with a small margin.
     - ``convert`` inputs near both ends of the range and beyond it.
   * - S2
     - A tester trims once at 1.2 V and 27 C, but each bench trims again at its own corner, so a gain drift with supply and temperature would go unseen.
     - serious
     - Not built yet. The crossed-corner runs will keep the typical code at the other corners.
     - Pending.
   * - S3
     - Linearity inputs 25 mV each side of a transition only ever give residues of +-25 mV, so compression at the real extremes is never seen.
     - serious
     - The ``linearity`` bench finds each transition of the part by a walk from its nominal place in 8 mV steps, up to 32 mV, and keeps the last two inputs, which straddle it 8 mV apart, so each residue lies within 8 mV of its extreme. (Until the run-time work it bisected from +-32 mV in four conversions a transition.)
     - ``linearity`` bench; ``residue_max_mv`` is printed.
   * - S4
     - Starving devices gated from the rails see all of ``vdd`` while the pairs see ``vdd``/2, so the delay line cannot follow the pairs' gm at the slow corner.
     - serious
     - Each delay stage starves through a series NMOS and PMOS joined at their sources, gates on opposite rails, beside a small rail-gated NMOS. The mix was set from the delay table for equal gain at the three corners.
     - ``gain`` bench at every corner; ``sizing/gain_prediction.csv``.

Review of the first cut
-----------------------

The first cut was read as a design review, with its netlists, benches, sign-off configuration and a whole clean-clone run, beside three short residue amplifier runs at the typical corner. Its findings changed the plan (test mode, amplifier stop, drift at a fixed code, capacitor instances, bench sources, run time), and the changed plan was read once more. No limit was eased. Figures below name their runs. "CI run" is the whole ``signoff run`` of the clean clone recorded in the README.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - D1
     - The test mode stepped the coarse sum to 9 and 7, so the amplifier saw +-100 mV and saturated at the slow corner. The reading differed from the +-50 mV gain by +0.6, +3.6 and +1.4 %, and trim landed at 3.822 and 4.108.
     - serious
     - b1 to b4 step between 1000 and 0111 with both halves of b5 at rest, so the residues are -50 and +50 mV. The reading is (F_down - F_up)/16 and its target is 4.
     - ``testmode`` and ``gain`` at every corner; ``tests/rtl`` checks the codes.
   * - D2
     - The output switches carried the integrating current and took up to 127 mV of the PMOS pair's drain headroom, so the +-100 mV chord fell 0.8 to 1.8 % below the +-50 mV chord.
     - serious
     - Drain switches 7 um NMOS and 14 um PMOS, both 0.5 um long, drop 23.5, 25.5 and 29.1 mV at the largest residue (typical, slow, fast). The tails open first, the switches two gate delays later.
     - ``residue_amp_tb`` (``drop_mv``, ``stop_gap_ps``), schematic.
   * - D3
     - Pair drains, sources and tails floated between conversions, so one 10 mV residue came out 43.89 or 42.55 mV after a +100 or a -100 mV residue.
     - serious
     - ``rst`` (cycle 19) resets the outputs and drains to ``vcm``. Equalisers join the drains and the PMOS sources while the switches are open, and the sources are clamped to ``vcm`` from the end of amplification to the end of ``rst``. The NMOS tail node sits at ``vss`` through the common-mode pair, so its level is fixed without a switch.
     - ``residue_amp_tb`` prints ``memory_lsb``: 0.019, 0.010 and 0.020 LSB (typical, slow, fast), schematic.
   * - D4
     - The rail-gated starving NMOS carried most of the delay line's current, so a code found at 1.2 V and 27 C drifted by -5.6 % at 1.08 V and -3.8 % at 85 C.
     - serious
     - Each stage starves through a rail-gated NMOS and a PMOS whose gate is on ``vss`` and whose well is on the node, both 0.5 um like the pairs. Only that PMOS follows the pairs' supply dependence, and more of it makes the slow corner too slow for the window at code 15. The drift at a fixed code stays above 2 % over supply, so the datasheet gives the rule for a new trim.
     - ``make drift`` and ``make crossed`` (``blocks/tb/drift_results.txt``, ``blocks/tb/crossed_results.txt``), outside CI.
   * - D5
     - The fine DAC's weights were single cap_cmim instances with ``m`` up to 64, which share one mismatch draw.
     - serious
     - Every half-unit of the fine DAC and every trim unit is its own instance. ``blocks/fine_dac.sp`` is written by ``blocks/fine_dac.py``. The coarse DAC already had one instance a unit.
     - ``linearity_mismatch``.
   * - D6
     - ``testmode`` compared the reading with the gain of the same +-100 mV conversions, so a 2.3 to 5.3 % error at slow read as 1.42 %.
     - serious
     - The reading is compared with the gain probed over the same +-50 mV test conversions (differential output before the first fine decision over differential input before ``amp_go``).
     - ``testmode_gain``.
   * - D7
     - ``power`` averaged to 617.5 ns on a 560 ns run, the sequencer had no wire loads and one NAND drove 48 clock pins.
     - serious
     - The window ends inside the run: first at the sixth ``dvalid``, and since the run-time work over the first conversion, from ``trk`` rising to ``trk`` rising at the start of the next. The bench then took a wire load from each net's fanout and a clock split over kit buffers, and now simulates the routed netlist of the OpenROAD flow with its clock tree and the capacitance that the flow extracted on every net (``synth/flow_to_spice.py``).
     - ``power``.
   * - D8
     - Clock, ``en``, ``rst_n``, ``test`` and the trim pins came from ideal sources.
     - serious
     - 50 ohm and a 300 fF pad on each of them, with 50 ps edges. The clock also passes the macro's own input buffer.
     - Every whole-channel bench (``benches/common/channel.sp``).
   * - D9
     - The whole CI run took 57 minutes on 8 cores.
     - serious
     - Trapezoidal integration at ``reltol=1e-3`` with ``vntol=1e-5`` (25 % fewer Newton iterations than gear at ``reltol=5e-4`` on the same 440 ns, codes unchanged and amplifier outputs within 0.4 mV). That left the whole CI run at 64.8 minutes, with a 35.2-minute ``power`` run. Then a seven-conversion trim (one conversion at each of its five codes), a walk to each ``linearity`` transition in 8 mV steps and a ``power`` window over one conversion: the whole CI run took 25.5 minutes and its longest run 14.8 minutes (``doc/attempts/run_time.rst``).
     - README run-time table.
   * - D10
     - The noise estimate took the fine DAC's reset kT/C on 1 pF differential instead of 0.5 pF a side.
     - minor
     - kT/C per side.
     - ``residue_noise``.
   * - D11
     - ``enable`` took its settled code from the sixth conversion and never checked it against the input.
     - minor
     - Ten conversions, and the settled code is checked against the code of the applied input.
     - ``wakeup``.
   * - D12
     - Budget misses stood in the datasheet but not in the pending list.
     - minor
     - They are listed in ``signoff/pending`` with their figures.
     - ``signoff/pending``.
   * - D13
     - Both set-reset latches powered up metastable in simulation.
     - minor
     - Each latch is cleared by the amplifier reset line, which is high while the sequencer is stopped and in cycle 19.
     - ``sleep`` and ``enable`` start with no conversion.
   * - D14
     - At the slow corner t_amp at code 15 was 11.2 ns against a 12.5 ns window.
     - minor
     - t_amp at code 15 is 9.59 ns at the slow corner (schematic, ``delay_line_tb``), 2.9 ns inside the window.
     - ``delay_line_tb`` at slow.
   * - D15
     - At the fast corner the sampler's gate reached about 2.29 V, with 1.37 V on ``mguard`` and 2.35 V on the n-wells of ``mp`` and ``my``.
     - minor
     - Checked against the kit's ratings: at the fast corner with 0.468 V a side beyond ``vcm`` the largest gate-oxide voltage is 1.42 V, against the 1.65 V that the SG13G2 Process Specification (sections 2.1 and 2.2) allows for the thin oxide. The largest drain-source voltage is 1.68 V on ``mguard`` while it is off, below the 2.0 V minimum drain breakdown of the same sections. The wells reach 2.30 V, far below the 12 V well junction breakdown. No change.
     - ``sampler_tb`` at fast (``ox_max_v``, ``ds_max_v``, ``well_peak_v``), schematic.
   * - D16
     - Without drain switches the pairs would join the two fine top plates through their floating sources after t_amp.
     - serious
     - Drain switches are kept and close only while integrating. The tails turn off first and the switches open after them.
     - ``convert`` at fast (segment centres and both ends).
   * - D17
     - Drains and sources held at a fixed level through tracking would make the pairs a nonlinear capacitor on the sampling node.
     - serious
     - They are set to ``vcm`` at the end of each conversion and float through tracking and the coarse decisions.
     - ``convert`` inputs near both ends of the range. The model carries the amplifier's remaining compression as a cubic at each delay code, from block runs over +-100 mV.
   * - D18
     - The trim targets the reading, the rows judge the probed gain, and the attenuation fractions of the two DACs were not bound.
     - serious
     - The first reading at code 8 centres the five codes. The trim step is about 1.3 % a code. The coarse top plates get a fixed cap_cmim, so their parasitic fraction equals the fine one, which the amplifier's switches and routing raise to about 11 %. The references rise to 1.13 times 0.4 V to keep full scale.
     - ``gain`` and ``testmode`` at every corner.
   * - D19
     - The CPU plan was not rebuilt from the counted conversions.
     - serious
     - The README's table gives each bench's conversions and minutes from the CI run, and the conversions were cut where they did not serve a row (``doc/attempts/run_time.rst``).
     - README run-time table.
   * - D20
     - The sequencer sampled ``test`` on every cycle, so a conversion could mix test and normal decisions.
     - minor
     - ``test`` is registered at the start of each conversion.
     - ``tests/rtl`` and the ``logic`` bench around the model, which raises and drops ``test`` inside conversions and checks every output against its own reference.
