Detector and test mux read through TEST

.param pdbm=-10 drive=1
.param amplitude={drive*sqrt(0.2*10**(pdbm/10))}

* Supply
Vcc vcc 0 {vdd}

* Bias from ibias, EN low
* IREF is a 100 uA source with 1 Gohm to ground, as on the test board, so that idet is the
* whole circuit's. BLEED and BLEEDB take the dumped core and buffer tails at EN low, so their
* resistors are small.
Iref 0 iref 100u
Rref iref 0 1g
Ven en 0 0
Xbias vcc 0 iref en tailc tailb idet ilad isns bleed bleedb ibias
Rtailb vcc tailb 3.3k
Rilad vcc ilad 4.7k
Rbleed vcc bleed 47
Rbleedb vcc bleedb 82

* Core tail into a copy of the core pair's emitters
* A resistor to VCC cannot take the 1 mA that the core tail still sinks at EN low at ss and
* 85 C, and the tail node then saturates both tail cascodes.
XQtailp vcc vbc tailc 0 npn13G2 Nx=12
XQtailn vcc vbc tailc 0 npn13G2 Nx=12
Vvbc vbc_src 0 1.7
Rvbc vbc_src vbc 40

* Matched 122 GHz source, 100 ohm differential
Vsp srcp 0 dc {vdd} sin({vdd} {amplitude} 122g 0 0 0)
Vsn srcn 0 dc {vdd} sin({vdd} {amplitude} 122g 0 0 180)
Rsp srcp outp 50
Rsn srcn outn 50

* Output load, 100 ohm differential
Rload outp outn 100

* Detector and mux, TSEL_DET high
Xdet vcc 0 outp outn idet vdet detector
Xmux vcc 0 vdet isns tune vcc 0 0 test testmux
Vtune tune 0 0.9

* Tester
Rtester test 0 1meg
Ctester test 0 0.2p

* Use KLU, which runs this deck about 20% faster than Sparse with the same readings to 7 digits
.option method=gear reltol=1e-4 klu

* Step at 0.4 ps, which takes half the time of 0.2 ps. The coarser step reads about 1% less on
* TEST at every power, so the typical curve must be made at the same step (make detector-curve).
* Each through its own curve, the 0.2 and 0.4 ps decks read 0.197 and 0.196 dB at tt and 0 C,
* and 0.488 and 0.510 dB at ss_cold and 85 C.

.control
set wr_singlescale
set wr_vecnames

* Set the run length and the 61-period window
* TEST settles with a time constant of 0.65 ns at tt and 0.85 ns at ss and 85 C, where it still
* moves by 1.1% of the reading over the last window. The record starts one window early, so that
* the post script can check the settling.
set stop = 4.5e-9
set start = 3.5e-9
set window = 0.5e-9
echo "# file stop_s window_s frequency_hz setting_dbm" > detector_runs.txt

* Read with the source off
alterparam drive=0
reset
tran 0.4p $stop $start 0.4p
let vdiff = v(outp) - v(outn)
wrdata detector_off vdiff v(test)
echo "detector_off $stop $window 122e9 off" >> detector_runs.txt

* Read each source power
alterparam drive=1
set index = 0
foreach setting -10 -8 -6 -4 -2 0 2 3
  alterparam pdbm=$setting
  reset
  tran 0.4p $stop $start 0.4p
  let vdiff = v(outp) - v(outn)
  wrdata detector_p$index vdiff v(test)
  echo "detector_p$index $stop $window 122e9 $setting" >> detector_runs.txt
  let next = $index + 1
  set index = "$&next"
end
.endc

.end
