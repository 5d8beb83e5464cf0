Pending rows closed by the solver checks
========================================

``make solver-checks`` writes ``doc/generated/solver_checks.txt``, which refers you here. Two
rows of ``signoff/pending`` that these checks judge, ``step_check`` and
``startup_solver_check``, were dropped in commit 1e0d394 with no stated outcome. At that commit
the generated file still recorded both as missed on the schematic core (``make solver-checks`` of
f5d3e8c), and the fixes had been shown only in scratch runs (``doc/failures.rst``, "Frequency
moving with the maximum step" and "Start-up time moving with the solver"). Commit a339e43 put
them back as one row, ``solver_checks``, because the checks had not been run on the extracted
core. ``make solver-checks`` of b2d16b9 closed that row, and fc096a2 removed it.

.. list-table::
   :header-rows: 1

   * - Row
     - When dropped (f5d3e8c, schematic core)
     - Closing run (b2d16b9, extracted core)
     - Nx = 12 pair (ccc0407)
     - Wiring inside the core (0c191c6)
     - Re-planned tank (4d94f4d)
   * - step_check
     - 78.3 MHz between 0.05 and 0.025 ps (limit 10 MHz)
     - 0.5 MHz between 0.1 and 0.05 ps
     - 2.8 MHz
     - 7.3 MHz
     - 15.3 MHz, missed
   * - startup_solver_check
     - t90 moved 23.36% (limit 5%)
     - 0.20%
     - 0.23%
     - 0.24%
     - 1.86%

Between the two runs the frequency check changed. The benches moved to a fixed 0.1 ps step, so
the check now halves 0.1 ps instead of 0.05 ps, and the measurement takes out the trapezoidal
rule's phase error. The start-up check is the same in both runs (ss_cold, 0.2 ps against 0.1 ps
with reltol 1e-4), but the tank noise that seeds the start-up now lasts the whole run.

On the re-planned tank the frequency check misses again, so ``step_check`` is back in
``signoff/pending``. Both runs read the same frequency within 3 MHz in the window ending at 1.4 ns
(123.926 GHz in both), and they part while the run settles: from 1.4 to 2.9 ns the frequency
falls by 60.6 MHz at 0.1 ps and by 45.6 MHz at 0.05 ps. The halved step reads higher. On 0e6147a,
before the regulator changes, the shift was 19.0 MHz.

The long run at tt (code 3, TUNE 0.9 V, 18 ns) reads 123.8651, 123.8555, 123.8264 and 123.8194 GHz in
the windows ending at 2.9, 5, 10 and 18 ns: the settled figure that the benches report carries a
further fall of 45.7 MHz (``make solver-checks`` of 4d94f4d, extracted core with its wiring; 54.7 MHz on
0e6147a). Against the coverage margins of the
code map, 0.18 GHz at the top of ss_cold and 0.36 GHz at the bottom of ff_hot, the fall eats into
the top margin and the step error, of the opposite sign, gives some of it back; the top of ss_cold
keeps about 0.15 GHz when both are taken from the tt runs. Neither was run at ss_cold.
