# vco122: 122 GHz FMCW radar source in IHP SG13G2

vco122 is a hard IP block that generates the 121 to 125 GHz carrier of an FMCW radar for a
bedside vital-sign monitor. A differential Colpitts VCO on npn13G2 is tuned by sg13_lv MOS
varactors between its emitters and by a pin-set 3-bit band bank. A cascode buffer drives a
100 ohm differential load, an HBT detector measures the output power, and an sg13_hv test
multiplexer lets a production tester read the detector, the core tail current or the tune node
at DC. Supply is 3.0 to 3.6 V and temperature 0 to 85 C.

```
 IREF ──► ibias ──┬─ core tail (EN; steered into the feed at EN low, 1% trickle) ─┐
  EN ───►         ├─ buffer tail (EN; 1% trickle when low) ──────────────┐        │
                  ├─ detector bias (always on) ──┐                       │        │
                  └─ ladder feed ─► vbias (+ keep-alive from VCC)         │        │
                                      │ taps: vbc, vcasc, vbb, vcasb, vvar, vsw  │
 TUNE ─(rhigh divider)─► varactor gates                                   │        │
 B2 B1 B0 (1.2 V) ───────────► vco_core ── bases ──► buffer ──► OUTP/OUTN (100 ohm)
                                 ▲ base and emitter lines (lumped, Q 15)          │
                                                                            detector ─► VDET
 TSEL_DET TSEL_ISNS TSEL_TUNE ─► testmux ◄─ VDET, ISNS, TUNE ─► TEST
```

## Results

Every figure below is from the schematic (transistor netlists with estimated wire loads); the
core is not drawn yet, and the Verilog-A model does not exist yet. The table is the one that
`signoff run signoff/vco122.toml` writes to `build/signoff/vco122/spec/table.md`, copied here
by `make results`.

<!-- results begin -->
<!-- results end -->

Rows that are not met are listed, with their best figure and reason, in `signoff/pending`.

## Quick start

The flow needs ngspice, the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), Python 3
with numpy, scipy, pytest and matplotlib, GNU make, and the sign-off tool `signoff`. signoff
judges every row of the specification at the locked corners. Only a last line of
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every miss is on the pending list.

| Command | What it does |
|---|---|
| `make main` | installs the Python packages, then simulates the whole circuit at the typical corner: it picks the band code, prints the frequency at TUNE 0.9 V and the output power, and reads the detector through TEST as a tester would |
| `make test` | installs the Python packages, runs the pytest suite, then `signoff run` on every configuration in `signoff/` |

On a machine without make, run `bash scripts/setup.sh` first; it installs make from Debian's
packages and the Python packages from PyPI. `.ci/run` does exactly this and then `make test`.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VCC, GND | supply | 3.0 to 3.6 V | one supply; GND is also the substrate |
| IREF | in | 100 uA into the pin | reference current, from a source of 1 Mohm or more; the pin sits at 1.0 to 2.0 V |
| EN | in | 0 / VCC | high: core and buffer on; low: 1% trickle, ladder and detector biased |
| TUNE | in | 0.2 to 1.6 V | frequency rises with TUNE; under 1 uA |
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
10 kohm (about 36 mV per mA of core tail, 1.0 V at 28 mA), and TSEL_TUNE passes the tune node.
With EN low the replica is steered off with the core tail, so TEST reads about 0 V.

## Layout of the repository

| Folder | Contents |
|---|---|
| `design/` | one SPICE subcircuit per block, `lines.spice` (lumped lines) and `vco122.spice` (the top level) |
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
| `make solver-checks` | frequency with the maximum step halved, start-up with reltol and step tightened |
| `make detector-curve` | the typical detector curve `data/detector_curve.csv` |
| `make cost` | runs and CPU time of each bench from the last `signoff run` |
| `make results` | the results table above, from the last `signoff run` |
