* testmux
.subckt testmux vcc gnd vdet isns tune tsel_det tsel_isns tsel_tune test

* Select inverters
XNI1 dsel_b tsel_det gnd gnd sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPI1 dsel_b tsel_det vcc vcc sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNI2 isel_b tsel_isns gnd gnd sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPI2 isel_b tsel_isns vcc vcc sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNI3 tsel_b tsel_tune gnd gnd sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPI3 tsel_b tsel_tune vcc vcc sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Transmission gates
* 4u/8u keeps the on-resistance near 1 kohm over the whole 0 to VCC range, small beside the 1 Mohm tester.
XNG1 vdet tsel_det test gnd sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XPG1 vdet dsel_b test vcc sg13_hv_pmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XNG2 isns tsel_isns test gnd sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XPG2 isns isel_b test vcc sg13_hv_pmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XNG3 tune tsel_tune test gnd sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XPG3 tune tsel_b test vcc sg13_hv_pmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
.ends testmux
