* LATOS sweep: tank amplitude over the 16 bank codes
.include models/offchip.spice

.param tstart=1200n dwell=50n tedge=0.2n

* supplies
VBUF vdd_buf 0 {vdd}
VCAL vdd_cal 0 {vdd}
VDIG vdd_dig 0 {vdd}

* bias reference
IREF vdd_cal ibias 10u
XBIAS ibias 0 bias_ref

* oscillator with resonator, bondwires and pads
VOSCS vdd_osc 0 {vdd}
XRES ra rb fbar
XBWI ra xi bondwire
XBWO rb xo bondwire
XPADI xi 0 pad
XPADO xo 0 pad
VT3 trim3 0 {vdd}
VT2 trim2 0 0
VT1 trim1 0 0
VT0 trim0 0 0
XOSC xi xo osc en ibias trim3 trim2 trim1 trim0 vdd_osc 0 pierce_osc

* enables
VEN en_src 0 pwl(0 0 5n 0 5.2n {vdd})
REN en_src en_in 1k
XBEN en en_in vdd_dig 0 sg13g2_buf_1
RON en_src on_in 1k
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

* buffer, bank and off-chip tank
XBUF osc tank en ibias vdd_buf 0 tuned_buffer
XBANK tank b3 b2 b1 b0 vdd_buf 0 cap_bank
XCOIL tank vdd_buf tank_coil
XPA tank vdd_buf pa_input

* detector, loaded by a track-and-hold that tracks throughout
XDET tank env on ibias vdd_cal 0 env_detector
XTH env vhold on vdd_cal 0 track_hold

.tran 10p 2000n 0 10p
.save v(xo) v(tank) v(env) v(vhold) i(VBUF) v(vdd_buf)

.control
run
meas tran vsup AVG v(vdd_buf) from=100n to=200n

* per code: tank amplitude late in the window, envelope at 40 ns and at the end,
* carrier frequency over 89 cycles
let t0 = 1200e-9
let tw = 50e-9
let amps = vector(16)
let env40 = vector(16)
let envfin = vector(16)
let ibuf = vector(16)
let peaks = vector(16)
let freqs = vector(16)
let k = 0
while k < 16
  let ta = t0 + k*tw + 30e-9
  let tb = t0 + k*tw + 48e-9
  meas tran pp PP v(tank) from=$&ta to=$&tb
  meas tran top MAX v(tank) from=$&ta to=$&tb
  meas tran isup AVG i(VBUF) from=$&ta to=$&tb
  let te1 = t0 + k*tw + 39.6e-9
  let te2 = t0 + k*tw + 40.4e-9
  meas tran e40 AVG v(vhold) from=$&te1 to=$&te2
  let te1 = t0 + k*tw + 48.8e-9
  let te2 = t0 + k*tw + 49.6e-9
  meas tran efin AVG v(vhold) from=$&te1 to=$&te2
  let tf1 = t0 + k*tw + 10e-9
  meas tran per TRIG v(xo) VAL=$&vsup/2 RISE=1 TD=$&tf1 TARG v(xo) VAL=$&vsup/2 RISE=90 TD=$&tf1
  let freqs[k] = 89/per
  let amps[k] = pp/2
  let env40[k] = e40
  let envfin[k] = efin
  let ibuf[k] = -isup
  let peaks[k] = top - vsup
  let ampmv = pp/2*1000
  echo "amp_c$&k = $&ampmv"
  let k = k + 1
end

* best code
let best = vecmax(amps)
let bestk = 0
let k = 0
while k < 16
  if amps[k] = best
    let bestk = k
  end
  let k = k + 1
end

* envelope gain near the peak, against the lowest code within 80 % of it.
* The detector follows the positive peak, which the second harmonic of the
* class AB drain current moves away from half the peak-to-peak swing.
let lowk = bestk
let k = 0
while k < 16
  if amps[k] >= 0.8*best
    if amps[k] < amps[lowk]
      let lowk = k
    end
  end
  let k = k + 1
end
let gain = (envfin[bestk] - envfin[lowk])/(peaks[bestk] - peaks[lowk])
let gainpp = (envfin[bestk] - envfin[lowk])/(amps[bestk] - amps[lowk])

let settle = vecmax(abs(env40 - envfin))*1000
let shift = (vecmax(freqs) - vecmin(freqs))/mean(freqs)*1e6
let bestmv = best*1000
let pmw = ibuf[bestk]*vsup*1000
let envmv = envfin[bestk]*1000
echo "best_mv = $&bestmv"
echo "best_code = $&bestk"
echo "shift_ppm = $&shift"
echo "buffer_power_mw = $&pmw"
echo "env_gain = $&gain"
echo "env_gain_pp = $&gainpp"
echo "env_mv = $&envmv"
echo "env_settle_mv = $&settle"
.endc
.end
