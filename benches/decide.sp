LATOS decide: the buffer's tank waveform into the detector, ping-pong track-and-holds, swap crossbar and StrongARM

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* Fundamental at the tank in volts, a ladder of steps of 1 to 5 units, each up and down.
* Step k (1 to 10) starts at 160 + 100 k ns, and track-and-hold B takes the present sample on
* odd steps, A on even ones. Odd sizes go up then down and even sizes down then up, so both
* crossbar polarities see the ladder. The post script measures every step at the tank. The
* carrier rises over 20 ns, as the buffer's does when it is enabled, and runs alone for 160 ns.
* The envelope settles after the carrier comes up with a tail of a few mV that is within 0.2 mV
* by 160 ns, and which the chip has long shed when the logic's wait ends, so the holds only
* start tracking at 160 ns, as the logic's last four clocks of the wait do.
.param a0=0.395 unit=1.5m
Vamp amp 0 PWL(0 0 20n {a0}
+ 260n {a0} 262n {a0+unit}   360n {a0+unit}   362n {a0}
+ 460n {a0} 462n {a0-2*unit} 560n {a0-2*unit} 562n {a0}
+ 660n {a0} 662n {a0+3*unit} 760n {a0+3*unit} 762n {a0}
+ 860n {a0} 862n {a0-4*unit} 960n {a0-4*unit} 962n {a0}
+ 1060n {a0} 1062n {a0+5*unit} 1160n {a0+5*unit} 1162n {a0})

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
* straight high, A holds from 240 ns, the tank steps at 260 ns and B tracks on to 300 ns. Every
* step then runs five clocks from 260 ns (track 0 to 40, straight 50 to 70, clk 60 to 70 and 90
* to 100, cross 80 to 100 ns into the step).
.param tr=0.1n
VtrackA1 trackA_src ta1 PULSE(0 {vdd} 360n {tr} {tr} 40n 200n)
VtrackA2 ta1 0 PULSE(0 {vdd} 160n {tr} {tr} 80n 20u)
VtrackB1 trackB_src tb1 PULSE(0 {vdd} 460n {tr} {tr} 40n 200n)
VtrackB2 tb1 0 PULSE(0 {vdd} 160n {tr} {tr} 140n 20u)
Vstraight1 straight_src st1 PULSE(0 {vdd} 310n {tr} {tr} 20n 100n)
Vstraight2 st1 0 PULSE(0 {vdd} 160n {tr} {tr} 80n 20u)
Vcross cross_src 0 PULSE(0 {vdd} 340n {tr} {tr} 20n 100n)
Vclk1 clk_src ck1 PULSE(0 {vdd} 320n {tr} {tr} 10n 100n)
Vclk2 ck1 0 PULSE(0 {vdd} 350n {tr} {tr} 10n 100n)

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

* decision read by the logic
XLOAD decload dec vdd vss sg13g2_inv_1

.control
* The tank's waveform comes from a source, with no resonance left to warp, so 50 ps steps
* serve: against 40 ps the held differences move by under 0.08 mV at tt, less than the 0.1 mV
* that the default relative tolerance leaves in them.
save v(tank) v(env) v(holda) v(holdb) v(xcmp.inp) v(xcmp.inn) v(dec)
tran 50p 1260n 0 50p
set filetype=binary
write decide.raw
.endc
.end
