LATOS first_sample: the first held sample of code 8 from holds that power up at either rail

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* The calibrator is idle until ton, the first clock edge after enable, and cal_on rises there.
* Both holds track over the last twelve clocks of the wait, with straight high from the falling
* edge after. A holds when the wait ends, straight falls half a clock later, and A is read 30 ns
* after its hold, before the first compare. B tracks on.
* The logic waits 52 clocks from cal_on before the holds track, and the bench 30. The holds are
* isolated until then, so they keep the level that they powered up with (the post script prints
* it), and the detector has settled to within 0.2 mV 600 ns after cal_on. At tt the full wait
* gave the same errors within 0.04 mV.
.param tclk=20n ton=50n nwait=30 nprecharge=12
.param ttrack={ton + nwait*tclk} thold={ttrack + nprecharge*tclk}
.param tread={thold + 30n} tstop={tread + 5n}
.param tr=0.1n

* The tank waveform of decide.sp at code 8's drive (fundamental, second and third harmonic as
* cosine phases), up over 20 ns from the start as the buffer's carrier comes up.
.param a0=0.395 fc=2.4718g h2=0.0485 p2=96 h3=0.0072 p3=298
Vamp amp 0 PWL(0 0 20n {a0})
Btank tanksrc 0 V = v(vdd) + v(amp)*(cos(2*pi*fc*time)
+ + h2*cos(4*pi*fc*time + p2*pi/180) + h3*cos(6*pi*fc*time + p3*pi/180))

* controls, shared by the two starts
Von on_src 0 PWL(0 0 {ton} 0 {ton + tr} {vdd})
VtrackA trackA_src 0 PWL(0 0 {ttrack} 0 {ttrack + tr} {vdd} {thold} {vdd} {thold + tr} 0)
VtrackB trackB_src 0 PWL(0 0 {ttrack} 0 {ttrack + tr} {vdd})
Vstraight straight_src 0 PWL(0 0 {ttrack + tclk/2} 0 {ttrack + tclk/2 + tr} {vdd}
+ {thold + tclk/2} {vdd} {thold + tclk/2 + tr} 0)

* The reference copy's holds track from 20 ns after cal_on rises, so at thold its A holds the
* settled envelope through the same switch, crossbar and pedestal as the two starts.
VtrackR trackR_src 0 PWL(0 0 {ton + 20n} 0 {ton + 20n + tr} {vdd} {thold} {vdd} {thold + tr} 0)
VtrackRB trackRB_src 0 PWL(0 0 {ton + 20n} 0 {ton + 20n + tr} {vdd})

* logic driver
.subckt driver in out vdd vss
R1 in a 1k
XCW1 a vss cparasitic c=5f
X1 out a vdd vss sg13g2_buf_1
XCW2 out vss cparasitic c=10f
.ends driver

* Detector, both holds and the comparator, with their own bias and drivers. The comparator's
* clock and cross stay low, as they do until the first compare.
.subckt channel tanksrc on_src trackA_src trackB_src straight_src vdd vss
Rtank tanksrc tank 40
Ibias vdd ibias 10u
Xbias ibias vss bias_ref
XDon on_src on vdd vss driver
XDtrackA trackA_src trackA vdd vss driver
XDtrackB trackB_src trackB vdd vss driver
XDstraight straight_src straight vdd vss driver
XDclk vss clk vdd vss driver
XDcross vss cross vdd vss driver
Xdet tank env on ibias vdd vss env_detector
XTHA env holda trackA on vdd vss track_hold
XTHB env holdb trackB on vdd vss track_hold
XCMP holda holdb clk straight cross dec vdd vss strongarm
XLOAD decload dec vdd vss sg13g2_inv_1
XCWenv env vss cparasitic c=15f
XCWha holda vss cparasitic c=5f
XCWhb holdb vss cparasitic c=5f
.ends channel

* holds powered up at vss, at the supply, and the reference
Xlow tanksrc on_src trackA_src trackB_src straight_src vdd vss channel
Xhigh tanksrc on_src trackA_src trackB_src straight_src vdd vss channel
Xref tanksrc on_src trackR_src trackRB_src straight_src vdd vss channel
.ic v(xlow.holda)=0 v(xlow.holdb)=0 v(xhigh.holda)={vdd} v(xhigh.holdb)={vdd}

.tran 50p {tstop} 0 50p

.control
save v(tracka_src) v(xlow.holda) v(xlow.holdb) v(xhigh.holda) v(xhigh.holdb) v(xref.holda) v(xref.holdb)
+ v(xlow.env) v(xhigh.env) v(xref.env)
run
set filetype=binary
write first_sample.raw
.endc
.end
