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
     - ``gain`` and ``testmode`` benches; the trim choice is recomputed from the logged readings by ``measure/trim.py``, and a mismatch fails the run.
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
     - ``linearity`` and ``convert`` benches.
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
     - The ``linearity`` bench finds each transition of the part by bisection from +-32 mV in four steps, then converts just below and just above it, so residues reach their true extremes.
     - ``linearity`` bench; ``residue_max_mv`` is printed.
   * - S4
     - Starving devices gated from the rails see all of ``vdd`` while the pairs see ``vdd``/2, so the delay line cannot follow the pairs' gm at the slow corner.
     - serious
     - Each delay stage starves through a series NMOS and PMOS joined at their sources, gates on opposite rails, beside a small rail-gated NMOS. The mix was set from the delay table for equal gain at the three corners.
     - ``gain`` bench at every corner; ``sizing/gain_prediction.csv``.
