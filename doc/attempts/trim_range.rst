Trim range over the operating range
===================================

The trim must bring the residue gain within 2 % of 4 at every operating point that the specification allows, the five processes tt, ss, ff, sf and fs at 1.08 V and 1.32 V and at -20 C and 85 C, with a spare code at each end of the range. The study runs below are ``core_gain`` at codes 0 and 15 through ``blocks/tb/range.py --fixed`` on copies of the schematic with a wiring estimate on each delay-line stage node. The span is the spread at a fixed code counted in codes of that attempt's own step, and codes 1 to 14 with a spare code at each end hold a span of about 13.

.. list-table::
   :header-rows: 1
   :widths: 35 30 35

   * - Attempt
     - Figure
     - What it showed
   * - The drawn core with the trim holds, on the extracted layout (``make range-fixed`` before any change)
     - Spread at code 8 of 22.8 % (3.708 at sf, 1.08 V, 85 C to 4.553 at fs, 1.32 V, -20 C), 18.9 to 23.1 % from code 0 to 15 at one point. The production trim met 2 % with a spare code at 12 of the 20 points and stopped at ff, 1.32 V, 85 C.
     - Four bits of that step cannot cover the spread, and at ff, 1.32 V, 85 C the step of about 0.7 % a code moved the five trim conversions by one count, so the fit had no slope.
   * - 1. Larger trim units, 1.96 to 2.4 um, switches 1.5 times wider, fixed MIM 5.95 to 5.63 um (five extreme points, schematic)
     - Range 36.0 to 39.2 %, spread 25.9 % at code 0 and 23.2 % at code 15, a span of 10.1 codes
     - The range covers the spread, but the step is about 2.1 % a code, which leaves the trim's rounding alone at +-1 %.
   * - 2. Starving mix: rail-gated NMOS 0.2 to 0.3 um, starving PMOS 0.6 to 0.4 um (five extreme points, schematic)
     - Spread 21.1 % at code 0 and 19.9 % at code 15, range 22.9 to 24.2 %, a span of 12.7 codes
     - A larger share of the line's current in the rail-gated NMOS makes t_amp follow heat and the skewed processes as the pairs' gm does. Going further (0.5 um and 0.2 um) made ss, 1.08 V, -20 C the lowest point and widened the spread again (23.0 %).
   * - 3. Attempt 2 with trim units of 2.47 um, switches 1.5 times wider and the fixed MIM sized on the extracted core (6.52 um), drawn and extracted
     - Spread about 21 % at a fixed code, step 1.2 % a code at ff, 1.32 V, 85 C to about 1.8 % at the slow corner. At the four extreme points the core reaches 4.08 at code 14 (sf, 1.08 V, -20 C, 4.134) and stays under it at code 1 (fs, 1.32 V, -20 C, 4.027), about 1.3 % to spare at each end. t_amp at code 15 at ss, 1.08 V, 85 C is 10.64 ns against the 12.5 ns window (``core_gain``, extracted core).
     - Kept until attempt 4. The step is coarser than the 1.2 % that the trim's precision wants, so the rounding of the production rule alone can leave up to about 0.9 %. A fifth, finer trim bit driven by the calibration register is the way to both.
   * - 4. The coarse top-plate MIM at 49 fF, so the test-mode reading equals the gain at typical, units of ``dly0`` to ``dly2`` at 2.60 um so that the step from code 7 to 8 matches its neighbours, the fixed MIM at 6.42 um to centre the range again, and a trim that reads its five codes two apart, drawn and extracted
     - All 20 points within 2 % of 4, the farthest 1.31 % high (ss, 1.08 V, -20 C), with codes 2 to 14 chosen, so every point keeps a spare code at each end (``make range``). Codes 0 to 15 span 24.5 to 30.5 % at one point against a spread of 18.9 to 20.4 % at a fixed code (``make range-fixed``).
     - Kept. The fit through five neighbouring codes often crossed 4 on a half code and the 7 to 8 step was 2.6 %, so rounding and the reading's 0.6 % offset could add up past the window. Smaller ``dly3`` units (2.32 um) evened the same step but took about 7 % off the range and put the slow corner at code 14 or 15 on the core, so the single units grew instead.
