* Oscillator, core and transformer

.subckt vco p1p p1n vctrl ring_a ring_b ib_xc ib_gm en vdd vss
xcore p1p p1n p2p p2n rap ran rbp rbn vctrl ring_a ring_b ib_xc ib_gm en vdd vss vco_core
xcoil p1p p1n p2p p2n rap ran rbp rbn vdd vdd vss transformer
.ends vco
