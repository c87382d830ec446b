* LATOS calibrate: whole circuit from enable, then every fixed code in manual mode
.include circuits/latos.spice
.include models/offchip.spice

.param tclk=20n tedge=150p
.param ten=40n
.param tcode=15n
* done comes by 2.25 us in the worst case of 48 clocks, and the run stops once the fixed codes
* are through, so tstop only bounds a calibration that never ends
.param tstop=2.7u

* supplies, one source each so that power is read per block
Vosc vdd_osc 0 {vdd}
Vbuf vdd_buf 0 {vdd}
Vcal vdd_cal 0 {vdd}
Vdig vdd_dig 0 {vdd}
Iref vdd_dig ibias 10u

* resonator behind its bondwires and pads
Xpad_i xi 0 pad
Xpad_o xo 0 pad
Xbond_i xi res_i bondwire
Xbond_o xo res_o bondwire
Xres res_i res_o fbar

* tank coil and PA input
Xcoil tank vdd_buf tank_coil
Xpa tank vdd_buf pa_input

* capacitance added to the tank by the recorded cases (make cal-60ff, make cal-peak84)
.param tank_extra=0
XCextra tank 0 cparasitic c={tank_extra}

* trim at mid code
Rtrim3 vdd_osc trim3 1k
Rtrim2 trim2 0 1k
Rtrim1 trim1 0 1k
Rtrim0 trim0 0 1k

* clock and controls through a source resistance
Vclk clk_s 0 pulse(0 {vdd} {tclk/2} {tedge} {tedge} {tclk/2 - tedge} {tclk})
Rclk clk_s clk 50
Vrst rst_s 0 pwl(0 0 20n 0 {20n + tedge} {vdd})
Rrst rst_s rst_n 1k
Ven en_s 0 pwl(0 0 {ten} 0 {ten + tedge} {vdd})
Ren en_s en 1k

* Manual mode once the calibration is done: a timer (1 V a microsecond) starts as done rises,
* man follows 170 ns later, and code_in counts 0 to 15 from 175 ns, one code every tcode. The
* detector's power-down at done dips the oscillator's swing by 0.4%, which it recovers with its
* loaded Q, so the calibrated amplitude is read from 120 to 165 ns. Manual mode clears done, so
* the timer keeps itself running once it passes 10 ns. Each bit is high
* where the sine of its period is negative, switched in smoothly as the ideal sources of a
* bench should be, and held low until the count starts.
Ctimer timer 0 1p
Rtimer timer 0 1T
Btimer 0 timer I = 0.5u * (1 + tanh((max(v(done), {vdd/2} * 100 * v(timer)) - {vdd/2}) * 40))
Bman man_s 0 V = {vdd/2} * (1 + tanh((v(timer) - 0.170) / 1e-4))
Rman man_s man 1k
.param tcount=0.175 tbit={tcode*1e6}
.func codebit(bit) {vdd/2 * (1 + tanh(-63.7 * pow(2, bit) * sin(pi * max(v(timer) - tcount, 0) / (pow(2, bit) * tbit))))
+ * 0.5 * (1 + tanh((v(timer) - tcount - 0.001) / 2e-4))}
Bci0 ci0_s 0 V = codebit(0)
Bci1 ci1_s 0 V = codebit(1)
Bci2 ci2_s 0 V = codebit(2)
Bci3 ci3_s 0 V = codebit(3)
Rci0 ci0_s code_in0 1k
Rci1 ci1_s code_in1 1k
Rci2 ci2_s code_in2 1k
Rci3 ci3_s code_in3 1k

* code and done pins loaded like a pad
Cc3 code3 0 50f
Cc2 code2 0 50f
Cc1 code1 0 50f
Cc0 code0 0 50f
Cdone done 0 50f

* A hold capacitor powers up wherever leakage leaves it. Both start at the supply, the level
* that once froze the climb on code 8, and the logic clears them while the calibrator is idle.
.ic v(xdut.hold_a)={vdd} v(xdut.hold_b)={vdd}

Xdut vdd_osc vdd_buf vdd_cal vdd_dig 0 xi xo tank ibias trim3 trim2 trim1 trim0
+ clk rst_n en man code_in3 code_in2 code_in1 code_in0 code3 code2 code1 code0 done latos

.save v(tank) v(done) v(man) v(timer) v(code_in3) v(code_in2) v(code_in1) v(code_in0) v(code3) v(code2) v(code1) v(code0) v(xdut.track_a) v(xi) v(xo) v(xdut.osc)
+ i(Vosc) i(Vbuf) v(xdut.env) v(xdut.hold_a) v(xdut.hold_b) v(xdut.dec)

.tran 10p {tstop} 0 10p

.control
stop when v(timer) > 0.42
run
set filetype=binary
write calibrate.raw
.endc
.end
