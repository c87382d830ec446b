* Pierce oscillator core: current-starved inverter on the off-chip FBAR

.subckt pierce_osc xi xo osc en nbias trim3 trim2 trim1 trim0 vdd vss

* pad series resistors
* Drawn 0.7 um long, they keep the bondwire mode damped up to 32 mS at fast_hot and
* trim 0, over twice the start-up gm there. At 0.6 um the limit was 28.8 mS.
XRpi xi gate vss rppd w=60u l=0.7u
XRpo xo osc vss rppd w=60u l=0.7u

* feedback, 56 kohm: fast enough to settle the bias within the start-up budget
XRfb osc gate vss rppd w=0.5u l=110u

* inverter, gm/ID 15 each at tt for about 14 mS
XMn osc gate foot vss sg13_lv_nmos w=95u l=0.25u ng=19 as=15p ad=15p ps=106u pd=106u
XMp osc gate vp vp sg13_lv_pmos w=205u l=0.18u ng=41 as=31.5p ad=31.5p ps=222.6u pd=222.6u

* foot switch
XMf foot enl vss vss sg13_lv_nmos w=80u l=0.13u ng=20 as=13.2p ad=12p ps=94.6u pd=86u

* starving source, 23 x 20 uA
* At slow_cold and 1.08 V the stack leaves it under 0.1 V, so it is drawn wide and
* runs close to weak inversion to keep most of its current in triode.
XMb pbias nbias vss vss sg13_lv_nmos w=4u l=1u ng=2 as=1.2p ad=0.6p ps=9.2u pd=4.6u
XMd pbias pbias vdd vdd sg13_lv_pmos w=52u l=0.5u ng=13 as=8.4p ad=8.4p ps=60.2u pd=60.2u
XMs vp pbias vdd vdd sg13_lv_pmos w=1196u l=0.5u ng=299 as=180p ad=180p ps=1290u pd=1290u
XCb vp vss cap_cmim w=70u l=70u

* local enable driver, for a fast foot edge
XMe1n enb en vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMe1p enb en vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
XMe2n enl enb vss vss sg13_lv_nmos w=16u l=0.13u ng=4 as=3.6p ad=2.4p ps=25.8u pd=17.2u
XMe2p enl enb vdd vdd sg13_lv_pmos w=32u l=0.13u ng=8 as=6p ad=4.8p ps=43u pd=34.4u

* hold both core nodes at vdd while disabled
XMui gate enl vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
XMuo osc enl vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u

* C1 and C2
* C1 is the larger (about 1.05 pF against 0.7 pF with pads and devices) for more swing
* at xo from the same current. Their series value keeps the carrier near 2.478 GHz.
XC1 gate vss cap_cmim w=15u l=15u
XC2 osc vss cap_cmim w=19.5u l=19.5u

* trim bank, binary, 25 fF a step drawn and about 20 fF on less off
* An off bit's switch drain is held at vdd by a weak long PMOS, so the xi swing
* never forward-biases its junction and the pull-up adds no loss at the carrier.
XCt3 gate t3 cap_cmim w=11.49u l=11.49u
XMt3 t3 trim3 vss vss sg13_lv_nmos w=64u l=0.13u ng=16 as=10.8p ad=9.6p ps=77.4u pd=68.8u
XMh3 t3 trim3 vdd vdd sg13_lv_pmos w=0.3u l=4u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XCt2 gate t2 cap_cmim w=8.11u l=8.11u
XMt2 t2 trim2 vss vss sg13_lv_nmos w=32u l=0.13u ng=8 as=6p ad=4.8p ps=43u pd=34.4u
XMh2 t2 trim2 vdd vdd sg13_lv_pmos w=0.3u l=4u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XCt1 gate t1 cap_cmim w=5.72u l=5.72u
XMt1 t1 trim1 vss vss sg13_lv_nmos w=16u l=0.13u ng=4 as=3.6p ad=2.4p ps=25.8u pd=17.2u
XMh1 t1 trim1 vdd vdd sg13_lv_pmos w=0.3u l=4u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XCt0 gate t0 cap_cmim w=4.03u l=4.03u
XMt0 t0 trim0 vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.4p ad=1.2p ps=17.2u pd=8.6u
XMh0 t0 trim0 vdd vdd sg13_lv_pmos w=0.3u l=4u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u

* wiring
XCwg gate vss cparasitic c=15f
XCwo osc vss cparasitic c=15f
XCwp vp vss cparasitic c=10f
XCwf foot vss cparasitic c=5f

.ends pierce_osc
