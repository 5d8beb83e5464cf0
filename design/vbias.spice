* Base bias ladder
.subckt vbias vcc gnd ilad vbc vcolref vbb vvar vsw

* Mirror the ladder currents from ilad
* Units are 48u/2u for 20 uA, wide enough to stay saturated with 0.25 V across them at 3.0 V.
Xpin ilad ilad vcc vcc sg13_hv_pmos w=960u l=2u ng=60 ; input, 0.4 mA from ibias
Xpbranch nbb ilad vcc vcc sg13_hv_pmos w=120u l=2u ng=8 ; 50 uA into the follower branch
Xpcascfeed casref ilad vcc vcc sg13_hv_pmos w=312u l=2u ng=19 ; 130 uA into the vcolref branch
Xpcasc vcolref ilad vcc vcc sg13_hv_pmos w=480u l=2u ng=30 ; 200 uA for the vcolref shunt
Xpsink nref ilad vcc vcc sg13_hv_pmos w=48u l=2u ng=3 ; 20 uA reference for the hv NMOS sinks
Xpsense alive ilad vcc vcc sg13_hv_pmos w=96u l=2u ng=6 ; 40 uA, pulls alive to VCC

* Keep the ladder alive without IREF
* The keep-alive is switched off while the mirror runs, so its supply dependence does not
* reach the taps. With IREF absent it holds the taps near their values.
Xralive alive gnd gnd rhigh w=0.5u l=67.6u ; 200 kohm, alive low without IREF
Xpalive keep alive vcc vcc sg13_hv_pmos w=4u l=0.45u ; switch
Xrkeep1 keep nbb gnd rhigh w=0.5u l=5.02u ; 15 kohm
Xrkeep2 keep casref gnd rhigh w=0.5u l=10u ; 30 kohm, holds vcolref about 0.3 V under its level without IREF, so the unloaded rail keeps the pair under 1 V of Vce

* Ladder
* The rsil drops give vvar a small drift and vbc a slight positive one, so the core tail
* node keeps 0.7 V when hot. The rppd share sets the corner spread.
Xrsw vsw gnd gnd rsil w=0.5u l=55.39u ; 0.1 V switch tap
Xqdiode ndiode ndiode vsw gnd npn13G2 Nx=1 ; one Vbe under vvar
Xrvar vvar ndiode gnd rsil w=0.5u l=167.48u ; 0.3 V
Xrbc1 vvar nbc1 gnd rsil w=0.5u l=251.54u ; 0.45 V
Xrbc2 nbc1 refbc gnd rppd w=1u l=1.20u ; trims vbc
Xqlevel nbc nbc refbc gnd npn13G2 Nx=1 ; cancels the vbc follower Vbe
Xrbb nbb nbc gnd rppd w=1u l=1u ; vbb at the vbc level, under the buffer cascode emitters
* vcolref sits 0.6 V over vbc, all of it on rppd: rsil's temperature coefficient would add
* a third to the drop at ss and 85 C and put the Colpitts pair over 1.6 V of Vce.
Xrcasc casref refbc gnd rppd w=1u l=23.2u ; vcolref over vbc, 0.5 V or more at ff, bcs and 0 C

* Buffer vbc and vbb
* Each follower hangs from VCC through a diode, which keeps its Vce below 1.5 V at 3.6 V.
Xqbcdiode vcc vcc cbc gnd npn13G2 Nx=1 ; collector drop
Xqbc cbc nbc vbc gnd npn13G2 Nx=1 ; follower, 80 uA
Xrbcpull vbc gnd gnd rhigh w=0.5u l=7.01u ; 80 uA, twice the core base current
Xqbbdiode vcc vcc cbb gnd npn13G2 Nx=4 ; low Vbe, keeps 0.3 V Vce at 3.0 V
Xqbb cbb nbb vbb gnd npn13G2 Nx=1 ; follower, 80 uA
Xrbbpull vbb gnd gnd rhigh w=0.5u l=7.64u ; 80 uA

* Buffer the collector reference
* An HBT follower would need its base above VCC at 3.0 V, so a PMOS shunt holds the tap and
* a matched diode branch cancels its Vsg.
Xpcascref gcasc gcasc casref casref sg13_hv_pmos w=160u l=1u ng=16 ; same density as the shunt
Xncascref gcasc nref gnd gnd sg13_hv_nmos w=10u l=2u ; 50 uA sink
Xpcascshunt gnd gcasc vcolref vcolref sg13_hv_pmos w=600u l=1u ng=60 ; wide for gm
Xrcasclink casref vcolref gnd rhigh w=0.5u l=6.7u ; 20 kohm, sets vcolref without IREF

* Sink reference
Xnref nref nref gnd gnd sg13_hv_nmos w=4u l=2u ; sink reference

* Hold the follower bases through a supply step
* The mirror drains couple a supply step into the follower bases, and vbc hands it on to the core's
* base midpoint and through the emitters to the varactor gates. The capacitor goes to vvar, which
* rises with the bases at power-up: 0.7 pF to ground on each base had held the switch tap 3.1% off
* 150 ns after a late IREF at ss_cold, where the ladder starts last. The bases of both followers
* sit on one node through Xrbb, so one capacitor serves both.
Xcnbc nbc vvar cap_cmim w=26u l=26u ; 1 pF

* Decouple taps
Xcvcasc vcolref gnd cap_cmim w=45u l=45u ; 3 pF
Xcvbc vbc gnd cap_cmim w=45u l=45u ; 3 pF
Xcvbb vbb gnd cap_cmim w=45u l=45u ; 3 pF
Xcvvar vvar gnd cap_cmim w=45u l=45u ; 3 pF
Xcvsw vsw gnd cap_cmim w=45u l=45u ; 3 pF
.ends vbias
