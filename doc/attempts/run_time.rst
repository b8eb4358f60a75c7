Run time of the sign-off run
============================

The aim is a whole ``signoff run`` within 30 minutes of wall time on 8 cores, with no run over 20 minutes, without dropping an input, a corner or a sample. Each attempt below names the runs that gave its figures.

.. list-table::
   :header-rows: 1
   :widths: 35 30 35

   * - Attempt
     - Figure
     - What it showed
   * - Trapezoidal integration at ``reltol=1e-3``, a 0.5 ns print step, at most 12 trim conversions and 8 search conversions in ``linearity``, the ``power`` window ending at the sixth ``dvalid``
     - 64.8 minutes of wall time, 315 minutes of CPU; ``power`` 35.2 minutes (clean-clone CI run of commit 6013b54)
     - The gate-level ``power`` run started after the other runs had filled the cores and ran alone for most of its time. Trim took 10 or 12 of every 25 to 30 conversions.
   * - Solver settings, each on a copy of the 422.5 ns ``testmode`` deck at typical, run alone
     - ``set xtrtol=7``: 80 s against 142 s, ``xtrtol=3``: 104 s; ``reltol=2e-3``: 114 s; ``vntol=1e-4``: 129 s; ``abstol=1e-9``: 129 s; KLU: no operating point (NaN on the reference nodes)
     - ngspice sets ``trtol`` to 1 when a deck holds XSPICE devices (the d_cosim sequencer) unless ``xtrtol`` is set. Every looser setting moved the amplifier output at the first fine decision: by -1.5 % (``xtrtol=7``), +1.0 % (``xtrtol=3``), +0.7 % (``reltol=2e-3``), +0.4 % (``vntol=1e-4``) and -0.5 % (``abstol=1e-9``) in one conversion, and ``xtrtol`` moved output codes by one or two. The gain is set by the time at which the delay line stops the amplifier, so it follows the time step. None was kept.
   * - A smooth clock source without breakpoints in place of the pulse source (same deck, 142.5 ns)
     - 2,811 time points against 2,788
     - The short time steps come from the circuit's own edges, not from the sources' corners: 1,544 of 2,350 steps were under 20 ps.
   * - Fewer conversions: one conversion at each of the five trim codes instead of a pair, fitted with the fine offset as a third unknown (7 conversions); a walk from each transition's nominal place in 8 mV steps (8 to 12 conversions instead of 16); the ``power`` window over the first conversion after reset (1 conversion instead of 6)
     - 25.5 minutes for the whole CI run, 170 minutes of CPU; longest run 14.8 minutes (``convert`` at slow); ``power`` 5.5 minutes (clean-clone CI run of commit bcb95a2)
     - Met. Every built row is still met at every corner and sample (README results). The first conversion reads 0.6 % below later ones in power (three-conversion design run at typical).
   * - The ``model``, ``agree``, ``logic`` and ``flow`` benches added, the three planted faults run side by side, and the OpenROAD flow of the sequencer in the build
     - 41.7 minutes for the whole CI run; ``signoff/grisa.toml`` 33.7 minutes of spec check and 5.2 of fault check; longest run 20.9 minutes (``convert`` at slow) (clean-clone CI run of commit 153a5b6)
     - Not met. The new benches add about 22 run-minutes (``model`` 2.9 to 3.2 and ``agree`` 4.2 to 4.5 a corner). The benches that were not changed took about 30 % longer a run than in the run of commit bcb95a2, while a lone ``testmode`` run at typical took about as long at both commits, and the model's amplifier block run took 121 s of CPU in the CI run against 76 s alone. Eight runs sharing the machine slowed each other by about 1.6 times in this run against the 1.27 measured before. No further cut was tried in this run of the work.
   * - A 1 kohm resistor between each d_cosim bridge output and its net, and trapezoidal integration with ``xmu=0.45``, each tried for the ringing of the bridge currents
     - ``testmode`` at three corners within a few percent of CPU time either way beside other runs; on a 13-cycle sine at slow 96,165 time points against 97,778 and 333,870 iterations against 341,726 (design runs)
     - The ringing did not cost time steps. The resistors were kept for the runs that stopped, not for speed.
   * - The redrawn core (trim holds, pair dummies, 37 transistors more) and the resistors above, on another machine of eight cores
     - 28.5 minutes for the whole CI run; ``signoff/grisa.toml`` 22.1 minutes of spec check and 4.6 of fault check; longest run 11.8 minutes (``convert`` at slow) (clean-clone CI run of commit d8fc39c)
     - Met on this machine. Each run took about 40 % less time than in the run of commit 153a5b6 with more devices to evaluate, so the machine and the load beside each run decide the figure more than the benches do, and the 30 minutes hold only with that margin.
   * - The same circuits again, documents only changed, on the same machine with nothing beside it
     - 32.8 minutes for the whole CI run; spec check 25.9 minutes, fault check 4.8; ``convert`` at slow 14.5 minutes against 11.8, every figure identical (clean-clone CI run of commit 0cd628e)
     - Not met. The same work took 15 % longer an hour later, so the machine's own speed moves the figure by more than the margin below 30 minutes.
