* Collector rail regulator
.subckt vreg vcc gnd vref rail sense

* Pass device
* 2 mm at L = 0.45 um carries 30 mA with 0.7 V across it at ss_cold, with about 1.3 V of Vsg.
Xpass rail gate vcc vcc sg13_hv_pmos w=2000u l=0.45u ng=200

* Error amplifier
* The sensed rail drives the diode side of the mirror, so a rising rail raises the pass gate.
Xnin1 diode sense common gnd sg13_hv_nmos w=10u l=1u ; rail input
Xnin2 gate vref common gnd sg13_hv_nmos w=10u l=1u ; reference input
Xpload1 diode diode vcc vcc sg13_hv_pmos w=10u l=1u ; mirror load, diode side
Xpload2 gate diode vcc vcc sg13_hv_pmos w=10u l=1u ; mirror load, output side
* A 200 uA tail slews the pass gate through its 1.4 V range in about 40 ns, so the rail
* recovers when IREF arrives late and the 28 mA tail appears on it at once.
Xrtail common gnd gnd rhigh w=0.5u l=2.2u ; 200 uA, the inputs' common source sits one Vgs under the rail

* Compensation
* The Miller capacitor makes the gate pole dominant and pushes the rail pole out to about
* gm of the pass device over the rail capacitance.
Xcmiller gate rail cap_cmim w=26u l=26u ; 1 pF
Xcrail rail gnd cap_cmim w=63u l=63u ; 6 pF, AC ground of the collectors

* Minimum load
* The bleed keeps the loop closed while the core tail is off, as with IREF absent.
Xrbleed rail gnd gnd rhigh w=0.5u l=73.5u ; 200 kohm
.ends vreg
