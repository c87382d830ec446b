* FBAR model ring-down under the RF benches' integration settings
.include ../models/offchip.spice

* terminals shorted through the probe, so the motional branch rings alone at fs
Xres a 0 fbar
Vprobe a 0 0
.ic v(xres.m2)=1

.options method=trap
.save i(vprobe)
.tran 10p 300n 0 10p uic

.control
set wr_singlescale
run
wrdata ringdown.txt i(vprobe)
.endc
.end
