* LATOS sweep: tank amplitude over the 16 bank codes, with the detector on and then off
.include models/offchip.spice

* Codes 0 to 15 step twice. From tone to tone + 16 dwell_on the detector runs and its hold
* tracks, as during calibration. Both then power down, as after done, and from tsecond the codes
* step again with the longer dwell_off, which leaves room for the frequency fit. The extra
* dwell at code 0 lets the oscillator recover from the step from code 15. The oscillator starts
* from its seeded motional current and its swing is within 0.01% of its final value by 420 ns at
* tt and slow_hot (15.3 and 13.9 mA settled from a 15 mA seed).
.param ton=450n dwell_on=50n toff={ton + 16*dwell_on} dwell_off=60n tedge=0.2n tskew=50p
.param tsecond={toff + dwell_off}

* supplies
VBUF vdd_buf 0 {vdd}
VCAL vdd_cal 0 {vdd}
VDIG vdd_dig 0 {vdd}

* bias reference
IREF vdd_cal ibias 10u
XBIAS ibias 0 bias_ref

* oscillator with resonator, bondwires and pads
VOSCS vdd_osc 0 {vdd}
XRES ra rb fbar kick=15m
XBWI ra xi bondwire
XBWO rb xo bondwire
XPADI xi 0 pad
XPADO xo 0 pad
VT3 trim3 0 {vdd}
VT2 trim2 0 0
VT1 trim1 0 0
VT0 trim0 0 0
XOSC xi xo osc en ibias trim3 trim2 trim1 trim0 vdd_osc 0 pierce_osc

* enables: oscillator and buffer from the start, detector and hold from 5 ns until toff
VEN en_src 0 {vdd}
REN en_src en_in 1k
XBEN en en_in vdd_dig 0 sg13g2_buf_1
VON on_src 0 pwl(0 0 5n 0 5.2n {vdd} {toff} {vdd} {toff + tedge} 0)
RON on_src on_in 1k
XBON on on_in vdd_dig 0 sg13g2_buf_1

* code, bit b high in window k when (k >> b) & 1, once in each pass. Each bit is 50 ps
* later than the one below. Coincident edges of two pulse sources met within 1e-22 s and
* stopped the transient with a timestep too small.
VB0A s0 m0 pulse(0 {vdd} {ton + dwell_on} {tedge} {tedge} {dwell_on - tedge} {2*dwell_on} 8)
VB1A s1 m1 pulse(0 {vdd} {ton + 2*dwell_on + 1*tskew} {tedge} {tedge} {2*dwell_on - tedge} {4*dwell_on} 4)
VB2A s2 m2 pulse(0 {vdd} {ton + 4*dwell_on + 2*tskew} {tedge} {tedge} {4*dwell_on - tedge} {8*dwell_on} 2)
VB3A s3 m3 pulse(0 {vdd} {ton + 8*dwell_on + 3*tskew} {tedge} {tedge} {8*dwell_on - tedge} {16*dwell_on} 1)
VB0B m0 0 pulse(0 {vdd} {tsecond + dwell_off} {tedge} {tedge} {dwell_off - tedge} {2*dwell_off} 8)
VB1B m1 0 pulse(0 {vdd} {tsecond + 2*dwell_off + 1*tskew} {tedge} {tedge} {2*dwell_off - tedge} {4*dwell_off} 4)
VB2B m2 0 pulse(0 {vdd} {tsecond + 4*dwell_off + 2*tskew} {tedge} {tedge} {4*dwell_off - tedge} {8*dwell_off} 2)
VB3B m3 0 pulse(0 {vdd} {tsecond + 8*dwell_off + 3*tskew} {tedge} {tedge} {8*dwell_off - tedge} {16*dwell_off} 1)
RB0 s0 i0 1k
RB1 s1 i1 1k
RB2 s2 i2 1k
RB3 s3 i3 1k
XD0 b0 i0 vdd_dig 0 sg13g2_buf_1
XD1 b1 i1 vdd_dig 0 sg13g2_buf_1
XD2 b2 i2 vdd_dig 0 sg13g2_buf_1
XD3 b3 i3 vdd_dig 0 sg13g2_buf_1

* buffer, bank and off-chip tank, with the top level's wire on osc
XBUF osc tank en ibias vdd_buf 0 tuned_buffer
XBANK tank b3 b2 b1 b0 vdd_buf 0 cap_bank
XCOIL tank vdd_buf tank_coil
XPA tank vdd_buf pa_input
XCWosc osc 0 cparasitic c=10f

* detector with one track-and-hold and the wire on env as its load
XDET tank env on ibias vdd_cal 0 env_detector
XCWenv env 0 cparasitic c=15f
XTH env vhold on on vdd_cal 0 track_hold

.tran 10p {tsecond + 16*dwell_off} 0 10p

.control
save v(xo) v(tank) v(vhold) i(vbuf) v(b0) v(b1) v(b2) v(b3)
+ v(xbank.d0_0) v(xbank.d1_0) v(xbank.d1_1)
+ v(xbank.d2_0) v(xbank.d2_1) v(xbank.d2_2) v(xbank.d2_3)
+ v(xbank.d3_0) v(xbank.d3_1) v(xbank.d3_2) v(xbank.d3_3) v(xbank.d3_4) v(xbank.d3_5) v(xbank.d3_6) v(xbank.d3_7)
run
set filetype=binary
write sweep.raw
.endc
.end
