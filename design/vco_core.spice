* Colpitts core
.subckt vco_core rail basep basen bmid vbc emitp emitn tail vvar vsw tune b2 b1 b0 gnd

* Collector decoupling
* The collectors sit straight on the regulated rail, which holds them at AC ground.
Xcrail rail gnd cap_cmim w=30u l=30u

* Colpitts pair
* Nx = 8 gives the gm to start at code 7 with the bank's low Q, at 14 mA each
Xqp rail basep emitp gnd npn13G2 Nx=8
Xqn rail basen emitn gnd npn13G2 Nx=8

* common-mode damping
* The base lines meet at bmid and the emitter lines at tail. Both are virtual grounds for the
* differential mode, so these resistors load only the common mode, which otherwise oscillates.
Xrcm bmid vbc gnd rsil w=2u l=11u
Xrsnub tail snub gnd rsil w=2u l=8u
Xcsnub snub gnd cap_cmim w=26u l=26u

* fixed capacitance, kept small for the centring trim
Xcfix emitp emitn cap_cmim w=1.2u l=1.2u

* varactors
* L = 0.25 um gives a 2.3:1 C-V ratio, W = 30 um the span of one code, and the MIM is 4x Cmax
Xcvp emitp gatep cap_cmim w=16u l=16u
Xcvn emitn gaten cap_cmim w=16u l=16u
Xmvp well gatep well well sg13_lv_pmos w=30u l=0.25u ng=15
Xmvn well gaten well well sg13_lv_pmos w=30u l=0.25u ng=15
Xrwell vvar well gnd rppd w=0.5u l=20u

* varactor gate feed
* The gates sit at 0.45 TUNE + 0.35 vvar, so that the C-V step falls near TUNE 0.9 V and the
* top of the tune range stops short of accumulation, where the capacitance would rise again.
* The divider also keeps the gate oxide under 1 V when TUNE is high before vvar comes up.
* 1 Mohm from TUNE keeps its current under 1 uA.
Xrtune tune gatemid gnd rhigh w=0.5u l=368u
Xrtgnd gatemid gnd gnd rhigh w=0.5u l=812u
Xrtvar vvar gatemid gnd rhigh w=0.5u l=478u
Xrgp gatemid gatep gnd rhigh w=0.5u l=37u
Xrgn gatemid gaten gnd rhigh w=0.5u l=37u

* band bank
* Each switch gate has 200 fF to ground behind 5 kohm, so that the drain swing does not
* ride on top of vband and push the gate oxide past its limit.

* bit 0
Xb0p emitp sw0p cap_cmim w=3.4u l=3.4u
Xb0n emitn sw0n cap_cmim w=3.4u l=3.4u
Xs0 sw0p gate0 sw0n gnd sg13_lv_nmos w=16u l=0.13u ng=4
Xrg0 b0 gate0 gnd rppd w=0.5u l=10u
Xcg0 gate0 gnd cap_cmim w=11.5u l=11.5u
Xr0p sw0p vsw gnd rppd w=0.5u l=20u
Xr0n sw0n vsw gnd rppd w=0.5u l=20u

* bit 1
Xb1p emitp sw1p cap_cmim w=4.8u l=4.8u
Xb1n emitn sw1n cap_cmim w=4.8u l=4.8u
Xs1 sw1p gate1 sw1n gnd sg13_lv_nmos w=32u l=0.13u ng=8
Xrg1 b1 gate1 gnd rppd w=0.5u l=10u
Xcg1 gate1 gnd cap_cmim w=11.5u l=11.5u
Xr1p sw1p vsw gnd rppd w=0.5u l=20u
Xr1n sw1n vsw gnd rppd w=0.5u l=20u

* bit 2
Xb2p emitp sw2p cap_cmim w=6.8u l=6.8u
Xb2n emitn sw2n cap_cmim w=6.8u l=6.8u
Xs2 sw2p gate2 sw2n gnd sg13_lv_nmos w=64u l=0.13u ng=16
Xrg2 b2 gate2 gnd rppd w=0.5u l=10u
Xcg2 gate2 gnd cap_cmim w=11.5u l=11.5u
Xr2p sw2p vsw gnd rppd w=0.5u l=20u
Xr2n sw2n vsw gnd rppd w=0.5u l=20u
.ends vco_core
