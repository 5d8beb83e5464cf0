* detector
.subckt detector vcc gnd outp outn idet vdet

* Rectifier, two push-push pairs on OUTP and OUTN
* Nx=1 keeps the junction capacitance on the output low; four instances average the area mismatch.
XQ1 vcc base1 emit12 gnd npn13G2 Nx=1
XQ2 vcc base2 emit12 gnd npn13G2 Nx=1
XQ3 vcc base3 emit34 gnd npn13G2 Nx=1
XQ4 vcc base4 emit34 gnd npn13G2 Nx=1

* Coupling, 16 fF each
* Large against the base so each base sees most of the single-ended swing, small enough that the
* load stays under 0.5 dB of output power at ss_cold, where the junctions are largest.
XC1 outp base1 cap_cmim w=3.3u l=3.3u
XC2 outn base2 cap_cmim w=3.3u l=3.3u
XC3 outp base3 cap_cmim w=3.3u l=3.3u
XC4 outn base4 cap_cmim w=3.3u l=3.3u

* Base feeds from the load node, 5 kohm
* Higher values isolate the bases better but slow the settling of the coupling caps.
XRB1 sense base1 gnd rppd w=0.5u l=9.35u
XRB2 sense base2 gnd rppd w=0.5u l=9.35u
XRB3 sense base3 gnd rppd w=0.5u l=9.35u
XRB4 sense base4 gnd rppd w=0.5u l=9.35u

* Rectifier degeneration, 5.6 kohm each
* Sets the steering range so the pair does not saturate below +5 dBm.
XRE1 emit12 idet gnd rppd w=1u l=21.3u
XRE2 emit12 idet gnd rppd w=1u l=21.3u
XRE3 emit34 idet gnd rppd w=1u l=21.3u
XRE4 emit34 idet gnd rppd w=1u l=21.3u

* Replica, diode side of the mirror
XQ5 sense ref5 refe56 gnd npn13G2 Nx=1
XQ6 sense ref6 refe56 gnd npn13G2 Nx=1
XQ7 sense ref7 refe78 gnd npn13G2 Nx=1
XQ8 sense ref8 refe78 gnd npn13G2 Nx=1

* Replica base feeds, matched to the rectifier
XRB5 sense ref5 gnd rppd w=0.5u l=9.35u
XRB6 sense ref6 gnd rppd w=0.5u l=9.35u
XRB7 sense ref7 gnd rppd w=0.5u l=9.35u
XRB8 sense ref8 gnd rppd w=0.5u l=9.35u

* Replica degeneration, matched to the rectifier
XRE5 refe56 idet gnd rppd w=1u l=21.3u
XRE6 refe56 idet gnd rppd w=1u l=21.3u
XRE7 refe78 idet gnd rppd w=1u l=21.3u
XRE8 refe78 idet gnd rppd w=1u l=21.3u

* Output load, 1.8 kohm rsil and 0.7 kohm rppd
* RF raises the rectifier's share of idet and starves the replica, so the load node rises toward VCC.
* With no RF the replica carries half of idet, which holds the rectifier Vce near 0.5 V plus one Vbe.
* The rsil share gives the load about +2300 ppm/K, which offsets most of the 1/T fall of the
* rectified voltage at low power without overcorrecting it at high power.
XRTOPSIL vcc vtop gnd rsil w=0.5u l=128u
XRTOPPPD vtop sense gnd rppd w=1u l=2.4u

* Hold capacitor, 96 fF to VCC
XCH sense vcc cap_cmim w=8u l=8u ; 7 ohm at 244 GHz against 2.5 kohm

* Output follower
* The follower takes the 0.2 pF tester and the mux off the 2.5 kohm load, which halves the
* settling time of TEST. Its Vbe is the same in both readings and drops out of the difference.
XQ9 vcc sense vdet gnd npn13G2 Nx=1 ; 0.1 mA, Vce under 1.4 V because the load node sits near VCC
XRF vdet gnd gnd rppd w=0.5u l=38.5u ; 20 kohm, keeps the follower on while TEST falls
.ends detector
