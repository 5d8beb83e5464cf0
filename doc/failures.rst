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
at tt and 622 MHz/V at ff_hot, most of it between 3.0 and 3.3 V; the run of the first cut's last
version gave 3913, 1188 and 681 MHz/V. The Colpitts pair sat with its collector about 30 mV above
its base, so the base swing forward-biased the base-collector junction, and the cascode's Vbe,
which fell with its own self-heating as VCC rose, moved that junction's bias. At 3.0 V the core
cascode and the buffer's input pair were also saturated.

The stack was rebuilt: the core cascode is gone, the pair's collectors sit on a rail that an
sg13_hv PMOS regulator holds 0.57 V above the base tap, and the buffer's collectors and cascode
base sit on a second regulated rail. With only the core changed, code 3 at TUNE 0.9 V moved by
0.36 GHz from 3.0 to 3.6 V at tt, because the buffer still saturated at 3.0 V; with both rails it
moved by 19 MHz at tt (125.362 to 125.342 GHz) and 23 MHz at ss_cold.

Frequency moving with the maximum step
--------------------------------------
Halving the frequency benches' maximum step at tt moved code 3 at TUNE 0.9 V from 123.609 GHz
(0.05 ps) to 123.531 GHz (0.025 ps) and 123.271 GHz (0.0125 ps), so the error grew as the step
shrank. The core alone, with ideal bias and a kick, showed the same: 127.53, 127.56, 127.29 and
125.74 GHz at 0.1, 0.05, 0.025 and 0.0125 ps. Replacing the two varactors by fixed capacitors made
it converge (126.09 and 126.17 GHz at 0.025 and 0.0125 ps), and switching off the pair's
self-heating did not.

The cause is the varactor well. Source, drain and n-well of both varactors share one node fed
through 10 kohm, and the kit's four-terminal sg13_lv_pmos has no well-to-substrate junction, so
that node had almost no capacitance to ground. The varactors' channel charge drives it at twice
the oscillation frequency, and its bias, and with it the varactors' capacitance, then depended on
the step. A 2 pF MIM from the well to ground, which stands for the well junction and a tap
capacitor, fixes it: the core alone gives 126.391, 126.365, 126.367 and 126.395 GHz at 0.05 to
0.00625 ps. The whole circuit now gives 122.398, 122.445 and 122.447 GHz at 0.1, 0.05 and
0.025 ps in its settled window (code 3, TUNE 0.9 V, tt, schematic); ``make solver-checks`` keeps
the check.

What is left is the trapezoidal rule's own error. It advances a sinusoid by 2 atan(w h / 2) a step,
so a run at a fixed step h reads the tank low by about (w h)^2 / 12, 15 MHz at 0.05 ps and 62 MHz
at 0.1 ps. On the extracted core the settled window (tt, code 3, TUNE 0.9 V, same seed, scratch
runs of the tune deck to 2.9 ns) read 123.2373, 123.2840, 123.3112 and 123.3066 GHz at 0.1, 0.05,
0.025 and 0.0125 ps, and with the warping taken out 123.2989, 123.2994, 123.3150 and 123.3076 GHz.
The runs at the two smaller steps start higher and close in on the others over the run: against
the 0.05 ps run they read +50 and +45 MHz in the window ending at 1.4 ns and +16 and +8 MHz at
2.9 ns. So the step leaves a settling offset of up to 16 MHz in the figure, and no steady error
that grows as the step shrinks. Frequency runs now take a fixed 0.1 ps step, which halves their
cost, and the measurement takes the warping out; ``make solver-checks`` compares 0.1 and 0.05 ps
(0.5 MHz, 2.8 MHz on the core with the Nx = 12 pair, and 7.3 MHz with the wiring inside the core,
``make solver-checks`` of 0c191c6). A 0.2 ps step, corrected, reads 11 MHz low and is not used. With reltol tightened
from its default to 1e-4 the same 0.1 ps deck settled at 123.2975 against 123.2989 GHz, 1.4 MHz
apart (scratch runs of the extracted core, tt, code 3, TUNE 0.9 V).

Frequency still moving at the end of the window
-----------------------------------------------
With the gates fed through 100 kohm from the rhigh divider, the typical tune deck fell by
0.58 GHz from 0.9 ns to 40 ns and was still falling. In a 30 ns run the gate's average relaxed from
0.864 V to 0.836 V while the rail and tail did not move, so the gate was the cause. Self-heating
moved the pair's thermal node by only 0.15 K over 2 ns.

The divider's output now carries a 30 pF reservoir, with 1 kohm to each gate. The swing rectified
on the varactors is then taken by the reservoir, and the frequency settles with the envelope:
-75, -22, -7 and -3 MHz between windows 0.5 ns apart from 0.9 ns on (tt, code 3, 0.1 ps, schematic).
Frequency figures now come from settled runs, which go on to 2.9 ns and fail unless their last two
windows agree within 10 MHz. Runs that stopped at 2.4 ns still moved by 14 to 16 MHz between
those windows at mid-tune (push bench, tt and ss_cold) and by 10.7 MHz at TUNE 0.2 V on code 0
at ss_cold (tune bench), all on the extracted core.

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
needs to be trusted. The seeded tank noise lasted only the first 50 ps after the EN edge, while
the tail was still off, so it had died away before the pair had gain, and the oscillation then
grew from the solver's own error.

The tank noise now runs from the EN edge to the end of the run, as 101 seeded sines across 98 to
148 GHz that carry the ``.noise`` density of the tank. Sines set no breakpoints, so the noise does
not reset the integration order at every sample as a PWL would. At ss_cold (schematic core) t90
is 0.691 ns at 0.2 ps and 0.690 ns at 0.1 ps with reltol 1e-4, 0.2% apart.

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

The code map of the regulated stack with the extracted core (``make code-map`` of fc096a2, 1.4 ns
runs at 0.1 ps) shows the same at ss_cold: codes 4 to 7 do not oscillate at TUNE 0.2 V, codes 5 to 7 not
at TUNE 1.6 V, and the power falls by about 1 dB a code, from -2.75 dBm on code 0 to -5.90 dBm on
code 3 at TUNE 0.2 V. Every code starts at tt and ff_hot.

The pair has since gone to Nx = 12 (entry "Pair past the current density of peak fT"). With the
base lines at 18.6 pH, ``make code-map`` of 85fd41f finds every code starting at all three
corners at both tune ends. Code 7 at ss_cold and TUNE 0.2 V gives 113.82 GHz with -7.19 dBm, and
the power at ss_cold still falls about 0.7 dB a code. Neighbouring codes overlap by 3.2 to 4.3 GHz,
since each code now spans 3.8 to 4.9 GHz.

Operating point of the whole circuit with the regulators
--------------------------------------------------------
With the two collector-rail regulators in, the operating point at ff_hot, and then at tt and
3.0 V, failed in gmin stepping and in source stepping, with ngspice naming the IREF reference
cascode. A nodeset on the two rails converged to the same solution through source stepping, so
the circuit has one operating point and the high-gain loops only defeat the homotopy. A 1 Tohm
shunt on every node (``rshunt=1e12`` in the configuration's spice options, and in the
characterisation scripts through ``vcomeas/kit.py``) converges at every corner, supply and EN
state, to the same values. An error amplifier biased from the ``nref`` sink also made the
operating point fragile, so its tail is a rhigh resistor from the inputs' common source.

Extracted core far below the band
---------------------------------
The first drawing of the core drew each Colpitts transistor as eight one-emitter cells joined by
straps, under a TopMetal1 emitter plane. Its extraction gave, on each side, 10 fF from base to
emitter, 7.4 fF from base to the rail, 7.5 fF from base to ground and 9 to 10 fF from the emitter to
the rail and to ground, against a tank of about 30 fF a side. The whole circuit with that core
oscillated near 103 GHz at code 3, and the bank moved it by only 2 GHz from code 0 to code 3.

Coverage at the slow and fast corners
-------------------------------------
No band code covers 121 to 125 GHz at ss_cold, because code 0, the highest band, does not reach
125 GHz at TUNE 1.6 V. Each attempt so far, with its figure at ss_cold and TUNE 1.6 V on code 0:

1. The first cut, clean-clone ``signoff run``: 123.65 GHz.
2. The regulated stack with the schematic core and 31.5 pH base lines: 124.32 GHz, while code 7
   at TUNE 0.2 V reads 120.46 GHz at ff_hot, so the whole reach between the two corners
   (5.3 GHz down at ss_cold, 5.2 GHz up at ff_hot against tt) leaves 3.9 GHz where 4.6 GHz are
   needed. Each code spans 7.5 GHz (code 0) to 4.7 GHz (code 7) at tt.
3. The varactor widened from 30 to 45 um with a 20 um MIM, the bank capacitors and switches
   made 1.45 times larger and the base lines cut to 24 pH, schematic core: code 3 at TUNE 0.2 V
   no longer starts at tt and gives -6.5 dBm at TUNE 1.6 V, because the larger capacitances
   lower the tank's impedance and Q faster than the pair's gain can follow.
4. The drawn core, extracted, with 26 pH base lines: 124.09 GHz, and code 7 at TUNE 0.2 V reads
   123.19 GHz at ff_hot. The drawn wiring adds fixed capacitance, so each code spans only about
   5 GHz.

The tank needs more tuning range relative to its fixed capacitance before the bank can cover
the corner spread; the rows stay on the pending list with these figures.

The pair has since gone to Nx = 12 for start-up and power (entry "Pair past the current density
of peak fT"). Its capacitance narrows each code, and the clean-clone ``.ci/run`` of f85f638 gives
122.62 GHz at ss_cold (code 0, TUNE 1.6 V) and 123.13 GHz at ff_hot (code 7, TUNE 0.2 V), each
about 0.6 to 0.9 GHz further from its limit than with Nx = 8. This was not an attempt at coverage.

The re-planned tank, with the band bank on the bases, meets both rows (entry "Coverage and output
power of the re-planned tank").

Tail node collapsing in the detector bench at ss and 85 C
---------------------------------------------------------
The stop in the detector bench at ss_cold and 85 C (entry above) came from the bench's load on the
core tail. With EN low at ss and 85 C the core tail still sinks about 1 mA, the 0.28 mA trickle and
about 0.7 mA that the output cascode passes because the step between the two steering rails shrinks
to 0.155 V, and 3.3 kohm to VCC cannot carry it. The tail node fell to 0.19 V, the base-collector
junctions of both tail cascodes were forward biased, the mirror sat at 0.09 V of Vce, and the first
time point failed in ``xqcore1``. In the whole circuit the core emitters hold the tail at 1.16 V
(operating point with EN low). With 1 kohm to VCC, or with a copy of the core pair's emitters as
the load, the deck runs. The bench now loads the tail with two npn13G2 (Nx = 8 then, 12 now, as
the pair) whose bases sit on 1.7 V through 40 ohm, as the pair sits on its ``vbc`` tap. At ss, 3.0 V and 85 C this gives a tail of
0.98 V and a mirror node of 0.176 V, against 0.1756 V in the whole circuit. The bench's IREF source
also went from 1 Mohm to VCC to 1 Mohm to ground, as on the test board. The old source made idet
3% higher in the bench than in the whole circuit (414.1 against 401.3 uA at ss_cold).

Test-mode reading low by 1.87 dB at ss_cold
-------------------------------------------
The readout row read 1.87 dB low at ss_cold, while the detector bench alone read 0.68 dB there.
Scratch runs of the whole circuit at ss_cold (code 0, the circuit before the collector regulators,
with the same ibias and detector) found two causes.

- The reading was taken 5 ns after the EN edge, while the bias was still moving. After the edge the
  shared reference of ibias settles over tens of nanoseconds, because the helper loop slews the
  2 pF on IREF. With no RF at all, the reference current went from 101.2 uA to 88.8 uA at the edge
  and then to 104.5 uA (+3.2%) 3 ns later, and idet followed it within 0.3%. In the whole circuit
  idet was 401.3 uA with EN low and 410.3 uA (+2.3%) in the read window, while the operating points
  with EN low and high differ by 0.005%. With no RF the detector output sits at VCC minus the load
  times half of idet, so the 9 uA took about 11 mV off a reading of 40 mV. With the detector biased
  from a separate copy of ibias held at EN low, the same run read +0.04 dB.
- TEST had not settled in either bench. It followed the 2.5 kohm load and the 0.2 pF tester with a
  time constant of 1.3 ns (tt) to 1.5 ns (ss, 0 C). The detector bench and the typical curve read
  2.0 to 2.5 ns after the source starts, at 82% (tt) and 77% (ss, 0 C) of the settled step, so a
  settled reading mapped about 1 dB high. Started from its enabled operating point, the whole
  circuit settled at 47.9 mV, which that curve put 0.93 dB above the true -3.38 dBm.

The second harmonic (3 mV of common mode against 148 mV a side), the third harmonic (2.5 mV
differential) and the 0.2 ps step (a 0.1 ps step moves the bench's reading by 0.2%, 0.01 dB) are
small. The supply reference of the detector plays no part here, because the bench supply is ideal.

The detector now drives TEST through an npn13G2 follower, which takes the tester off the load and
halves the time constant (0.65 ns at tt). The detector bench reads 4.0 to 4.5 ns after the source
starts and fails a reading that still moves by more than 2% over its last 0.5 ns, and the typical
curve was made again with that timing. The top bench reads TEST with EN low and with EN high in two
runs that each start from their own operating point, as a tester reads long after setting EN, and
fails a reading that still moves by more than 2%. Scratch runs of ``benches/top.py`` on the
current circuit, with the mid-tune figures taken from the code search, read 0.16 dB at ss_cold,
0.01 dB at tt and 0.17 dB at ff_hot. The detector bench reads 0.32, 0.27 and 0.49 dB at ss_cold
and 0, 27 and 85 C (``signoff sim signoff/vco122.toml detector --corner ss_cold``).

Runs ending with 'timestep too small' at their stop time
--------------------------------------------------------
Whole-circuit and bias runs at ss_cold and 0 C can fail at their last time point with 'timestep
too small' in the IREF reference transistor (``xqref``), after the whole record has been written.
A scratch deck of ibias and the detector with EN high failed this way with stop times of 8.0 and
8.5 ns, and ran with 2, 3.3, 5, 6, 7 and 7.5 ns, with 8.0001, 8.5001 and 7.50007 ns, and with a
0.19 ps maximum step. The failing runs are those whose fixed 0.2 ps steps land on the stop time,
where rounding can leave a last step far below the step size, on which the reference transistor
(about 0.3 V of Vce at ss_cold) does not converge. The ``delmin`` and ``minbreak`` options did not
change it. The top bench's two readout runs therefore stop 0.05 ps off the step grid. The shift has
to suit the grid that a run really has, because breakpoints move it: a run with the EN edge at
3 ns still failed at 8.0001 ns.

Rails late after a late IREF
----------------------------
The power-up bench with IREF arriving 150 ns after VCC left the core rail at 1.04 V against
2.30 V at 300 ns at ss_cold (55%), 5% at tt and 14% at ff_hot. Before IREF the rail carries no
load and its pass device is off; when IREF arrives, the 28 mA core tail, steered into the rail at
EN low, appears at once, and the error amplifier's 40 uA tail slewed the 2 mm pass device's gate
too slowly. The tail is now 200 uA, and a weaker keep-alive into ``vcolref`` (for the IREF-absent
case) leaves the rails lower before IREF. With both, the bench gives 0.84% at tt and 1.16% at
ff_hot, but 12.9% at ss_cold, where the whole ladder (vbc 6.5% high, vsw 10.2% high) and the core
tail's trickle (12.9% low) are still settling 150 ns after IREF arrives.

A run of that case out to 1.5 us shows no second operating state, as every tap is within 0.7% of
the operating point by 325 ns. The late part is the hv cascode gate rail in ``ibias``. It charged
its 2 pF and the gates of the two 400 um dump cascodes from a 65 uA copy and reached its 2.58 V
about 90 ns after the copy mirror started, near 290 ns. Until then the dump HBTs sit in saturation
and draw their base current from ``casc``, which holds the reference cascode low, so the reference
HBT cannot sink IREF. ``iref`` runs up to the bench's 3 V clamp and comes back only by 290 ns,
with every mirror about 50 mV overdriven meanwhile. The ladder mirror behind ``Xnlad`` starts late
as well, so ``vcolref`` is still near 1.1 V when the dump current lands on the rail. The
regulator's resistor tail then carries only about 40 uA, and the rail collapses to 0.05 V for 60
ns.

The gate rail now runs at four times the copy current (0.26 mA), with four-unit diodes and a
quarter of the resistor so that its level stays at 2.58 V, and it is up about 20 ns after the copy
mirror starts. The rail still dips when the dump current arrives, but recovers by 280 ns. Single
runs of ``signoff sim signoff/vco122.toml powerup`` with this change give 0.79% at ss_cold, 0.97%
at tt and 0.90% at ff_hot, with ``vsw`` the worst tap at each. At tt this is 0.14 points above the
run without the change (0.84%), while the other taps there moved closer. At ss_cold the stability
row gives 69.9 deg (helper loop) and the stack rows give pair_vcb 0.560 V and cascode_vce 0.898 V,
as listed in the README.

Supply ramp of the stress bench without an operating point
----------------------------------------------------------
With the regulators in, the stress bench's supply ramp (TUNE at 1.6 V, IREF late) stopped in its
operating point at ss_cold and 3.6 V, with VCC at zero. It now starts from every node at zero, as
the power-up bench does.

Crossed corners
---------------
``make crossed-corners`` runs the bias, stack, oscillator and loop checks at eight crossings of
process, passives, supply and temperature. At ss process and 85 C with everything wcs, code 3
does not start at 3.0 or 3.6 V and code 0 gives only -6.8 dBm at 116.5 GHz, and at 3.0 V the
buffer regulator is in dropout (79 mV under its target, 0.11 V across its pass device), so its
loop has no unity crossing (run of a749518).

Repeated after the hv cascode gate rail of ``ibias`` was strengthened (run of 25b0356), the pair
kept only 0.483 V of DC Vcb at ff, bcs, 3.0 V and 0 C, because ``vcolref`` now sat 45 mV lower
there, and with IREF absent at 85 C the regulators held their rails 33 to 48 mV over their
targets. ``vcolref`` now sits 0.6 V over ``vbc`` instead of 0.57 V (``Xrcasc`` 23.2 um), which
gives 0.507 V there and 0.526 V at ff_hot in the stack bench; the largest HBT Vce of ``make
vce-table`` rose to 1.532 V. The IREF-absent offset comes from the unloaded pass device, which
runs in weak inversion with about 0.33 V of Vsg; the error amplifier's output side then leaves
saturation and its gain falls. A 50 kohm bleed in place of 200 kohm cut it only from 48.8 to
34.3 mV at ff, 3.0 V, 85 C (scratch operating point), so no change has gone in. The other misses
remain (run of 67c2b5e); each case is listed in ``signoff/pending``.

With the Nx = 12 pair (run of 85fd41f) code 3 starts at every crossing. At ss process and 85 C it
gives only -8.00 dBm (wcs, 3.0 V), -7.74 dBm (wcs, 3.6 V) and -7.34 dBm (bcs, 3.6 V), and code 0
-4.87 to -5.17 dBm there, so the output power misses at the slow and hot crossings. The bias and
loop misses are unchanged.

On the re-planned tank with the wiring in (run of dd46514) the same crossings miss in the same
way: at ss process and 85 C with everything wcs, code 3 at TUNE 0.9 V has not started by 1.4 ns
(its envelope still grows) and code 0 gives 118.71 GHz with -6.03 dBm at 3.0 V and 118.86 GHz
with -5.72 dBm at 3.6 V; with res and cap bcs at 3.6 V and 85 C code 0 gives -4.66 dBm; and at
3.0 V, ss, wcs and 85 C the buffer regulator is in dropout (80 mV under target, 0.105 V across
its pass device) with no unity crossing. The IREF-absent offset is now within 20 mV at every
crossing (19.3 mV at ff, bcs, 3.0 V and 85 C), against 21.5 mV before the regulator changes of
738b52c and 50d1dc8 (run of 57557ec), with 0.7 mV to spare. No change has gone in for the misses,
which are listed.

Phase noise from the varactor well
----------------------------------
With the bias nodes added to the phase-noise estimate (pnoise bench, ``signoff sim`` of dff72af),
the estimate at 1 MHz went from -78.4 to -61.6 dBc/Hz at tt (-61.9 at ss_cold, -63.8 at ff_hot).
The varactor well sets it: its 35.9 nV/rtHz at 1 MHz, through 31.8 GHz/V, gives -61.9 dBc/Hz on
its own. The varactor responds to the gate-to-well voltage, and the gates sit behind the 30 pF
reservoir, which filters above 6.6 to 16 kHz (make tune-port), while the well sees the ladder's vvar tap through a corner
near 7.7 MHz. A noise summary at tt (scratch) puts most of the well's noise in the IREF reference
resistor of ibias, the vbias mirror devices and the well resistor. The sensitivities come from
.ac at the operating point. Scratch transient steps at tt (well fed +-10 mV, TUNE 0.85 and 0.95 V,
0.1 ps, seed 7703) moved the frequency by 0.46 and 0.47 of what .ac gives, because the swing
averages the C-V curve, so the varactor terms may read about 6.5 dB high.

The well is now fed through 1 Mohm with 30 pF, a 5 kHz corner, and the gates through the
compensated divider of "TUNE bandwidth set by the gate reservoir". The pnoise bench at tt
(``signoff sim`` of f2e322d) gives the well 0.64 nV/rtHz and -97.1 dBc/Hz. The gate feed now
passes a 1 kohm TUNE source's noise at 0.45 and the divider's above 16 kHz, so the gates read
5.5 nV/rtHz and -78.6 dBc/Hz against 4.7 nV/rtHz and -80.0 dBc/Hz behind the reservoir. The
estimate is -70.6 dBc/Hz, set by the collector rail (-75.4), the core tail (-75.0), the base
midpoint (-79.9) and the gates.

Output power lost in the drawn tank wiring
------------------------------------------
Inside the drawn core, the tank capacitors hang off the pair's emitters through a via stack from
the Metal2 emitter strip up to TopMetal1 and then a TopMetal1 path to each capacitor's top plate.
The extraction gives capacitance only, so the whole-circuit benches first ran without this wiring,
and scratch runs used a copy of the extracted core with its series L and R in (``make tank-legs``,
since replaced by ``make wired``), as ``scripts/core_wires.py`` works them out from the layout
script. The scratch runs below are whole-circuit runs on that copy or on the plain extracted core,
tt and ff_hot in 1.4 ns windows and ss_cold settled over 2.9 ns, at 0.1 ps and seed 1701 + code.
Those of the redrawn tank are on commit 1064a8c. The wiring now reaches every sign-off run, as
the end of this entry describes.

The first drawing had the stack under six of the eight emitters only (1.05 pH and 0.58 ohm a side
with its comb, nearly all of the resistance in the via cuts) and ran a 2 um leg down the inner
edges of the bank capacitors, all three below the pair (1.6, 7.4 and 13.0 pH to bank bits 2, 1 and
0, 3.8 pH to the varactor MIM). With these legs tt code 3 at TUNE 0.9 V fell from 123.37 to
120.78 GHz and from -1.24 to -3.30 dBm with 26.5 pH base lines. Re-centred at 24.8 pH it gave
120.06 to 126.01 GHz over TUNE 0.2 to 1.6 V with -6.80 to -3.59 dBm, and at ss_cold code 3 did not
start within 2.9 ns. The loss came in three parts of about the same size: the shorter base lines,
the shared via stack and comb, and the legs. A leg's inductance in series with its capacitor scales
that branch's series loss by 1 / (1 - w^2 L C)^2, so the lossy varactor and bank switches load the
tank harder. Cutting the shared resistance to 0.15 ohm alone gave back only 0.7 dB at TUNE 0.9 V.

The tank is now drawn for a short path. The via stack runs under the whole strip and over the base
wire (14.1 by 3.0 um a side, against 11.0 by 1.6 um), one TopMetal1 sheet over the stack runs down
over bank bit 2 and the inner edge of the varactor MIM and up over the pair, and bank bits 1 and 0
sit in rows above the collector rail with bit 1 nearest. The table gives the series L and R from
the middle of the stack to each capacitor's centre, the shared part included.

.. list-table::
   :header-rows: 1

   * - Capacitor
     - First drawing
     - Now
   * - bank bit 2
     - 2.65 pH, 0.65 ohm
     - 1.75 pH, 0.19 ohm
   * - bank bit 1
     - 8.46 pH, 0.72 ohm
     - 3.08 pH, 0.20 ohm
   * - bank bit 0
     - 14.01 pH, 0.79 ohm
     - 6.41 pH, 0.22 ohm
   * - varactor
     - 4.88 pH, 0.60 ohm
     - 4.62 pH, 0.20 ohm

The shared part is now 0.52 pH and 0.17 ohm. Each emitter sees about 4 fF more wire capacitance, so
the base lines went from 26.5 to 26.0 pH to hold tt code 3 at 123.4 GHz at TUNE 0.9 V on the core
without legs. At 26.0 pH the core gives:

.. list-table::
   :header-rows: 1

   * - Corner, code, TUNE
     - Without legs
     - With legs
   * - tt, 3, 0.2 V
     - 120.52 GHz, -2.03 dBm
     - 118.12 GHz, -3.31 dBm
   * - tt, 3, 0.9 V
     - 123.41 GHz, -1.34 dBm
     - 121.58 GHz, -2.18 dBm
   * - tt, 3, 1.6 V
     - 125.36 GHz, -0.95 dBm
     - 123.92 GHz, -1.57 dBm
   * - ss_cold, 3, 0.9 V
     - 119.55 GHz, -4.39 dBm
     - 118.27 GHz, -6.45 dBm
   * - ff_hot, 7, 0.2 V
     - 122.33 GHz, -1.81 dBm
     - 119.51 GHz, -3.25 dBm
   * - ff_hot, 7, 1.6 V
     - 126.64 GHz, -0.89 dBm
     - 124.81 GHz, -1.72 dBm

At tt the legs now cost 0.6 to 1.3 dB, against 2.1 dB at TUNE 0.9 V in the first drawing, and code
3 starts at ss_cold with them. They still pull the band down by 1.3 to 2.8 GHz. Re-centred with the
legs at 24.9 pH, tt code 3 gives 119.84, 123.39 and 125.81 GHz at TUNE 0.2, 0.9 and 1.6 V with
-4.02, -2.80 and -2.16 dBm (-6.80, -4.51 and -3.59 dBm for the first drawing at 24.8 pH), and
ss_cold code 3 at TUNE 0.9 V settles at 120.12 GHz with -7.75 dBm, so pout still misses its
-2 dBm with the legs. At tt and TUNE 0.9 V (26.0 pH) the 0.84 dB that the legs still cost splits
as follows in scratch runs with one part of the legs changed: the shared stack gives back 0.42 dB
when left out (0.15 dB of it its resistance), the varactor path 0.23 dB when cut from 4.1 to 1 pH,
and the bank paths 0.12 dB when all are cut to 1 pH. Of the own paths, the varactor MIM's weighs
most, because that branch carries the largest current and its MIM lies outboard of bank bit 2,
11 um from the middle of the stack. The locked rows judged on the extracted core therefore read 1.3 to 2.8 GHz high and 0.6 to
2.1 dB strong. ``signoff sim signoff/vco122.toml tune --corner tt`` on 1064a8c, without the legs,
gives code 3 from 120.51 to 125.36 GHz with at least -1.55 dBm in band and a reach of 8.74%.

The wiring now reaches every sign-off run. ``make wired`` adds each drawn path inside the core to
the core's extraction and to a copy of its schematic as an ``inductor2`` instance, a series L and R
(``design/inductor2.spice``), and ``signoff/vco122.toml`` simulates that extraction and compares it
with that schematic. LVS in ``signoff/vco_core.toml`` stays on the plain schematic. The paths are
the emitter via stack (0.45 pH, 0.13 ohm a side), each tank capacitor's own path from it (2.0, 3.4
and 6.6 pH to bank bits 2, 1 and 0, 3.2 pH to the varactor MIM) and, in series with each bank
capacitor between its bottom plate and its switch drain, the wire of 3.36 to 3.47 ohm and 2.7 to
3.7 pH that ``design/core_wires.spice`` used to put on the switch port outside the core, where it
only added to the switch bias resistor. The base lines stay at 18.66 pH. ``signoff sim
signoff/vco122.toml BENCH --corner CORNER`` on 810994f (extracted core with its wiring) gives,
against the clean-clone run of f85f638 without it:

.. list-table::
   :header-rows: 1

   * - Bench, corner
     - Without the wiring (f85f638)
     - With the wiring (810994f)
   * - tune, tt
     - code 3, 120.58 to 125.00 GHz
     - code 1, 119.92 to 125.32 GHz, at least -1.30 dBm in band
   * - tune, ss_cold
     - code 0, up to 122.62 GHz
     - code 0, 116.05 to 121.44 GHz, -2.01 dBm in band
   * - tune, ff_hot
     - code 7, from 123.13 GHz
     - code 6, 121.54 to 126.21 GHz, at least -3.10 dBm in band
   * - top, tt
     - 123.36 GHz at TUNE 0.9 V
     - code 1, 123.26 GHz, -1.16 dBm
   * - top, ss_cold
     - code 0, 121.07 GHz
     - code 0, 119.76 GHz, -2.46 dBm
   * - top, ff_hot
     - code 7, 124.92 GHz
     - code 6, 123.67 GHz, -2.70 dBm

Without the wiring the pout row read -1.52 to -1.61 dBm at the three corners. With it, the code
search reads code 3 at TUNE 0.9 V at 121.91 GHz at tt and 118.43 GHz at ss_cold, against 123.37
and 119.35 GHz in the scratch runs without the wiring above, and it moves to code 1 at tt and
code 6 at ff_hot. The pout row now misses at ss_cold (-2.01 dBm) and at ff_hot (-3.10 dBm), and
the main row misses at ss_cold (119.76 GHz), while tt meets both coverage rows and pout. At tt and TUNE 0.2 V code 1 gives -1.84 dBm at 119.92 GHz, outside 121 to 125 GHz,
so it does not count against pout. The base lines were not re-centred, because the tank is
re-planned next.

Pair past the current density of peak fT
----------------------------------------
With Nx = 8 each side of the Colpitts pair carries 14 mA, 1.75 mA an emitter, past the current
density of peak fT, and code 7 at TUNE 0.2 V does not start at ss_cold. Scratch runs of the whole
circuit with the schematic core and only the pair's Nx and the base lines changed (1.4 ns windows
at 0.1 ps, code 3 unless named) gave:

.. list-table::
   :header-rows: 1

   * - Pair, base lines
     - tt, code 3, TUNE 0.2 / 0.9 / 1.6 V
     - ss_cold, code 7, TUNE 0.2 V
   * - Nx = 8, 26.5 pH
     - 124.48 / 128.51 / 131.45 GHz, -2.64 / -1.87 / -1.45 dBm
     - does not start
   * - Nx = 10, 23.5 pH
     - 128.84 GHz, -1.35 dBm at TUNE 0.9 V
     - does not start
   * - Nx = 12, 21 pH
     - 125.08 / 129.02 / 131.58 GHz, -1.63 / -1.11 / -0.80 dBm
     - 116.82 GHz, -8.69 dBm

The pair is now Nx = 12 on each side. In the drawn core each side is still one PCell with all
twelve emitters in one row, its inner ring edge 0.2 um from the axis (``pair_gap``), so the emitter
strip reaches 24.8 um out from the axis against 18.6 um before. The pair then runs 6.2 um past the
edge that the varactor capacitor sets, so the TopMetal1 sheet, and with it the via stack under the
whole strip, now reach out to the pair's outer end. The sheet covers 8.2 um of the varactor MIM's
top plate instead of 2 um. The varactor capacitors sit 0.3 um lower, 0.6 um under the stack,
because the stack's Metal5 now runs more than 10 um along their bottom plates (rule M5.f). The
core stays 65.96 um wide and grows 0.3 um in height. The innermost emitter lies 0.9 um inboard of
the stack's inner edge, which the TopMetal1 space to the fixed capacitor's pad sets.

``scripts/core_wires.py`` gives these wires a side, each capacitor's path counted from the middle
of the stack with the shared part included:

.. list-table::
   :header-rows: 1

   * - Wire
     - Nx = 8
     - Nx = 12
   * - base port wire
     - 5.08 pH, 0.71 ohm
     - 7.37 pH, 0.94 ohm
   * - emitter port wire
     - 0.52 pH, 0.23 ohm
     - 0.87 pH, 0.215 ohm
   * - shared via stack
     - 0.52 pH, 0.17 ohm
     - 0.45 pH, 0.13 ohm
   * - to bank bit 2
     - 1.75 pH, 0.19 ohm
     - 2.43 pH, 0.15 ohm
   * - to bank bit 1
     - 3.08 pH, 0.20 ohm
     - 3.90 pH, 0.17 ohm
   * - to bank bit 0
     - 6.41 pH, 0.22 ohm
     - 7.02 pH, 0.19 ohm
   * - to the varactor
     - 4.62 pH, 0.20 ohm
     - 3.66 pH, 0.15 ohm

The symmetry bench held the core at the typical corner's base and emitter voltages at every
corner. With Nx = 12 that drove 43 mA an emitter side at ff_hot, and the emitter read a negative
capacitance at 123 GHz. The bench now sinks the tail's 14 mA from each emitter and holds the bases
at 1.65 V, the typical operating point with Nx = 12. The worst imbalance is 0.073% at tt, 0.069% at
ss_cold and 0.070% at ff_hot (``signoff run signoff/vco_core.toml``, which passes with its planted
fault caught). The detector bench's copy of the pair's emitters on the core tail is Nx = 12 as
well. The detector bench has not been run again.

On the extracted core at 26.0 pH, tt code 3 at TUNE 0.9 V fell to 110.56 GHz (first fit, varactor
capacitors 0.3 um higher), and 18.6 and 19.2 pH gave 123.58 and 122.32 GHz. Scratch runs of the whole circuit on the extracted core, with and without the tank
legs of ``make tank-legs``, in 1.4 ns windows at 0.1 ps and seed 1701 + code, against the Nx = 8
figures of the entry above (26.0 pH, 1064a8c, ss_cold settled over 2.9 ns there), with 18.7 pH base
lines:

.. list-table::
   :header-rows: 1

   * - Corner, code, TUNE
     - Nx = 12, no legs
     - Nx = 12, legs
     - Nx = 8, no legs
     - Nx = 8, legs
   * - tt, 3, 0.2 V
     - 120.58 GHz, -1.61 dBm
     - 118.58 GHz, -2.45 dBm
     - 120.52 GHz, -2.03 dBm
     - 118.12 GHz, -3.31 dBm
   * - tt, 3, 0.9 V
     - 123.37 GHz, -1.07 dBm
     - 121.85 GHz, -1.73 dBm
     - 123.41 GHz, -1.34 dBm
     - 121.58 GHz, -2.18 dBm
   * - tt, 3, 1.6 V
     - 125.00 GHz, -0.73 dBm
     - 123.65 GHz, -1.23 dBm
     - 125.36 GHz, -0.95 dBm
     - 123.92 GHz, -1.57 dBm
   * - ss_cold, 3, 0.9 V
     - 119.35 GHz, -3.26 dBm
     - 118.05 GHz, -4.06 dBm
     - 119.55 GHz, -4.39 dBm
     - 118.27 GHz, -6.45 dBm
   * - ss_cold, 7, 0.2 V
     - 113.63 GHz, -7.09 dBm
     - not settled at 1.4 ns
     - does not start
     - not run
   * - ff_hot, 7, 0.2 V
     - 123.06 GHz, -1.57 dBm
     - 120.66 GHz, -2.64 dBm
     - 122.33 GHz, -1.81 dBm
     - 119.51 GHz, -3.25 dBm

At tt the larger pair gives 0.2 to 0.4 dB more without the legs and 0.3 to 0.9 dB more with them,
and at ss_cold code 3 gives 1.1 and 2.4 dB more. The legs now cost 0.5 to 1.1 dB and pull the band
down by 1.3 to 2.4 GHz, against 0.6 to 2.1 dB and 1.3 to 2.8 GHz with Nx = 8. Every code from 3 to
7 starts at ss_cold without the legs. At TUNE 0.2 V codes 3 to 7 give 116.17, 115.36, 114.83,
114.16 and 113.63 GHz with -3.96, -4.75, -5.41, -6.22 and -7.09 dBm, and at TUNE 1.6 V codes 5 to
7 give 119.03, 118.18 and 117.51 GHz with -4.45, -5.23 and -6.04 dBm. With the legs, code 7 at
ss_cold and TUNE 0.2 V still grows at 1.4 ns, and the window ending at 2.9 ns reads 112.00 GHz
with -11.52 dBm. Codes 0 to 2 at ss_cold, codes 3 and 4 at ss_cold and TUNE 1.6 V, and ``make
code-map`` were not run on this core.

The larger pair also adds capacitance on the tank, so code 3 spans 4.42 GHz at tt against
4.84 GHz, 9% less, and ff_hot code 7 at TUNE 0.2 V moves 0.72 GHz further above the 121 GHz limit.
The base lines fall from 26.0 to 18.7 pH while the base port wire grows by 2.3 pH. ``signoff sim
signoff/vco122.toml tune --corner tt`` on this tree gives code 3 from 120.56 to 124.99 GHz with at
least -1.50 dBm and a reach of 7.86%, so cover_high misses by 9 MHz at tt, where the Nx = 8 core
reached 125.36 GHz. The narrower code leaves the band off centre at 123.4 GHz. With 18.6 pH base
lines (123.58 GHz at TUNE 0.9 V) the same bench gives 120.77 to 125.21 GHz with at least
-1.56 dBm, which meets both coverage rows at tt with 0.21 to 0.23 GHz to spare and centres
code 3 on 123.0 GHz, so the base lines are now 18.6 pH.

Mid-tune band missed at ff_hot with the Nx = 12 pair
----------------------------------------------------
The clean-clone ``.ci/run`` of a600421 (18.6 pH base lines) failed on the row main: at ff_hot the
lowest band, code 7, gave 125.047 GHz at TUNE 0.9 V, over 125 GHz, while ss_cold code 0 gave
121.200 GHz. The larger pair narrowed each code and the bank's reach, so the mid-tune figures of
the two extreme codes at the two extreme corners now span 3.85 GHz of the 4 GHz window. The base
lines now put that span in the middle of the window. ``signoff sim signoff/vco122.toml top`` gave
121.126 and 124.973 GHz at 18.635 pH, and 121.074 and 124.919 GHz at 18.66 pH, which the lines
now are: 74 and 81 MHz to spare. That margin is small against the corner spread. A wider bank reach would give more,
and it has not been tried.

Buffer regulator pass device under its headroom at 3.0 V
--------------------------------------------------------
The architecture gives every PMOS current source and pass device at least 0.25 V of Vsd at 3.0 V.
The buffer rail sits at 1.21 times the ground-referred collector reference, which rises at the slow
and cold corner, so at ss_cold and 3.0 V the buffer regulator's pass device keeps only 0.206 V
(0.204 V with EN low), against 0.338 V at tt and 0.446 V at ff_hot. The rail is still held there,
4.6 mV over its target, and the feed of the collector reference keeps 0.69 V. These are scratch
operating points of the whole circuit at 3.0 V and TUNE 0.9 V on 810994f (extracted core with its
wiring). ``make crossed-corners`` of 85fd41f gives 0.222 V with ff process, res and cap wcs at 0 C,
and 0.103 V at ss, wcs and 85 C, where the regulator drops out (``crossed_ss_hot`` in
``signoff/pending``). No fix has gone in.

TUNE bandwidth set by the gate reservoir
----------------------------------------
A TUNE step from 0.2 to 1.6 V at tt settled within 10 MHz only after 43 us, because the gates sat
on a 30 pF reservoir behind the 0.45 Mohm rhigh divider, a pole at 6.6 to 16 kHz over the corners
(``make tune-port`` before the change). A PLL that chirps through TUNE cannot close its loop around
that. The divider cannot simply be made smaller, because 1 Mohm from TUNE is what keeps the pin's
current under 1 uA.

The divider is now compensated. 9.0 pF across the TUNE leg and 10.1 pF to ground split TUNE in
the resistors' ratio of 0.45 at every frequency, and the ground side is 0.9 pF short of 0.55 of
the total for the two gates' MIMs and varactors behind their 1 kohm. Both kinds of part keep their
ratio over the corners, so the response from TUNE is flat within 0.2% up to the pole that the
pin's 5 pF makes with the 1 kohm source: 28.6, 31.4 and 34.6 MHz at ss_cold, tt and ff_hot
(tune_bandwidth bench). The vvar leg has no capacitor and is filtered above about 16 kHz. The DC
levels, the pin current and the oxide voltages are those of the unchanged divider. The 20 pF on
the divider's output still takes the gates' rectified charge and returns it over the divider's
9 us, so the gates are not fed from a low impedance at DC.

Fast supply steps through the regulators
----------------------------------------
A 10 mV VCC step with a 10 ps edge moved the frequency by up to 22 MHz at tt, 2.2 GHz/V, against
a static pushing of 24 to 29 MHz/V. An .ac run from VCC at the enabled operating point (scratch,
tt, extracted core) showed both rails following VCC by 37 to 46% at 10 MHz and 75 to 90% from
30 to 300 MHz, and the ladder taps by 10 to 15%. The regulators' Miller capacitor tied the pass
gate to the rail, so at high frequency the pass device acted as a source follower from VCC. In the
ladder, the keep-alive switch's drain and the mirror outputs coupled VCC into the follower bases
through their drain capacitance (the node under the buffer bases followed VCC by 50 to 60% above
1 GHz). In ibias, the IREF helper's gate-drain capacitance put a share of the step on IREF, and
the tail mirror then moved with it. A quasi-static estimate, each node's step response weighted
by its frequency sensitivity from the pnoise bench's method, put the varactor gates (through the
emitters and the gate MIMs) and the rail first, then the tail.

The fixes, in the order of their effect: each regulator holds its pass gate on VCC with 15 pF in
place of the Miller capacitor, and an 80 pF rail capacitor with 60 ohm in series gives the loop
its zero. The ladder's two follower-base nodes each have 0.7 pF. The helper's drain sits behind
2 kohm and 10 pF, and the detector and ladder sinks' collectors have 2 pF each. The varactor
well's new filter (see the phase noise entry) takes the well out of the path. What then remains
on the core rail is the current that the step drives through the pass device, by its output
conductance (1.3 mS at tt, 4.1 mS at ss_cold) and by the small share of the gate that does not
follow VCC. An NMOS sink on each rail, its gate coupled to VCC through 2 pF and biased from a
diode at about 20 uA, takes out about that current until the loop catches up. The 800 uA error
amplifiers and the 0.6 mA sinks raise the DC power at tt from 154.3 to 162.2 mW (power bench,
``signoff sim`` of 9978986). A wider or longer
pass device was tried (4 mm at 0.45 um, 4 mm at 0.9 um) and was worse, because its drain
capacitance to VCC grew faster than its output resistance. Larger ladder capacitors (2 pF on the
follower bases, the collector reference and the keep-alive node), 3 pF from the mirror sources'
gate line to VCC and a filter on the copy cascode's gate held the bases better, but they slowed
the bias after a late IREF ("Bias slowed after a late IREF"), so they are not in.

With all of it in, the push_step bench gives 349, 563 and 501 MHz/V at tt, ss_cold and ff_hot
(``signoff sim`` of f2e322d, extracted core, twin runs at 0.5 ps): peaks of +3.49 MHz 10 ns after
the step, +5.63 MHz at 0.4 ns and -5.01 MHz at 1.6 ns, against a spread of 0.31 to 0.41 MHz over
the last 5 ns of each pair. So ss_cold misses the row's 500 MHz/V and ff_hot meets it by less than
the spread. The sink is a compromise between the corners. Its transconductance is about 4 mS at
each of them, while the pass device's output conductance is 1.3 mS at tt and 4.1 mS at ss_cold,
so it over-cancels at ff_hot, where the peak is negative, and leaves ss_cold with a positive peak
in the first nanosecond. A sink half as wide gave +294, +690 and +258 MHz/V (``signoff sim`` of
e66af69). With the larger ladder capacitors that the late-IREF power-up could not afford, the
bench gave -324, +471 and -456 MHz/V (of 99348bf), so the ladder's share at ss_cold is about
90 MHz/V. At ss_cold the buffer regulator has 0.21 V across its pass device, in the linear
region, so its loop crosses unity near 8 MHz and the buffer rail follows a share of the step for
tens of ns. That sets the slow part at ss_cold, about 2.5 MHz for the first 5 ns. No fix inside
the regulator has gone in, because the buffer rail's level, 1.21 times vcolref, is set by the
buffer's sense divider and the cascode's headroom.

Regulators held off during a supply ramp
----------------------------------------
With 15 pF from the pass gate to VCC, the stress bench's supply ramp (3.6 V, TUNE at 1.6 V, code 7,
IREF at 30 ns) gave 1.315 V between drain and gate of the bit 2 band switch at ff_hot, over the
1.3 V of lv_ramp (``signoff sim`` of 13f36db). The gate followed VCC up, so the pass device stayed
off, and the reference came up only with the ladder's keep-alive, which the new capacitors on the
keep-alive node and on the hv cascode gate rail had slowed. At 40 ns the rail was at 3 mV and
vcolref at 0.47 V (scratch run). When IREF arrived, the tails pulled the emitters down from
0.25 V, and the bank MIMs dragged the switch drains to -67 mV under a gate at 1.26 V. An NMOS from
each pass gate to its rail, its gate at 0.65 VCC, now turns the pass device on until the rail is
about 1.5 V at 3.6 V, and is off in regulation (0.3 pA at ff_hot). The keep-alive node has no
capacitor and the hv cascode gate rail is back at 2 pF. In the same scratch ramp the rail then
reaches 1.47 V and the switch drains stay at or above 0 V.

Bias slowed after a late IREF
-----------------------------
With 2 pF on the ladder's follower bases, collector reference and keep-alive node, 8 pF on the
hv cascode gate rail, 3 pF from the mirror sources' gate line to VCC and the copy cascode's gate
behind 20 kohm and 1 pF, the power-up bench gave 407.5% at tt (``signoff sim`` of 1513362): with
IREF 150 ns after VCC, the core tail was at 1.58 mA against its 0.31 mA trickle at 300 ns, and
vcolref at 2.85 V against 2.20 V. The helper's 2 kohm drain filter had fallen to 0.9 V when IREF
arrived, because the helper charged every mirror base through it, and the ladder overshot and
settled over hundreds of ns. A diode-connected hv PMOS from VCC to the helper's drain now carries
that charging current and is off in operation. An npn13G2 diode there first stopped the stress
bench's operating point at 3.6 V at tt and ss_cold with 'gmin stepping failed' (``signoff sim``
of c7b65d0), as the HBT's self-heating does near zero current. Scratch runs of the IREF-late case at tt then showed each
capacitor on its own holding a ladder tap 2 to 3.4% off at 300 ns, and none of the larger ones
is in. 0.7 pF on the two follower bases keeps every tap within 0.6% at 300 ns in the same
scratch run, and holds the bases through a supply step about a third as well as 2 pF.

Regulator margin without the Miller capacitor
---------------------------------------------
With the Miller capacitor gone and a 40 pF rail capacitor behind 30 ohm, the stability bench gave
the buffer regulator 12 degrees at tt and the core regulator 36 degrees. The buffer rail is sensed
through the buffer's 21 kohm and 100 kohm divider, whose output carries the error amplifier's
input capacitance, a pole near the loop's crossing. A 1 pF capacitor from each regulator's rail to
its sense input now sets the divider's ratio at high frequency as well. It does nothing in the core
regulator, whose rail is its sense input. With the 80 pF capacitor behind 60 ohm, the 800 uA error
amplifier and 15 pF from the gate to VCC, the margins are 50.1 to 54.9 degrees for the core regulator and 48.7 to
86.9 degrees for the buffer's over the three corners (``signoff sim`` of f2e322d).
Highest band code not starting with a light emitter
---------------------------------------------------
The re-plan took the bank off the emitters to leave them light, expecting more loop gain. In
scratch runs of the whole circuit on the schematic core with the bank on the bases at the plan's
sizes, code 7 at TUNE 1.6 V did not start at tt, and a 1.8 times larger bank left it further off.
Small-signal admittance across the bases (``.ac`` at the operating point, differential) gave
+0.16 mS for code 7 at TUNE 1.6 V, and -1.40 mS with 10 fF more on each emitter. The pair's
negative conductance at the base goes as gm Cbe Ce / (Cbe + Ce)^2, which peaks where the emitter
capacitance equals Cbe, and at the top of the tune range the light emitter lies well under it,
while the bank's on-state loss adds about 0.3 mS a side for each femtofarad of step. The emitter
now keeps a 60 um varactor and a 2.5 um fixed MIM between the emitters, and the core tail went
from 28 to 34 mA; code 7 starts at tt at both tune ends (``make code-map``).

Mid-tune frequency still moving at 2.9 ns with a large varactor MIM
--------------------------------------------------------------------
With a 60 um varactor behind a 17 um MIM, ``signoff sim signoff/vco122.toml top --corner ss_cold``
failed its settled run: code 0 at TUNE 0.9 V moved by -24.3 MHz between the windows ending at 2.4
and 2.9 ns. The swing rectifies charge on the varactor gate, which relaxes through the 1 kohm gate
feed into the MIM and the varactor (about 0.6 ns), and on the C-V step the frequency follows the
gate by about 30 GHz/V. Under that lies a slower drift of about 8 MHz a window from the pair's
self-heating. Scratch runs at ss_cold gave -26.5, -16.5, -12.4, -8.8 and -6.1 MHz for MIMs of 17,
15, 14, 13 and 12 um. The MIM is now 13 um, which costs about a quarter of each code's span.

Coverage and output power of the re-planned tank
------------------------------------------------
The tank was re-planned to close the coverage rows: band bank between the bases, emitter kept for
the varactors, and the span, steps and reach budgeted together (architecture, "Frequency plan").
Each attempt below gives its figures at TUNE 0.2 and 1.6 V. Attempts 1 to 3 are scratch runs of the
whole circuit on the schematic core with estimated wiring loads (4 fF from each base to ground,
2 fF base to emitter, 6 fF emitter to ground, 4 fF emitter to the rail, 3 fF emitter to the
varactor gate), attempt 4 on the extracted core without the wiring inside it, and attempts 5 to 7
on the extracted core with its wiring (``make wired``). Scratch runs are 1.4 ns at 0.1 ps with seed
1701 + code.

.. list-table::
   :header-rows: 1
   :widths: 4 38 58

   * - No.
     - Tank
     - Result
   * - 1
     - The plan: bank MIMs 1.25, 1.75 and 2.5 um with switches of 4, 8 and 16 um, varactor 30 um
       behind a 16 um MIM, no fixed MIM, 28 mA, 14 fF buffer coupling
     - tt code 0 from 125.77 to 133.84 GHz with +1.69 and +1.20 dBm, code 7 from 121.56 GHz,
       so a reach of 4.2 GHz against 14.8 GHz less the span; code 7 at TUNE 1.6 V does not start
   * - 2
     - Bank twice as large, varactor 39 um behind 20 um, 7.4 fF coupling
     - tt code 0 from 123.25 to 131.17 GHz, reach 7.8 GHz, but code 7 at TUNE 1.6 V does not
       start, and code 0 at TUNE 0.2 V gives -1.88 dBm. A 24 mA buffer tail moved the output by
       under 0.1 dB, and a 20 mA core tail cost 3.2 dB.
   * - 3
     - Varactor 52 um behind 24 um, bank MIMs 1.53, 1.95 and 2.78 um, 14 fF coupling, 28 mA
     - every code spans 10.8 to 11.6 GHz at tt, 11.2 to 13.0 GHz at ss_cold and about 10.2 GHz at
       ff_hot, reach 5.3 GHz at tt, -0.7 to +1.2 dBm at tt; the band moves by -4.2 and +4.7 GHz at
       ss_cold and ff_hot. The tune bench's TUNE 0.2 V end still moved by 25 MHz at 2.4 ns.
   * - 4
     - Drawn core, varactor 52 um behind 17 um, bank 1.4 times larger
     - code 0 spans only 8.1 GHz at tt, and code 7 at TUNE 1.6 V does not start: the drawing adds
       16 fF on each varactor gate and 6 fF from base to emitter. A 2.5 um fixed MIM between the
       emitters brings code 7's small-signal conductance from -0.07 to -2.6 mS.
   * - 5
     - With the wiring inside the core: bank twice that of attempt 3, 3.5 um fixed MIM, 14.8 pH
     - code 7 at tt does not settle at TUNE 0.2 V; ss_cold code 0 reaches 123.17 GHz at TUNE
       1.6 V with -2.97 dBm at 0.9 V. 32 mA of core tail gave 1.0 to 1.5 dB more.
   * - 6
     - Varactor 60 um behind 17 um, 2.5 um fixed MIM, bank MIMs 1.88, 2.66 and 3.66 um with
       11.2, 22.4 and 44.8 um switches, 34 mA, 15 pH
     - tune bench: ss_cold code 0 from 115.99 to 125.49 GHz with -1.82 dBm in band, tt code 3
       from 117.38 to 127.06 GHz, ff_hot code 7 from 118.67 to 128.18 GHz; the top bench at
       ss_cold failed to settle (entry above)
   * - 7
     - As 6 with a 13 um varactor MIM and 15.75 pH base lines
     - see the table below

Attempt 7 is the tank as built. ``signoff sim signoff/vco122.toml BENCH --corner CORNER`` on
b880bac, extracted core with its wiring:

.. list-table::
   :header-rows: 1

   * - Bench, corner
     - Code
     - TUNE 0.2 to 1.6 V
     - Output power in band
   * - tune, tt
     - 4
     - 118.37 to 126.62 GHz
     - at least +0.59 dBm
   * - tune, ss_cold
     - 0
     - 117.28 to 125.23 GHz
     - at least -0.44 dBm
   * - tune, ff_hot
     - 7
     - 120.72 to 128.77 GHz
     - at least +1.01 dBm

Both coverage rows and the output power row are met at every corner, but only with 0.23 GHz to
spare at ss_cold and 0.28 GHz at ff_hot. The bank reaches about 4 GHz at tt, and a larger bank
stopped code 7 from starting at tt (a 1.15 times larger bank left it silent at TUNE 1.6 V), so the
span of each code carries the corner spread. The span in turn is held by the varactor MIM, which
the mid-tune settling limits.

Detector reading still rising at ss_cold
----------------------------------------
In the clean-clone ``.ci/run`` of ab1c132 the detector bench failed at ss_cold: the reading at
-10 dBm moved by 0.552 mV over its last window, against 2% of its 9.70 mV, and read 1.5 dB low.
The supply-rejection changes had put 2 pF on the source of the detector's tail cascode. The
rectified level lifts the tail node by about 14 mV, the short hv cascode's source follows its
drain by about half that, and the 2 pF then charged through the cascode with a time constant of
about 2.5 ns (scratch run of the ss_cold deck to 8 ns). That capacitor is gone; the ladder
cascode keeps its own. ``signoff sim signoff/vco122.toml detector --corner ss_cold`` of 3a27753
(schematic detector) settles at 0 and 27 C and reads within 0.33 dB.

Tune end still moving at 2.4 ns at ff_hot
-----------------------------------------
In the same CI run the tune bench failed at ff_hot: code 7 at TUNE 1.6 V moved by 11.1 MHz
between the windows ending at 1.9 and 2.4 ns. The core's rail falls by about 20 mV when the
oscillation builds up and then recovers through the regulator with a time constant of about
1 ns, still 7 mV a window at 2 ns, and the rail moves the frequency by about 1.4 GHz/V. An end
whose windows disagree at 2.4 ns now runs again to 2.9 ns and must agree there: at ff_hot it
then moves by 7.2 MHz and reads 128.737 GHz (``signoff sim`` of 3a27753, extracted core with its
wiring, 866 CPU s).

Core bench operating point on a 1 Tohm shunt
--------------------------------------------
With the 1 Tohm shunt of the whole circuit's configuration, the core bench's operating point at
ss_cold, code 0, TUNE 1.6 V failed gmin and source stepping, and with no shunt both codes at TUNE
1.6 V failed at tt. Scratch operating points of all the bench's decks converge at every corner
with a shunt of 10 or 100 Gohm, and ``signoff/vco_core.toml`` now sets 10 Gohm. The symmetry
row is met again at all three corners (0.5976, 0.5254 and 0.5613% at tt, ss_cold and ff_hot,
``signoff sim signoff/vco_core.toml core`` of 3a27753, extracted core).

Ladder late after a late IREF at ss_cold
----------------------------------------
On the merged circuit the power-up bench gave 6.86% at ss_cold (``signoff sim`` of 26321b3): 150 ns
after a late IREF the switch tap was 6.9% high and the other taps 2.2 to 2.9% high. IREF charges
its 2 pF at 100 uA, so the helper starts about 40 ns after the current arrives; it then pulled its
filtered drain down to 0.96 V, since the hv PMOS diode beside the 2 kohm filter carries little
current at ss and 0 C, and the ladder came up only at about 230 ns and overshot by up to 27%.
Scratch runs of the IREF-late deck at ss_cold, read at 300 ns:

.. list-table::
   :header-rows: 1

   * - Helper drain diode
     - Follower base capacitors
     - Worst tap
   * - hv PMOS, 10 um
     - 0.7 pF each
     - 6.9% (vsw)
   * - npn13G2, Nx = 4
     - 0.7 pF each
     - 3.1% (vsw)
   * - hv PMOS, 10 um
     - none
     - 1.4% (vsw)
   * - npn13G2, Nx = 4
     - none
     - 0.1% (vsw)

The helper's drain diode is now an npn13G2 (the stress bench's operating points at 3.6 V, which an
HBT diode there once stopped, converge at tt on 3a27753), and the follower bases lost their capacitors to ground (they now
have 1 pF to vvar, see "Ladder follower bases carrying a supply step to the varactor gates").
``signoff sim signoff/vco122.toml powerup --corner ss_cold`` of 3a27753 (extracted core) keeps
every tap within
0.74%. The buffer rail, 2.15 and 2.74% low, and the core tail's trickle, 1.98%, were still off
there; the entry "Buffer rail held low after a supply ramp by the feedthrough sink" gives their
cause and fix.

Supply-step twins on different time grids
-----------------------------------------
The push_step bench compares a run with a 10 mV supply step and its twin without it, both at a
maximum step of 0.5 ps. The solver still shortened steps on its own, to about 0.37 ps on average
at ss_cold, and it did so differently in the two runs once the step had come. At that step the
trapezoidal rule reads the tank about 0.7% low, so a few percent of difference between the twins'
grids reads as tens of MHz. In a scratch pair at ss_cold (code 0, 4 ns after the step) the
deviation jumped between +4.6 and +23.5 MHz, and with the buffer rail held by 1 uF it stayed at
+31 MHz, which no node of the circuit explained. With ``trtol=1000`` every step is 0.5 ps in both
runs, and the same pair gives a smooth course: +12.7 MHz 0.25 ns after the step, +2 MHz at 1.5 ns
and +3 to +4 MHz after that. The bench now runs with that option, and the deviation fails unless
99% of each run's steps are the fixed step. On 738b52c, ``signoff sim signoff/vco122.toml
push_step`` then gives 954, 1298 and 855 MHz/V at tt, ss_cold and ff_hot, each with a peak of
+8.5 to +12.4 MHz in the first window after the step.

Buffer rail held low after a supply ramp by the feedthrough sink
----------------------------------------------------------------
At ss_cold the power-up bench read the buffer rail 2.74% under its operating point 300 ns after
the ramp with IREF late, and the rail was still climbing at 600 ns. The gate of each regulator's
feedthrough sink hangs on 2 pF from VCC, so the ramp lifts it to about VCC. Behind 200 kohm it
leaked off over microseconds, and in a scratch run it still sat at 2.23 V against 0.85 V 240 ns
after the ramp. The sink then drew milliamperes from the rail, which the buffer's pass device,
with 0.2 V across it, could not make up. The gate resistor is now 20 kohm, so the gate settles
within about 60 ns, while a supply step still reaches the sink in full over the first tens of
nanoseconds. In scratch runs of the IREF-late case at ss_cold the buffer rail then read 1.72%
over its operating point at 300 ns, since it now overshoots as the ladder comes up. The pass
gate's capacitor to VCC went from 15 to 10 pF so that the gate recovers sooner from that
overshoot, which brought the buffer rail to 1.37%. The signoff run of 50d1dc8 gives 1.97% at
ss_cold, where the worst figure is now the core tail's trickle with IREF late (1.98% before the
change), and the buffer rail reads 1.37%. A lower buffer rail (sense ratio 1.17) gave the pass
device more room but raised the buffer rail's error to 2.95% in the same scratch case, because
the rail rises to near VCC when the ladder overshoots and then has further to fall.

DC power over 180 mW with the supply-rejection changes
------------------------------------------------------
The power bench gave 181.66 mW at tt on the merged circuit. The error amplifiers' 800 uA tails
and the two feedthrough sinks, about 0.6 mA each, had added 2.4 mA. Each sink now runs at 0.3 mA and is
twice as wide, which by the square law keeps its transconductance (not checked in a run), and
each error amplifier's tail is 600 uA. An operating point at tt then draws 54.16 mA against 54.96 mA, and
``signoff sim signoff/vco122.toml power --corner tt`` of 50d1dc8 gives 179.03 mW.

Ladder follower bases carrying a supply step to the varactor gates
------------------------------------------------------------------
With the twins on one grid, the push_step bench of 738b52c still gave +8.5 to +12.4 MHz in the
first 0.5 ns after a 10 mV step at every corner. Scratch twin pairs at ss_cold that saved the bias
nodes showed the ladder's follower bases stepping by 3 mV, through the drain capacitance of the
ladder mirror, whose gate line follows VCC. The base bias ``vbc`` followed within about 1 ns, the
base midpoint and the emitters by 1.2 to 1.6 mV, and the MIMs passed the emitters' common-mode
step to the varactor gates (+0.8 mV at 0.5 ns), which relax through their 1 kohm feed in about
0.5 ns. With ``vbc`` held by 1 uF in a scratch run, the peak fell from +12.7 to +4.5 MHz and the
early spike was gone.

Capacitors on the follower bases to ground had been taken out because they slowed the bias after
a late IREF. With 1 pF behind 10 kohm on each base, or 0.33 pF behind 33 kohm, scratch runs of
the IREF-late power-up case at ss_cold held ``vbc`` 1.8 to 2.1% off at 300 ns (against 0.25%
without them, all with a sense ratio of 1.17), and 10 pF on ``vbc`` itself held it 3.0% off,
because its 80 uA pull-down must discharge the ladder's overshoot. The bases now have 1 pF to ``vvar``, which rises with them at power-up. The follower
bases then step by 0.5 to 0.8 mV and the varactor gates by 0.1 to 0.2 mV (scratch pair at
ss_cold), and ``signoff sim signoff/vco122.toml powerup --corner ss_cold`` of 50d1dc8 reads every
ladder tap within 0.19% at 300 ns. ``signoff sim signoff/vco122.toml push_step`` of 50d1dc8 gives
253.1 MHz/V at tt and 239.1 MHz/V at ff_hot.

Buffer rail following a supply step at ss_cold
----------------------------------------------
At ss_cold the push_step bench of 50d1dc8 still gives 707.1 MHz/V: +5.6 to +6.7 MHz over the first
2 ns, then +4 to +5 MHz for the rest of the 20 ns. The buffer regulator's pass device has 0.21 V
across it at 3.0 V and works as a resistor of about 13 ohm, against the rail capacitor's 60 ohm
of series resistance, so the buffer rail takes 5 mV of a 10 mV step within 0.25 ns and 6.5 mV by
1 ns, and its loop, which crosses unity near 9 MHz there, brings it back only over tens of
nanoseconds. The buffer cascode's emitters follow the rail, and the input pair, with about 0.1 V
of collector-base bias, loads the tank differently. With the buffer rail held by 1 uF in a scratch
pair on 3a27753, the late part fell from about +4 MHz to about -1 MHz. A sense ratio of 1.17 in place of 1.21
cut the rail's share of the step to 3.8 mV and gave 488 MHz/V with the follower-base filters
described above (scratch pair, 3 ns after the step), but it held the buffer rail 2.95% off 300 ns after
a late IREF (see "Buffer rail held low after a supply ramp by the feedthrough sink") and leaves
the input pair about 0.01 V of collector-base bias. No fix has gone in.

The figure still moves with the time step. Scratch twin pairs at a fixed 0.25 ps over the first
2.5 ns after the step give a peak of +8.28 MHz at ss_cold and +2.97 MHz at tt, against +7.07 and
+2.53 MHz in the same windows at 0.5 ps, so the row misses at ss_cold at both steps and is met at
tt at both.

Frequency moving with the step on the re-planned tank
-----------------------------------------------------
``make solver-checks`` gave a 7.3 MHz shift between 0.1 and 0.05 ps on the landed tank (0c191c6)
and 19.0 MHz on the re-planned one (0e6147a), 15.3 MHz after the regulator changes (4d94f4d),
against the 10 MHz of the step rule; extracted core with its wiring, tt, code 3, TUNE 0.9 V. The
two runs read the same frequency within 1 MHz at 1.4 ns and part while the run settles, by 60.6
and 45.6 MHz from 1.4 to 2.9 ns, so the step changes how the run settles, not the period read
early. Which settling process carries the difference has not been found and no fix has gone in; the benches stay at 0.1 ps, and the
shift is listed in ``signoff/pending`` (step_check).

No band code covering the band across temperature
-------------------------------------------------
The locked corners pair slow silicon with 0 C and fast silicon with 85 C, and there each corner is
covered by one code with 0.19 and 0.35 GHz to spare. At a fixed code and TUNE the frequency falls
by 20 to 27 MHz/K on both process corners, so slow silicon at 27 C and above and fast silicon at
27 C and below are not covered. The band_edges bench holds each process corner at its own supply
at 0, 27 and 85 C (rows cover_low_temp and cover_high_temp); its figures are in
``signoff/pending``.

Scratch runs of the whole circuit of a3c63a8 with the extracted core and its wiring (1.4 ns at
0.1 ps, code 0 at TUNE 1.6 V on ss with wcs at 3.0 V, code 7 at TUNE 0.2 V on ff with bcs at
3.6 V) show where the slope comes from. Heating one group of devices by 85 K with the circuit at 0 C (``dtemp`` and
``trise`` on the instances) moves the frequency as follows:

.. list-table::
   :header-rows: 1

   * - Heated by 85 K
     - ss, code 0, TUNE 1.6 V
     - ff, code 7, TUNE 0.2 V
   * - none (0 C)
     - 125.17 GHz
     - 122.47 GHz
   * - Colpitts pair
     - -0.70 GHz
     - -0.62 GHz
   * - buffer
     - -0.23 GHz
     - -0.16 GHz
   * - varactors and band switches
     - -0.33 GHz
     - +0.42 GHz
   * - bias cells
     - +0.30 GHz
     - +0.08 GHz
   * - every device
     - -0.67 GHz
     - -0.20 GHz
   * - the whole circuit at 85 C
     - -2.03 GHz
     - -1.83 GHz

Most of the slope therefore follows the simulation temperature and not the devices' own. The kit's
npn13G2 card scales the transit time with it, tf times ((T + 273) / 300)^0.7, which is 21% more
at 85 C than at 0 C, and that charge sits in the pair's Cbe and the buffer's input. A bias with a
temperature slope cannot take it out at the band edges, where it matters: the varactor branch is
flat there (33.95 to 33.99 fF from TUNE 1.25 to 1.6 V at ss_cold, 72.7 to 71.7 fF from TUNE 0.2 to
0.35 V at ff_hot, ``doc/generated/varactor_cv.csv``).

The tuning range must then grow by about 4.1 GHz, in reach or in span. Small-signal scratch runs of
the extracted core of a3c63a8 with its wiring, on its bias network at tt (bases driven
differentially, emitters held at AC ground), give each side
96 fF without the bank, 26.5 fF more at code 0 and 38.0 fF more at code 7, so the bank's off state
costs more than twice its 11.5 fF of step. Of the off state, 8.4, 4.3 and 2.2 fF across bits 2, 1
and 0 come from the drawn coupling between the switch nodes, mostly the Metal1 contact stripes
facing each other across each gate (0.14 fF per um of finger in a scratch Magic extraction of a
lone bit 2 switch half), and the rest from the switches' junction and overlap capacitance. With that coupling set
to zero the step would still be only 16.6 fF. The loss of a switched branch per femtofarad of
step is at least w^2 Ron Coff of its switch, so reach costs the loop gain of code 7, which already
starts late at tt, and a heavier varactor costs it as well. The attempts, each a scratch run of
a3c63a8 with the extracted netlist's devices resized:

.. list-table::
   :header-rows: 1
   :widths: 4 38 58

   * - No.
     - Change
     - Result
   * - 1
     - Bank MIM areas and switch widths doubled, base lines 12.5 pH
     - tt code 0 reaches 128.55 GHz at TUNE 1.6 V (+0.65 dBm), but code 7 does not oscillate at
       tt or at ff and 0 C at either tune end, and code 0 does not oscillate at ss and 85 C at
       TUNE 1.6 V. At 15.75 pH the same bank put tt code 0 at 118.42 GHz.
   * - 2
     - Varactor 80 um behind a 16 um MIM, base lines 14.5 pH
     - tt code 0 spans 119.69 to 129.41 GHz (9.7 GHz against 8.0), with -3.33 dBm at TUNE 0.2 V;
       ss, 85 C, code 0 reaches 123.73 GHz (-6.73 dBm); ff, 0 C, code 7 starts at 121.23 GHz
       (-0.66 dBm); code 7 at tt has not settled by 1.4 ns at TUNE 0.2 V
   * - 3
     - As 2, with bank MIM areas 1.3 times larger and the switches as built, base lines 14.0 pH
     - ff, 0 C, code 7 starts at 119.10 GHz (-1.99 dBm), but code 7 at TUNE 1.6 V and tt code 4
       at TUNE 0.2 V still grow at 1.4 ns; ss, 85 C, code 0 reaches only 122.95 GHz (-7.14 dBm)
       and does not oscillate at TUNE 0.2 V

None covers both ends, and each costs output power at ss and 85 C, where the pout row's crossing
already misses (``crossed_ss_hot``). The core tail that would pay for more loop gain is held by the
DC power row, 179.03 mW against 180 mW. The tank is unchanged, and the two rows stand in
``signoff/pending``.

At ss and 85 C the core mirror's output units also run at 75 mV of Vce (0.127 V on their
collectors over 0.051 V of degeneration), and the core tail falls from 33.7 mA at 0 C to 30.0 mA
(scratch operating points of the whole circuit of a3c63a8, extracted core with its wiring, code 0,
TUNE 1.6 V, 3.0 V), which adds to the power lost there.

Operating point failing at ff, 3.6 V and 27 C
---------------------------------------------
The first band_edges run at ff, 3.6 V and 27 C stopped in its first transient: gmin and source
stepping failed and the transient's own operating point ended with 'timestep too small' at the
reference HBT of ``ibias``. The seeded tank noise took its first sample at 0 s, so that operating
point carried a 9 uA current across the bases, and the same deck with that sample at zero
converged. The noise now starts from zero, and the rest of its seeded sequence is unchanged. The
next run at that corner then failed in the same way at code 7 and TUNE 0.2 V, with no kick. That
deck converges with a 10 Gohm shunt on every node and not with 100 Gohm or with more gmin and
source steps, so ``signoff/vco122.toml`` now sets 10 Gohm in place of 1 Tohm, as the core's own
configuration does.

Band-edge runs that gave no figure
----------------------------------
The band_edges bench first stopped at three of its nine points. At ss, 3.0 V and 85 C its code
search began at code 3, which gives -31.6 dBm at 1.4 ns, and stopped before it tried the highest
band. A code that gives no steady oscillation now sends the search to code 0, which carries no
switched bank loss and so starts wherever any code does. At ff, 3.6 V and 0 C the TUNE 1.6 V end
of code 7 moved by 18.0, 10.9, 6.4 and 2.5 MHz between windows ending at 1.9, 2.4, 2.9, 3.4 and
3.9 ns (scratch run of a3c63a8, extracted core with its wiring), so an end of this bench that is
still moving at 2.4 ns runs again to 3.4 ns. The third stop was the operating point at ff, 3.6 V
and 27 C (entry above).

At ss, 3.0 V and 85 C the bench still gives no figure. Code 0 at TUNE 0.2 V grows from 153 to
163 mV peak between 1.0 and 2.2 ns (``signoff sim`` of 7993814) and changes by 2.82% between the
halves of its last window at 2.4 ns, against the 1% that a measurement accepts (clean-clone
``.ci/run`` of 3776b93). Both rows read as not measured there, and the scratch figures above stand
in for them.

DC power over 180 mW with 100 uA into IREF
-------------------------------------------
The test board drove IREF with 100 uA beside 1 Mohm to ground. At the pin's 1.74 V the resistor
took 1.74 uA, so 98.26 uA reached the pin, the mirror units ran at 0.986 mA, and the dc_power row
read 179.03 mW. The board, the detector deck and the TUNE bandwidth deck now give the source
1 Gohm. With 100 uA into the pin and the units at 1.00 mA, the power bench gave 182.19 mW at tt,
and an operating point drew 55.11 mA: 34.38 mA on the core rail, 16.24 mA on the buffer rail and
4.49 mA in the regulators, the ladder, ``ibias`` and the detector, against the 3 mA that the
architecture's power table gives those (scratch ``signoff sim`` runs of 888e7eb on the new board,
one corner each, as are the attempts).

Three attempts were left out:

1. The ladder feed from 0.4 to 0.1 mA, the hv gate rail at half current and the error
   amplifiers' tails from 600 to about 400 uA: 0.83 mA less. The buffer regulator's margin fell
   from 50.5 to 48.2 deg at ff_hot (46.2 deg with the tails near 300 uA), and push_step read
   1185 MHz/V at ss_cold and 454 MHz/V at tt, against 954 and 430 MHz/V without the change.
2. The ladder and gate rail as in 1 and the feedthrough sinks at half width: 0.82 mA less, but
   powerup read 2.09% at ss_cold (the buffer rail 150 ns after a late IREF), over its 2%.
3. The buffer tail at 15 units: 1.00 mA less and 178.87 mW (clean-clone ``.ci/run`` of
   57f8f1f), with 0.1 to 0.35 dB less output power, but every code rose by 40 to 170 MHz. Code 7
   at ff, 3.6 V and TUNE 0.2 V started at 122.63 GHz at 0 C and 121.95 GHz at 27 C, against
   122.46 and 121.80 GHz with 16 units (1.9 ns runs), so the listed cover_low_temp miss grew by
   12% and 18% of its shortfall.

The push_step figure at ss_cold is not settled against small changes of the circuit: with the
tails unchanged, the 1 Gohm board gave 954 MHz/V, a board with 1 Mohm and its source raised by
the resistor's share gave 1159 MHz/V, and the old board gives 728.1 MHz/V as before.

Every figure of the project had been made with the units at 0.986 mA, so the reference's
degeneration now sets that current with 100 uA into the pin (``Xrref``, rppd from 3.66 to
3.55 um). An operating point at tt draws 54.148 mA against 54.158 mA on the old board, and the
core rail 33.773 against 33.779 mA. The power bench gives 178.99 mW at tt (clean-clone ``.ci/run``
of 2e44c5c), and every code at TUNE 0.2 and 1.6 V draws 54.18 to 54.35 mA, at most 179.35 mW or
179.53 mW with the IREF pin (scratch 1.9 ns runs of 2e44c5c at tt). ``make tune-port``, ``make
vce-table`` and the typical detector curve were made again on 2e44c5c. The records that ``make
code-map``, ``make crossed-corners``, ``make solver-checks`` and ``make push-step-check`` wrote on
earlier commits were not: they were made at these currents, with 1 Mohm in place of 1 Gohm on the
pin.

Base jumper 0.235 um from the emitter strip
-------------------------------------------
The base jumper's Metal2 to Metal5 ran 0.235 um under the emitter strip, over 3.72 um on each
side. Both lines are wider than 0.39 um, so the kit's rule Mn.e asks for 0.24 um. Neither the
kit's KLayout deck (``run_drc.py`` of ihp-sg13g2 0.3.0) nor the drc check of ``signoff run``
reported it. The deck checks each metal against its own wide part; the same check in KLayout's
Python finds nothing with its edge pairs shielded, as the deck runs it, and both places on each
of the four levels without shielding, as does a plain space check over a projected run of more
than 1 um. The jumper's Metal2 to Metal5 now stop 0.24 um under the strip
(``jumper_top`` in ``layout/vco_core.tcl``, 5 nm lower), and the vias under them stay where they
were. The extracted base-to-emitter wire capacitance fell from 6.69 to 6.62 fF a side, and code 4
at tt rose by 15 MHz, from 118.319 to 118.333 GHz at TUNE 0.2 V and from 126.578 to 126.594 GHz
at 1.6 V (scratch ``signoff sim`` runs of the tune bench on 8486ac4 and on the change).
