* LATOS calibrate: whole circuit from enable, then every fixed code in manual mode
.include circuits/latos.spice
.include models/offchip.spice

.param tclk=20n tedge=150p
.param ten=40n
.param tman=2.32u tcode=15n
.param tstop={tman + 16*tcode}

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
Vman man_s 0 pwl(0 0 {tman - 5n} 0 {tman - 5n + tedge} {vdd})
Rman man_s man 1k

* code_in counts 0 to 15 once man is high, one code every tcode
Vci0 ci0_s 0 pulse(0 {vdd} {tman + tcode} {tedge} {tedge} {tcode - tedge} {2*tcode})
Vci1 ci1_s 0 pulse(0 {vdd} {tman + 2*tcode} {tedge} {tedge} {2*tcode - tedge} {4*tcode})
Vci2 ci2_s 0 pulse(0 {vdd} {tman + 4*tcode} {tedge} {tedge} {4*tcode - tedge} {8*tcode})
Vci3 ci3_s 0 pulse(0 {vdd} {tman + 8*tcode} {tedge} {tedge} {8*tcode - tedge} {16*tcode})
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

Xdut vdd_osc vdd_buf vdd_cal vdd_dig 0 xi xo tank ibias trim3 trim2 trim1 trim0
+ clk rst_n en man code_in3 code_in2 code_in1 code_in0 code3 code2 code1 code0 done latos

.save v(tank) v(done) v(code3) v(code2) v(code1) v(code0) v(xdut.track_a) v(xi) v(xo) v(xdut.osc)
+ i(Vosc) i(Vbuf) v(xdut.env) v(xdut.hold_a) v(xdut.hold_b) v(xdut.dec)

.tran 10p {tstop} 0 10p

.control
run
set filetype=binary
write calibrate.raw
.endc
.end
