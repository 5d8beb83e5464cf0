* Cascode output buffer
.include lines.spice
.subckt buffer gnd inp inn vbb tailb outp outn rail sense

* Tank taps
* The base lines resonate most of the input pair capacitance at 123 GHz, so the small
* coupling capacitors still swing the bases and the tank sees about 7 fF per side.
XCcp inp bp cap_cmim w=3u l=3u               $ 14 fF, sets drive and tank load
XCcn inn bn cap_cmim w=3u l=3u               $ 14 fF, sets drive and tank load
XLbp bp bias lline l=70p                     $ peaks the base node below resonance
XLbn bn bias lline l=70p                     $ peaks the base node below resonance

* Base bias
* The base lines meet at a virtual ground of the differential mode. The series resistor
* damps the common mode, which with the tail's capacitance otherwise oscillates near 117 GHz.
XRcm bias biasc gnd rsil w=2u l=7u           $ about 25 ohm, common-mode damping
XCbias biasc gnd cap_cmim w=15u l=15u        $ 340 fF, AC ground behind the damping
XRbias biasc vbb gnd rppd w=1u l=2u           $ about 600 ohm, isolates the ladder tap

* Cascode pair
XQ1 ep bp tailb gnd npn13G2 Nx=4             $ peak fT near 8 mA per side
XQ2 en bn tailb gnd npn13G2 Nx=4             $ peak fT near 8 mA per side
XQ3 cp cbase ep gnd npn13G2 Nx=4             $ matches the input pair current density
XQ4 cn cbase en gnd npn13G2 Nx=4             $ matches the input pair current density
XRcas rail cbase gnd rppd w=2u l=2u          $ about 300 ohm, isolates the base decoupling from the rail
XCcas cbase gnd cap_cmim w=10u l=10u         $ 150 fF, AC ground of the cascode bases

* Second harmonic traps
* The pair's diffusion charge gives a 246 GHz common-mode current that would add about
* 0.13 V to the collector peaks, so each collector has a series trap to ground.
XCtp cp tp cap_cmim w=2.5u l=2.5u            $ 9.8 fF, series resonance at 246 GHz
XCtn cn tn cap_cmim w=2.5u l=2.5u            $ 9.8 fF, series resonance at 246 GHz
XLtp tp gnd lline l=44p                      $ series resonance at 246 GHz
XLtn tn gnd lline l=44p                      $ series resonance at 246 GHz

* Rail sense
* The rail's regulator holds sense on the core's collector reference, so the rail sits at
* 1.21 times that ground-referred tap, about 2.65 V, whatever the supply.
XRsense1 rail sense gnd rhigh w=0.5u l=7.72u  $ 21 kohm
XRsense2 sense gnd gnd rhigh w=0.5u l=36.8u   $ 100 kohm

* Collector feed
XLchp cp feed lline l=25p                    $ tunes out collector and trap capacitance
XLchn cn feed lline l=25p                    $ tunes out collector and trap capacitance
XRfeed rail feed gnd rsil w=10u l=5u         $ 3.5 ohm, parts the feed decoupling from the rail's
XCfeed feed gnd cap_cmim w=26u l=26u         $ 1 pF, AC ground at the feed

* Output match
* The series lines and the shunt capacitor present about 25 ohm per side to the collectors,
* which keeps the collector peak near 0.25 V at +2 dBm.
XLsp cp outp lline l=12p                     $ series arm of the low-pass match
XLsn cn outn lline l=12p                     $ series arm of the low-pass match
XCout outp outn cap_cmim w=3.5u l=3.5u       $ 19 fF, shunt arm of the low-pass match
.ends buffer
