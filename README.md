# vco122: 122 GHz FMCW radar source in IHP SG13G2

vco122 is a hard IP block that generates the 121 to 125 GHz carrier of an FMCW radar for a
bedside vital-sign monitor. A differential Colpitts VCO on npn13G2 is tuned by sg13_lv MOS
varactors between its emitters and by a pin-set 3-bit band bank. A cascode buffer drives a
100 ohm differential load, an HBT detector measures the output power, and an sg13_hv test
multiplexer lets a production tester read the detector, the core tail current or the tune node
at DC. Supply is 3.0 to 3.6 V and temperature 0 to 85 C.

The Colpitts pair's collectors and the buffer's collectors sit on two rails that sg13_hv PMOS
regulators (`vreg`) hold against ground-referred taps of the bias ladder, so the supply range
lands on the pass devices and the tank's DC state does not follow VCC. The pair keeps about
0.55 V of collector-base bias at every corner.

```
 IREF ──► ibias ──┬─ core tail (EN; steered into rail at EN low, 1% trickle) ──┐
  EN ───►         ├─ buffer tail (EN; steered into brail at EN low) ─────┐        │
                  ├─ detector bias (always on) ──┐                       │        │
                  └─ ladder feed ─► vbias (+ keep-alive from VCC)         │        │
                                      │ taps: vbc, vcolref, vbb, vvar, vsw        │
                          vcolref ─► vreg ─► rail, vreg ─► brail (1.21 vcolref)   │
 TUNE ─(rhigh divider, 30 pF)─► corebias ─► varactor gates                │        │
 B2 B1 B0 (1.2 V) ───────────► vco_core ── bases ──► buffer ──► OUTP/OUTN (100 ohm)
                                 ▲ base and emitter lines (lumped, Q 15)          │
                                                                            detector ─► VDET
 TSEL_DET TSEL_ISNS TSEL_TUNE ─► testmux ◄─ VDET, ISNS, TUNE ─► TEST
```

## Results

The whole-circuit benches simulate the drawn core as extracted (capacitance only, with the
port wires of `design/core_wires.spice`) and every other cell as its schematic with estimated
wire loads; the Verilog-A model does not exist yet. The wiring inside the core from the pair's
emitters to the tank capacitors is not in these runs, because signoff takes no inductor in a
project extraction. Scratch runs with it (`make tank-legs`) read about 2.5 GHz lower and 2 to
5 dB weaker, so the output power row is met here only without it (`tank_leg_loss` in
`signoff/pending`). The table is the one that
`signoff run signoff/vco122.toml` writes to `build/signoff/vco122/spec/table.md`, copied here
by `make results`; the Status column's wording is signoff's own.

<!-- results begin -->
No whole `signoff run signoff/vco122.toml` of the current circuit has finished yet, so `make
results` has not been run on it. The figures below come from the clean-clone CI run of commit
1541611 (every bench but top, pnoise and bits had finished when it was stopped), and from
`signoff sim` runs of single benches on commit 18ac0dd (top, powerup) and dff72af (pnoise); all
simulate the extracted core. The tune figures of that run used settled windows ending at 2.4 ns;
the benches now run to 2.9 ns.

| Row | Limit | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|---|
| cover_low | at most 121 GHz | 120.40 | 117.98 | 122.25 (missed) | CI run; ss_cold from `signoff sim` (a2d1f8b) |
| cover_high | at least 125 GHz | 125.35 | 123.25 (missed) | 126.64 | as above |
| cover_monotonic | 0 | 0 | 0 | 0 | as above |
| pout | at least -2 dBm | -1.44 | -1.77 | -1.71 | as above |
| pushing | at most 500 MHz/V | 32.8 | 39.1 | 35.5 | CI run |
| startup (5 samples) | at most 2 ns | | 0.66 to 1.28 | | CI run |
| detector (0, 27, 85 C) | at most 1.5 dB | 0.30 | 0.49 | 0.27 | CI run |
| main (TUNE 0.9 V, settled) | 121 to 125 GHz | 123.28 | 121.36 | 124.14 | `signoff sim` (18ac0dd) |
| readout | at most 1.5 dB | 0.01 | 0.19 | 0.14 | `signoff sim` (18ac0dd) |
| stability | at least 45 deg | 65.5 | 70.6 | 62.2 | CI run |
| powerup | at most 2% | 0.84 | 12.9 (missed) | 1.16 | `signoff sim` (18ac0dd) |
| lv_stress at 3.6 V | at most 1.3 V | 1.218 | 1.158 | 1.277 | CI run |
| hbt_vce at 3.6 V | at most 1.6 V | 1.425 | 1.502 | 1.339 | CI run |
| lv_ramp at 3.6 V | at most 1.3 V | 1.202 | 1.141 | 1.265 | CI run |
| dc_power | at most 180 mW | 153.5 | | | CI run |
| pair_vcb at 3.0 V (project) | at least 0.5 V | 0.523 | 0.560 | 0.502 | CI run |
| pair_vcb_peak at 3.0 V (project) | at least 0 V | 0.218 | 0.330 | 0.150 | CI run |
| cascode_vce at 3.0 V (project) | at least 0.6 V | 0.852 | 0.898 | 0.782 | CI run |
| phase_noise (stretch) | at most -85 dBc/Hz | -61.58 | -61.85 | -63.78 | `signoff sim` (dff72af), estimate |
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
| `make main` | installs the Python packages, draws and extracts the core, then simulates the whole circuit at the typical corner: it picks the band code, prints the settled frequency at TUNE 0.9 V and the output power, and reads the detector through TEST as a tester would |
| `make test` | installs the Python packages once, runs the pytest suite, draws and extracts the core, then `signoff run` on every configuration in `signoff/` |

`.ci/run` installs make from Debian's packages where it is missing and calls `make test`, which
runs `scripts/setup.sh` (Debian's python3-venv where missing, then the Python packages from
PyPI into `build/venv`) once for each change of `requirements.txt`.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VCC, GND | supply | 3.0 to 3.6 V | one supply; GND is also the substrate |
| IREF | in | 100 uA into the pin | reference current, from a source of 1 Mohm or more; the pin sits at 1.0 to 2.0 V |
| EN | in | 0 / VCC | high: core and buffer on; low: 1% trickle, ladder and detector biased |
| TUNE | in | 0.2 to 1.6 V | frequency rises with TUNE; at most 0.5 uA; 12 kHz bandwidth, set by a 30 pF reservoir behind the 0.45 Mohm divider that filters its noise |
| B2 B1 B0 | in | 0 / 1.14 to 1.26 V | band code, B2 the largest step; a higher code is a lower frequency |
| OUTP, OUTN | out | RF | into 100 ohm differential |
| TSEL_DET, TSEL_ISNS, TSEL_TUNE | in | 0 / VCC | one-hot test select; all low leaves TEST open |
| TEST | out | 0 to VCC | DC test output into a tester of 1 Mohm and 0.2 pF |

## Test mode

To read the output power on a tester:

1. Set TSEL_DET high and the other selects low, and pick the band code.
2. Hold EN low and read TEST (the detector with the oscillator off).
3. Set EN high, wait 5 ns, and read TEST again.
4. Look up the difference of the two readings in `data/detector_curve.csv` (typical corner,
   27 C), which gives the differential output power in dBm.

TSEL_ISNS gives a voltage proportional to the core tail current, a 1/280 replica through
10 kohm, about 35 mV per mA of core tail (0.98 V at tt, 1.07 V at ss_cold and 0.90 V at ff_hot,
from operating points of the whole schematic), and TSEL_TUNE passes the tune node.
With EN low the replica is steered off with the core tail, so TEST reads about 0 V.

## Layout of the repository

| Folder | Contents |
|---|---|
| `design/` | one SPICE subcircuit per block, `lines.spice` (lumped lines), `core_wires.spice` (generated series L and R of the drawn core's port wires) and `vco122.spice` (the top level) |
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
| `make crossed-corners` | bias, stack, oscillation, loop margins and detector at the crossed process, supply and temperature corners |
| `make detector-curve` | the typical detector curve `data/detector_curve.csv` |
| `make cost` | runs and CPU time of each bench from the last `signoff run` (`RUN=folder` reads another checkout's run) |
| `make results` | the results table above, from the last `signoff run` (`RUN=folder` as for `make cost`) |

Layout targets write under `build/`, except the picture:

| Target | Result |
|---|---|
| `make layout` | `build/layout/vco_core.gds`, the drawn core |
| `make extracted` | `build/extracted/vco_core_merged.spice`, the core extracted by signoff with its parallel fingers merged, which the whole-circuit benches simulate |
| `make tank-legs` | `build/extracted/vco_core_legs.spice`, the merged core with the series L and R of its tank legs (via stack and comb, then each capacitor's own leg) added, for scratch runs; signoff takes no inductor in a project extraction, so no signoff run uses it |
| `make core-wires` | `design/core_wires.spice`, series L and R of the drawn port wires from the layout script's geometry |
| `make png` | `doc/vco_core_layout.png` |

![Drawn Colpitts core](doc/vco_core_layout.png)
