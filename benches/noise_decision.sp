LATOS decision noise: detector, track-and-hold and comparator, by .noise (an estimate)

* ngspice's devices make no noise in a transient, so the decision's noise is estimated from
* .noise at operating points that stand for the moments that matter. Five circuits share the
* supplies and nothing else; each analysis reads its own output. decision_stats.noise() runs this
* deck and integrates the spectra that it writes. No KLU: it breaks .noise.
*
*  1 detector and hold: the detector at rest (as in offset.sp), the envelope's lift as an ideal
*    source, hold A tracking (B, off, is left out). v(holda) over frequency is the noise that A samples.
*  2 hold alone: hold A2 tracking an ideal source at the same level. Its integrated output is the
*    kT/C that one hold samples; 1 minus 2 is the detector's share.
*  3 comparator at the start of evaluation: the tail on (the delayed clock held at vdd), the
*    pair's drains held at vdd through 0 V sources, its gates held by ideal sources at the level.
*    The difference of the drain currents, referred to the gate, is the pair's input noise
*    density; the integration over the time the drains take to fall by 0.4 V, where the latch's NMOS
*    turn on (tran below),
*    weighs it by sinc^2, a noise bandwidth of 1 / (2 T).
*  4 comparator with the crossbar closed and the pair cut off, as it is when the crossbar opens:
*    v(inp) - v(inn) integrated is the kT/C that each compare freezes on the gates.
*  5 one rppd of the hold's size on 1 pF: its integrated noise is kT/C only if the kit's poly
*    resistor makes noise in .noise.

.param vshift=0.235

Vdd vdd 0 {vdd}
Vss vss 0 0
Ibias vdd ibias 10u
Xbias ibias vss bias_ref
Ron vdd on 1k

* 1 detector and hold
Vtank tank 0 {vdd} ac 1
Xdet tank env on ibias vdd vss env_detector
XCWenv env vss cparasitic c=15f
Vshift envs env {vshift}
XTHA envs holda vdd on vdd vss track_hold

* the level of the holds for the other circuits, without the detector's noise: an ideal source
* set to v(envs) after the first operating point
Vlevel level 0 0.6

* 2 hold alone
Vin2 in2 level 0 ac 1
XTH2 in2 hold2 vdd on vdd vss track_hold

* 3 comparator at the start of evaluation
Vg3p xc3.inp level 0 ac 1
Vg3n xc3.inn level 0
Vclkd3 xc3.clkd 0 {vdd}
Vxp3 vdd xc3.xp 0
Vxn3 vdd xc3.xn 0
Hxp3 oxp3 0 Vxp3 1
Hxn3 oxn3 0 Vxn3 1
XC3 level level vss vdd vss dec3 vdd vss strongarm

* 4 comparator with the crossbar closed, pair cut off
Va4 ina4 level 0 ac 1
Vb4 inb4 level 0
XC4 ina4 inb4 vss vdd vss dec4 vdd vss strongarm

* 5 one rppd on 1 pF
Vr5 r5in 0 0 ac 1
XR5 r5in r5 vss rppd w=1u l=1.3u b=0
C5 r5 0 1p

* integration time of the comparator: one compare of a free copy, 1 mV apart
Va6 ina6 level 0
Vb6 inb6 level -1m
Vclk6 clk6 0 PULSE(0 {vdd} 10n 0.1n 0.1n 10n 40n)
XC6 ina6 inb6 clk6 vdd vss dec6 vdd vss strongarm

.control
set filetype=binary
op
let held = v(envs)
print held v(xc3.tail) i(vxp3)
alter vlevel dc = $&held
noise v(holda) vtank dec 20 1k 1t
setplot noise1
write noise_detector.raw onoise_spectrum
noise v(hold2) vin2 dec 20 1k 1t
setplot noise3
write noise_hold.raw onoise_spectrum
noise v(oxp3,oxn3) vg3p dec 20 1k 1t
setplot noise5
write noise_pair.raw inoise_spectrum onoise_spectrum
noise v(xc4.inp,xc4.inn) va4 dec 20 1k 1t
setplot noise7
write noise_gates.raw onoise_spectrum
noise v(r5) vr5 dec 20 1k 1t
setplot noise9
write noise_rppd.raw onoise_spectrum
tran 5p 30n 0 5p
let xcm = (v(xc6.xp) + v(xc6.xn))/2
let half = v(vdd)[0]/2
let drained = v(vdd)[0] - 0.4
meas tran t_clock when v(xc6.clkd) = $&half rise=1
meas tran t_drains when xcm = $&drained fall=1
let t_int = t_drains - t_clock
print t_int
.endc
.end
