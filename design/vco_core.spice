* Colpitts core
.subckt vco_core rail basep basen emitp emitn gatep gaten well sw0p sw0n sw1p sw1n sw2p sw2n gate0 gate1 gate2 gnd

* Colpitts pair
* Nx = 12 holds each emitter near the current density of peak fT at 14 mA a side, and gives
* the gm to start code 7 at ss_cold with the bank's low Q; Nx = 8 and 10 did not start there.
Xqp rail basep emitp gnd npn13G2 Nx=12
Xqn rail basen emitn gnd npn13G2 Nx=12

* Fixed capacitance
* Kept small for the centring trim.
Xcfix emitp emitn cap_cmim w=1.2u l=1.2u

* Varactors
* L = 0.25 um gives a 2.3:1 C-V ratio, W = 30 um the span of one code, and the MIM is 4x Cmax
Xcvp emitp gatep cap_cmim w=16u l=16u
Xcvn emitn gaten cap_cmim w=16u l=16u
Xmvp well gatep well well sg13_lv_pmos w=30u l=0.25u ng=15
Xmvn well gaten well well sg13_lv_pmos w=30u l=0.25u ng=15

* Band bank, bit 0
Xb0p emitp sw0p cap_cmim w=3.4u l=3.4u
Xb0n emitn sw0n cap_cmim w=3.4u l=3.4u
Xs0 sw0p gate0 sw0n gnd sg13_lv_nmos w=16u l=0.13u ng=4

* Band bank, bit 1
Xb1p emitp sw1p cap_cmim w=4.8u l=4.8u
Xb1n emitn sw1n cap_cmim w=4.8u l=4.8u
Xs1 sw1p gate1 sw1n gnd sg13_lv_nmos w=32u l=0.13u ng=8

* Band bank, bit 2
Xb2p emitp sw2p cap_cmim w=6.8u l=6.8u
Xb2n emitn sw2n cap_cmim w=6.8u l=6.8u
Xs2 sw2p gate2 sw2n gnd sg13_lv_nmos w=64u l=0.13u ng=16
.ends vco_core
