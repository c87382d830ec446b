* StrongARM comparator with swap crossbar and SR latch

.subckt strongarm ina inb clk straight cross dec vdd vss

* crossbar enables, break-before-make against the input short
* A crossbar switch closes only once the short has opened, and the short closes only once
* both crossbar enables are low, so the two hold capacitors never meet through the block.
* The enables also fall 1 to 3 ns after straight or cross, because clk falls on the same
* edge and the gates must stay on the hold capacitors until the reset has returned their charge.
* The crossbar is open while clk is high. The evaluation kicks both gates down by about 180 mV,
* and through the crossbar's on-resistance a 2% mismatch turned that into 4 mV of offset. Floating,
* each gate keeps its charge, so it returns to the held value once the reset has restored the pair.
XMsd1n straightd1 straight vss vss sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMsd1p straightd1 straight vdd vdd sg13_lv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMsd2n straightd2 straightd1 vss vss sg13_lv_nmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMsd2p straightd2 straightd1 vdd vdd sg13_lv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMcd1n crossd1 cross vss vss sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMcd1p crossd1 cross vdd vdd sg13_lv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMcd2n crossd2 crossd1 vss vss sg13_lv_nmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMcd2p crossd2 crossd1 vdd vdd sg13_lv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xstraightxb straightxb straight straightd2 vdd vss sg13g2_nor2_1
Xcrossxb crossxb cross crossd2 vdd vss sg13g2_nor2_1
Xstraightx straightx straightxb vdd vss sg13g2_inv_1
Xcrossx crossx crossxb vdd vss sg13g2_inv_1
Xshort shortn straightx crossx enstraight encross vdd vss sg13g2_nor4_1
Xenstraight enstraight straightxb shortn clk vdd vss sg13g2_nor3_1
Xencross encross crossxb shortn clk vdd vss sg13g2_nor3_1
Xenstraightb enstraightb enstraight vdd vss sg13g2_inv_1
Xencrossb encrossb encross vdd vss sg13g2_inv_1
Xshortp shortp shortn vdd vss sg13g2_inv_1
XCW7 straightd1 vss cparasitic c=10f
XCW8 crossd1 vss cparasitic c=10f

* straight: ina to inp, inb to inn
XMsan ina enstraight inp vss sg13_lv_nmos w=4u l=0.35u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMsap ina enstraightb inp vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
XMsbn inb enstraight inn vss sg13_lv_nmos w=4u l=0.35u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMsbp inb enstraightb inn vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u

* cross: inb to inp, ina to inn
XMcbn inb encross inp vss sg13_lv_nmos w=4u l=0.35u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMcbp inb encrossb inp vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
XMcan ina encross inn vss sg13_lv_nmos w=4u l=0.35u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMcap ina encrossb inn vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u

* input short while the crossbar is open
XMshn inp shortn inn vss sg13_lv_nmos w=1u l=0.35u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMshp inp shortp inn vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* input pair, 40 um2 each for offset
XM1 xp inp tail vss sg13_lv_nmos w=40u l=1u ng=8 as=9.1p ad=7.6p ps=53.6u pd=43u
XM2 xn inn tail vss sg13_lv_nmos w=40u l=1u ng=8 as=9.1p ad=7.6p ps=53.6u pd=43u

* clock, delayed four gates so that the crossbar opens before the tail moves
Xclk1 clk1 clk vdd vss sg13g2_inv_1
Xclk2 clk2 clk1 vdd vss sg13g2_inv_1
Xclk3 clk3 clk2 vdd vss sg13g2_inv_1
Xclk4 clkd clk3 vdd vss sg13g2_inv_2

* tail
XM0 tail clkd vss vss sg13_lv_nmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.1u pd=11.5u

* cross-coupled latch
* Drawn at 4 um2 a device. The latch's own mismatch reaches the input: a comparator-only run at tt
* over 12 seeds gave 1.49 mV rms, and 1.17 with either the pair or the latch free of mismatch.
* A longer latch (12/0.75) was too slow to regenerate at slow_cold.
XM3 outp outn xp vss sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
XM4 outn outp xn vss sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
XM5 outp outn vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
XM6 outn outp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u

* reset to vdd with clk low
XM7 outp clkd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM8 outn clkd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM9 xp clkd vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM10 xn clkd vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* The tail is reset too. Left floating it creeps up in subthreshold for tens of ns, and the gate
* charge then never returns to the hold capacitors in full. At vdd the input pair is cut off,
* which also leaves only overlap capacitance on the gates while the crossbar moves.
XM11 tail clkd vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* SR latch, set by outp falling
* Inverters take both outputs first. A NAND latch on outp and outn loads them by its state and
* showed 2 mV of hysteresis toward the last decision.
Xsetb set outp vdd vss sg13g2_inv_1
Xresetb reset outn vdd vss sg13g2_inv_1
Xlatchp decb set dec vdd vss sg13g2_nor2_1
Xlatchn dec reset decb vdd vss sg13g2_nor2_1

* wire loads
XCW1 inp vss cparasitic c=5f
XCW2 inn vss cparasitic c=5f
XCW3 outp vss cparasitic c=3f
XCW4 outn vss cparasitic c=3f
XCW5 tail vss cparasitic c=3f
XCW6 dec vss cparasitic c=3f
.ends strongarm
