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
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MTAIL
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 370 0 0 {name=l1 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 400 0 0 {name=l2 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 430 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l4 sig_type=std_logic lab=vss}
T {tail switched by en: 3 um with a full-rail gate gives 0.55 mA at the slow corner} 40 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 400 0 0 {name=MINP
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 340 370 0 0 {name=l5 sig_type=std_logic lab=mir}
C {lab_pin.sym} 300 400 0 0 {name=l6 sig_type=std_logic lab=inp}
C {lab_pin.sym} 340 430 0 0 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} 340 400 0 0 {name=l8 sig_type=std_logic lab=vss}
T {input pair: 4 um steers the tail on a 0.2 V half swing without loading the CML output much} 360 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 400 0 0 {name=MINN
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 660 370 0 0 {name=l9 sig_type=std_logic lab=amp}
C {lab_pin.sym} 620 400 0 0 {name=l10 sig_type=std_logic lab=inn}
C {lab_pin.sym} 660 430 0 0 {name=l11 sig_type=std_logic lab=tail}
C {lab_pin.sym} 660 400 0 0 {name=l12 sig_type=std_logic lab=vss}
T {input pair, other side} 680 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 400 0 0 {name=MPMD
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 980 430 0 0 {name=l13 sig_type=std_logic lab=mir}
C {lab_pin.sym} 940 400 0 0 {name=l14 sig_type=std_logic lab=mir}
C {lab_pin.sym} 980 370 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 400 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {mirror diode: 6 um, a balance of PMOS overdrive and mirror-pole delay; wider or narrower skews the duty at the slow corner} 1000 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 400 0 0 {name=MPMO
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1300 430 0 0 {name=l17 sig_type=std_logic lab=amp}
C {lab_pin.sym} 1260 400 0 0 {name=l18 sig_type=std_logic lab=mir}
C {lab_pin.sym} 1300 370 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 400 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {mirror output, same as the diode} 1320 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 400 0 0 {name=MPOFF
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1620 430 0 0 {name=l21 sig_type=std_logic lab=amp}
C {lab_pin.sym} 1580 400 0 0 {name=l22 sig_type=std_logic lab=en}
C {lab_pin.sym} 1620 370 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 400 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {holds amp high when disabled, so no inverter idles at mid-rail} 1640 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 660 0 0 {name=MPI1
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 690 0 0 {name=l25 sig_type=std_logic lab=mid}
C {lab_pin.sym} -20 660 0 0 {name=l26 sig_type=std_logic lab=amp}
C {lab_pin.sym} 20 630 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 660 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {first inverter: its threshold sits low on amp's slow rise, fanout about three from amp} 40 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 660 0 0 {name=MNI1
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 340 630 0 0 {name=l29 sig_type=std_logic lab=mid}
C {lab_pin.sym} 300 660 0 0 {name=l30 sig_type=std_logic lab=amp}
C {lab_pin.sym} 340 690 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 660 0 0 {name=l32 sig_type=std_logic lab=vss}
T {first inverter pull-down: 4 um, as wide as the pull-up, keeps clk1 high for about 57% of the cycle at the slow corner (39% with 2 um, which starved the TSPC evaluate phase)} 360 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 660 0 0 {name=MPI2
l=0.13u
w=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 660 690 0 0 {name=l33 sig_type=std_logic lab=out}
C {lab_pin.sym} 620 660 0 0 {name=l34 sig_type=std_logic lab=mid}
C {lab_pin.sym} 660 630 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 660 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {output inverter: drives the first TSPC cell clock} 680 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 660 0 0 {name=MNI2
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 980 630 0 0 {name=l37 sig_type=std_logic lab=out}
C {lab_pin.sym} 940 660 0 0 {name=l38 sig_type=std_logic lab=mid}
C {lab_pin.sym} 980 690 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 660 0 0 {name=l40 sig_type=std_logic lab=vss}
T {output inverter pull-down} 1000 700 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1280 660 0 0 {name=CW1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1280 630 0 0 {name=l41 sig_type=std_logic lab=amp}
C {lab_pin.sym} 1280 690 0 0 {name=l42 sig_type=std_logic lab=vss}
T {estimated wire load} 1320 700 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1600 660 0 0 {name=CW2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1600 630 0 0 {name=l43 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1600 690 0 0 {name=l44 sig_type=std_logic lab=vss}
T {estimated wire load} 1640 700 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 0 920 0 0 {name=CW3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 890 0 0 {name=l45 sig_type=std_logic lab=mir}
C {lab_pin.sym} 0 950 0 0 {name=l46 sig_type=std_logic lab=vss}
T {estimated wire load} 40 960 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 320 920 0 0 {name=CW4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 320 890 0 0 {name=l47 sig_type=std_logic lab=tail}
C {lab_pin.sym} 320 950 0 0 {name=l48 sig_type=std_logic lab=vss}
T {estimated wire load} 360 960 0 0 0.15 0.15 {}
