v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {divider clock buffer: keeps div23_cml's swallow kick off the buffered oscillator that clkout shares} -620 -320 0 0 0.3 0.3 {}
T {estimated wire loads} -620 440 0 0 0.3 0.3 {}
C {ipin.sym} -620 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -620 160 0 0 {name=p2 lab=inn}
C {opin.sym} 120 -10 0 0 {name=p3 lab=outp}
C {opin.sym} 120 30 0 0 {name=p4 lab=outn}
C {iopin.sym} -620 -280 0 1 {name=p5 lab=vdd}
C {iopin.sym} -620 400 0 1 {name=p6 lab=vss}
N -620 0 -510 0 {lab=inp}
N -620 160 -510 160 {lab=inn}
C {sg13g2_pr/cap_cmim.sym} -480 0 3 0 {name=CCP
model=cap_cmim
w=10u
l=10u
m=1
spiceprefix=X
}
T {150 fF: passes about 0.85 of the buffer swing to the gate, blocks its 0.65 V common mode} -560 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -480 160 3 0 {name=CCN
model=cap_cmim
w=10u
l=10u
m=1
spiceprefix=X
}
T {same as CCP, keeps vco_buf balanced} -560 180 0 0 0.2 0.2 {}
N -450 0 -400 0 {lab=gp}
N -400 -30 -400 0 {lab=gp}
N -450 160 -400 160 {lab=gn}
C {lab_pin.sym} -400 0 2 1 {name=l1 sig_type=std_logic lab=gp}
C {lab_pin.sym} -400 160 2 1 {name=l2 sig_type=std_logic lab=gn}
C {sg13g2_pr/rppd.sym} -400 -60 0 0 {name=RGP
w=0.5e-6
l=38e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} -400 -90 0 0 {name=l3 sig_type=std_logic lab=vb}
T {20 kohm gate feed, 50 MHz high-pass with CCP} -380 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -400 190 2 0 {name=RGN
w=0.5e-6
l=38e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} -400 220 0 0 {name=l4 sig_type=std_logic lab=vb}
T {same as RGP} -380 200 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -400 -220 0 0 {name=RB1
w=0.5e-6
l=18e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} -400 -250 0 0 {name=l5 sig_type=std_logic lab=vdd}
T {9.4 kohm over 31 kohm: gates at 0.77 vdd keep the tail saturated, as in vco_buf} -380 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -400 -160 0 0 {name=RB2
w=0.5e-6
l=60e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} -400 -190 2 0 {name=l6 sig_type=std_logic lab=vb}
C {lab_pin.sym} -400 -130 0 0 {name=l7 sig_type=std_logic lab=vss}
T {lower leg, 28 uA string} -380 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -180 -50 0 0 {name=RLN
w=2e-6
l=3.6e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} -180 -80 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {500 ohm: 1 V differential swing into div23_cml, pole near 8 GHz with its 58 fF clock input} -300 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -80 -50 0 0 {name=RLP
w=2e-6
l=3.6e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} -80 -80 2 0 {name=l9 sig_type=std_logic lab=vdd}
T {matches RLN} -60 -80 0 0 0.2 0.2 {}
N -180 -20 -180 0 {lab=outn}
N -180 0 -180 30 {lab=outn}
N -80 -20 -80 -10 {lab=outp}
N -80 -10 -80 30 {lab=outp}
N -80 -10 120 -10 {lab=outp}
C {lab_pin.sym} -180 0 0 0 {name=l10 sig_type=std_logic lab=outn}
C {lab_pin.sym} 120 30 2 0 {name=l11 sig_type=std_logic lab=outn}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 60 0 0 {name=MNP
l=0.13u
w=20u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -220 60 0 0 {name=l12 sig_type=std_logic lab=gp}
C {lab_pin.sym} -180 60 2 1 {name=l13 sig_type=std_logic lab=vss}
T {20 um pair, as in vco_buf: switches 2 mA from 0.25 V a side} -320 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -60 60 0 1 {name=MNN
l=0.13u
w=20u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -40 60 2 0 {name=l14 sig_type=std_logic lab=gn}
C {lab_pin.sym} -80 60 0 1 {name=l15 sig_type=std_logic lab=vss}
T {matches MNP} -50 100 0 0 0.2 0.2 {}
N -180 90 -180 120 {lab=tail}
N -180 120 -130 120 {lab=tail}
N -130 120 -80 120 {lab=tail}
N -80 120 -80 90 {lab=tail}
C {lab_pin.sym} -130 120 0 0 {name=l16 sig_type=std_logic lab=tail}
C {sg13g2_pr/sg13_lv_nmos.sym} -150 150 0 0 {name=MNT
l=0.5u
w=4u
ng=1
m=20
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -170 150 0 0 {name=l17 sig_type=std_logic lab=nb}
C {lab_pin.sym} -130 150 2 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} -130 180 0 0 {name=l19 sig_type=std_logic lab=vss}
T {tail, 20 diode units for 2 mA; 0.5 um length for mirror accuracy} -110 170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -300 240 0 0 {name=RB
w=0.5e-6
l=12e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} -300 210 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {6.2 kohm: about 100 uA into the diode at typ} -280 220 0 0 0.2 0.2 {}
N -300 270 -300 300 {lab=nb}
N -340 330 -340 300 {lab=nb}
N -340 300 -300 300 {lab=nb}
C {lab_pin.sym} -300 270 2 0 {name=l21 sig_type=std_logic lab=nb}
C {sg13g2_pr/sg13_lv_nmos.sym} -320 330 0 0 {name=MD
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -300 330 2 0 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} -300 360 0 0 {name=l23 sig_type=std_logic lab=vss}
T {mirror diode, one tail unit} -280 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -580 490 0 0 {name=CW1
model=cparasitic
C=2f
spiceprefix=X
}
C {lab_pin.sym} -580 460 0 0 {name=l24 sig_type=std_logic lab=gp}
C {lab_pin.sym} -580 520 0 0 {name=l25 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} -500 490 0 0 {name=CW2
model=cparasitic
C=2f
spiceprefix=X
}
C {lab_pin.sym} -500 460 0 0 {name=l26 sig_type=std_logic lab=gn}
C {lab_pin.sym} -500 520 0 0 {name=l27 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} -420 490 0 0 {name=CW3
model=cparasitic
C=2f
spiceprefix=X
}
C {lab_pin.sym} -420 460 0 0 {name=l28 sig_type=std_logic lab=vb}
C {lab_pin.sym} -420 520 0 0 {name=l29 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} -340 490 0 0 {name=CW4
model=cparasitic
C=3f
spiceprefix=X
}
C {lab_pin.sym} -340 460 0 0 {name=l30 sig_type=std_logic lab=tail}
C {lab_pin.sym} -340 520 0 0 {name=l31 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} -260 490 0 0 {name=CW5
model=cparasitic
C=2f
spiceprefix=X
}
C {lab_pin.sym} -260 460 0 0 {name=l32 sig_type=std_logic lab=nb}
C {lab_pin.sym} -260 520 0 0 {name=l33 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} -180 490 0 0 {name=CW6
model=cparasitic
C=4f
spiceprefix=X
}
C {lab_pin.sym} -180 460 0 0 {name=l34 sig_type=std_logic lab=outp}
C {lab_pin.sym} -180 520 0 0 {name=l35 sig_type=std_logic lab=vss}
T {route to div23_cml} -200 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -100 490 0 0 {name=CW7
model=cparasitic
C=4f
spiceprefix=X
}
C {lab_pin.sym} -100 460 0 0 {name=l36 sig_type=std_logic lab=outn}
C {lab_pin.sym} -100 520 0 0 {name=l37 sig_type=std_logic lab=vss}
