* Core bias network
.subckt corebias rail bmid vbc tail vvar vsw tune b2 b1 b0 gatep gaten well sw0p sw0n sw1p sw1n sw2p sw2n gate0 gate1 gate2 gnd

* Collector decoupling
* The collectors sit straight on the regulated rail, which holds them at AC ground.
Xcrail rail gnd cap_cmim w=30u l=30u

* Common-mode damping
* The base lines meet at bmid and the emitter lines at tail. Both are virtual grounds for the
* differential mode, so these resistors load only the common mode, which otherwise oscillates.
Xrcm bmid vbc gnd rsil w=2u l=11u
Xrsnub tail snub gnd rsil w=2u l=8u
Xcsnub snub gnd cap_cmim w=26u l=26u

* Varactor well
* The kit's four-terminal varactor has no well-to-substrate junction, so the well would float at
* twice the oscillation frequency. The MIMs give its common-mode charge a return, as the well
* junction and a tap capacitor do on silicon. 1 Mohm and 30 pF filter the vvar tap above 5 kHz,
* so neither its noise nor a supply step reaches the varactors, and the 1.2 uA that charge them
* at power-up moves vvar by under 4 mV.
Xrwell vvar well gnd rhigh w=0.5u l=367.6u ; 1 Mohm
Xcwell1 well gnd cap_cmim w=100u l=100u ; 15 pF
Xcwell2 well gnd cap_cmim w=100u l=100u ; 15 pF

* Varactor gate feed
* The gates sit at 0.45 TUNE + 0.35 vvar, so that the C-V step falls near TUNE 0.9 V and the
* top of the tune range stops short of accumulation, where the capacitance would rise again.
* 1 Mohm from TUNE keeps its current under 1 uA, and the divider keeps the gate oxide under
* 1 V when TUNE is high before vvar comes up.
Xrtune tune gatemid gnd rhigh w=0.5u l=368u
Xrtgnd gatemid gnd gnd rhigh w=0.5u l=812u
Xrtvar vvar gatemid gnd rhigh w=0.5u l=478u

* Compensate the divider
* The MIMs split TUNE in the resistors' ratio, 0.45, so the response from TUNE is flat to the
* 30 MHz that its 5 pF makes with a 1 kohm source. The vvar share has no capacitor of its own
* and is filtered above 16 kHz. The ground side is 0.9 pF short of 0.55 of the total, for the
* gates' MIMs and varactors.
Xctune tune gatemid cap_cmim w=77.5u l=77.5u ; 9.0 pF
Xcgnd gatemid gnd cap_cmim w=82u l=82u ; 10.1 pF
Xrgp gatemid gatep gnd rppd w=0.5u l=1.9u ; 1 kohm, about 80 times the varactor's reactance
Xrgn gatemid gaten gnd rppd w=0.5u l=1.9u

* Band switch bias
* Each switch gate has 200 fF to ground behind 5 kohm, so that the drain swing does not
* ride on top of vband and push the gate oxide past its limit. The drains sit on the bank's
* smallest nodes, so their resistors are short rhigh strips of about 20 kohm, which add
* little capacitance to a bit's off state.
Xrg0 b0 gate0 gnd rppd w=0.5u l=10u
Xcg0 gate0 gnd cap_cmim w=11.5u l=11.5u
Xr0p sw0p vsw gnd rhigh w=0.5u l=7u
Xr0n sw0n vsw gnd rhigh w=0.5u l=7u
Xrg1 b1 gate1 gnd rppd w=0.5u l=10u
Xcg1 gate1 gnd cap_cmim w=11.5u l=11.5u
Xr1p sw1p vsw gnd rhigh w=0.5u l=7u
Xr1n sw1n vsw gnd rhigh w=0.5u l=7u
Xrg2 b2 gate2 gnd rppd w=0.5u l=10u
Xcg2 gate2 gnd cap_cmim w=11.5u l=11.5u
Xr2p sw2p vsw gnd rhigh w=0.5u l=7u
Xr2n sw2n vsw gnd rhigh w=0.5u l=7u
.ends corebias
