LATOS decide: envelope detector, ping-pong track-and-holds, swap crossbar and StrongARM

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* Carrier amplitude at the source in volts: a ladder of steps of 1.5, 3, 4.5, 6 and 7.5 mV,
* each up and down. Step k (1 to 10) starts at 40 + 100 k ns, and track-and-hold B takes the
* present sample on odd steps, A on even ones. Odd sizes go up then down and even sizes down
* then up, so both crossbar polarities see the ladder.
.param a0=0.267
Vamp amp 0 PWL(0 {a0}
+ 140n {a0} 142n {a0+1.5m} 240n {a0+1.5m} 242n {a0}
+ 340n {a0} 342n {a0-3m}   440n {a0-3m}   442n {a0}
+ 540n {a0} 542n {a0+4.5m} 640n {a0+4.5m} 642n {a0}
+ 740n {a0} 742n {a0-6m}   840n {a0-6m}   842n {a0}
+ 940n {a0} 942n {a0+7.5m} 1040n {a0+7.5m} 1042n {a0})

* tank: a 2.479 GHz carrier on vdd through the tank's 500 ohm, 267 mV at the source for 250 mV at the tank
Btank tanksrc 0 V = v(vdd) + v(amp)*sin(2*3.14159265358979*2.479e9*time)
Rtank tanksrc tank 500

* bias and detector
Ibias vdd ibias 10u
Xbias ibias vss bias_ref
Ron vdd on 1k
Xdet tank env on ibias vdd vss env_detector
XCWenv env vss cparasitic c=15f

* control timing at 50 MHz: both track with straight high to 80 ns, A samples to 120 ns,
* then steps of 5 clocks from 140 ns (track 0 to 40, straight 50 to 70, clk 60 to 70 and 90 to 100,
* cross 80 to 100 ns into the step)
.param tr=0.1n
VtrackA1 trackA_src ta1 PULSE(0 {vdd} 240n {tr} {tr} 40n 200n)
VtrackA2 ta1 0 PULSE({vdd} 0 120n {tr} {tr} 10u 20u)
VtrackB1 trackB_src tb1 PULSE(0 {vdd} 140n {tr} {tr} 40n 200n)
VtrackB2 tb1 0 PULSE({vdd} 0 80n {tr} {tr} 10u 20u)
Vstraight1 straight_src st1 PULSE(0 {vdd} 190n {tr} {tr} 20n 100n)
Vstraight2 st1 0 PULSE({vdd} 0 80n {tr} {tr} 10u 20u)
Vcross cross_src 0 PULSE(0 {vdd} 220n {tr} {tr} 20n 100n)
Vclk1 clk_src ck1 PULSE(0 {vdd} 200n {tr} {tr} 10n 100n)
Vclk2 ck1 0 PULSE(0 {vdd} 230n {tr} {tr} 10n 100n)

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
XTHA env holdA trackA vdd vss track_hold
XTHB env holdB trackB vdd vss track_hold
XCMP holdA holdB clk straight cross dec vdd vss strongarm

* decision read by the logic
XLOAD decload dec vdd vss sg13g2_inv_1

.control
* No resonator here, so 40 ps steps (10 a carrier cycle) are enough: against 10 ps the held
* differences move by under 0.1 mV and the run takes a third of the time.
save v(dec) v(holdA) v(holdB) v(xcmp.inp) v(xcmp.inn) v(env) v(tank) v(vdd)
tran 10p 1140n 0 40p
let half = 0.5*v(vdd)[0]
let heldwave = v(holda) - v(holdb)
let gatewave = v(xcmp.inp) - v(xcmp.inn)

* tank amplitude against the source, near the end at a0
meas tran tankmax max v(tank) from=1100n to=1110n
meas tran tankmin min v(tank) from=1100n to=1110n
let ratio = (tankmax - tankmin)/2/0.267

* per step: expected sign of holdA - holdB, decisions, held and swapped differences
let sizes = vector(10)
let right = vector(10)
let held = vector(10)
let swapped = vector(10)
let settle = vector(10)
let k = 1
while k <= 10
  let start = 40e-9 + 100e-9*k
  let pair = floor((k+1)/2)
  let size = 1.5*pair
  let rising = 1
  if (k % 2) = 0
    let rising = 0
  end
  if (pair % 2) = 0
    let rising = 1 - rising
  end
  * A - B is positive when A is present and rising, or B is present and falling
  let apresent = 1 - (k % 2)
  let expect = 0
  if apresent = rising
    let expect = 1
  end
  let t1 = start + 79.5e-9
  let t2 = start + 99.5e-9
  let th = start + 49.5e-9
  let ts = start + 59.5e-9
  let tx = start + 89.5e-9
  let te1 = start + 40e-9
  let te2 = te1 + 403.4e-12
  let tf1 = start + 94e-9
  let tf2 = tf1 + 403.4e-12
  meas tran first find v(dec) at=$&t1
  meas tran second find v(dec) at=$&t2
  meas tran dheld find heldwave at=$&th
  meas tran dseen find gatewave at=$&ts
  meas tran dcross find gatewave at=$&tx
  meas tran envearly avg v(env) from=$&te1 to=$&te2
  meas tran envlate avg v(env) from=$&tf1 to=$&tf2
  let dswap = -dcross
  let index = k - 1
  let sizes[index] = size
  let held[index] = dheld
  let swapped[index] = dswap
  let settle[index] = abs(envearly - envlate)
  let ok = 0
  if (first > half) = expect
    if (second < half) = expect
      let ok = 1
    end
  end
  let right[index] = ok
  echo "step $&k size $&size expect $&expect first $&first second $&second held $&dheld seen $&dseen swapped $&dswap"
  let k = k + 1
end

* smallest step from which every larger one resolves, at the tank
let resolution = 99
let k = 5
let going = 1
while k >= 1
  if going = 1
    let both = right[2*k-2] * right[2*k-1]
    if both = 1
      let resolution = sizes[2*k-1] * ratio
    else
      let going = 0
    end
  end
  let k = k - 1
end

* swapped gain and detector settling on the largest step, up and down
let gain = (swapped[8]/held[8] + swapped[9]/held[9])/2
let settlemv = 1000*max(settle[8], settle[9])

echo "tank_ratio = $&ratio"
echo "resolution_mv = $&resolution"
echo "swapped_gain = $&gain"
echo "settle_mv = $&settlemv"
.endc
.end
