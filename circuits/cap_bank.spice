* Tank capacitor bank: 4 binary bits of unit slices, each a cap_cmim switched to vss by an NMOS

.subckt cap_bank tank b3 b2 b1 b0 vdd vss

* Every slice is the same: a 5.1 um MIM from tank to its own drain, a 12 um switch (Q near 30 at
* slow_cold) and a weak 0.15 um by 2 um NMOS from the drain to the bit's bias line. The slices
* are written one by one because no two share a drain, and each carries the name of its place
* in the array (d3_0 is bit 3's leftmost slice). The array's dummy slices have every terminal on
* vss and are left out here.

* An off drain sits at vdd/2 behind the bias device, which puts about 2 fF on it where a
* 52 kohm rppd put 5 fF of end capacitance and twice the loss. The bias line m is vdd/2 while
* the bit is off and falls to 0 V through R2 once the bit's gate turns its PMOS off, so a bit
* that is on draws no current.

* Gate resistor and padding MIM slow the gate edges to about 2 ns.

* bit 3
XC3_0 tank d3_0 cap_cmim w=5.1u l=5.1u
XM3_0 d3_0 g3 vss vss sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
XB3_0 d3_0 vdd m3 vss sg13_lv_nmos w=0.15u l=2u ng=1 as=0.1p ad=0.1p ps=1.34u pd=1.34u
XC3_1 tank d3_1 cap_cmim w=5.1u l=5.1u
XM3_1 d3_1 g3 vss vss sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
XB3_1 d3_1 vdd m3 vss sg13_lv_nmos w=0.15u l=2u ng=1 as=0.1p ad=0.1p ps=1.34u pd=1.34u
XC3_2 tank d3_2 cap_cmim w=5.1u l=5.1u
XM3_2 d3_2 g3 vss vss sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
XB3_2 d3_2 vdd m3 vss sg13_lv_nmos w=0.15u l=2u ng=1 as=0.1p ad=0.1p ps=1.34u pd=1.34u
XC3_3 tank d3_3 cap_cmim w=5.1u l=5.1u
XM3_3 d3_3 g3 vss vss sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
XB3_3 d3_3 vdd m3 vss sg13_lv_nmos w=0.15u l=2u ng=1 as=0.1p ad=0.1p ps=1.34u pd=1.34u
XC3_4 tank d3_4 cap_cmim w=5.1u l=5.1u
XM3_4 d3_4 g3 vss vss sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
XB3_4 d3_4 vdd m3 vss sg13_lv_nmos w=0.15u l=2u ng=1 as=0.1p ad=0.1p ps=1.34u pd=1.34u
XC3_5 tank d3_5 cap_cmim w=5.1u l=5.1u
XM3_5 d3_5 g3 vss vss sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
XB3_5 d3_5 vdd m3 vss sg13_lv_nmos w=0.15u l=2u ng=1 as=0.1p ad=0.1p ps=1.34u pd=1.34u
XC3_6 tank d3_6 cap_cmim w=5.1u l=5.1u
XM3_6 d3_6 g3 vss vss sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
XB3_6 d3_6 vdd m3 vss sg13_lv_nmos w=0.15u l=2u ng=1 as=0.1p ad=0.1p ps=1.34u pd=1.34u
XC3_7 tank d3_7 cap_cmim w=5.1u l=5.1u
XM3_7 d3_7 g3 vss vss sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
XB3_7 d3_7 vdd m3 vss sg13_lv_nmos w=0.15u l=2u ng=1 as=0.1p ad=0.1p ps=1.34u pd=1.34u
XMP3 t3 g3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XR1_3 t3 m3 vss rppd w=0.5u l=100u b=0
XR2_3 m3 vss vss rppd w=0.5u l=100u b=0
XRG3 b3 g3 vss rppd w=0.5u l=30u b=0

* bit 2
XC2_0 tank d2_0 cap_cmim w=5.1u l=5.1u
XM2_0 d2_0 g2 vss vss sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
XB2_0 d2_0 vdd m2 vss sg13_lv_nmos w=0.15u l=2u ng=1 as=0.1p ad=0.1p ps=1.34u pd=1.34u
XC2_1 tank d2_1 cap_cmim w=5.1u l=5.1u
XM2_1 d2_1 g2 vss vss sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
XB2_1 d2_1 vdd m2 vss sg13_lv_nmos w=0.15u l=2u ng=1 as=0.1p ad=0.1p ps=1.34u pd=1.34u
XC2_2 tank d2_2 cap_cmim w=5.1u l=5.1u
XM2_2 d2_2 g2 vss vss sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
XB2_2 d2_2 vdd m2 vss sg13_lv_nmos w=0.15u l=2u ng=1 as=0.1p ad=0.1p ps=1.34u pd=1.34u
XC2_3 tank d2_3 cap_cmim w=5.1u l=5.1u
XM2_3 d2_3 g2 vss vss sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
XB2_3 d2_3 vdd m2 vss sg13_lv_nmos w=0.15u l=2u ng=1 as=0.1p ad=0.1p ps=1.34u pd=1.34u
XMP2 t2 g2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XR1_2 t2 m2 vss rppd w=0.5u l=100u b=0
XR2_2 m2 vss vss rppd w=0.5u l=100u b=0
XRG2 b2 g2 vss rppd w=0.5u l=30u b=0
XCG2 g2 vss cap_cmim w=3.5u l=3.5u

* bit 1
XC1_0 tank d1_0 cap_cmim w=5.1u l=5.1u
XM1_0 d1_0 g1 vss vss sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
XB1_0 d1_0 vdd m1 vss sg13_lv_nmos w=0.15u l=2u ng=1 as=0.1p ad=0.1p ps=1.34u pd=1.34u
XC1_1 tank d1_1 cap_cmim w=5.1u l=5.1u
XM1_1 d1_1 g1 vss vss sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
XB1_1 d1_1 vdd m1 vss sg13_lv_nmos w=0.15u l=2u ng=1 as=0.1p ad=0.1p ps=1.34u pd=1.34u
XMP1 t1 g1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XR1_1 t1 m1 vss rppd w=0.5u l=100u b=0
XR2_1 m1 vss vss rppd w=0.5u l=100u b=0
XRG1 b1 g1 vss rppd w=0.5u l=30u b=0
XCG1 g1 vss cap_cmim w=4.5u l=4.5u

* bit 0
XC0_0 tank d0_0 cap_cmim w=5.1u l=5.1u
XM0_0 d0_0 g0 vss vss sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
XB0_0 d0_0 vdd m0 vss sg13_lv_nmos w=0.15u l=2u ng=1 as=0.1p ad=0.1p ps=1.34u pd=1.34u
XMP0 t0 g0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XR1_0 t0 m0 vss rppd w=0.5u l=100u b=0
XR2_0 m0 vss vss rppd w=0.5u l=100u b=0
XRG0 b0 g0 vss rppd w=0.5u l=30u b=0
XCG0 g0 vss cap_cmim w=5.0u l=5.0u

.ends cap_bank
