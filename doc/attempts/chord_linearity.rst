Chord gain of the residue amplifier
===================================

The plan asks for the chord gain over +-75 mV to lie within 1 % of the chord over +-25 mV at every corner. Each attempt below was run with ``residue_amp_tb`` at code 8 (schematic, real sampler, fine DAC and fine comparator as load).

.. list-table::
   :header-rows: 1
   :widths: 35 30 35

   * - Attempt
     - Figure (+-75 mV against +-25 mV)
     - What it showed
   * - Common-mode pair with its gates on the outputs and its sources on the NMOS tail
     - -4 % at typical
     - The common-mode pair's sources jumped when the tails opened, and the charge moved onto the outputs.
   * - Common-mode pair with its gates on the pair drains and its sources on ``vss``
     - -2.2 to -2.5 % at typical
     - Most of the compression went away. The rest grows with the residue in the same way at every width of that pair.
   * - NMOS and PMOS pair widths balanced at each corner in turn
     - -1.65 % typical, -1.20 % slow, +1.50 % fast (kept)
     - A balance that centres one corner moves the others the other way, so no width meets 1 % at all three.
   * - Drain switches opened by an ideal switch at ``done``, before the tails (diagnostic only)
     - -0.03 % at typical
     - The remaining error comes from the 200 ps in which the tails open while the switches are still closed. The plan keeps the tails first, so the pairs never join the fine top plates, and this order stays.
