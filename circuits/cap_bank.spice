* Tank capacitor bank: 4 binary bits of cap_cmim, each switched to vss by an NMOS

.subckt cap_bank tank b3 b2 b1 b0 vdd vss

* Each bit is 2^b copies of one slice, a 35 fF MIM over a 12 um switch (Q near 30 at
* slow_cold), so the bits track over corners. The MIM is drawn 4.8 um rather than the 4.6 um
* of the sizing script, because the extracted drain buses add to each off slice. The slices are written with m because LVS
* merges parallel devices. The array's dummy slices have every terminal on vss and are
* left out here.

* Each off drain sits at vdd/2 on its own 51 kohm divider. A shared divider was loaded by
* every bit that is on and fell to 0.15 V at code 14, so the off drains swung below vss.

* Gate resistor and padding MIM slow the gate edges to about 2 ns.

* bit 0
XC0 tank d0 cap_cmim w=4.8u l=4.8u
XM0 d0 g0 vss vss sg13_lv_nmos w=12u l=0.13u ng=2 as=2.52p ad=1.56p ps=16.8u pd=12.6u
XRU0 vdd d0 vss rppd w=0.5u l=100u b=0
XRD0 d0 vss vss rppd w=0.5u l=100u b=0
XRG0 b0 g0 vss rppd w=0.5u l=30u b=0
XCG0 g0 vss cap_cmim w=5u l=5u

* bit 1
XC1 tank d1 cap_cmim w=4.8u l=4.8u m=2
XM1 d1 g1 vss vss sg13_lv_nmos w=12u l=0.13u ng=2 as=2.52p ad=1.56p ps=16.8u pd=12.6u m=2
XRU1 vdd d1 vss rppd w=0.5u l=100u b=0
XRD1 d1 vss vss rppd w=0.5u l=100u b=0
XRG1 b1 g1 vss rppd w=0.5u l=30u b=0
XCG1 g1 vss cap_cmim w=4.5u l=4.5u

* bit 2
XC2 tank d2 cap_cmim w=4.8u l=4.8u m=4
XM2 d2 g2 vss vss sg13_lv_nmos w=12u l=0.13u ng=2 as=2.52p ad=1.56p ps=16.8u pd=12.6u m=4
XRU2 vdd d2 vss rppd w=0.5u l=100u b=0
XRD2 d2 vss vss rppd w=0.5u l=100u b=0
XRG2 b2 g2 vss rppd w=0.5u l=30u b=0
XCG2 g2 vss cap_cmim w=3.5u l=3.5u

* bit 3
XC3 tank d3 cap_cmim w=4.8u l=4.8u m=8
XM3 d3 g3 vss vss sg13_lv_nmos w=12u l=0.13u ng=2 as=2.52p ad=1.56p ps=16.8u pd=12.6u m=8
XRU3 vdd d3 vss rppd w=0.5u l=100u b=0
XRD3 d3 vss vss rppd w=0.5u l=100u b=0
XRG3 b3 g3 vss rppd w=0.5u l=30u b=0

.ends cap_bank
