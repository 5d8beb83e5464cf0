Design failures
===============

Each entry is a failure met while building the circuit, with its cause and the fix that went in.

Common-mode oscillation of the core
-----------------------------------
The first core, with its base lines joined straight to an ideal tap and an ideal tail current,
started in the differential mode and then locked the two halves in phase after about 1 ns.
The common mode sees the full Colpitts feedback, because the emitter capacitance of the bank
and varactors sits between the emitters and the junction capacitance of the switches sits on
each side. The fix puts about 40 ohm of rsil between the joint of the base lines and the
``vbc`` tap, and a 30 ohm plus 1 pF snubber on the joint of the emitter lines. Both joints are
virtual grounds of the differential mode, so only the common mode is damped.

No start-up with Nx = 4 and the lossy bank
------------------------------------------
With Nx = 4 and 16 mA the core started only at code 0 and TUNE 1.6 V. The bank's switched
capacitors have a Q of 4 to 8 at 122 GHz, and the pair's negative conductance did not cover the
loss at the higher codes. The pair and its cascode went to Nx = 8.

Varactor capacitance rising at the top of the tune range
--------------------------------------------------------
With the gate on TUNE through rhigh and the well on the 1.2 V tap, a varactor of L = 0.15 um or
longer reaches accumulation above TUNE of about 1.2 V, and its capacitance rises again by up to
11% at 1.6 V (0.4 um). That reverses the tuning curve. The gates are now fed from a rhigh divider
at 0.8 TUNE, so the gate-to-well voltage stays between -1.04 V and +0.08 V over the tune range.

Frequency pulled down and output power lost to the buffer
---------------------------------------------------------
Tapping the bases with the buffer moved code 3 at TUNE 0.9 V from 123.4 GHz (core alone) to
113.4 GHz and gave -2.75 dBm at 20 mA (ideal bias). The buffer loads each side of the tank with
570 to 780 ohm and about 7 fF. The base lines went from 34 pH to 27 pH, and the core tail from
16 mA to 28 mA, which also raised the output power to about -0.6 dBm at tt.

Common-mode oscillation of the buffer near 117 GHz
--------------------------------------------------
With the real tail mirror, the buffer's common mode oscillated at 117 GHz, above the
differential output in level, and the output envelope beat at the difference frequency. The
buffer's base lines meet at a node held by 340 fF, and the tail node has the mirror's
capacitance, which makes a common-mode Colpitts. About 25 ohm of rsil between the joint of the
base lines and its capacitor damps it. An RC snubber on the tail alone did not.

Self-heating with a start from zero
-----------------------------------
A transient started with ``uic`` from all nodes at zero made the HBT temperature node NaN, and
the run stopped with 'timestep too small'. Every bench starts from an operating point, and the
supply-ramp benches ramp VCC from zero in a PWL source instead.
