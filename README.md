# vco122: 122 GHz FMCW radar source in IHP SG13G2

vco122 is a hard IP block that generates the 121 to 125 GHz carrier of an FMCW radar for a
bedside vital-sign monitor. A differential Colpitts VCO on npn13G2 is tuned by sg13_lv MOS
varactors between its emitters and by a pin-set 3-bit band bank. A cascode buffer drives a
100 ohm differential load, an HBT detector measures the output power, and an sg13_hv test
multiplexer lets a production tester read the detector, the core tail current or the tune node
at DC. Supply is 3.0 to 3.6 V and temperature 0 to 85 C.

The Colpitts pair's collectors and the buffer's collectors sit on two rails that sg13_hv PMOS
regulators (`vreg`) hold against ground-referred taps of the bias ladder, so the supply range
lands on the pass devices and the tank's DC state does not follow VCC. Each regulator holds its pass
gate on VCC and damps an 80 pF rail capacitor, and a sink whose gate is coupled to VCC takes out
the pass device's feedthrough. A 10 mV supply step with a 10 ps edge moves the frequency by
2.6 MHz at tt and 2.4 MHz at ff_hot (264 and 238 MHz/V), but by 7.2 MHz at ss_cold (722 MHz/V),
where the buffer regulator's pass device works in its linear region at 3.0 V and the buffer rail
takes most of the step (push_step bench, extracted core, clean-clone `.ci/run` of commit
a8aee1a). That misses the specification's 500 MHz/V, and the row is listed in `signoff/pending`. The pair keeps 0.52 to
0.59 V of collector-base bias at 3.0 V (stack bench, extracted core, in the results below).

```
 IREF ──► ibias ──┬─ core tail (EN; steered into rail at EN low, 1% trickle) ──┐
  EN ───►         ├─ buffer tail (EN; steered into brail at EN low) ─────┐        │
                  ├─ detector bias (always on) ──┐                       │        │
                  └─ ladder feed ─► vbias (+ keep-alive from VCC)         │        │
                                      │ taps: vbc, vcolref, vbb, vvar, vsw        │
                          vcolref ─► vreg ─► rail, vreg ─► brail (1.21 vcolref)   │
 TUNE ─(compensated rhigh divider)─► corebias ─► varactor gates          │        │
 B2 B1 B0 (1.2 V) ───────────► vco_core ── bases ──► buffer ──► OUTP/OUTN (100 ohm)
                                 ▲ base and emitter lines (lumped, Q 15)          │
                                                                            detector ─► VDET
 TSEL_DET TSEL_ISNS TSEL_TUNE ─► testmux ◄─ VDET, ISNS, TUNE ─► TEST
```

## Results

The whole-circuit benches simulate the drawn core as extracted, with the wiring that Magic does not
extract added from the layout script's geometry: the base and emitter port wires of
`design/core_wires.spice` outside the core and, inside it, the emitter via stack, each tank
capacitor's path from it and each bank capacitor's wire to its switch, as `inductor2` instances
(`make wired`). Every other cell is simulated as its schematic with estimated wire loads, and the
Verilog-A model does not exist yet.

The tank is re-planned for band coverage at the three locked corners. The band bank sits between
the bases, where each step acts in full, and the emitters carry only the varactors (60 um behind a
13 um MIM), a 2.5 um fixed MIM and their wiring, so that the varactors are no longer diluted by the
bank's off-state capacitance. The core tail is 33.5 mA from 34 mirror units (operating point at
tt, extracted core, scratch run of 2e44c5c), and the base lines are 15.75 pH.

`make code-map` (commit 57557ec, extracted core with its wiring, `doc/generated/code_map.csv`)
gives every code a span of 7.7 to 9.2 GHz over TUNE 0.2 to 1.6 V at the three corners, against
3.8 to 4.9 GHz before, and steps of at most 0.86 GHz between neighbouring codes. The bank reaches
only 4.15 GHz at tt from code 0's start to code 7's start, less than the frequency plan's 6.8 GHz,
so each locked corner is covered by the span of one code, with little to spare: code 0 reaches
125.18 GHz at ss_cold and code 7 starts at 120.64 GHz at ff_hot. At ss_cold codes 5 to 7 do not
start; code 0 alone covers the band there. `make solver-checks` (commit 4d94f4d, extracted core) shows the
settled figures still falling by 46 MHz from 2.9 to 18 ns at tt, and halving the time step
raises them by 15 MHz, more than the 10 MHz that the step rule allows (listed in
`signoff/pending`).

The tank does not cover 121 to 125 GHz at every corner that the specification names. At a fixed
code and TUNE the frequency falls by 20 to 27 MHz/K, and the locked corners pair slow silicon with
0 C and fast silicon with 85 C, where temperature offsets process. The band_edges bench holds each
process corner at its own supply at 0, 27 and 85 C, picks the code as the tune bench does and gives
the chosen code's frequency at TUNE 0.2 and 1.6 V (clean-clone `.ci/run` of commit a8aee1a,
extracted core with its wiring, GHz):

| Process, supply | 0 C | 27 C | 85 C |
|---|---|---|---|
| tt, 3.3 V | code 6, 117.93 to 126.79 | code 4, 118.33 to 126.59 | code 0, 119.45 to 127.18 |
| ss with wcs passives and HBTs, 3.0 V | code 0, 117.27 to 125.21 | code 0, 116.50 to 124.48 | no figure |
| ff with bcs passives and HBTs, 3.6 V | code 7, 122.49 to 131.23 | code 7, 121.84 to 130.41 | code 7, 120.66 to 128.75 |

Slow silicon above 0 C and fast silicon below 85 C are not covered: no code reaches 125 GHz on the
first, and none starts at or below 121 GHz on the second. The rows cover_low_temp and
cover_high_temp are listed in `signoff/pending`, and `doc/failures.rst`, "No band code covering
the band across temperature", gives the cause and three attempts at a mend. At ss and 85 C the
bench gives no figure, because the amplitude of code 0 at TUNE 0.2 V still changes at 2.4 ns
(2.97% between the halves of its last window), and a scratch run of 1.4 ns of a3c63a8 gives only
123.14 GHz at TUNE 1.6 V there. The output power at that crossing also falls to -6 dBm (`make crossed-corners`
of dd46514, extracted core with its wiring, listed).

The generated table below is the one that
`signoff run signoff/vco122.toml` writes to `build/signoff/vco122/spec/table.md`, copied here by
`make results`, and the Status column's wording is signoff's own. It comes from the clean-clone
`.ci/run` of commit a8aee1a, which took 28 minutes on 8 cores (`make results RUN=` that
clone's folder). Every row judged on the whole circuit simulates the drawn core as extracted with
the wiring inside it; signoff marks a row "on the schematic" where a cell of its run is simulated
from its schematic, as every cell but the core is here.

<!-- results begin -->
Generated by `make results` from the run of `signoff run signoff/vco122.toml` finished 2026-12-24 04:35 UTC (extracted vco_core, schematic of the other cells).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Lowest frequency of the chosen band code over tune 0.2 to 1.6 V (extracted core) | at most 121 | 120.66 | GHz | ff_hot | 117.27 | 120.66 | met on the schematic |
| Highest frequency of the chosen band code over tune 0.2 to 1.6 V (extracted core) | at least 125 | 125.21 | GHz | ss_cold | 125.21 | 128.75 | met on the schematic |
| Steps of the chosen code's tuning curve against its direction by more than 50 MHz (extracted core) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Differential output power into 100 ohm over 121 to 125 GHz (extracted core, schematic buffer) | at least -2 | -0.446 | dBm | ss_cold | -0.446 | 0.987 | met on the schematic |
| Supply pushing over 3.0 to 3.6 V at mid-tune (transistors) | at most 500 | 38.93 | MHz/V | ff_hot | 33.71 | 38.93 | met on the schematic |
| Enable to 90% of final output amplitude, slow and cold (transistors) | at most 2 | 0.8176 | ns | ss_cold sample 3 | 0.7588 | 0.8176 | met on the schematic |
| Detector error against true power, -10 to +3 dBm, 0 to 85 C, typical curve (schematic) | at most 1.5 | 0.4886 | dB | ss_cold temp=85 | 0 | 0.4886 | met on the schematic |
| Detector error with mismatch, -10 to +3 dBm, at 0 and 85 C (schematic) | at most 1.5 | 0.4176 | dB | tt temp=85 sample 5 | 0.1082 | 0.4176 | met on the schematic |
| Largest peak voltage between any two terminals of any sg13_lv device at 3.6 V: tune ends, band codes, both EN edges, IREF off (transistors) | at most 1.3 | 1.2705 | V | ff_hot vdd=3.6 | 1.1461 | 1.2705 | met on the schematic |
| Largest DC collector-emitter voltage of any HBT, at 3.6 V (transistors) | at most 1.6 | 1.5526 | V | ss_cold vdd=3.6 | 1.3488 | 1.5526 | met on the schematic |
| DC power, enabled and oscillating, typical (transistors) | at most 180 | 178.99 | mW | tt | 178.99 | 178.99 | met on the schematic |
| Largest error of a bias tap or tail current after VCC ramps from zero, IREF before and after VCC, against the operating point (transistors) | at most 2 | 1.8792 | % | ss_cold | 0.9394 | 1.8792 | met on the schematic |
| Whole circuit oscillates in band at mid-tune, typical (transistors) | at least 121, at most 125 | 123.2 | GHz | tt | 123.2 | 123.2 | met on the schematic |
| Whole circuit oscillates in band at mid-tune (transistors) | at least 121, at most 125 | 124.61 | GHz | ff_hot | 122.48 | 124.61 | met on the schematic |
| Test-mode power reading through the test pin and the typical curve, against true output power (transistors) | at most 1.5 | 0.221 | dB | ff_hot | 0.055 | 0.221 | met on the schematic |
| Smallest phase margin of any feedback loop in the bias (the IREF helper loop and any other), loop broken in .ac at the operating point (transistors) | at least 45 | 50.32 | deg | ff_hot | 50.32 | 58.42 | met on the schematic |
| Verilog-A model frequency against the extracted core at three tune voltages | at most 0.5 |  | % |  |  |  | not measured |
| Phase noise at 1 MHz offset, estimated from .noise and tank Q | at most -85 |  | dBc/Hz |  |  |  | not measured (stretch) |
| Tuning range over all band codes and tune 0.2 to 1.6 V | at least 10 |  | % |  |  |  | not measured (stretch) |
| Lowest frequency of the chosen band code over tune 0.2 to 1.6 V, each process corner at 0, 27 and 85 C (extracted core) | at most 121 |  | GHz |  |  |  | not measured |
| Highest frequency of the chosen band code over tune 0.2 to 1.6 V, each process corner at 0, 27 and 85 C (extracted core) | at least 125 |  | GHz |  |  |  | not measured |
| Smallest DC collector-base voltage of the Colpitts pair, enabled, at 3.0 V (transistors) | at least 0.5 | 0.5232 | V | ff_hot vdd=3.0 | 0.5232 | 0.5891 | met on the schematic |
| Smallest collector-base voltage of the Colpitts pair at its collector current peaks, oscillating at 3.0 V: the junction stays reverse biased (transistors) | at least 0 | 0.1055 | V | ff_hot vdd=3.0 | 0.1055 | 0.2739 | met on the schematic |
| Smallest DC collector-emitter voltage of the buffer cascode, enabled, at 3.0 V (transistors) | at least 0.6 | 0.7815 | V | ff_hot vdd=3.0 | 0.7815 | 0.8981 | met on the schematic |
| Bandwidth from the TUNE pin, driven from 1 kohm, to the varactor gates at the operating point (transistors) | at least 10 | 29.607 | MHz | ss_cold | 29.607 | 35.47 | met on the schematic |
| Peak frequency deviation over the 20 ns after a 10 mV VCC step with a 10 ps edge, per volt of the step, at mid-tune (transistors) | at most 500 | 721.5 | MHz/V | ss_cold | 237.5 | 721.5 | missed on the schematic |
| Largest DC collector-emitter voltage of any HBT with EN low, at 3.6 V: the core cascode keeps its feed drop (transistors) | at most 1.6 | 1.5526 | V | ss_cold vdd=3.6 | 1.3093 | 1.5526 | met on the schematic |
| Largest DC collector-emitter voltage of any HBT with IREF absent, at 3.6 V (transistors) | at most 1.6 | 1.3326 | V | ss_cold vdd=3.6 | 1.1492 | 1.3326 | met on the schematic |
| Largest sg13_lv terminal voltage while VCC ramps from zero with TUNE at 1.6 V and IREF late (transistors) | at most 1.3 | 1.2686 | V | ff_hot vdd=3.6 | 1.1461 | 1.2686 | met on the schematic |
<!-- results end -->

Rows that are not met are listed, with their best figure and reason, in `signoff/pending`.

## Quick start

The flow needs ngspice, Magic, netgen, KLayout, the IHP SG13G2 kit under `$PDK_ROOT` (default
`/opt/pdk`), Python 3 with venv, GNU make, and the sign-off tool `signoff`. The Python packages
(numpy, scipy, pytest, matplotlib) are installed into `build/venv`, because a Debian system
Python refuses pip installs. signoff
judges every row of the specification at the locked corners. Only a last line of
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every miss is on the pending list.

| Command | What it does |
|---|---|
| `make main` | installs the Python packages, draws and extracts the core and adds its inner wiring, then simulates the whole circuit at the typical corner: it picks the band code, prints the settled frequency at TUNE 0.9 V and the output power, and reads the detector through TEST as a tester would |
| `make test` | installs the Python packages once, runs the pytest suite, draws and extracts the core and adds its inner wiring, then `signoff run` on every configuration in `signoff/` |

`.ci/run` installs make from Debian's packages where it is missing and calls `make test`, which
runs `scripts/setup.sh` (Debian's python3-venv where missing, then the Python packages from
PyPI into `build/venv`) once for each change of `requirements.txt`.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VCC, GND | supply | 3.0 to 3.6 V | one supply; GND is also the substrate |
| IREF | in | 100 uA into the pin | reference current, from a source of 1 Mohm or more that complies up to no more than about 3.6 V, because nothing on the chip sinks it while VCC is off or ramping; the pin sits at 1.0 to 2.0 V |
| EN | in | 0 / VCC | high: core and buffer on; low: 1% trickle, ladder and detector biased |
| TUNE | in | 0.2 to 1.6 V | frequency rises with TUNE; from -0.36 uA at 0.2 V to +0.62 uA at 1.6 V into the pin; 29.6 to 35.5 MHz of bandwidth to the varactor gates from a 1 kohm source, set by the pin's 5 pF, because MIMs across the 0.45 Mohm divider give it the same 0.45 ratio at every frequency; 5.0 to 5.6 nV/rtHz at the varactor gates at 1 MHz, most of it from the 1 kohm gate resistors (`make tune-port` of 2e44c5c, extracted core, three corners) |
| B2 B1 B0 | in | 0 / 1.14 to 1.26 V | band code, B2 the largest step; a higher code is a lower frequency; each part takes the code whose frequency at TUNE 0.9 V is nearest 123.5 GHz, as the benches pick it |
| OUTP, OUTN | out | RF | into 100 ohm differential |
| TSEL_DET, TSEL_ISNS, TSEL_TUNE | in | 0 / VCC | one-hot test select; all low leaves TEST open |
| TEST | out | 0 to VCC | DC test output into a tester of 1 Mohm and 0.2 pF |

After VCC comes up, the tuning curve holds only once the varactor well has charged from the
ladder's vvar tap through 1 Mohm into 30 pF (`design/corebias.spice`), about 0.1 ms later (three
time constants of 30 us). Until then the well sits below its level and the frequency does not
follow TUNE as the tuning curves show.

## Test mode

To read the output power on a tester:

1. Set TSEL_DET high and the other selects low, and set the part's band code (pin table).
2. Hold EN low and read TEST (the detector with the oscillator off).
3. Set EN high, wait until TEST has settled, tens of nanoseconds after EN, and read TEST again.
   The shared reference in `ibias` settles over tens of nanoseconds after an EN edge, so a
   reading taken a few nanoseconds after EN is low.
4. Look up the difference of the two readings in `data/detector_curve.csv` (typical corner,
   27 C), which gives the differential output power in dBm.

The detector output is referred to VCC, so hold VCC steady between the two readings: TEST moves
by 0.985 mV for each mV of VCC, with the source off and at -10 dBm alike, which near -10 dBm
moves the reading by 0.39 dB and near +1 dBm by 0.08 dB (the detector bench's deck at tt and
27 C, schematic detector, run at 3.300 and 3.301 V as a scratch run of commit 2e44c5c, read
through `data/detector_curve.csv`). A tester supply that droops by 1 mV when EN goes high costs
0.39 dB of the 1.5 dB that the readout row allows, at the bottom of the range.

TSEL_ISNS gives a voltage proportional to the core tail current, a 1/340 replica through
10 kohm, about 29 mV per mA of core tail (0.98 V at tt, 1.07 V at ss_cold and 0.90 V at ff_hot,
from operating points of the whole circuit with the extracted core, `make tune-port` of 2e44c5c),
and TSEL_TUNE passes the tune node.
With EN low the replica is steered off with the core tail, so TEST reads about 0 V.

## Layout of the repository

| Folder | Contents |
|---|---|
| `design/` | one SPICE subcircuit per block, `lines.spice` (lumped lines), `core_wires.spice` (generated series L and R of the drawn core's port wires), `inductor2.spice` (series L and R model of the wires inside the drawn core) and `vco122.spice` (the top level) |
| `layout/` | the Magic script that draws the core, and its helpers |
| `benches/` | signoff benches: plain decks and the Python commands that run ngspice |
| `vcomeas/` | the measurement package: records, frequency, amplitude, power, start-up, netlist device lookup |
| `scripts/` | set-up and characterisation scripts behind the make targets |
| `signoff/` | the signoff configuration, the locked limits and the pending list |
| `doc/` | design review, design failures, generated tables and plots |
| `tests/` | pytest suite; `tests/cases/` holds inputs written for it |

Characterisation targets, each writing its result under `doc/generated/` with its generator
named in the file:

| Target | Result |
|---|---|
| `make vce-table` | Vce of every HBT at 3.0 and 3.6 V, 0 and 85 C, on each process corner, EN high, EN low and IREF absent |
| `make varactor-cv` | varactor C-V with its MIM and gate divider at ss_cold, tt and ff_hot, and `doc/varactor_cv.png` |
| `make solver-checks` | settled frequency with the maximum step halved, start-up with reltol and step tightened (extracted core) |
| `make code-map` | frequency and power of every band code at TUNE 0.2 and 1.6 V at the three corners, and whether it starts (extracted core) |
| `make tune-port` | current into TUNE, its bandwidth to the varactor gates, the noise at the gates and at the varactor well, and the TSEL_ISNS reading, at the three corners (extracted core) |
| `make push-step-check` | the supply-step figure of the push_step bench at its time step and at half of it, each read in two window lengths (typical corner, extracted core) |
| `make crossed-corners` | bias, stack, oscillation, loop margins and detector at the crossed process, supply and temperature corners |
| `make detector-curve` | the typical detector curve `data/detector_curve.csv` |
| `make cost` | runs and CPU time of each bench from the last `signoff run` (`RUN=folder` reads another checkout's run) |
| `make results` | the results table above, from the last `signoff run` (`RUN=folder` as for `make cost`) |

Layout targets write under `build/`, except the picture:

| Target | Result |
|---|---|
| `make layout` | `build/layout/vco_core.gds`, the drawn core |
| `make extracted` | `build/extracted/vco_core_merged.spice`, the core extracted by signoff with its parallel fingers merged, from which `make wired` starts |
| `make wired` | `build/wired/vco_core.extracted.spice` and `build/wired/vco_core.schematic.spice`, the merged core and a copy of its schematic with the drawn paths inside the core (emitter via stack, each tank capacitor's path, each bank capacitor's wire to its switch) as `inductor2` instances, which `signoff/vco122.toml` simulates and compares |
| `make core-wires` | `design/core_wires.spice`, series L and R of the drawn base and emitter port wires from the layout script's geometry |
| `make png` | `doc/vco_core_layout.png` |

![Drawn Colpitts core](doc/vco_core_layout.png)
