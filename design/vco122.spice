* 122 GHz source
* The lumped lines (lline) come with the buffer schematic, which includes lines.spice.

.subckt vco122 vcc gnd iref en tune b2 b1 b0 outp outn tsel_det tsel_isns tsel_tune test

* bias and ladder
Xibias vcc gnd iref en tailc tailb idet ilad isns rail brail ibias
Xvbias vcc gnd ilad vbc vcolref vbb vvar vsw vbias
Xvreg vcc gnd vcolref rail rail vreg
Xvregb vcc gnd vcolref brail bsense vreg

* oscillator, buffer taps the bases
Xcore rail basep basen emitp emitn gatep gaten well sw0p sw0n sw1p sw1n sw2p sw2n gate0 gate1 gate2 gnd vco_core
Xcorebias rail bmid vbc tailc vvar vsw tune b2 b1 b0 gatep gaten well sw0p sw0n sw1p sw1n sw2p sw2n gate0 gate1 gate2 gnd corebias
Xbuffer gnd basep basen vbb tailb outp outn brail bsense buffer

* readout
Xdetector vcc gnd outp outn idet vdet detector
Xtestmux vcc gnd vdet isns tune tsel_det tsel_isns tsel_tune test testmux

* base and emitter lines
* 31.5 pH puts code 3 near 123 GHz with TUNE at 0.9 V on the typical corner
Xlbp basep bmid lline l=31.5p
Xlbn basen bmid lline l=31.5p
Xlep emitp tailc lline l=150p
Xlen emitn tailc lline l=150p

* estimated wire loads
* These stand in for the core's routing until its layout is extracted.
Xwbp basep gnd cparasitic c=3f
Xwbn basen gnd cparasitic c=3f
Xwep emitp gnd cparasitic c=4f
Xwen emitn gnd cparasitic c=4f
Xwop outp gnd cparasitic c=5f
Xwon outn gnd cparasitic c=5f
.ends vco122
