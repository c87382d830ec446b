* Off-chip and package models around LATOS

* FBAR resonator, Butterworth-Van Dyke model
* A bench that starts from a running oscillator sets kick to the motional current's steady peak:
* the current circulates through Rx and Lx in the operating point and is stepped to zero at 10 ps,
* which leaves Lx carrying it.
.subckt fbar a b kick=0
Rx a m1 1.15
Lx m1 m2 77.2n
Cx m2 b 55.1f
Cp a b 1.23p
Ikick m2 a pwl(0 {kick} 10p 0)
.ends fbar

* bondwire, lossless: the worst case for the bondwire mode
.subckt bondwire a b
L1 a b 0.3n
.ends bondwire

* bond pad on top metal with its ESD-free pad ring share
.subckt pad p vss
C1 p vss 80f
.ends pad

* tank coil, 5 nH with Q = 10 at 2.48 GHz (series loss 7.8 ohm)
.subckt tank_coil tank supply
L1 tank m1 5n
R1 m1 supply 7.79
.ends tank_coil

* PA input, returned to the tank's DC level so that it draws no DC current
.subckt pa_input tank supply
C1 tank supply 0.4p
R1 tank supply 2k
.ends pa_input
