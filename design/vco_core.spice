* Colpitts core
.subckt vco_core rail basep basen emitp emitn gatep gaten well sw0p sw0n sw1p sw1n sw2p sw2n gate0 gate1 gate2 gnd

* Colpitts pair
* Nx = 12 holds each emitter near the current density of peak fT at 17 mA a side.
Xqp rail basep emitp gnd npn13G2 Nx=12
Xqn rail basen emitn gnd npn13G2 Nx=12

* Fixed capacitance
* About 20 fF a side brings the emitter nearer the pair's Cbe at the top of the tune range,
* where a light emitter lets the highest codes fail to start.
Xcfix emitp emitn cap_cmim w=2.5u l=2.5u

* Varactors
* A branch of 104 to 56 fF keeps the emitter near the pair's Cbe over the tune range, which
* holds both the span of a code and the pair's negative conductance; a lighter emitter gave
* less of both. The MIM is only about 1.5 times Cmax, because the charge that the swing
* rectifies on the gate settles through the MIM and the gate feed, and a larger MIM left the
* mid-tune frequency moving by more than 10 MHz a window at 2.9 ns.
Xcvp emitp gatep cap_cmim w=13u l=13u
Xcvn emitn gaten cap_cmim w=13u l=13u
Xmvp well gatep well well sg13_lv_pmos w=60u l=0.25u ng=30
Xmvn well gaten well well sg13_lv_pmos w=60u l=0.25u ng=30

* Band bank, bit 0
* The bank sits between the bases, where a step acts in full. Bit 0 delivers less of its
* weight than bits 1 and 2, because its drain carries the bias resistor's capacitance.
Xb0p basep sw0p cap_cmim w=1.88u l=1.88u
Xb0n basen sw0n cap_cmim w=1.88u l=1.88u
Xs0 sw0p gate0 sw0n gnd sg13_lv_nmos w=11.2u l=0.13u ng=4

* Band bank, bit 1
Xb1p basep sw1p cap_cmim w=2.66u l=2.66u
Xb1n basen sw1n cap_cmim w=2.66u l=2.66u
Xs1 sw1p gate1 sw1n gnd sg13_lv_nmos w=22.4u l=0.13u ng=8

* Band bank, bit 2
Xb2p basep sw2p cap_cmim w=3.66u l=3.66u
Xb2n basen sw2n cap_cmim w=3.66u l=3.66u
Xs2 sw2p gate2 sw2n gnd sg13_lv_nmos w=44.8u l=0.13u ng=16
.ends vco_core
