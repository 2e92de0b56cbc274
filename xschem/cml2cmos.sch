v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {opin.sym} -400 80 0 0 {name=p3 lab=out}
C {ipin.sym} -400 120 0 0 {name=p4 lab=en}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 400 0 0 {name=CIN
model=cap_cmim
w=6.0e-6
l=6.0e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 0 370 0 0 {name=l1 sig_type=std_logic lab=inp}
C {lab_pin.sym} 0 430 0 0 {name=l2 sig_type=std_logic lab=a}
T {54 fF coupling: 1 ns with the feedback resistor, far below 2.9 GHz} 40 440 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 300 400 0 0 {name=CDUM
model=cap_cmim
w=6.0e-6
l=6.0e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 300 370 0 0 {name=l3 sig_type=std_logic lab=inn}
C {lab_pin.sym} 300 430 0 0 {name=l4 sig_type=std_logic lab=dum}
T {same coupling capacitor on inn, loaded like a} 340 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 400 0 0 {name=MPDUM
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 430 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 400 0 0 {name=l6 sig_type=std_logic lab=dum}
C {lab_pin.sym} 620 370 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 400 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {dummy gate load matching MP1 on the inn side} 640 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 400 0 0 {name=MNDUM
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 370 0 0 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 400 0 0 {name=l10 sig_type=std_logic lab=dum}
C {lab_pin.sym} 920 430 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 400 0 0 {name=l12 sig_type=std_logic lab=vss}
T {dummy gate load matching MN1} 940 440 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1200 400 0 0 {name=RDUM
w=0.5e-6
l=38e-6
model=rppd
body=sub!
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1200 370 0 0 {name=l13 sig_type=std_logic lab=dum}
C {lab_pin.sym} 1200 430 0 0 {name=l14 sig_type=std_logic lab=vss}
T {keeps the dummy node at a defined DC level} 1240 440 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1500 400 0 0 {name=RFB
w=0.5e-6
l=38e-6
model=rppd
body=sub!
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1500 370 0 0 {name=l15 sig_type=std_logic lab=b}
C {lab_pin.sym} 1500 430 0 0 {name=l16 sig_type=std_logic lab=a}
T {20 kohm feedback: biases the first inverter at its trip point for 50% duty} 1540 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 660 0 0 {name=MP1
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 690 0 0 {name=l17 sig_type=std_logic lab=b}
C {lab_pin.sym} -20 660 0 0 {name=l18 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 630 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 660 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {self-biased inverter: wide for gain at 3.6 GHz} 40 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 660 0 0 {name=MN1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 630 0 0 {name=l21 sig_type=std_logic lab=b}
C {lab_pin.sym} 280 660 0 0 {name=l22 sig_type=std_logic lab=a}
C {lab_pin.sym} 320 690 0 0 {name=l23 sig_type=std_logic lab=f}
C {lab_pin.sym} 320 660 0 0 {name=l24 sig_type=std_logic lab=vss}
T {self-biased inverter pull-down} 340 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 660 0 0 {name=MNEN
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 630 0 0 {name=l25 sig_type=std_logic lab=f}
C {lab_pin.sym} 580 660 0 0 {name=l26 sig_type=std_logic lab=en}
C {lab_pin.sym} 620 690 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 660 0 0 {name=l28 sig_type=std_logic lab=vss}
T {footer: en low stops the bias current, 3 um keeps the trip point} 640 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 660 0 0 {name=MPOFF
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 920 690 0 0 {name=l29 sig_type=std_logic lab=b}
C {lab_pin.sym} 880 660 0 0 {name=l30 sig_type=std_logic lab=en}
C {lab_pin.sym} 920 630 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 660 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {pulls b high when disabled so out rests low without current} 940 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 660 0 0 {name=MP2
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 690 0 0 {name=l33 sig_type=std_logic lab=c}
C {lab_pin.sym} 1180 660 0 0 {name=l34 sig_type=std_logic lab=b}
C {lab_pin.sym} 1220 630 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 660 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {second inverter, squares the edge} 1240 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 660 0 0 {name=MN2
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1520 630 0 0 {name=l37 sig_type=std_logic lab=c}
C {lab_pin.sym} 1480 660 0 0 {name=l38 sig_type=std_logic lab=b}
C {lab_pin.sym} 1520 690 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 660 0 0 {name=l40 sig_type=std_logic lab=vss}
T {second inverter pull-down} 1540 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 920 0 0 {name=MP3
l=0.13u
w=5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 950 0 0 {name=l41 sig_type=std_logic lab=out}
C {lab_pin.sym} -20 920 0 0 {name=l42 sig_type=std_logic lab=c}
C {lab_pin.sym} 20 890 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 920 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {output inverter: drives the first TSPC cell clock, about 25 fF} 40 960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 920 0 0 {name=MN3
l=0.13u
w=2.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 890 0 0 {name=l45 sig_type=std_logic lab=out}
C {lab_pin.sym} 280 920 0 0 {name=l46 sig_type=std_logic lab=c}
C {lab_pin.sym} 320 950 0 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 920 0 0 {name=l48 sig_type=std_logic lab=vss}
T {output inverter pull-down} 340 960 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 600 920 0 0 {name=CW1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 600 890 0 0 {name=l49 sig_type=std_logic lab=a}
C {lab_pin.sym} 600 950 0 0 {name=l50 sig_type=std_logic lab=vss}
T {estimated wire load} 640 960 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 900 920 0 0 {name=CW2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 900 890 0 0 {name=l51 sig_type=std_logic lab=b}
C {lab_pin.sym} 900 950 0 0 {name=l52 sig_type=std_logic lab=vss}
T {estimated wire load} 940 960 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1200 920 0 0 {name=CW3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1200 890 0 0 {name=l53 sig_type=std_logic lab=c}
C {lab_pin.sym} 1200 950 0 0 {name=l54 sig_type=std_logic lab=vss}
T {estimated wire load} 1240 960 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1500 920 0 0 {name=CW4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1500 890 0 0 {name=l55 sig_type=std_logic lab=dum}
C {lab_pin.sym} 1500 950 0 0 {name=l56 sig_type=std_logic lab=vss}
T {estimated wire load} 1540 960 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 0 1180 0 0 {name=CW5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 1150 0 0 {name=l57 sig_type=std_logic lab=f}
C {lab_pin.sym} 0 1210 0 0 {name=l58 sig_type=std_logic lab=vss}
T {estimated wire load} 40 1220 0 0 0.15 0.15 {}
