* cells for the device finder
.subckt alpha vcc gnd in out
Xq1 out in e1 gnd npn13G2 Nx=4
Xm1 out in
+ gnd gnd sg13_lv_nmos w=1u l=0.13u
R1 e1 gnd 100
.ends alpha
.subckt beta vcc gnd in
Xm2 in vcc in in sg13_lv_pmos w=2u l=0.25u
Xq2 vcc in gnd gnd npn13G2 Nx=1
.ends beta
