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
     - Checked against the kit's ratings in the block testbench: at the fast corner with 0.468 V a side beyond ``vcm`` the largest gate-oxide voltage is 1.42 V (higher in the channel, where the gate of ``mx`` is kicked past the rails at both edges of track, not taken there), against the 1.65 V that the SG13G2 Process Specification (sections 2.1 and 2.2) allows for the thin oxide. The largest drain-source voltage is 1.68 V on ``mguard`` while it is off, below the 2.0 V minimum drain breakdown of the same sections. The wells reach 2.30 V, far below the 12 V well junction breakdown. No change.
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
     - The first reading at code 8 centres the five codes. The trim step is about 1.5 % a code on average (E20). The coarse top plates get a fixed cap_cmim, so their parasitic fraction equals the fine one at typical, which the amplifier's switches and routing raise to about 9.7 %. The references rise to 1.107 times 0.4 V to keep full scale (E24).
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

Review of the built specification
---------------------------------

The landing that met every locked row was read as a design review: the residue amplifier and its drawn core, the real-number model and its block runs, the sequencer, its benches and its timing constraints. Its findings changed the plan again (operating range, interface, calibration on wake-up, clock gating). E1 to E5, E17 and E19 to E23 belong to the next revision of the sequencer, and E6 to E10 to the next revision of the model. They are not built yet and stand in ``signoff/pending`` under ``review_sequencer`` and ``review_model``. The rows built so far name the runs that cover them.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - E1
     - ``en`` clears ``dout`` and ``dvalid`` asynchronously, so a receiver can take ``dvalid`` high with a partly cleared word, and ``en`` falling while ``clk`` is high gives the clock gate an early edge that can load a runt ``dvalid``.
     - serious
     - Not built yet (sequencer). ``dout`` is to be cleared by ``rst_n`` only and hold its code while ``en`` is low, without a gate on the free clock.
     - Pending: ``logic`` with a receiver model and ``en`` moved at any phase.
   * - E2
     - Each decision goes into a flip-flop and its complement. A decision that resolves inside the capture window can leave the two DAC halves disagreeing, up to 64 LSB for f1.
     - serious
     - Not built yet (sequencer). One flip-flop per decision and a decided flag per bit, with the decision budget set from the comparators' regeneration time constant at the slow corner.
     - Pending: comparator benches print the time constant, the datasheet the error rate.
   * - E3
     - The logic bench runs the model with ideal parameters, so the redundant correction and the fine codes near both ends are never checked.
     - moderate
     - Not built yet (sequencer). ``ccmp`` is to be flipped at chosen coarse decisions.
     - Pending: ``logic``.
   * - E4
     - The reset test samples the outputs 1 ns after each clock edge over one reset, never lowers ``en`` and never enters test mode.
     - minor
     - Not built yet (sequencer).
     - Pending: ``logic`` (reset test).
   * - E5
     - ``dout`` and ``dvalid`` have no output delay in the timing constraints.
     - minor
     - Not built yet (sequencer). Output delays from the receiver's setup and the clock skew.
     - Pending: ``flow``.
   * - E6
     - The model's sampler is ideal, and every transistor bench drives DC, so nothing shows the channel at Nyquist.
     - serious
     - Not built yet (model). A sampler block run in ``model`` and a transistor sine record beside the model. The stress runs below convert a near-Nyquist sine on the transistor channel, but only to show that the run completes.
     - Pending: ``model``; the transistor sine record.
   * - E7
     - One noise seed and one mismatch draw decide the ``sndr`` row at each corner.
     - serious
     - Not built yet (model).
     - Pending: ``model``.
   * - E8
     - ``agree`` compares the chord gain at code 8, to which the model was fitted in the same run.
     - moderate
     - Not built yet (model).
     - Pending: ``agree``.
   * - E9
     - The amplifier block run takes its residues in ascending order, so memory is folded into the fitted gain.
     - moderate
     - Not built yet (model).
     - Pending: ``model``.
   * - E10
     - Comparator offsets come from matched devices, the block decks copy the analog top's buffers, and decision delays are typed in.
     - minor
     - Not built yet (model).
     - Pending: ``model``.
   * - E11
     - The skewed process corners sf and fs were never run, although the drain common mode settles where the NMOS and PMOS currents balance.
     - serious
     - sf and fs at 1.08 V and 1.32 V, at both temperatures, in the operating-range runs, and the amplifier's block bench at four sf and fs crossings, which prints its chord linearity and drain common mode. At sf, 1.08 V, -20 C the +-75 mV chord is 8.0 % above the +-25 mV chord, the drains sit 63 to 118 mV above ``vdd``/2 at both sf crossings and the drain switches drop 41 to 44 mV there (``residue_amp_tb`` at code 8, extracted core of commit d8fc39c, design runs). These stand in ``signoff/pending``.
     - ``make range``; ``residue_amp_tb`` at the sf and fs crossings of ``blocks/tb/crossed.toml``.
   * - E12
     - The trim range ended at ff, 1.08 V, 85 C (code 15, the last, for 3.950), with nothing left for mismatch.
     - serious
     - The gain at a fixed code was tabulated over the 20 points first (22.8 % spread at code 8 against about 20 % from code 0 to 15). The delay line now starves through a wider rail-gated NMOS (0.3 um) and a narrower PMOS (0.4 um), which follow the pairs over heat and the skewed processes, and its trim units are 2.47 um squares for ``dly3`` and 2.60 um for the other bits (E24). The production trim then picks codes 2 to 14 over the 20 points, so each keeps a spare code at each end, and all 20 land within 2 % of 4. Four attempts are recorded in ``doc/attempts/trim_range.rst``.
     - ``make range`` (``blocks/tb/range_results.txt``, ``blocks/tb/range_fixed.txt``).
   * - E13
     - The schematic delay line lacked the wiring that its MIM loads were sized with, so its block benches ran about 15 % fast, and t_amp at code 15 of the extracted core at ss, 1.08 V was not shown.
     - moderate
     - ``delay_line_tb`` takes wire estimates from the extracted core (``--at wire=1``). t_amp at code 15 on the extracted core at ss, 1.08 V is printed at -20 C and 85 C against the 12.5 ns window.
     - ``signoff sim blocks/tb/delay_slow.toml delay_line_tb``; ``make range-fixed``.
   * - E14
     - The PMOS half-pairs sat in separate actives, there was no guard ring, and ``dn`` ran beside ``sn`` where ``dp`` did not, so the twins differed by 1.7 to 1.8 fF.
     - moderate
     - The PMOS pair is one active, A-B-B-A, with off dummies between the source groups. A p+ ring to ``vss`` surrounds the NMOS pair and an n+ ring to ``vdd`` the PMOS pair, the delay line starts 5 um past the amplifier's taps, and ``sn`` runs between ``dn`` and ``dp``. The twins now differ by 0.13 fF (drains), 0.39 fF (outputs) and 0.26 fF (inputs). The PMOS sources still differ by 0.94 fF, against 0.44 fF before, and stand in ``signoff/pending``.
     - ``core_gain`` prints the extracted capacitance of each twin net (``benches/core_caps.py``); LVS of the drawn core.
   * - E15
     - ``core_gain`` held the core in reset in cycles 19 and 0 to 3, and unselected trim nodes leaked to below ``vss`` during a long reset, so the first t_amp after reset ran 3.2 % long.
     - minor
     - ``core_gain`` runs four conversions with the sequencer's reset timing and prints the first pair's gain beside a later pair's, now 0.02 to 0.09 % apart at the three corners (clean-clone CI run of commit d8fc39c, extracted). Each unselected trim node is held at ``vdd`` while ``go`` is low by a small PMOS, gated by the OR of its trim bit and ``go``.
     - ``core_gain`` (``gain_first`` against ``gain``); ``enable``.
   * - E16
     - No document gave the channel's total input-referred noise.
     - minor
     - ``model`` prints a thermal estimate from the block runs' ``.noise`` figures: sampling kT/C on both plates, the amplifier with the fine reset, and the fine comparator referred through the residue gain.
     - ``model`` (``noise_total_uv``); the datasheet.
   * - E17
     - The routed sequencer draws 426 uW of the channel's 496 uW, since every register sees every clock edge.
     - moderate
     - Not built yet (sequencer). Integrated clock gates behind the input NAND.
     - Pending: ``power``.
   * - E18
     - Channel runs with inputs that no bench used stopped with "Timestep too small", while the d_cosim bridge that drives ``cmpf`` rang at +-100 uA from step to step, and the delay line's off trim nodes floated to -0.18 to -0.27 V.
     - serious
     - A 1 kohm resistor between each bridge output and its net damps the ringing, and the off trim nodes are held (E15). A stress run converts a near-Nyquist sine and DC levels in 3 mV steps near both ends of the range at the three corners.
     - Every channel bench; ``make stress`` (``blocks/tb/stress_results.txt``).
   * - E19
     - A calibration search by bisection lands anywhere from -1.56 % to +1.25 % of the crossing, and its first pair after wake-up reads high.
     - serious
     - Not built yet (sequencer). The calibration is to run the production rule itself.
     - Pending: ``logic``, the model's calibration over offsets.
   * - E20
     - At a fixed code the gain spreads by 17 to 24 % over the operating range, more than four bits of a 1.2 % step cover.
     - serious
     - See E12. The step is now 1.0 to 2.2 % a code at typical, and 2.9 % from code 3 to 4, which covers the spread with a spare code at each end but leaves the trim coarser than the 1.2 % that the SNDR stretch wants. A fifth, finer bit driven by the calibration register belongs to the sequencer's revision.
     - ``make range``; the fifth bit is pending.
   * - E21
     - ``cal`` moving while ``en`` is high can put the register's reset code on the delay line, switch trim capacitors during integration and hand the radio test words as data.
     - serious
     - Not built yet (sequencer).
     - Pending: ``logic`` with ``cal`` moved at every phase.
   * - E22
     - The internal short must settle the coarse top plates from a rail within the 15 ns track.
     - serious
     - Not built yet (sequencer and sampler).
     - Pending: ``testmode`` with the internal short.
   * - E23
     - One flip-flop and its complement has no rest state, so an undecided bit acts as a 0 decision.
     - serious
     - Not built yet (sequencer). A decided flag per bit.
     - Pending: ``testmode``, ``gain``, ``logic``.
   * - E24
     - Trim at typical: code 8, gain 4.087. Reading 0.64 % low, 2.6 % step from 7 to 8, 0.5 ns steps.
     - moderate
     - 49 fF coarse MIM, larger ``dly0`` to ``dly2`` units, codes two apart, 0.1 ns steps.
     - ``gain``; ``make range``.
