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

* load: buffer, tank coil and PA input
XBUF osc tank en ibias vdd_buf 0 tuned_buffer
XCOIL tank vdd_buf tank_coil
XPA tank vdd_buf pa_input

.save v(osc) v(xosc.gate) v(vdd_osc) @r.xres.rx[i] i(VOSC)
.tran 10p 2.5u 0 10p

* The measures live in the control block, since ngspice in batch mode runs the
* transient a second time when the deck also holds .meas lines.
.control
run

* motional current kicked by the enable edge
meas tran kick_high max @r.xres.rx[i] from=50n to=70n
meas tran kick_low min @r.xres.rx[i] from=50n to=70n
let motional_ma = max(kick_high, -kick_low)*1e3

* amplitude at the core node osc, half its peak-to-peak: 1 us after enable
meas tran top_1us max v(osc) from=1.045u to=1.055u
meas tran bottom_1us min v(osc) from=1.045u to=1.055u

* final amplitude, the mean of five 20 ns windows over the last 100 ns
let swing = 0
let window = 0
while window < 5
  let start = 2.4u + window*20n
  let stop = start + 20n
  meas tran top max v(osc) from=$&start to=$&stop
  meas tran bottom min v(osc) from=$&start to=$&stop
  let swing = swing + (top - bottom)/5
  let window = window + 1
end
let amplitude_mv = swing/2*1e3
let settle_error_pct = abs((top_1us - bottom_1us)/swing - 1)*100

* carrier over 700 cycles of the resonator voltage, gate against drain
meas tran cycle_first when v(osc)=v(xosc.gate) rise=1 td=2.2u
meas tran cycle_last when v(osc)=v(xosc.gate) rise=701 td=2.2u
let freq_ghz = 700/(cycle_last - cycle_first)*1e-9

* oscillator supply power
meas tran osc_current avg i(VOSC) from=2.4u to=2.5u
meas tran osc_supply avg v(vdd_osc) from=2.4u to=2.5u
let osc_power_mw = -osc_current*osc_supply*1e3

print motional_ma amplitude_mv settle_error_pct freq_ghz osc_power_mw
.endc
.end
