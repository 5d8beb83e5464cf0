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
   * - step_check
     - 78.3 MHz between 0.05 and 0.025 ps (limit 10 MHz)
     - 0.5 MHz between 0.1 and 0.05 ps
     - 2.8 MHz
     - 7.3 MHz
   * - startup_solver_check
     - t90 moved 23.36% (limit 5%)
     - 0.20%
     - 0.23%
     - 0.24%

Between the two runs the frequency check changed. The benches moved to a fixed 0.1 ps step, so
the check now halves 0.1 ps instead of 0.05 ps, and the measurement takes out the trapezoidal
rule's phase error. The start-up check is the same in both runs (ss_cold, 0.2 ps against 0.1 ps
with reltol 1e-4), but the tank noise that seeds the start-up now lasts the whole run.
