* LATOS start-up: oscillator on the FBAR with the tuned buffer as its load
.include models/offchip.spice

* supplies, the oscillator on its own source
VOSC vdd_osc 0 {vdd}
VBUF vdd_buf 0 {vdd}
VDIG vdd_dig 0 {vdd}

* bias reference
IREF 0 ibias 10u
XBIAS ibias 0 bias_ref

* enable at 50 ns through a kit buffer
VEN en_src 0 pwl(0 0 50n 0 50.1n {vdd})
REN en_src en_in 1k
XBEN en en_in vdd_dig 0 sg13g2_buf_1

* oscillator, trim code 8
XOSC xi xo osc en ibias vdd_osc 0 0 0 vdd_osc 0 pierce_osc

* pads, bondwires and resonator
XPADI xi 0 pad
XPADO xo 0 pad
XBONDI xi ra bondwire
XRES ra rb fbar
XBONDO rb xo bondwire

* load: buffer, tank coil and PA input, and the top level's wire on osc
XBUF osc tank en ibias vdd_buf 0 tuned_buffer
XCOIL tank vdd_buf tank_coil
XPA tank vdd_buf pa_input
XCWosc osc 0 cparasitic c=10f

.tran 10p 1.3u 0 10p

.control
save v(osc) @r.xres.rx[i] i(vosc) v(vdd_osc)
run
set filetype=binary
write startup.raw
.endc
.end
