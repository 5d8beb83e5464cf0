* two-pole test loop, probed
.include twopole.spice
Xdut twopole
.control
set wr_singlescale
set wr_vecnames
ac dec 20 1 100g
alter @v.xdut.vprobe_test[acmag]=0
alter @i.xdut.iprobe_test[acmag]=1
ac dec 20 1 100g
wrdata twopole.dat ac1.v(xdut.probe_test) ac2.i(v.xdut.vprobe_test)
.endc
.end
