* Tank capacitor bank: 4 binary bits of cap_cmim, each switched to vss by an NMOS

.subckt cap_bank tank b3 b2 b1 b0 vdd vss

* half-supply for the off drains, decoupled
XRH1 vdd mid vss rppd w=0.5u l=200u b=0
XRH2 mid vss vss rppd w=0.5u l=200u b=0
XCH mid vss cap_cmim w=12u l=12u

* bit 0, unit cell: 32 fF MIM, 12 um switch (Q near 30 at slow_cold)
XC0 tank d0 cap_cmim w=4.6u l=4.6u
XM0 d0 g0 vss vss sg13_lv_nmos w=12u l=0.13u ng=2 as=2.52p ad=1.56p ps=16.8u pd=12.6u
XRU0 d0 mid vss rppd w=0.5u l=100u b=0
XRG0 b0 g0 vss rppd w=0.5u l=30u b=0
XCG0 g0 vss cap_cmim w=5u l=5u
XCW0 d0 vss cparasitic c=2f

* bit 1
XC1 tank d1 cap_cmim w=6.5u l=6.5u
XM1 d1 g1 vss vss sg13_lv_nmos w=24u l=0.13u ng=4 as=4.2p ad=3.12p ps=29.4u pd=25.2u
XRU1 d1 mid vss rppd w=0.5u l=100u b=0
XRG1 b1 g1 vss rppd w=0.5u l=30u b=0
XCG1 g1 vss cap_cmim w=4.5u l=4.5u
XCW1 d1 vss cparasitic c=3f

* bit 2
XC2 tank d2 cap_cmim w=9.2u l=9.2u
XM2 d2 g2 vss vss sg13_lv_nmos w=48u l=0.13u ng=8 as=7.56p ad=6.24p ps=54.6u pd=50.4u
XRU2 d2 mid vss rppd w=0.5u l=100u b=0
XRG2 b2 g2 vss rppd w=0.5u l=30u b=0
XCG2 g2 vss cap_cmim w=3.5u l=3.5u
XCW2 d2 vss cparasitic c=5f

* bit 3
XC3 tank d3 cap_cmim w=13u l=13u
XM3 d3 g3 vss vss sg13_lv_nmos w=96u l=0.13u ng=16 as=14.3p ad=12.5p ps=105u pd=101u
XRU3 d3 mid vss rppd w=0.5u l=100u b=0
XRG3 b3 g3 vss rppd w=0.5u l=30u b=0
XCW3 d3 vss cparasitic c=8f

.ends cap_bank
