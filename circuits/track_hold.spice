* Track-and-hold: transmission gate with half-size dummies onto a MIM hold capacitor

.subckt track_hold vin vhold track on vdd vss

* switch drive
Xtrackb trackb track vdd vss sg13g2_inv_1

* transmission gate behind 400 ohm of poly, so ron times Chold stays above 1 ns at fast_hot
XR1 vin vsw vss rppd w=1u l=1.3u b=0
XMn vsw track vhold vss sg13_lv_nmos w=4u l=0.35u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMp vsw trackb vhold vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u

* half-size dummies, drain and source on vhold, driven in antiphase
XMnd vhold trackb vhold vss sg13_lv_nmos w=2u l=0.35u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMpd vhold track vhold vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Clear while the calibrator is idle: the top plate goes to vss, below any envelope, so the
* follower charges it quickly whatever level the hold powered up at. Long, so that its leakage
* at fast_hot stays in the tens of pA while it is off.
Xonb onb on vdd vss sg13g2_inv_1
XMclr vhold onb vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* hold capacitor, 2.5 pF: about 20 times the comparator input with the pair cut off
XC1 vhold vss cap_cmim w=40.8u l=40.8u

* wire loads
XCW1 vsw vss cparasitic c=5f
XCW2 vhold vss cparasitic c=5f
.ends track_hold
