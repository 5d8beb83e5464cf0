* top for the device finder
.subckt vco122 vcc gnd iref en tune b2 b1 b0 outp outn tsel_det tsel_isns tsel_tune test
Xa vcc gnd tune mid alpha
Xb vcc gnd mid beta
Xl mid outp lline l=10p
.ends vco122
