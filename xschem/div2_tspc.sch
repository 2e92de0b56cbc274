v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=ck}
C {opin.sym} -400 40 0 0 {name=p2 lab=q}
C {iopin.sym} -400 80 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MPXA
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 430 0 0 {name=l1 sig_type=std_logic lab=ux}
C {lab_pin.sym} -20 400 0 0 {name=l2 sig_type=std_logic lab=q}
C {lab_pin.sym} 20 370 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 400 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {input pull-up: 200 MHz needs little, sized for 125 C leakage margin} 40 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 400 0 0 {name=MPXC
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 430 0 0 {name=l5 sig_type=std_logic lab=x}
C {lab_pin.sym} 280 400 0 0 {name=l6 sig_type=std_logic lab=ck}
C {lab_pin.sym} 320 370 0 0 {name=l7 sig_type=std_logic lab=ux}
C {lab_pin.sym} 320 400 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {clocked pull-up} 340 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=MNXA
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 370 0 0 {name=l9 sig_type=std_logic lab=x}
C {lab_pin.sym} 580 400 0 0 {name=l10 sig_type=std_logic lab=q}
C {lab_pin.sym} 620 430 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 400 0 0 {name=l12 sig_type=std_logic lab=vss}
T {input pull-down} 640 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 400 0 0 {name=MPQY
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 920 430 0 0 {name=l13 sig_type=std_logic lab=yQ}
C {lab_pin.sym} 880 400 0 0 {name=l14 sig_type=std_logic lab=ck}
C {lab_pin.sym} 920 370 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 400 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {precharge of y on ck low} 940 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=MNQYX
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 370 0 0 {name=l17 sig_type=std_logic lab=yQ}
C {lab_pin.sym} 1180 400 0 0 {name=l18 sig_type=std_logic lab=x}
C {lab_pin.sym} 1220 430 0 0 {name=l19 sig_type=std_logic lab=eQ}
C {lab_pin.sym} 1220 400 0 0 {name=l20 sig_type=std_logic lab=vss}
T {evaluate: stack of two, sized to discharge y quickly} 1240 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 400 0 0 {name=MNQYC
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1520 370 0 0 {name=l21 sig_type=std_logic lab=eQ}
C {lab_pin.sym} 1480 400 0 0 {name=l22 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1520 430 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 400 0 0 {name=l24 sig_type=std_logic lab=vss}
T {evaluate clock device} 1540 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 660 0 0 {name=MPQQ
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 690 0 0 {name=l25 sig_type=std_logic lab=q}
C {lab_pin.sym} -20 660 0 0 {name=l26 sig_type=std_logic lab=yQ}
C {lab_pin.sym} 20 630 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 660 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {output pull-up: drives the detector or the logic clock} 40 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 660 0 0 {name=MNQQC
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 630 0 0 {name=l29 sig_type=std_logic lab=q}
C {lab_pin.sym} 280 660 0 0 {name=l30 sig_type=std_logic lab=ck}
C {lab_pin.sym} 320 690 0 0 {name=l31 sig_type=std_logic lab=oQ}
C {lab_pin.sym} 320 660 0 0 {name=l32 sig_type=std_logic lab=vss}
T {output clock device} 340 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 660 0 0 {name=MNQQY
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 630 0 0 {name=l33 sig_type=std_logic lab=oQ}
C {lab_pin.sym} 580 660 0 0 {name=l34 sig_type=std_logic lab=yQ}
C {lab_pin.sym} 620 690 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 660 0 0 {name=l36 sig_type=std_logic lab=vss}
T {output pull-down, same as the clock device} 640 700 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 900 660 0 0 {name=CW1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 900 630 0 0 {name=l37 sig_type=std_logic lab=eQ}
C {lab_pin.sym} 900 690 0 0 {name=l38 sig_type=std_logic lab=vss}
T {estimated wire load} 940 700 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1200 660 0 0 {name=CW2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1200 630 0 0 {name=l39 sig_type=std_logic lab=oQ}
C {lab_pin.sym} 1200 690 0 0 {name=l40 sig_type=std_logic lab=vss}
T {estimated wire load} 1240 700 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1500 660 0 0 {name=CW3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1500 630 0 0 {name=l41 sig_type=std_logic lab=ux}
C {lab_pin.sym} 1500 690 0 0 {name=l42 sig_type=std_logic lab=vss}
T {estimated wire load} 1540 700 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 0 920 0 0 {name=CW4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 890 0 0 {name=l43 sig_type=std_logic lab=x}
C {lab_pin.sym} 0 950 0 0 {name=l44 sig_type=std_logic lab=vss}
T {estimated wire load} 40 960 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 300 920 0 0 {name=CW5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 300 890 0 0 {name=l45 sig_type=std_logic lab=yQ}
C {lab_pin.sym} 300 950 0 0 {name=l46 sig_type=std_logic lab=vss}
T {estimated wire load} 340 960 0 0 0.15 0.15 {}
