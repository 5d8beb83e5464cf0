Detector and test mux read through TEST

.param pdbm=-10 drive=1
.param amplitude={drive*sqrt(0.2*10**(pdbm/10))}

* Supply
Vcc vcc 0 {vdd}

* Bias from ibias, EN low
* IREF is a 100 uA source with 1 Mohm beside it; the unused outputs sit on resistors to VCC.
* BLEED and BLEEDB take the dumped core and buffer tails at EN low, so their resistors are small.
Iref vcc iref 100u
Rref vcc iref 1meg
Ven en 0 0
Xbias vcc 0 iref en tailc tailb idet ilad isns bleed bleedb ibias
Rtailc vcc tailc 3.3k
Rtailb vcc tailb 3.3k
Rilad vcc ilad 4.7k
Rbleed vcc bleed 47
Rbleedb vcc bleedb 82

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

.option method=gear reltol=1e-4

.control
set wr_singlescale
set wr_vecnames

* Set the run length and the 61-period window
* The tester node is still settling at 2.5 ns, so the curve must come from this same timing.
set stop = 2.5e-9
set start = 2e-9
set window = 0.5e-9
echo "# file stop_s window_s frequency_hz setting_dbm" > detector_runs.txt

* Read with the source off
alterparam drive=0
reset
tran 0.2p $stop $start 0.2p
let vdiff = v(outp) - v(outn)
wrdata detector_off vdiff v(test)
echo "detector_off $stop $window 122e9 off" >> detector_runs.txt

* Read each source power
alterparam drive=1
set index = 0
foreach setting -10 -8 -6 -4 -2 0 2 3
  alterparam pdbm=$setting
  reset
  tran 0.2p $stop $start 0.2p
  let vdiff = v(outp) - v(outn)
  wrdata detector_p$index vdiff v(test)
  echo "detector_p$index $stop $window 122e9 $setting" >> detector_runs.txt
  let next = $index + 1
  set index = "$&next"
end
.endc

.end
