* Envelope detector: NMOS source follower into a hold capacitor with a mirrored bleed

.subckt env_detector tank env on nbias vdd vss

* power-down
XINV onb on vdd vss sg13g2_inv_1

* bias: 10 uA from nbias through a PMOS mirror into the replica. The mirror is drawn
* as four 2 um units interdigitated diode, mirror, mirror, diode.
XMN nm nbias vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMON pb on nm vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPD pb pb vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPM vb pb vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPOFF pb on vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMOFF vb onb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* replica at half the follower, its source lifted to set env at zero swing
XMR vb vb rs vss sg13_lv_nmos w=20u l=0.13u ng=4 as=3.0p ad=3.0p ps=26u pd=26u
XRS rs vss vss rppd w=0.5u l=80u b=0
XCB vb vss cap_cmim w=8u l=8u
XRB vb gate vss rppd w=0.5u l=40u b=0

* coupling from the tank
XCC tank gate cap_cmim w=20u l=20u

* follower and hold capacitor
XMF vdd gate env vss sg13_lv_nmos w=40u l=0.13u ng=8 as=7.5p ad=6.0p ps=53u pd=42u
XCH env vss cap_cmim w=30u l=30u

* bleed, 20 uA, drawn on either side of XMN
XMB1 nx nbias vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMB2 nx nbias vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMBS env on nx vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

.ends env_detector
