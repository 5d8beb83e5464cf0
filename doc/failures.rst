Design failures
===============

Each entry is a failure met while building the circuit, with its cause and the fix that went in,
or a plain statement that none has gone in yet. Figures come from scratch ngspice runs of the
schematic made while designing, except where a make target or the signoff run is named.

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
570 to 780 ohm and about 7 fF. The base lines were shortened from 34 pH (26 pH once the varactor
grew), and the core tail went from 16 mA to 28 mA, which also raised the output power to about
-0.6 dBm at tt.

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

Supply pushing far over 500 MHz/V
---------------------------------
The push bench of the first whole-circuit ``signoff run`` gave 3117 MHz/V at ss_cold, 978 MHz/V
at tt and 622 MHz/V at ff_hot, most of it between 3.0 and 3.3 V; the run of the current circuit
gives 3913, 1188 and 681 MHz/V (README results). Holding the buffer or the core feed on a fixed 3.3 V
moved the ss_cold step by less than 15%, and the DC tail currents and ladder taps move by under
0.5%. The Colpitts pair sits with its collector only about 30 mV above its base
(``vcasc - vbc`` of 0.95 V against a Vbe of 0.95 V), so the base swing forward-biases the
base-collector junction, and the cascode's Vbe, which falls with its own self-heating as VCC
rises, moves that junction's bias. The fix is a larger ``vcasc - vbc`` (about 1.2 V), which
needs the headroom at 3.0 V to be found again in the ladder and the feed drop. It is not made
in the first cut, and the row stays on the pending list.

Frequency moving with the maximum step
--------------------------------------
Halving the frequency benches' maximum step at tt (``make solver-checks`` and the same run at
0.0125 ps by hand) moved code 3 at TUNE 0.9 V from 123.609 GHz (0.05 ps) to 123.531 GHz
(0.025 ps) and 123.271 GHz (0.0125 ps), trapezoidal, and from 123.547 to 123.338 GHz with gear
(0.025 and 0.0125 ps). The shift grows as the step shrinks,
so it is not the integrator's (w h)^2/12 error, and its cause is not found yet. The 10 MHz
check of the step stays open on the pending list.

Power-up runs that would not start
----------------------------------
The power-up bench first drove IREF from an ideal 100 uA source beside 1 Mohm. With VCC still at
zero nothing sinks that current, and the pin rose towards 100 V until the reference cascode
stopped the run with 'timestep too small'. The bench source now complies up to about 3.6 V, as a
tester's does. At ss_cold the operating point at zero supply did not converge either, so the
ramp runs start from all nodes at zero (``uic``) with every source at zero. The bias then needs
about 150 ns to settle within 2%, so the runs last 300 ns with a 10 ps step.

Detector bench stopping at ss_cold and 85 C
-------------------------------------------
With EN low and its tails on resistors to VCC, ibias in the detector bench stops at the first
time point with 'timestep too small' at ss_cold and 85 C, after a NaN in the HBT temperature
limiter during the operating point. gmin, source stepping, reltol, abstol and integration order
did not help, and expanding the mirror's multiplied instances did not either. The run stays open
on the pending list.

Start-up time moving with the solver
------------------------------------
``make solver-checks`` at ss_cold gave t90 = 1.74 ns at the start-up bench's 0.2 ps step and
2.15 ns with reltol 1e-4 and a 0.1 ps step, a 23% move against the 5% that the start-up figure
needs to be trusted. The tighter run is over the 2 ns limit. The seeded tank noise is the same in
both runs, so the growth rate itself depends on the integration. The check stays open on the
pending list, and the startup row's margin is not relied on.

Core cascode over 1.6 V with IREF absent and cold
-------------------------------------------------
The first ``make vce-table`` gave the core cascode 1.61 V at tt and 1.69 V at ss_cold, 3.6 V and
0 C with IREF absent, and 1.69 V with ff process at 3.6 V and 0 C with EN high. Without IREF the
keep-alive held ``vcasc`` about 0.1 V low while no current flowed through the feed, and at ff and
0 C the rsil feed drop is at its smallest. The keep-alive into the ``vcasc`` branch went from
8 kohm to 3 kohm, and the feed drop from 0.55 V to 0.65 V. The table now gives 1.595 V at worst
(ff, 3.6 V, 0 C, EN high), under the limit but over the 1.5 V design target.

Code search landing outside the band
------------------------------------
The tune bench first moved through the bank assuming 2.0 GHz a code and stopped when the next
step rounded to zero. At ff_hot it stopped on code 6, whose curve starts at 121.46 GHz, and never
tried code 7. The bank steps by 1.1 to 2.2 GHz, and TUNE 0.9 V sits on the varactor's C-V step,
so the search now assumes 1.4 GHz a code, aims TUNE 0.9 V at 123.5 GHz and tries up to four codes.
The clean-clone ``signoff run`` picks code 7 at ff_hot, covering 120.51 to 125.93 GHz.

Low bands that do not start at ss_cold
--------------------------------------
In the clean-clone ``signoff run``, code 7 at TUNE 0.2 V does not oscillate at ss_cold, and code 4
at TUNE 0.9 V grows too slowly to settle in the 1.4 ns run. With more bank capacitance switched
in, the bank's low Q (4 to 8) and the smaller feedback ratio leave too little loop gain at the slow
corner. No fix has gone in. The tune bench reports those figures as not measured and keeps the
rest of the corner's figures, and the pending list carries the miss.
