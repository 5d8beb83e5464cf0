Design review
=============

The plan was reviewed before design by reading and hand calculation, and a second review of the
plan followed. This table keeps every finding with its failing case, its severity, the fix that
went into the circuit and the test or run that covers it. Rows marked *later* belong to work that
is not built yet (the drawn core, the Verilog-A model), and the pending list in
``signoff/pending`` carries them.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - Gate held at 0.8 to 1.0 V with source and drain on TUNE: no channel below TUNE of about
       1.0 V, so the curve is flat over most of the range.
     - blocking
     - Source, drain and well on the varactor tap, gate fed from TUNE. The gate feed is a rhigh
       divider at 0.45 TUNE + 0.35 vvar, which puts the step near TUNE 0.9 V and keeps the top
       of the range out of accumulation.
     - ``make varactor-cv`` (C-V with its MIM at ss_cold, tt, ff_hot); tune bench, row
       cover_monotonic.
   * - DR2
     - Fixed well with source and drain on TUNE had no legal bias at both tune ends.
     - blocking
     - The well moves with source and drain on the tap.
     - stress bench, row lv_stress.
   * - DR3
     - Bank could not absorb the corner spread with tt on code 4.
     - blocking
     - tt on code 3, bank sized for about 2 GHz steps; the bench picks its code.
     - tune bench at every corner prints ``code``, ``margin_low_ghz`` and ``margin_high_ghz``.
   * - DR4
     - Core cascode at 1.70 V and buffer pair at 1.62 V at 3.6 V, ff_hot.
     - blocking
     - rsil feed drops (0.65 V core, 0.55 V buffer cascode tap), ladder taps with small drift.
     - stress bench, row hbt_vce; ``make vce-table`` for every HBT at 3.0 and 3.6 V, 0 and 85 C,
       each process corner, EN high, EN low and IREF absent (schematic; worst 1.595 V, core
       cascode, ff process at 3.6 V and 0 C, above the 1.5 V design target).
   * - DR5
     - Integrator error reads the frequency low and differs between supplies.
     - blocking
     - One fixed step (0.1 ps, trapezoidal) in every frequency run, with the trapezoidal rule's
       frequency warping taken out of the reading.
     - ``make solver-checks`` halves the step at tt on a settled run (extracted core); the cause of
       the first cut's 78 MHz move is in DR19.
   * - DR6
     - Colpitts pair at 0.65 V clips its current peaks.
     - serious
     - Pair Vce 0.9 to 1.0 V from the vcasc - vbc difference.
     - tune bench (pout); ``make vce-table``.
   * - DR7
     - Mirror cascodes biased from the ladder they feed: zero-current state.
     - serious
     - Cascode rails from IREF alone, rhigh keep-alive into the ladder.
     - powerup bench, row powerup.
   * - DR8
     - Tails fully off at EN low, the emitters float up and the EN edge drives the varactor gates.
     - serious
     - A 1% trickle on each tail; the rest of the core tail is steered into the feed node.
     - stress bench, both EN edges.
   * - DR9
     - IREF absent leaves every tap at zero with TUNE across the varactor oxide.
     - serious
     - Keep-alive of DR7.
     - stress bench, IREF-off cases and the supply ramp with IREF late.
   * - DR10
     - Band switch at threshold at ss_cold.
     - serious
     - Switch tap at 0.1 V, at least 0.4 V of overdrive.
     - tune bench at ss_cold prints each bit's step (``bit0_step_ghz`` and so on).
   * - DR11
     - Detector mismatch of one rectifier against one replica, 1/T slope.
     - serious
     - Four instances each, one degenerated bias mirror, reading taken as EN high minus EN low.
       VDET drives TEST through an npn13G2 follower, and each level is read from a run started in
       its own EN state, because the shared IREF reference moves idet by up to 3% for tens of ns
       after an EN edge.
     - detector bench, rows detector and detector_mismatch; top bench, row readout.
   * - DR12
     - A silent core reads about 122 GHz from filtered noise.
     - serious
     - Records below -20 dBm or with more than 1% envelope change fail; noise only in the first
       50 ps.
     - ``tests/test_waveform.py`` (band-limited noise, growing and decaying records).
   * - DR13
     - Truncated or aborted runs accepted.
     - serious
     - The requested stop time is checked and the log is read.
     - ``tests/test_record.py`` (record at 0.99 of its stop, empty, NaN, aborted log).
   * - DR14
     - Start-up seeded below the solver's noise.
     - serious
     - Seeded tank noise sized from ``.noise`` at the enabled operating point, beside mismatch.
     - ``make solver-checks`` tightens reltol and halves the step of the start-up run (extracted
       core). The first cut's 23% move came from noise that stopped after 50 ps; the noise now
       lasts the whole run (``doc/failures.rst``).
   * - DR15
     - Common mode not damped, halves lock in phase.
     - serious
     - Bank and varactors between the emitters, resistors on the joints of the base lines and
       of the emitter lines, and on the joint of the buffer's base lines.
     - tune and startup benches print the common-mode to differential ratio.
   * - DR16
     - CPU budget of the benches did not close.
     - serious
     - Fixed seeds, one coarse code search, 1.4 ns frequency runs, mirror banks drawn as four
       instances with a multiplier.
     - ``make cost`` records each bench's runs and CPU time from a signoff run.
   * - DR17
     - Push bench on a fixed code.
     - minor
     - The push bench finds its own code.
     - push bench, row pushing.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R2-1
     - The core cascode's feed drop vanishes at EN low, so its Vce rises to about 1.87 V at
       3.6 V and 85 C. Worked by hand; the first cut was built with the fix, so the plan's
       version was not simulated.
     - blocking
     - The core tail is steered into the feed node at EN low instead of being switched off, so
       the feed drop stays. With IREF absent a stronger keep-alive lifts ``vcasc``.
     - stress bench: row hbt_vce takes the worst of EN high, EN low and IREF absent, and the
       project rows vce_en_low and vce_iref_off print each state; ``make vce-table``.
   * - R2-2
     - Wires inside the drawn core carry no inductance, so an extracted core can read in band
       while the chip is not.
     - serious
     - Every extracted-core run adds the series L and R of the drawn port wires
       (``design/core_wires.spice``) and, inside the core, of the emitter via stack, each tank
       capacitor's path from it and each bank capacitor's wire to its switch, as ``inductor2``
       instances in the extraction and in the schematic that vco122.toml compares it with
       (``make wired``).
     - whole-circuit benches on the extracted core with its wiring; ``tests/test_inner_wires.py``.
   * - R2-3
     - TUNE at 1.6 V during a supply ramp with IREF late puts up to 1.6 V across the varactor
       oxide while the tap is low. Worked by hand; the plan's direct gate feed was not
       simulated.
     - serious
     - The gate divider holds the gate at 0.45 TUNE while vvar is low, under 0.75 V.
     - stress bench, supply ramp with TUNE at 1.6 V and IREF late, inside row lv_stress and as
       the project row lv_ramp.

Findings on the first cut
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR18
     - Colpitts pair at zero DC collector-base bias (base 1.637 V, collector 1.670 V at tt), core
       cascode at 0.33 V of Vce at ss, 3.0 V, 85 C; pushing 681 to 3913 MHz/V.
     - blocking
     - Core cascode removed. The pair's collectors sit on ``rail``, held by the regulator
       ``vreg`` (sg13_hv PMOS pass device) at ``vcolref``, a ladder tap 0.6 V over ``vbc``, so
       the pair keeps 0.53 to 0.59 V of DC Vcb at 3.0 V on the three corners (stack bench). The buffer gets a second
       ``vreg`` for its own rail.
     - push bench, row pushing; stack bench, project rows pair_vcb, pair_vcb_peak and
       cascode_vce at 3.0 V; stability bench (both regulator loops); powerup bench (``rail``
       and ``brail`` taps).
   * - DR19
     - Frequency read before it settles and moving with the step: the varactor gates relax over
       hundreds of ns behind the divider, and in the kit's four-terminal varactor the common
       well node has no capacitance to ground, so it floats at twice the oscillation frequency.
       With the well floating, halving the step from 0.025 to 0.0125 ps moved the core alone by
       up to 3 GHz.
     - blocking
     - A 2 pF MIM on the varactor well, and a 30 pF reservoir on the divider's output with
       1 kohm to each gate.
     - see the entries of the same name in ``doc/failures.rst``.
   * - DR20
     - Phase noise estimate left out the tune network: 70 nV/rtHz at the varactor gate from the
       rhigh divider.
     - serious
     - The gate reservoir filters the divider above 6.6 to 16 kHz over the corners (make tune-port),
       to 4.6 to 5.1 nV/rtHz at the gates at 1 MHz; 1 kohm to each gate remains. The
       estimate now adds the rail, base midpoint, tail, well and switch bias through their
       sensitivities; the varactor well, fed from the ladder without a reservoir, sets it (-61.6
       dBc/Hz at tt), and no fix has gone in.
     - pnoise bench (``signoff sim`` of dff72af); phase_noise in ``signoff/pending``.
   * - DR21
     - Start-up seeded by 50 ps of tank noise at the EN edge, then grown from the solver's own
       error: t90 at ss_cold moved 23% with reltol 1e-4 and half the step, to 2.15 ns.
     - blocking
     - The tank noise runs from the EN edge to the end of the run, as 101 seeded sines that
       carry the ``.noise`` density of the tank, with the mismatch samples as the DC asymmetry.
     - ``make solver-checks`` (t90 moves 0.23% at ss_cold, extracted core, Nx = 12 pair, run
       after the CI run of f85f638, and 0.24% with the wiring inside the core, run of 0c191c6);
       startup row, 0.50 to 0.53 ns over five samples (clean-clone
       ``.ci/run`` of f85f638).
   * - DR22
     - No code covers 121 to 125 GHz at ss_cold (code 0 tops out at 123.65 GHz), and codes 4
       and 7 do not start there.
     - blocking
     - Four attempts, none enough (``doc/failures.rst``, "Coverage at the slow and fast
       corners"); the tank needs more tuning range against its fixed capacitance. The code map
       is a make target. The pair went from Nx = 8 to Nx = 12, near the current density of peak
       fT, and every code now starts at every corner, at 9% less span a code.
     - tune bench, rows cover_low and cover_high (pending); ``make code-map`` of 85fd41f
       (``doc/generated/code_map.csv``: every code starts; codes span 3.8 to 4.9 GHz).
   * - DR23
     - The detector deck stopped in its operating point at ss and 85 C.
     - serious
     - The bench loads the core tail as the whole circuit does, with two npn13G2 on the base
       tap, and takes IREF from a source to ground as the test board does.
     - detector row at all nine points, worst 0.49 dB at ss_cold and 85 C.
   * - DR24
     - Test-mode reading 1.87 dB low at ss_cold while the detector bench read 0.68 dB.
     - serious
     - The detector drives TEST through an npn13G2 follower, the readings are taken from
       settled runs that start from the EN-low and EN-high operating points, and a reading
       that still moves by more than 2% fails.
     - top bench, row readout (0.01 to 0.19 dB).
   * - DR25
     - The bias loops had no stability figure.
     - serious
     - Stability bench: each loop broken in .ac at its operating point with its real load and
       decoupling (IREF helper, core and buffer rail regulators), two return paths checked to
       stay under unity.
     - stability row, 62.2 to 69.9 deg.
   * - DR26
     - The tune bench ran past signoff's 30-minute time-out on a loaded machine, about 15
       oscillator runs at each corner.
     - serious
     - Bit steps in a bench of their own and the full code map in ``make code-map``; frequency
       runs at a fixed 0.1 ps step with the trapezoidal rule's warping taken out, which halves
       them. The detector deck runs at 0.4 ps with its curve made at that step, push reuses the
       code search's settled run, the tune ends settle by 2.4 ns, and the stress bench's supply
       ramp steps at 10 ps. Tune still needs about 11 CPU minutes a corner under load
       (``bench_cost`` in ``signoff/pending``).
     - ``make cost`` (``doc/generated/cost.csv``).
   * - DR27
     - Set-up failed on a fresh Debian machine, because pip into the system Python is refused.
     - minor
     - The Python packages go into ``build/venv``, set up once for each change of
       ``requirements.txt``.
     - ``.ci/run`` on a clean clone with an empty HOME and a plain PATH.

Review of the regulated stack
-----------------------------

The revised stack was given, before it was built, with the specification and the locked limits
to one reviewer who had no part in it. Each finding was worked in numbers on the kit's models.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R3-1
     - The buffer tail's EN-low dump ran into VCC, so the buffer rail's load fell from 16 mA to
       0.16 mA at EN low and the rail sagged 1.3 V for 63 ns at enable (ss_cold); the loop's
       margin at the light load was 42 to 45 degrees.
     - blocking
     - The dump drain moves to the buffer rail (``ibias`` port ``bleedb``), as the core's does.
     - stack and stability benches at EN high; startup bench at the EN edge.
   * - R3-2
     - A ground-referred cascode tap ``vcasb`` of about vbc + 1.0 V needs 2.89 to 3.21 V at ss,
       85 C, above what a PMOS source can make at 3.0 V.
     - blocking for the crossed corners
     - No ``vcasb`` tap. The buffer cascode's base sits on the buffer rail, which its regulator
       holds at 1.21 times ``vcolref``; in dropout the rail follows VCC and the cascode keeps
       one Vbe of Vce.
     - crossed-corner runs (``make crossed-corners``).
   * - R3-3
     - With 46% of the ``vcolref`` drop on rsil, its +35% at ss, wcs, 85 C puts the pair at
       1.61 to 1.64 V of Vce at 3.6 V.
     - serious
     - The whole drop is on rppd (0.57 V nominal, 0.6 V since the repeated crossed-corner runs).
     - stress bench, row hbt_vce; crossed-corner runs.
   * - R3-4
     - Pair Vcb 0.44 to 0.47 V at res bcs, 0 C.
     - minor
     - As R3-3: all-rppd drop gives about 0.50 V there. After the ibias change it gave 0.483 V at
       ff, bcs, 3.0 V, 0 C; the 0.6 V drop gives 0.507 V (make crossed-corners of 67c2b5e).
     - crossed-corner runs; stack bench, row pair_vcb.
   * - R3-5
     - Removing the cascode moves the tank up about 9 GHz.
     - serious
     - Base lines from 26 pH to 31.5 pH.
     - tune and top benches.
   * - R3-6
     - The plan's claim of 0.6 V on every HBT cascode is false for the mirror's steering
       cascodes (0.18 to 0.40 V), which the DC stack budgets at 0.3 to 0.5 V each.
     - minor
     - The claim now names the buffer cascode only; the steering cascodes keep their budget.
     - stack bench, row cascode_vce (buffer cascode).
   * - R3-7
     - The buffer input pair's DC Vcb spans -0.10 to +0.22 V, not 0.1 to 0.15 V.
     - minor
     - Accepted: the input pair's collector carries no swing behind the cascode, and output
       power holds.
     - stack bench prints it; tune bench, row pout.
   * - R3-8
     - The pass device was sized for 0.74 V of Vsd, but ss, 85 C, 3.0 V leaves 0.43 V.
     - minor
     - The 2 mm pass device keeps the core loop's DC gain there; the margin is measured.
     - stability bench; crossed-corner runs.
   * - R3-9
     - Suspicion: inductance between the collectors and their MIM adds second-harmonic ripple
       to the rail, about 10 mV a pH.
     - suspicion
     - The drawn core keeps its collector decoupling next to the pair.
     - extracted-core runs.

Findings on the drawn core and the revised frequency plan
---------------------------------------------------------

These items carry the numbers of the architecture's review, which continues its own numbering
from the first cut, so DR21 to DR27 here are not the items of the same number above.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR21
     - No code covered 121 to 125 GHz at ss_cold (code 0 to 122.6 GHz) or at ff_hot (code 7
       from 123.1 GHz): each code spanned 3.8 to 4.9 GHz behind an emitter of 115 to 198 fF.
     - blocking
     - The re-planned tank of the next section: bank on the bases, a 60 um varactor with a
       13 um MIM and a 2.5 um fixed MIM on the emitters, 34 mA core tail, 15.75 pH base lines.
     - tune bench at tt, ss_cold and ff_hot, rows cover_low and cover_high: met at the three
       corners in the clean-clone ``.ci/run`` of 1bf20a5 (lowest frequency at most 120.65 GHz,
       highest at least 125.19 GHz); ``make code-map`` of 57557ec (``doc/generated/code_map.csv``).
   * - DR22
     - The wiring inside the drawn core reached no sign-off run: the emitter via stack and each
       tank capacitor's path (0.45 pH and 0.13 ohm shared, then 2 to 6.6 pH to each capacitor)
       and the bank switch wires (about 3.4 ohm). Scratch runs with it read 1.3 to 2.8 GHz lower
       and 0.5 to 1.1 dB weaker.
     - blocking
     - Each path is an ``inductor2`` instance (series L and R) in the core's extraction and in a
       copy of its schematic, both written by ``make wired`` from the layout script's geometry
       (``scripts/core_wires.py``, ``scripts/inner_wires.py``), and ``signoff/vco122.toml``
       simulates them in every whole-circuit run. The bank wires sit between each MIM and its
       switch. LVS in ``signoff/vco_core.toml`` stays on the plain schematic.
     - every row of ``signoff/vco122.toml``; on the landed tank, tune and top at the three
       corners of 810994f (``doc/failures.rst``, "Output power lost in the drawn tank wiring").
   * - DR23
     - Phase noise set by the varactor well's feed: the well sat behind about 10 kohm and 2 pF
       (7.7 MHz corner) while the gates had a 30 pF reservoir, so the vvar tap's noise reached the
       varactor. Its term was -61.9 dBc/Hz of the -61.6 dBc/Hz estimate at tt.
     - serious
     - The well is fed from vvar through 1 Mohm (rhigh) with 30 pF, a 5 kHz corner. The pnoise
       bench prints every term, the gate feed's among them.
     - pnoise bench, ``signoff sim`` of f2e322d at tt: the well's term is -97.1 dBc/Hz
       (0.64 nV/rtHz, from -62.2), and the estimate -70.6 dBc/Hz (from -61.6), now set by the
       collector rail (-75.4) and the core tail (-75.0); -72.67 to -72.19 dBc/Hz over the three
       corners in the clean-clone ``.ci/run`` of 1bf20a5. The stretch row stays in
       ``signoff/pending``.
   * - DR24
     - The buffer loads each base with 9.5 fF and 346 ohm, as much loss as the base line's.
     - serious
     - Not changed. The coupling stays at 14 fF, because runs showed that 7 to 10 fF cost 2 to
       3.5 dB of output power, while a 24 mA buffer tail gave no more than 0.9 dB back. The
       tank gets its start-up margin from the emitter's tap and the core tail instead (RP3).
     - tune bench, row pout, at every corner.
   * - DR25
     - The 1 kohm from the gate feed to each gate caps the varactor branch's Q at 31 to 52.
       10 kohm would give 116 to 136 with 3 times the gate noise.
     - minor
     - Kept at 1 kohm, weighed with the new feed. Each resistor puts 4.1 nV/rtHz on its gate,
       against 1.5 nV/rtHz from the divider and 1.8 nV/rtHz from a 1 kohm TUNE source, and 10 kohm
       would make the gates the largest term of the estimate (about 10 dB above their present
       term). The gate's own pole, 1 kohm with its MIM and varactor, lies near 350 MHz. The
       divider is a low impedance only above about 16 kHz, so the gates' rectified charge still
       returns over its 9 us, with the 20 pF keeping the shift small.
     - tune bench at tt (``signoff sim`` of f2e322d: code 3 from 120.64 to 125.07 GHz, no reversal, at least
       -1.52 dBm, 1.07 MHz of drift in its settled runs); pnoise bench, gate term -78.6 dBc/Hz (5.5 nV/rtHz at 30.2 GHz/V, of f2e322d).
   * - DR26
     - With a 5.9 GHz span and 1.1 GHz steps the bank reached 7.7 GHz where 8.9 GHz were needed.
     - blocking
     - Spans of 8 to 9 GHz a code with steps of under 1 GHz. The bank reaches only 4.15 GHz
       at tt against the budget's 6.81 GHz, so the corners are covered by each code's span, with
       0.18 GHz to spare at the top of ss_cold and 0.36 GHz at the bottom of ff_hot in the code
       map; the reach stays listed (bank_reach in ``signoff/pending``).
     - ``make code-map`` of 57557ec prints each corner's spans, largest step and reach against
       the budget (``doc/generated/code_map.csv``).
   * - DR27
     - The DC power table booked a 16 mA core.
     - serious
     - 34 core and 16 buffer units at 0.986 mA with 100 uA into IREF: 178.99 mW at tt;
       182.19 mW at 1.00 mA.
     - row dc_power, clean-clone ``.ci/run`` of 2e44c5c.
   * - DR28
     - A lighter emitter raises the base swing into the pair's collector-base junction.
     - serious
     - The emitter stays heavy (varactor and fixed MIM), so the base swing grows little even
       with a 34 mA tail: the pair keeps 0.110 V at its current peak, as the landed core did.
     - stack bench at ff_hot and 3.0 V, row pair_vcb_peak (``signoff sim`` of b880bac; 0.105 V
       in the clean-clone ``.ci/run`` of 1bf20a5).
   * - DR29
     - Every code starting at ss_cold was more than the rows need.
     - moderate
     - Start-up is budgeted for the codes that each corner picks (code 0 at ss_cold, code 7 at
       ff_hot) and for every code at tt. The code map marks a code that settles only between
       1.4 and 2.9 ns as a late start.
     - ``make code-map``; startup bench at ss_cold.
   * - DR30
     - A varactor fed on its well without its series MIM puts TUNE across the oxide during a
       supply ramp.
     - serious if chosen
     - Not chosen: the varactor keeps its MIM and its gate feed.
     - stress bench at ff_hot, rows lv_stress and lv_ramp; tune bench, row cover_monotonic.
   * - DR31
     - TUNE has a 6.6 to 16 kHz pole inside the IP: a step from 0.2 to 1.6 V at tt settles within
       10 MHz after 43 us, which no PLL that chirps through TUNE can close a loop around.
     - serious
     - The rhigh divider is compensated: 9.0 pF across its TUNE leg and 10.1 pF to ground give it
       its resistive ratio of 0.45 at every frequency, so the only pole is the pin's 5 pF with the
       1 kohm source. The vvar leg has no capacitor and stays filtered. The divider's DC current
       and the gate's DC levels are unchanged, so the pin current, the C-V step's place and the
       oxide voltages are those of the landed feed. The feed has no loop.
     - project row tune_bandwidth: 28.6, 31.4 and 34.6 MHz at ss_cold, tt and ff_hot
       (tune_bandwidth bench, ``signoff sim`` of f2e322d), 29.55 to 35.44 MHz in the clean-clone
       ``.ci/run`` of 1bf20a5; stress bench rows lv_stress and lv_ramp (``signoff sim`` of f2e322d at the three corners and 3.6 V: lv_stress 1.155 to 1.285 V, lv_ramp
       1.140 to 1.262 V);
       cover_monotonic in the tune bench; ``make tune-port`` for the pin current.
   * - DR32
     - A 10 mV VCC step with a 10 ps edge passed 77% to the rails at tt and moved the frequency by
       up to 22 MHz, 2.2 GHz/V, against the 500 MHz/V of the pushing row.
     - serious
     - The regulators hold the pass gate on VCC with 10 pF in place of the Miller capacitor, damp
       an 80 pF rail capacitor with 60 ohm, feed the buffer rail's sense divider forward with
       1 pF, and sink the pass device's feedthrough with an NMOS whose gate is coupled to VCC and
       leaks off a supply ramp through 20 kohm. The ladder's follower bases have 1 pF to vvar, the
       IREF helper's drain is filtered and the sunk ladder collector is decoupled. A clamp from
       0.65 VCC to each pass gate starts the regulator during a supply ramp. The push_step bench
       runs its twins on one fixed time step. See ``doc/failures.rst``, "Fast supply steps through
       the regulators", "Regulators held off during a supply ramp", "Supply-step twins on
       different time grids", "Ladder follower bases carrying a supply step to the varactor gates"
       and "Buffer rail following a supply step at ss_cold".
     - project row push_step: 253.1, 707.1 and 239.1 MHz/V at tt, ss_cold and ff_hot
       (``signoff sim`` of 50d1dc8), so the row misses at ss_cold, where the buffer regulator's
       pass device works in its linear region at 3.0 V, and stands in ``signoff/pending``;
       stability row 51.55, 58.41 and 50.32 deg at tt, ss_cold and ff_hot; powerup row 0.94%,
       1.97% and 1.35%; dc_power 179.03 mW at tt; pair_vcb 0.523 V or more, cascode_vce 0.782 V or
       more and tune_bandwidth 29.6 MHz or more at the three corners; tune at ss_cold 117.25 to
       125.19 GHz with -0.435 dBm or more (all ``signoff sim`` of 50d1dc8).

Review of the re-planned tank
-----------------------------

The re-plan moved the band bank from the emitters to the bases, where a step acts in full, and
left the emitters the varactors and as little else as the drawing allows. The core tail was to
come down to about 20 mA with the lighter emitter, the buffer was to get lighter coupling and up
to 24 mA, and the base lines were to be re-centred on the extracted core with its wiring. One
reviewer who had no part in the plan checked it with small decks of the kit's models and a lumped
tank before the sizes were fixed.

Runs then showed two of the plan's premises to be wrong, and the built tank departs from it there.
A light emitter lowers the pair's negative conductance instead of raising it, so the highest band
code stopped starting (``doc/failures.rst``, "Highest band code not starting with a light
emitter"), and the span that each code needs came more cheaply from a larger varactor than from a
larger bank, whose on-state loss is what limits it. The tank as built has a 60 um varactor behind a
13 um MIM and a 2.5 um fixed MIM between the emitters, bank MIMs of 1.88, 2.66 and 3.66 um on the
bases with switches of 11.2, 22.4 and 44.8 um, a 34 mA core tail, the buffer as before (14 fF
coupling, 16 mA) and 15.75 pH base lines. Its attempts and figures are in ``doc/failures.rst``,
"Coverage and output power of the re-planned tank".

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Item
     - Failing case
     - Severity
     - Fix or reason
     - Test or run
   * - RP1
     - The bank as planned gives 82% of its planned reach (7.2 fF at tt), its steps are not
       binary, and the MIM corner adds 1.75 GHz of spread.
     - blocking
     - Confirmed: the plan's bank reached 4.2 GHz at tt in a whole-circuit run. The bits were
       sized from simulated branches and whole-circuit runs, and the bias resistors are short
       rhigh strips (0.5 by 7 um, about 20 kohm). The bank is 2.2 times the plan's MIM
       capacitance, and the corner spread is carried by spans of 8 to 10 GHz a code rather than
       by the bank.
     - tune bench at every corner; ``make code-map``.
   * - RP2
     - The switch's on-resistance is higher at ss_cold than at tt, the 3.4 ohm switch wire is in
       no run, and the start-up bench runs code 3 at ss_cold.
     - moderate
     - The switch wires are now in every run and their via pads were enlarged to 3.5 by 2 um,
       1.4 to 1.8 ohm a wire; the base jumper adds 1.1 ohm. The start-up bench keeps code 3, and
       code 3 is budgeted at ss_cold.
     - tune and startup benches at ss_cold; ``make code-map``.
   * - RP3
     - A 20 mA tail scaled by the tap ratio alone raises the base swing past the pair's
       collector-base room.
     - serious
     - The tail went up, not down: a 20 mA tail cost 3.2 dB of output power, and the drawn
       wiring and the bank's loss need 34 mA for the output power at ss_cold and for code 7 at
       tt. The loop-gain point is right and goes further (the heading paragraph).
     - stack bench at ff_hot and 3.0 V, row pair_vcb_peak; tune bench, row pout.
   * - RP4
     - Spans of the high codes at ss_cold close only with a favourable Cbe, and a 1.3 times
       larger varactor adds only 3%.
     - moderate
     - Not so in the whole circuit: the varactor went from 30 to 52 um and code 0's span from
       8.1 to 10.8 GHz (schematic core, attempt 3 of the failure entry). The built 60 um
       varactor behind its 13 um MIM gives 8 to 10 GHz a code at every corner.
     - ``make code-map`` at ss_cold.
   * - RP5
     - The stress bench sweeps codes 0 and 7 only, and an on switch peaks near 1.24 V in code 1.
     - minor
     - The stress bench adds codes 1, 2 and 4 at TUNE 1.6 V, where the base swing is largest
       (output power rises with TUNE at every corner). TUNE 0.2 V is not run for them, to keep
       the bench's cost.
     - stress bench at ff_hot, row lv_stress.
   * - RP6
     - The buffer regulator drops out further at 24 mA.
     - minor
     - Does not arise: the buffer stays at 16 mA, because 24 mA gave no more output power.
     - none needed; ``crossed_ss_hot`` stays on the pending list.
   * - RP7
     - Slow silicon above 0 C and fast silicon below 85 C: no code covers the band.
     - blocking
     - Not fixed: the HBTs' transit time rises with temperature, and more reach costs code 7's
       loop gain.
     - rows cover_low_temp and cover_high_temp.
