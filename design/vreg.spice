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
Xrtail common gnd gnd rhigh w=1u l=1.47u ; 600 uA, the inputs' common source sits one Vgs under the rail

* Start the pass device
* The gate's capacitor to VCC holds the pass device off while VCC ramps, and the reference comes
* up only with the ladder. Until the rail reaches 0.65 VCC less a threshold, this pulls the gate
* towards the rail. In regulation its gate sits at or below its source, and it is off.
Xrstart1 vcc start gnd rhigh w=0.5u l=128.7u ; 350 kohm
Xrstart2 start gnd gnd rhigh w=0.5u l=239u ; 650 kohm
Xnstart gate start rail gnd sg13_hv_nmos w=20u l=0.45u ng=2

* Feed the sense node forward
* Where the rail is sensed through a divider, this sets its ratio at high frequency too, so the
* divider adds no pole to the loop. Where rail and sense are one node it does nothing.
Xcsense rail sense cap_cmim w=26u l=26u ; 1 pF

* Hold the pass gate on VCC
* A Miller capacitor to the rail would make the pass device a follower at high frequency and
* hand a fast supply step to the rail. Tied to VCC, the gate keeps its Vsg through the step,
* so the pass device stays a current source and the rail capacitor holds the rail.
* 10 pF rather than 15 lets the gate recover sooner after a late IREF has driven it low, and
* the gate still follows a 10 mV supply step within 0.5 mV.
Xcgate gate vcc cap_cmim w=82u l=82u ; 10 pF

* Rail capacitor
* The loop's dominant pole is at the gate. The series resistor puts a zero near 33 MHz, which
* gives the loop its margin, and limits the rail's impedance to 60 ohm above it.
Xcrail rail gnd cap_cmim w=63u l=63u ; 6 pF
Xresr rail esr gnd rsil w=5u l=42.9u ; 60 ohm
Xcesr esr gnd cap_cmim w=230u l=230u ; 80 pF

* Cancel the supply's feedthrough
* A supply step drives extra current through the pass device, by its output conductance and
* because its gate follows VCC only through a capacitive divider. The sink takes out about
* that current, its gate coupled to VCC, until the loop has caught up. It runs wide at 0.3 mA,
* for the transconductance of a sink half as wide at twice the current.
* The gate's 20 kohm lets the charge that a supply ramp puts on the 2 pF leak off within about
* 60 ns. Behind 200 kohm the gate still sat 1.4 V high 240 ns after the ramp, and the sink then
* held the buffer rail under its level.
Xrffd rail ffd gnd rhigh w=0.5u l=96u ; 280 kohm, about 5 uA into the diode
Xnffd ffd ffd gnd gnd sg13_hv_nmos w=4u l=0.45u ; diode
Xrffb ffd ffg gnd rhigh w=0.5u l=7.35u ; 20 kohm
Xcff vcc ffg cap_cmim w=36u l=36u ; 2 pF
Xnff rail ffg gnd gnd sg13_hv_nmos w=240u l=0.45u ng=24 ; sink, sixty times the diode

* Minimum load
* The bleed keeps the loop closed while the core tail is off, as with IREF absent.
Xrbleed rail gnd gnd rhigh w=0.5u l=73.5u ; 200 kohm
.ends vreg
