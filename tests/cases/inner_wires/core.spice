* Hand-written extracted core
* two tank capacitors a side, one bank bit with its switch
.subckt vco_core rail basep basen emitp emitn gatep gaten sw0p sw0n gate0 gnd
X1 emitp sw0p cap_cmim l=3.4u w=3.4u
X2 sw0n emitn cap_cmim l=3.4u w=3.4u
X3 emitp gatep cap_cmim l=16u w=16u
X4 emitn gaten cap_cmim l=1.6e-05 w=1.6e-05
X5 emitp emitn cap_cmim l=1.2u w=1.2u
X6 sw0p gnd cap_cmim l=3.4u w=2u
X7 sw0p gate0 sw0n gnd sg13_lv_nmos w=16u l=0.13u ng=4
Xqp rail basep emitp gnd npn13g2 nx=8
Xqn rail basen emitn gnd npn13g2 nx=8
Cw1 emitp gnd 5.9e-15
Cw2 emitn gnd 5.9e-15
.ends vco_core
