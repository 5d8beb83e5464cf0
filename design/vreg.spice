* Collector rail regulator
.subckt vreg vcc gnd vref rail sense

* Pass device
* 2 mm at L = 0.45 um carries 30 mA with 0.7 V across it at ss_cold, with about 1.3 V of Vsg.
Xpass rail gate vcc vcc sg13_hv_pmos w=2000u l=0.45u ng=200

* Error amplifier
* The sensed rail drives the diode side of the mirror, so a rising rail raises the pass gate.
Xnin1 diode sense common gnd sg13_hv_nmos w=40u l=1u ; rail input
Xnin2 gate vref common gnd sg13_hv_nmos w=40u l=1u ; reference input
Xpload1 diode diode vcc vcc sg13_hv_pmos w=40u l=1u ; mirror load, diode side
Xpload2 gate diode vcc vcc sg13_hv_pmos w=40u l=1u ; mirror load, output side
Xrtail common gnd gnd rhigh w=1u l=1.1u ; 800 uA

* Feed the sense node forward
* Where the rail is sensed through a divider, this sets its ratio at high frequency too, so the
* divider adds no pole to the loop. Where rail and sense are one node it does nothing.
Xcsense rail sense cap_cmim w=26u l=26u ; 1 pF

* Hold the pass gate on VCC
Xcgate gate vcc cap_cmim w=73u l=73u ; 8 pF

* Rail capacitor
Xcrail rail gnd cap_cmim w=36u l=36u ; 2 pF
Xresr rail esr gnd rsil w=5u l=32.1u ; 45 ohm
Xcesr esr gnd cap_cmim w=230u l=230u ; 40 pF

* Minimum load
* The bleed keeps the loop closed while the core tail is off, as with IREF absent.
Xrbleed rail gnd gnd rhigh w=0.5u l=73.5u ; 200 kohm
.ends vreg
