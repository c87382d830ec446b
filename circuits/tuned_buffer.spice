* Tuned buffer: cascoded NMOS common source into the off-chip tank

.subckt tuned_buffer osc tank en nbias vdd vss

* enable
XINV enb en vdd vss sg13g2_inv_1

* bias: 10 uA from nbias, flipped by a PMOS mirror into the replica diode at 2x. The
* mirror is drawn as six 2 um units interdigitated around the two diode units, between two
* dummy units with every terminal on vdd, which are left out here.
XMN nm nbias vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMEN pb en nm vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPD pb pb vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPM nb pb vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPOFF pb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMOFF nb enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* replica diode at 20 uA, quiescent current of the stage about 110 uA
XMD nb nb vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.02p ps=12.6u pd=6.6u
XCB nb vss cap_cmim w=8u l=8u
XRB nb gate vss rppd w=0.5u l=40u b=0

* input coupling, about four fifths of the core swing reaches the gate
XCC osc gate cap_cmim w=9u l=9u

* gain stage, class AB: the gate swing sets the current
XM1 mid gate vss vss sg13_lv_nmos w=32u l=0.13u ng=8 as=6.0p ad=4.8p ps=43u pd=34.4u
XM2 tank vdd mid vss sg13_lv_nmos w=32u l=0.13u ng=8 as=6.0p ad=4.8p ps=43u pd=34.4u

.ends tuned_buffer
