* 122 GHz source
* The lumped lines (lline) come with the buffer schematic, which includes lines.spice.
.include core_wires.spice

.subckt vco122 vcc gnd iref en tune b2 b1 b0 outp outn tsel_det tsel_isns tsel_tune test

* bias and ladder
Xibias vcc gnd iref en tailc tailb idet ilad isns rail brail ibias
Xvbias vcc gnd ilad vbc vcolref vbb vvar vsw vbias
Xvreg vcc gnd vcolref rail rail vreg
Xvregb vcc gnd vcolref brail bsense vreg

* oscillator, buffer taps the bases
Xcore rail basep_core basen_core emitp_core emitn_core gatep gaten well sw0p sw0n sw1p sw1n sw2p sw2n
+ gate0 gate1 gate2 gnd vco_core
Xwires basep basep_core basen basen_core emitp emitp_core emitn emitn_core core_wires
Xcorebias rail bmid vbc tailc vvar vsw tune b2 b1 b0 gatep gaten well sw0p sw0n sw1p sw1n sw2p sw2n gate0 gate1 gate2 gnd corebias
Xbuffer gnd basep basen vbb tailb outp outn brail bsense buffer

* readout
Xdetector vcc gnd outp outn idet vdet detector
Xtestmux vcc gnd vdet isns tune tsel_det tsel_isns tsel_tune test testmux

* base and emitter lines
* 18.66 pH sets the mid-tune band, ss_cold code 0 to ff_hot code 7 (3.85 GHz wide), in the middle
* of 121 to 125 GHz, extracted core
Xlbp basep bmid lline l=15.75p
Xlbn basen bmid lline l=15.75p
Xlep emitp tailc lline l=150p
Xlen emitn tailc lline l=150p

* estimated output wire loads
* The buffer is not drawn, so these stand in for its routing to the pads.
Xwop outp gnd cparasitic c=5f
Xwon outn gnd cparasitic c=5f
.ends vco122
