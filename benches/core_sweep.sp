* LATOS core sweep: drawn buffer, bank and detector alone over the 16 codes, detector off
.include models/offchip.spice

* The oscillator's swing at osc from the startup bench (about 318, 357 and 350 mV at
* slow_cold, tt and fast_hot), picked by the corner's supply. The source resistance stands for
* the oscillator's core node, whose capacitance C2 is near 90 ohm at the carrier.
.param swing={vdd < 1.14 ? 0.318 : (vdd < 1.26 ? 0.357 : 0.350)}
.param carrier=2.4718g tstart=40n dwell=20n tedge=0.2n

* supplies
VBUF vdd_buf 0 {vdd}
VCAL vdd_cal 0 {vdd}
VDIG vdd_dig 0 {vdd}

* bias reference, 10 uA from the bench
IREF vdd_cal ibias 10u
XBIAS ibias ibias 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* oscillator's swing through its source resistance
VOSC osc_src 0 sin(0.4 {swing} {carrier})
ROSC osc_src osc 100

* enables: buffer on, detector powered down as after calibration
VEN en_src 0 pwl(0 0 2n 0 2.2n {vdd})
REN en_src en_in 1k
XBEN en en_in vdd_dig 0 sg13g2_buf_1
VON on_in 0 0
XBON on on_in vdd_dig 0 sg13g2_buf_1

* code, bit b high in window k when (k >> b) & 1
VB0 s0 0 pulse(0 {vdd} {tstart+dwell} {tedge} {tedge} {dwell-tedge} {2*dwell})
VB1 s1 0 pulse(0 {vdd} {tstart+2*dwell} {tedge} {tedge} {2*dwell-tedge} {4*dwell})
VB2 s2 0 pulse(0 {vdd} {tstart+4*dwell} {tedge} {tedge} {4*dwell-tedge} {8*dwell})
VB3 s3 0 pulse(0 {vdd} {tstart+8*dwell} {tedge} {tedge} {8*dwell-tedge} {16*dwell})
RB0 s0 i0 1k
RB1 s1 i1 1k
RB2 s2 i2 1k
RB3 s3 i3 1k
XD0 b0 i0 vdd_dig 0 sg13g2_buf_1
XD1 b1 i1 vdd_dig 0 sg13g2_buf_1
XD2 b2 i2 vdd_dig 0 sg13g2_buf_1
XD3 b3 i3 vdd_dig 0 sg13g2_buf_1

* drawn core with the off-chip tank coil and PA input
XBUF osc tank en ibias vdd_buf 0 tuned_buffer
XBANK tank b3 b2 b1 b0 vdd_buf 0 cap_bank
XDET tank env on ibias vdd_cal 0 env_detector
XCOIL tank vdd_buf tank_coil
XPA tank vdd_buf pa_input

.tran 10p {tstart + 16*dwell} 0 10p

.control
save v(osc) v(tank) v(b0) v(b1) v(b2) v(b3)
run
set filetype=binary
write core_sweep.raw
.endc
.end
