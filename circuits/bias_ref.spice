* Bias reference: the 10 uA from the ibias pin into one NMOS diode
* Every block mirrors nbias with L = 1 um NMOS of the same finger width (2 um a finger),
* so a finger carries 10 uA at every corner.

.subckt bias_ref ibias vss
* diode, long L for mirror accuracy
XM1 ibias ibias vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* pin and bus wiring
XC1 ibias vss cparasitic c=20f
.ends bias_ref
