v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {opin.sym} -400 80 0 0 {name=p3 lab=outp}
C {opin.sym} -400 120 0 0 {name=p4 lab=outn}
C {ipin.sym} -400 160 0 0 {name=p5 lab=ib}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CCP
model=cap_cmim
w=7.2u
l=7.2u
m=1
spiceprefix=X
}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=inp}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=gp}
T {80 fF: passes about 70% of the tank swing to the gate, so the smallest swing (0.15 V a side, slow, mode 2) still clocks div23_cml; blocks the tank's vdd common mode} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 0 0 0 {name=CCN
model=cap_cmim
w=7.2u
l=7.2u
m=1
spiceprefix=X
}
C {lab_pin.sym} 420 -30 0 0 {name=l3 sig_type=std_logic lab=inn}
C {lab_pin.sym} 420 30 0 0 {name=l4 sig_type=std_logic lab=gn}
T {80 fF, same as CCP} 480 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 0 0 0 {name=RB1
w=0.5e-6
l=18e-6
model=rppd
body=sub!
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 840 -30 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 840 30 0 0 {name=l6 sig_type=std_logic lab=vb}
T {gate bias divider top, 0.77 vdd keeps the tail saturated} 900 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 0 0 0 {name=RB2
w=0.5e-6
l=60e-6
model=rppd
body=sub!
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1260 -30 0 0 {name=l7 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1260 30 0 0 {name=l8 sig_type=std_logic lab=vss}
T {gate bias divider bottom, 40 kohm string draws 30 uA} 1320 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 0 0 0 {name=RGP
w=0.5e-6
l=38e-6
model=rppd
body=sub!
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1680 -30 0 0 {name=l9 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1680 30 0 0 {name=l10 sig_type=std_logic lab=gp}
T {20 kohm gate feed, high-pass near 150 MHz} 1740 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 0 0 0 {name=RGN
w=0.5e-6
l=38e-6
model=rppd
body=sub!
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2100 -30 0 0 {name=l11 sig_type=std_logic lab=vb}
C {lab_pin.sym} 2100 30 0 0 {name=l12 sig_type=std_logic lab=gn}
T {20 kohm gate feed, same as RGP} 2160 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MNP
l=0.13u
w=20u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 230 0 0 {name=l13 sig_type=std_logic lab=outn}
C {lab_pin.sym} -20 260 0 0 {name=l14 sig_type=std_logic lab=gp}
C {lab_pin.sym} 20 290 0 0 {name=l15 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 260 0 0 {name=l16 sig_type=std_logic lab=vss}
T {20 um pair switches 2 mA fully from 0.45 V pk-pk at the gate} 60 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 260 0 0 {name=MNN
l=0.13u
w=20u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 440 230 0 0 {name=l17 sig_type=std_logic lab=outp}
C {lab_pin.sym} 400 260 0 0 {name=l18 sig_type=std_logic lab=gn}
C {lab_pin.sym} 440 290 0 0 {name=l19 sig_type=std_logic lab=tail}
C {lab_pin.sym} 440 260 0 0 {name=l20 sig_type=std_logic lab=vss}
T {same as MNP} 480 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 260 0 0 {name=RLP
w=2e-6
l=3.6e-6
model=rppd
body=sub!
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 840 230 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 840 290 0 0 {name=l22 sig_type=std_logic lab=outp}
T {500 ohm load, 0.65 V swing; pole near 8 GHz with the divider and clkout} 900 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 260 0 0 {name=RLN
w=2e-6
l=3.6e-6
model=rppd
body=sub!
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1260 230 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 290 0 0 {name=l24 sig_type=std_logic lab=outn}
T {500 ohm load, same as RLP} 1320 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 260 0 0 {name=MND
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1700 230 0 0 {name=l25 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1660 260 0 0 {name=l26 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1700 290 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 260 0 0 {name=l28 sig_type=std_logic lab=vss}
T {diode for the 100 uA ib_buf current, one tail unit} 1740 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 260 0 0 {name=MNT
l=0.5u
w=4u
ng=1
m=20
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2120 230 0 0 {name=l29 sig_type=std_logic lab=tail}
C {lab_pin.sym} 2080 260 0 0 {name=l30 sig_type=std_logic lab=ib}
C {lab_pin.sym} 2120 290 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 260 0 0 {name=l32 sig_type=std_logic lab=vss}
T {tail, 20 units of the diode for 2 mA; 4 um keeps it saturated at 0.2 V} 2160 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 520 0 0 {name=CW1
model=cparasitic
C=3f
spiceprefix=X
}
C {lab_pin.sym} 0 490 0 0 {name=l33 sig_type=std_logic lab=tail}
C {lab_pin.sym} 0 550 0 0 {name=l34 sig_type=std_logic lab=vss}
T {estimated wire load} 60 560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 520 0 0 {name=CW2
model=cparasitic
C=2f
spiceprefix=X
}
C {lab_pin.sym} 420 490 0 0 {name=l35 sig_type=std_logic lab=gp}
C {lab_pin.sym} 420 550 0 0 {name=l36 sig_type=std_logic lab=vss}
T {estimated wire load} 480 560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 840 520 0 0 {name=CW3
model=cparasitic
C=2f
spiceprefix=X
}
C {lab_pin.sym} 840 490 0 0 {name=l37 sig_type=std_logic lab=gn}
C {lab_pin.sym} 840 550 0 0 {name=l38 sig_type=std_logic lab=vss}
T {estimated wire load} 900 560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1260 520 0 0 {name=CW4
model=cparasitic
C=2f
spiceprefix=X
}
C {lab_pin.sym} 1260 490 0 0 {name=l39 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1260 550 0 0 {name=l40 sig_type=std_logic lab=vss}
T {estimated wire load} 1320 560 0 0 0.2 0.2 {}
