Design failures
===============

Each failure met while building GRISA, with its cause and the fix. Figures name the run that showed them.

.. list-table::
   :header-rows: 1
   :widths: 25 40 35

   * - Failure
     - Cause
     - Fix
   * - PMOS devices gain no headroom from length. At the slow corner a 10 um PMOS has a threshold of -0.56 V, so it has no drive at all at ``vdd``/2 (sizing/vt_drive.csv).
     - The plan took -0.36 V at 10 um from the process specification, but the kit's PSP models show the PMOS threshold rising again above about 2 um. Only the NMOS threshold falls steadily with length.
     - PMOS devices that must work at ``vdd``/2 are 0.5 to 2 um long, where the slow-corner drive peaks at about 0.12 V. NMOS devices take longer channels where needed.
   * - The whole channel found no operating point, while every block alone did (signoff sim of a one-conversion deck at typical).
     - In the hold state the coarse top plates connect only to capacitors, gates and an off switch. Newton iteration on the floating nodes ended in NaN.
     - The sign-off options add ``rshunt=1e12``, a 1 Tohm conductance from every node to ground. At 0.6 V it carries 0.6 pA a node, far below any figure that the benches report.
   * - One conversion took 55 s of CPU at ``reltol=1e-4`` (first timed conversion).
     - The bench's 20 ps print step also capped the time step, and the PSP model load took 90 % of the time.
     - A 0.5 ns print step and ``reltol=1e-3``. The same conversion took 22 s and gave the same codes, with 0.4 mV of difference at the fine top plates. See the next row for the setting kept.
   * - Trim searches stopped after the first code with "This VVP simulation has already run and can not be reused".
     - ngspice's ``reset`` restarts the circuit, but d_cosim cannot start the Icarus run a second time in one process.
     - The benches run one transient and pause it with ``stop``. At each pause the control script reads the codes so far and moves the trim pins with ``alter``, then resumes.
   * - At the slow corner t_amp reached 11 ns at code 8, against 7.5 ns from ``amp_go`` to the first fine decision (residue_amp block testbench).
     - The PMOS pair has only 0.11 V of drive at the slow corner, so the gain needs a long integration within the gate-area budget on the coarse top plates.
     - Tracking was cut from four cycles to three, and the coarse decisions and ``amp_go`` moved one cycle earlier. The window is now 12.5 ns. The sampler settles to 12 bits in 2.3 ns at the slow corner.
   * - The ``sleep`` bench read 376 uA at the fast corner (signoff sim of sleep at fast, schematic, before the fix).
     - Both comparators' set-reset latches sat at their metastable point from the operating point, because nothing had ever clocked them, and their mid-rail outputs drew crowbar current in the buffers after them.
     - The bench now runs one conversion with ``en`` high before dropping it, so every latch holds a decided state, as it does in use. A latch with a defined power-up state would remove the need and is listed in ``signoff/pending``.
   * - The coarse top-plate parasitic fraction is about 4.1 % and the fine one about 3.6 %, against a 3 % budget with the two within 0.5 % (testmode bench probes at typical, residue_amp and coarse_dac block testbenches).
     - The residue amplifier's input pairs load the coarse top plates with about 28 fF a side, where 10 fF had been allowed.
     - The references were raised to 1.045 times 0.4 V so that full scale is kept. The budget itself is not met and stands in ``signoff/pending``.
   * - The ``convert`` run at the slow corner stopped at 1.686 us with "Timestep too small" (first whole signoff run). ``itl4=100`` stopped at the same instant.
     - ``reltol=1e-3`` left too little margin for the PSP devices at a fine decision edge at the slow corner.
     - ``reltol=5e-4``, which completed the same run with a largest code error of 6 LSB and costs about 1.3 times the CPU time of ``reltol=1e-3``.
   * - The ``linearity`` pair at the 3|4 transition did not straddle it at the fast corner and in two of five mismatch samples (first whole signoff run).
     - The lower input of the final pair had given a coarse sum of 3 during the bisection, but gave 4 when it was converted again at the end. Decisions at the transition depend on the conversions before by a few millivolts.
     - The memory was the amplifier's floating drains and sources (design review D3). With the cycle-19 reset, the equalisers and the source clamp, one residue after a +100 and a -100 mV residue differs by 0.02 LSB at most, and the pairs straddle in the runs since (``linearity``, see the README's results).
   * - The test-mode reading falls from code 6 to code 7 at typical and fast, and barely moves with the code at slow (``gain`` bench trim readings, clean-clone CI run, doc/plots/trim.png).
     - Not found yet. The step from 6 to 7 adds only the smallest trim capacitor, so the trim switch's own capacitance or the reading's 0.8 % resolution are the first suspects.
     - Two causes were found later. The test mode then read at +-100 mV, where the slow corner saturates (design review D1), and the delay line's unselected trim capacitors start with their bottom nodes at 0 V, so the first conversion after reset, or after a trim bit switches off, runs 0.6 to 3.2 % long. The half-unit test mode removed the first. The second still moves the first reading after reset by one count at the fast corner and stands in ``signoff/pending``.
   * - One 10 mV residue came out 1.9 LSB apart after a +100 mV and after a -100 mV residue (``residue_amp_tb``, schematic, typical).
     - With the reset moved to cycle 19 alone, the pair drains floated apart through tracking and kept a charge that depended on the last input.
     - An equaliser joins the two drains while the drain switches are open. After the PMOS sources were split, each source followed its own gate and left 0.7 to 0.9 LSB, so a second equaliser joins the sources. At slow the output reset left about 1 mV (0.18 LSB), which a 12 um output equaliser and wider switches to ``vcm`` removed. The memory is now 0.019, 0.010 and 0.020 LSB.
   * - The chord gain over +-75 mV was 4 % below the chord over +-25 mV (``residue_amp_tb``, schematic, typical).
     - The common-mode pair's gates sat on the outputs and its sources jumped when the tails opened.
     - Its gates moved to the pair drains and its sources to ``vss``. What remains (-1.65, -1.20 and +1.50 %) comes from the stop order: the tails open before the drain switches, and the charge added in those 100 ps compresses. A run with an ideal switch opened at ``done`` before the tails gave -0.03 %. The plan keeps the tails first (D16), so this stands in ``signoff/pending``.
   * - A delay line of starved rising stages ran 2.8 times slower at the slow corner than at typical and left the amplification window at code 15 (``delay_line_tb``, schematic).
     - The starving PMOS with its gate on ``vss`` follows the pairs' supply dependence but loses far more drive at ss and -20 C than the pairs do.
     - Falling stages that discharge through a rail-gated NMOS beside that PMOS. The slow corner reaches 9.59 ns at code 15. The supply drift at a fixed code stays near 5 % for each 10 % of supply, because only the PMOS tracks the pairs.
   * - The drain switches closed after the tails at the slow corner, and the drains took large transients when the tails opened (``residue_amp_tb``, schematic, slow).
     - The switch gates were driven by single-strength gates.
     - ``sg13g2_nand2_2`` and ``sg13g2_inv_2`` drive them, and the tails follow two inverters later.
   * - The residue testbenches found no operating point at ss (``residue_amp_tb``, schematic).
     - The kit buffer on ``rst`` together with floating nodes; it fails without the amplifier too.
     - The testbenches start with ``uic`` and one settling conversion.
   * - The trim step came to 1.86 % a code (``residue_amp_gain_tb``, schematic).
     - The gain does not follow t_amp one to one, because part of it is set before the tails turn fully on.
     - Smaller trim units and a larger fixed MIM load: about 1.3 % a code.
   * - The extracted core gave a residue gain of 4.94 at typical against 4.5 (``core_gain``, extracted, first layout).
     - The delay-line nodes carry 13 to 14 fF of wiring each where the schematic had estimated 1 fF, which lengthens t_amp from 6.5 to 8.3 ns.
     - The four fixed MIM loads shrank from 6.97 to 5.95 um square, which brings the extracted gain to 4.09 at typical. The schematic without its wire estimates now reads low (3.40), so every bench simulates the extracted core.
   * - The test-mode reading was 6.8 % above the probed gain at typical with the extracted core (``testmode``, extracted).
     - The amplifier's drain and reset switches and its output routing put about 10 % of parasitics on the fine top plates, against about 5 % on the coarse ones, and the reading measures the gain times the ratio of the two DACs' attenuations.
     - A 56 fF cap_cmim from each coarse top plate to ``vss`` makes the two fractions equal (10.2 % each, from the probed coarse step and the fine DAC's steps in the same run), and the references rise to 1.114 times 0.4 V to keep full scale. The reading is then 0.56 % from the probed gain at typical, within its 1.6 % resolution.
   * - One linearity mismatch sample stopped with "Timestep too small" at 1.92 us under gear integration at ``reltol=1e-3`` (``linearity`` sample 2, schematic).
     - The tolerance leaves too little margin for the PSP devices at some decision edges, as the first cut found at the slow corner.
     - Trapezoidal integration at the same ``reltol=1e-3``, which completed the same sample with the same codes as trapezoidal integration at ``reltol=5e-4`` and took 18 minutes against 22.
   * - With one linearity input at each transition's nominal place and one 8 mV beyond it, the pair at the 3|4 transition did not straddle it in mismatch sample 3 (signoff sim of ``linearity`` at typical with its samples, design run).
     - The coarse comparator's offset and the DACs' mismatch moved that transition by about 10 mV. The deck had been written on the reasoning that residues of 48 to 51 mV at the nominal places in the earlier CI run put every transition within 2 mV of them, but the residue at an input depends only on the coarse sum chosen, not on where the transition lies.
     - The deck walks from the nominal place in 8 mV steps until the coarse sum crosses, up to 32 mV, and keeps the last two inputs. Sample 3 takes three inputs at each transition, the other runs two.
   * - The ``gain`` measure stopped with "pulse 8: the step up set coarse sum 7, not 8" after the trim was cut to seven conversions (signoff sim of ``gain`` at typical, design run).
     - Test mode steps up and down in turn from reset, so after an odd number of trim conversions the first conversion at the chosen code is a step down.
     - The measure takes each two test conversions as a pair in either order, by their step-up flag.
   * - The routed sequencer missed setup by 0.78 ns at the slow corner, on the paths from ``fcmp`` into the fine decision registers (``flow`` bench, slow Liberty corner, 5 % derate).
     - The fine comparator's integration capacitors, 4 um squares chosen for noise, made a 1 mV decision reach ``outp`` 2.32 ns after the strobe at the slow corner, almost the whole high phase. Four gates of register-select logic came after it.
     - The capacitors are 2.5 um squares and the clocked tail is 6 um wide, which brings the decision to 1.63 ns (``fine_comparator_tb`` with the channel's strobe buffer, schematic). Each fine decision register takes ``fcmp`` through one multiplexer whose select is decoded from the cycle counter early in the cycle, only ``dout[0]`` waits for ``fcmp`` (the sum with f8 low is even, so f8 can't carry or move a clip bound), and an sg13g2_buf_4 in place of an sg13g2_buf_1 carries the decision to the sequencer. Setup slack is now +0.14 ns. The noise estimate at slow rose from 301 to 403 uV, and it is listed in ``signoff/pending``.
   * - The model's block runs stopped at the fast corner: "the decisions do not flip once: 5 of 24 lie on the wrong side" (``model`` at fast, design run after the comparator change).
     - The comparator staircase steps by 0.1 mV on a 0.66 V common mode, finer than the ``reltol=1e-3`` of the sign-off options resolves, and the faster fine comparator's decisions scattered over +-1 mV.
     - The comparator deck of the block runs sets ``reltol=1e-5``. The same staircase then flips once, between -0.1 and +0.1 mV, and the deck takes about 14 s.
   * - At the slow corner the model's amplifier runs gave a t_amp that stopped rising above code 8, and the trim found a gain that does not rise with the code (``model`` at slow, design run).
     - The block deck gave the amplifier 9 ns between amplifications, too short for the delay line's nodes to return to their rest at the slow corner, so each amplification started from the last one's state.
     - Each amplification keeps the channel's own timing, with ``amp_go`` low for 50 ns before it, and the lead-in amplifications are discarded.
   * - The channel drew 0.6175 mW at typical with the first routed sequencer (``power``, routed netlist, design run).
     - The flow built its clock tree from sg13g2_buf_8 and added 15 hold buffers that the corner settings did not need, so the sequencer alone drew 533 uW.
     - The clock tree takes sg13g2_buf_2 only, with at most eight sinks a leaf, and the hold margin is 50 ps.
   * - The model's trim picked code 6 at typical where the transistor benches' rule picks 7 (``model`` at typical, design run).
     - With quantised readings the fitted line often puts the target on a half code. ``benches/common/trim.ctl`` rounds that tie up, and ``measure/trim.py`` returned either code of the tie.
     - ``measure/trim.py`` rounds a tie up, as the deck does, and still accepts either code when it checks a deck's choice, because the two compute the fit in different order.
   * - The channel drew 0.6204 mW at typical, over its 0.6 mW row (``power`` in the clean-clone CI run of commit a97fbbf, routed netlist).
     - To shorten the ``fcmp`` paths, the slot of each fine decision and the clear on the load edge had been registered a cycle ahead. Those eight flip-flops and the clock buffers that they needed added about 100 uW (OpenROAD's power report of the routed netlist at typical, 457 against 361 uW for the sequencer).
     - The slots are decoded from the cycle counter instead, and the stronger buffer on ``fcmp`` makes up the time.
   * - After the trim holds were drawn, t_amp at code 8 ran 3.6 % long (5.490 against 5.299 ns at typical) and the trim step fell from 1.32 to 1.22 % a code (``core_gain``, extracted core, design run).
     - The hold routing put about 3 fF more on each trim node and 1.2 fF on each stage node, through trim-node tracks laid side by side and longer spines.
     - Each trim node got a lane of its own, away from its neighbours and from the stage node, and the fixed MIM went from 5.95 to 5.675 um and the trim unit from 1.96 to 2.015 um. t_amp at codes 0, 8 and 15 is back within 0.5 % of the earlier core.
   * - The first guard rings failed DRC with 12 Metal1 notches (M1.b) at their corners (``signoff run signoff/residue_amp.toml``, design run).
     - The side strips of Metal1 stopped short of each other at the corners.
     - The vertical sides run through the corners.
   * - LVS counted 68 PMOS devices in the layout against 67 in the schematic after the PMOS pair was drawn in one active (``signoff run signoff/residue_amp.toml``, design run).
     - The dummy between the two source groups of ``xpn`` has source and drain both on ``spp`` and its gate on ``vdd``, which LVS does not drop as a shorted dummy.
     - The schematic carries that dummy as ``xdum_s``, beside ``xdum_p`` between the halves.
   * - ``delay_line_tb`` found no operating point on the redrawn extracted core at the slow corner, code 1, and on the schematic with its wire estimates ("Transient op failed, timestep too small").
     - The delay line's precharged nodes and its new hold devices gave Newton no starting point it could converge from. The earlier core did find one.
     - The testbench starts from ``uic`` with 10 ns of settling before ``amp_go`` and delays its measure past it. Its figures agree with the earlier operating-point run within 0.1 %.
   * - With the trim holds in the core, the ``gain`` bench at the fast corner stopped with "the test-mode gain does not rise with the delay code" (``gain`` at fast, design run). The trim conversions at codes 9 to 13 read fine codes of 96 and 159 at every code.
     - The step at the fast corner was only about 0.7 % a code in the channel (test-mode gain 3.877 at code 8 and 4.018 at code 13, ``testmode`` at fast from reset at each code), so across the four steps of the five trim codes each fine code moves by about one count, and the fitted slope came out zero. The holds had not changed the core's step, and the same conversions at typical moved by one count.
     - A wider trim range (trim units of 2.47 um, switches scaled, starving NMOS 0.3 um and PMOS 0.4 um wide), which also covers the operating range. The step at ff, 1.32 V, 85 C is now about 1.2 % a code (``core_gain`` at codes 8 and 13, extracted core).
   * - The fixed MIM of the widened delay line, sized on the schematic, left the extracted core 8 to 10 % above the schematic (sf, 1.08 V, -20 C at code 15: 4.275 against 3.968), so fs, 1.32 V, -20 C read 4.12 at code 1 and had no spare code (``core_gain`` over the operating range, design runs).
     - The drawn stage nodes carry 15.5 to 17.1 fF of wiring, which the schematic leaves out, and the delay line's wiring also sets how far an unselected unit still loads its node.
     - The fixed MIM was sized on the extracted core, from a straight line through codes 0 and 15 at the extreme points: 6.52 um against 6.69 um.
   * - A near-Nyquist sine of 13 cycles in 32 conversions stopped at the slow corner with "Timestep too small" in conversion 34, inside the fine search, after 550,666 Newton iterations against about 340,000 for a whole completed run (``stress_sine`` at slow, extracted core of the earlier landing).
     - The d_cosim ``dac_bridge`` outputs are ideal sources on pure capacitance, and trapezoidal integration left their currents changing sign at every step long after each edge. A test-mode run at typical showed the ``cmpf`` bridge current flipping sign at 1,206 of 3,687 steps away from the edges, up to 134 uA.
     - Each bridge output drives its net through 1 kohm, about the output resistance of a kit X1 cell, which adds about 10 ps to an edge into a buffer input and its wire. The ringing falls to 27 nA, the output words, coarse sums and readings of ``testmode`` at three corners and of ``gain`` at typical are unchanged, and the probed gains move by 0.06 to 0.14 %. With the resistors the same 13-cycle sine completes its 32 conversions at the slow corner on the same earlier core (design run). An intermediate version of the redrawn core completed it without them too, so the stress runs are the check that stays. Trapezoidal integration with ``xmu=0.45`` damped the ringing to 5.1 uA but moved the probed gain by -0.77 % and the reading by one count, so it was not kept.
   * - The trimmed gain at typical was 4.087, above the 4.08 limit, where the ``gain`` bench had read 4.077 (``gain`` at typical at 0.1 ns steps, design run on the circuits of commit 62bd511). The trim chose code 8 on a fit that crossed 4 exactly between codes 7 and 8.
     - Four causes added up. The bench integrated at up to 0.5 ns, which moves one pair's probed gain by up to 0.8 %. The 56 fF on the coarse top plates had been sized on an earlier core, and the coarse parasitic fraction was 10.26 % against 9.69 % for the fine one (the model's charge-step runs at typical), so the test-mode reading sat 0.64 % below the gain. The trim DAC's step from code 7 to 8 was 2.6 % against 1.1 to 1.4 % at its neighbours, because an off unit still loads its stage node through 9 to 11 fF of bottom-node parasitics, which do not grow with the unit count, so each of the two units of ``dly3`` weighed more than a unit of ``dly0`` to ``dly2`` (``core_gain`` at every code, extracted core). Five neighbouring trim codes move each fine code by only half a count a code, so the fit's crossing was uncertain by about 0.4 of a code and often fell on a half code. The model, which read the amplifier at codes 0, 4, 8, 12 and 15 and interpolated, put its gain at code 7 1.2 % above the transistors'.
     - The ``gain`` and ``trim_range`` decks integrate at up to 0.1 ns. The coarse top-plate MIM is 5.68 um (49 fF), which makes the two fractions equal at typical, and the references are 1.107 times 0.4 V. The units of ``dly0`` to ``dly2`` are 2.60 um squares against 2.47 um for ``dly3``, and the fixed MIM of each stage went from 6.52 to 6.42 um to centre the wider range. The trim reads its five codes two apart. The model reads the amplifier at both ends of each run of codes with ``dly3`` and ``dly2`` held (0, 3, 4, 7, 8, 11, 12, 15). Smaller ``dly3`` units (2.32 um) also evened the step but took about 7 % off the trim range and left the slow corner at code 14 or 15 on the core, so they were not kept. The remaining uneven steps (3 to 4 and 11 to 12, about +0.5 and -0.5 of a step) come from coupling between the trim nodes of a stage, and stand in ``signoff/pending``.
