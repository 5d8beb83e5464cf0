TUNE pin to varactor gates, small signal at the operating point

* Whole circuit
.include $ROOT/design/vco122.spice
Xdut vcc 0 iref en tune b2 b1 b0 outp outn tsel_det tsel_isns tsel_tune test vco122

* Supply and reference as on the test board
* The reference source puts 100 uA into the pin through 1 Gohm and complies up to about 3.6 V,
* like a tester's.
Vsupply vcc 0 {vdd}
Iref 0 iref 100u
Rref iref 0 1g
Dref iref ref_limit bench_diode
Vref_limit ref_limit 0 3.0
.model bench_diode d

* Enabled, code 3, test selects low
Ven en_src 0 {vdd}
Ren en_src en 1k
Vb2 b2_src 0 0
Rb2 b2_src b2 1k
Vb1 b1_src 0 {vband}
Rb1 b1_src b1 1k
Vb0 b0_src 0 {vband}
Rb0 b0_src b0 1k
Vseldet tsel_det_src 0 0
Rseldet tsel_det_src tsel_det 1k
Vselisns tsel_isns_src 0 0
Rselisns tsel_isns_src tsel_isns 1k
Vseltune tsel_tune_src 0 0
Rseltune tsel_tune_src tsel_tune 1k

* TUNE at mid-tune from 1 kohm, with the AC drive
Vtune tune_src 0 dc 0.9 ac 1
Rtune tune_src tune 1k

* Loads
Rload outp outn 100
Rtester test 0 1meg
Ctester test 0 0.2p

.control
set wr_singlescale
set wr_vecnames
op
ac dec 40 1k 10g
let common = (v(xdut.gatep) + v(xdut.gaten)) / 2
let differential = v(xdut.gatep) - v(xdut.gaten)
wrdata tune_ac.dat common differential
.endc

.end
