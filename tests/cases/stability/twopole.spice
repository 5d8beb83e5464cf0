* two-pole test loop
.subckt amplifier in out gm=1m rin=1e12 rout=1k cout=1p
Rin in 0 {rin}
Gstage out 0 in 0 {gm}
Rout out 0 {rout}
Cout out 0 {cout}
.ends amplifier

.subckt twopole
Xfirst probe_test middle amplifier gm=1m rin=10k rout=100k cout=1.59155n
Xsecond middle loop amplifier gm=-1m rout=10k cout=31.831p
vprobe_test probe_test loop dc 0 ac 1
iprobe_test 0 loop dc 0 ac 0
.ends twopole
