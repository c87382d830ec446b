LATOS decide: the buffer's tank waveform into the detector, ping-pong track-and-holds, swap crossbar and StrongARM

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* Fundamental at the tank in volts, a ladder of steps of 1 to 5 units, each up and down.
* Step k (1 to 10) starts at 320 + 100 k ns, and track-and-hold B takes the present sample on
* odd steps, A on even ones. Odd sizes go up then down and even sizes down then up, so both
* crossbar polarities see the ladder. The post script measures every step at the tank. The
* carrier rises over 20 ns, as the buffer's does when it is enabled, and runs alone for 160 ns.
* The envelope settles after the carrier comes up with a tail of a few mV that is within 0.2 mV
* by 160 ns, and which the chip has long shed when the logic's wait ends, so the holds only
* start tracking at 160 ns. They start from vss, where the logic's clear leaves them, and track
* for twelve clocks, as the logic's precharge at the end of the wait does.
.param a0=0.395 unit=1.5m
Vamp amp 0 PWL(0 0 20n {a0}
+ 420n {a0} 422n {a0+unit}   520n {a0+unit}   522n {a0}
+ 620n {a0} 622n {a0-2*unit} 720n {a0-2*unit} 722n {a0}
+ 820n {a0} 822n {a0+3*unit} 920n {a0+3*unit} 922n {a0}
+ 1020n {a0} 1022n {a0-4*unit} 1120n {a0-4*unit} 1122n {a0}
+ 1220n {a0} 1222n {a0+5*unit} 1320n {a0+5*unit} 1322n {a0})

* The tank waveform of the buffer at its best code: in the extracted sweep at tt, code 7
* carries 4.85% second harmonic at 96 degrees and 0.72% third at 298 degrees, as cosine phases
* against the fundamental. sweep prints the same shape (h2_pct, h2_deg, h3_pct, h3_deg). From the
* raw files of the clean-clone run of 9299630 it gives 4.88% at 95.5 and 0.73% at 298.3 degrees
* at tt, 5.15% at 99.5 at slow_cold and 4.39% at 107.1 at fast_hot. The shape is held over the
* ladder. The 40 ohm source is the tank's impedance near the second harmonic, where the tank
* capacitance shorts it.
.param fc=2.4718g h2=0.0485 p2=96 h3=0.0072 p3=298
Btank tanksrc 0 V = v(vdd) + v(amp)*(cos(2*pi*fc*time)
+ + h2*cos(4*pi*fc*time + p2*pi/180) + h3*cos(6*pi*fc*time + p3*pi/180))
Rtank tanksrc tank 40

* bias and enables
Ibias vdd ibias 10u
Xbias ibias vss bias_ref
Ron vdd on 1k

* detector
Xdet tank env on ibias vdd vss env_detector
XCWenv env vss cparasitic c=15f

* control timing at 50 MHz, as the logic runs its first step: both holds track from 160 ns with
* straight high, A holds from 400 ns, the tank steps at 420 ns and B tracks on to 460 ns. Every
* step then runs five clocks from 420 ns (track 0 to 40, straight 50 to 70, clk 60 to 70 and 90
* to 100, cross 80 to 100 ns into the step).
.param tr=0.1n
VtrackA1 trackA_src ta1 PULSE(0 {vdd} 520n {tr} {tr} 40n 200n)
VtrackA2 ta1 0 PULSE(0 {vdd} 160n {tr} {tr} 240n 20u)
VtrackB1 trackB_src tb1 PULSE(0 {vdd} 620n {tr} {tr} 40n 200n)
VtrackB2 tb1 0 PULSE(0 {vdd} 160n {tr} {tr} 300n 20u)
Vstraight1 straight_src st1 PULSE(0 {vdd} 470n {tr} {tr} 20n 100n)
Vstraight2 st1 0 PULSE(0 {vdd} 160n {tr} {tr} 240n 20u)
Vcross cross_src 0 PULSE(0 {vdd} 500n {tr} {tr} 20n 100n)
Vclk1 clk_src ck1 PULSE(0 {vdd} 480n {tr} {tr} 10n 100n)
Vclk2 ck1 0 PULSE(0 {vdd} 510n {tr} {tr} 10n 100n)

* logic drivers
.subckt driver in out vdd vss
R1 in a 1k
XCW1 a vss cparasitic c=5f
X1 out a vdd vss sg13g2_buf_1
XCW2 out vss cparasitic c=10f
.ends driver
XDtrackA trackA_src trackA vdd vss driver
XDtrackB trackB_src trackB vdd vss driver
XDstraight straight_src straight vdd vss driver
XDcross cross_src cross vdd vss driver
XDclk clk_src clk vdd vss driver

* track-and-holds and comparator
XTHA env holdA trackA on vdd vss track_hold
XTHB env holdB trackB on vdd vss track_hold
XCMP holdA holdB clk straight cross dec vdd vss strongarm
.ic v(holda)=0 v(holdb)=0

* decision read by the logic
XLOAD decload dec vdd vss sg13g2_inv_1

.control
* The tank's waveform comes from a source, with no resonance left to warp, so 50 ps steps
* serve: against 40 ps the held differences move by under 0.08 mV at tt, less than the 0.1 mV
* that the default relative tolerance leaves in them.
save v(tank) v(env) v(holda) v(holdb) v(xcmp.inp) v(xcmp.inn) v(dec)
tran 50p 1420n 0 50p
set filetype=binary
write decide.raw
.endc
.end
