v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=ck}
C {ipin.sym} -400 40 0 0 {name=p2 lab=p}
C {ipin.sym} -400 80 0 0 {name=p3 lab=modin}
C {opin.sym} -400 120 0 0 {name=p4 lab=out}
C {opin.sym} -400 160 0 0 {name=p5 lab=modout}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MPOO
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 430 0 0 {name=l1 sig_type=std_logic lab=uo}
C {lab_pin.sym} -20 400 0 0 {name=l2 sig_type=std_logic lab=out}
C {lab_pin.sym} 20 370 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 400 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {toggle pull-up: xo must rise within the ck-low half} 40 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 400 0 0 {name=MPOS
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 430 0 0 {name=l5 sig_type=std_logic lab=uo}
C {lab_pin.sym} 280 400 0 0 {name=l6 sig_type=std_logic lab=sb}
C {lab_pin.sym} 320 370 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 400 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {swallow pull-up, as wide as the toggle pull-up} 340 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 400 0 0 {name=MPOC
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 430 0 0 {name=l9 sig_type=std_logic lab=xo}
C {lab_pin.sym} 580 400 0 0 {name=l10 sig_type=std_logic lab=ck}
C {lab_pin.sym} 620 370 0 0 {name=l11 sig_type=std_logic lab=uo}
C {lab_pin.sym} 620 400 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {clocked pull-up: xo rises only while ck is low} 640 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 400 0 0 {name=MNOO
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 370 0 0 {name=l13 sig_type=std_logic lab=xo}
C {lab_pin.sym} 880 400 0 0 {name=l14 sig_type=std_logic lab=out}
C {lab_pin.sym} 920 430 0 0 {name=l15 sig_type=std_logic lab=do}
C {lab_pin.sym} 920 400 0 0 {name=l16 sig_type=std_logic lab=vss}
T {nand pull-down, stack of two} 940 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=MNOS
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 370 0 0 {name=l17 sig_type=std_logic lab=do}
C {lab_pin.sym} 1180 400 0 0 {name=l18 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1220 430 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 400 0 0 {name=l20 sig_type=std_logic lab=vss}
T {nand pull-down, stack of two} 1240 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 400 0 0 {name=MPOY
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1520 430 0 0 {name=l21 sig_type=std_logic lab=yO}
C {lab_pin.sym} 1480 400 0 0 {name=l22 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1520 370 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 400 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {precharge of yO on ck low: 2 um, 1 um left yO near 0.8 V after a short ck-low phase at the slow corner} 1540 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 660 0 0 {name=MNOYX
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 630 0 0 {name=l25 sig_type=std_logic lab=yO}
C {lab_pin.sym} -20 660 0 0 {name=l26 sig_type=std_logic lab=xo}
C {lab_pin.sym} 20 690 0 0 {name=l27 sig_type=std_logic lab=eO}
C {lab_pin.sym} 20 660 0 0 {name=l28 sig_type=std_logic lab=vss}
T {evaluate: stack of two, discharges y early in ck high} 40 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 660 0 0 {name=MNOYC
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 630 0 0 {name=l29 sig_type=std_logic lab=eO}
C {lab_pin.sym} 280 660 0 0 {name=l30 sig_type=std_logic lab=ck}
C {lab_pin.sym} 320 690 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 660 0 0 {name=l32 sig_type=std_logic lab=vss}
T {evaluate clock device, as wide as its partner} 340 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 660 0 0 {name=MPOQ
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 690 0 0 {name=l33 sig_type=std_logic lab=out}
C {lab_pin.sym} 580 660 0 0 {name=l34 sig_type=std_logic lab=yO}
C {lab_pin.sym} 620 630 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 660 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {output pull-up: drives the next cell clock, about 20 fF} 640 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 660 0 0 {name=MNOQC
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 630 0 0 {name=l37 sig_type=std_logic lab=out}
C {lab_pin.sym} 880 660 0 0 {name=l38 sig_type=std_logic lab=ck}
C {lab_pin.sym} 920 690 0 0 {name=l39 sig_type=std_logic lab=oO}
C {lab_pin.sym} 920 660 0 0 {name=l40 sig_type=std_logic lab=vss}
T {output clock device, stack of two} 940 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 660 0 0 {name=MNOQY
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 630 0 0 {name=l41 sig_type=std_logic lab=oO}
C {lab_pin.sym} 1180 660 0 0 {name=l42 sig_type=std_logic lab=yO}
C {lab_pin.sym} 1220 690 0 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 660 0 0 {name=l44 sig_type=std_logic lab=vss}
T {output pull-down, as wide as the clock device} 1240 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 660 0 0 {name=MPSM
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1520 690 0 0 {name=l45 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1480 660 0 0 {name=l46 sig_type=std_logic lab=modout}
C {lab_pin.sym} 1520 630 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 660 0 0 {name=l48 sig_type=std_logic lab=vdd}
T {swallow nand pull-up, one gate pair of load} 1540 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 920 0 0 {name=MPSP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 950 0 0 {name=l49 sig_type=std_logic lab=sb}
C {lab_pin.sym} -20 920 0 0 {name=l50 sig_type=std_logic lab=p}
C {lab_pin.sym} 20 890 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 920 0 0 {name=l52 sig_type=std_logic lab=vdd}
T {swallow nand pull-up on the static bit} 40 960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 920 0 0 {name=MNSM
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 890 0 0 {name=l53 sig_type=std_logic lab=sb}
C {lab_pin.sym} 280 920 0 0 {name=l54 sig_type=std_logic lab=modout}
C {lab_pin.sym} 320 950 0 0 {name=l55 sig_type=std_logic lab=ds}
C {lab_pin.sym} 320 920 0 0 {name=l56 sig_type=std_logic lab=vss}
T {swallow nand pull-down, stack of two} 340 960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 920 0 0 {name=MNSP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 890 0 0 {name=l57 sig_type=std_logic lab=ds}
C {lab_pin.sym} 580 920 0 0 {name=l58 sig_type=std_logic lab=p}
C {lab_pin.sym} 620 950 0 0 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 920 0 0 {name=l60 sig_type=std_logic lab=vss}
T {swallow nand pull-down on the static bit} 640 960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 920 0 0 {name=MPMO
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 920 950 0 0 {name=l61 sig_type=std_logic lab=um}
C {lab_pin.sym} 880 920 0 0 {name=l62 sig_type=std_logic lab=out}
C {lab_pin.sym} 920 890 0 0 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 920 0 0 {name=l64 sig_type=std_logic lab=vdd}
T {inverter pull-up, stack of two with the clock device} 940 960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 920 0 0 {name=MPMC
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 950 0 0 {name=l65 sig_type=std_logic lab=xm}
C {lab_pin.sym} 1180 920 0 0 {name=l66 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1220 890 0 0 {name=l67 sig_type=std_logic lab=um}
C {lab_pin.sym} 1220 920 0 0 {name=l68 sig_type=std_logic lab=vdd}
T {clocked pull-up: xm rises only while ck is low} 1240 960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 920 0 0 {name=MNMO
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1520 890 0 0 {name=l69 sig_type=std_logic lab=xm}
C {lab_pin.sym} 1480 920 0 0 {name=l70 sig_type=std_logic lab=out}
C {lab_pin.sym} 1520 950 0 0 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 920 0 0 {name=l72 sig_type=std_logic lab=vss}
T {inverter pull-down, single device} 1540 960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1180 0 0 {name=MPMY
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 1210 0 0 {name=l73 sig_type=std_logic lab=yM}
C {lab_pin.sym} -20 1180 0 0 {name=l74 sig_type=std_logic lab=ck}
C {lab_pin.sym} 20 1150 0 0 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1180 0 0 {name=l76 sig_type=std_logic lab=vdd}
T {precharge of yM on ck low: 2 um, for the same reason as MPOY} 40 1220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1180 0 0 {name=MNMYI
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 1150 0 0 {name=l77 sig_type=std_logic lab=yM}
C {lab_pin.sym} 280 1180 0 0 {name=l78 sig_type=std_logic lab=modin}
C {lab_pin.sym} 320 1210 0 0 {name=l79 sig_type=std_logic lab=fM}
C {lab_pin.sym} 320 1180 0 0 {name=l80 sig_type=std_logic lab=vss}
T {evaluate, stack of three: modin on top so that yM shares no charge while modin is low} 340 1220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1180 0 0 {name=MNMYX
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 1150 0 0 {name=l81 sig_type=std_logic lab=fM}
C {lab_pin.sym} 580 1180 0 0 {name=l82 sig_type=std_logic lab=xm}
C {lab_pin.sym} 620 1210 0 0 {name=l83 sig_type=std_logic lab=eM}
C {lab_pin.sym} 620 1180 0 0 {name=l84 sig_type=std_logic lab=vss}
T {evaluate, stack of three: must discharge yM before out rises} 640 1220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1180 0 0 {name=MNMYC
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 1150 0 0 {name=l85 sig_type=std_logic lab=eM}
C {lab_pin.sym} 880 1180 0 0 {name=l86 sig_type=std_logic lab=ck}
C {lab_pin.sym} 920 1210 0 0 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 1180 0 0 {name=l88 sig_type=std_logic lab=vss}
T {evaluate clock device, as wide as the stack} 940 1220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1180 0 0 {name=MPMQ
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 1210 0 0 {name=l89 sig_type=std_logic lab=modout}
C {lab_pin.sym} 1180 1180 0 0 {name=l90 sig_type=std_logic lab=yM}
C {lab_pin.sym} 1220 1150 0 0 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 1180 0 0 {name=l92 sig_type=std_logic lab=vdd}
T {output pull-up: 3 um, drives the previous cell, the feedback tap and the swallow gate} 1240 1220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1180 0 0 {name=MNMQC
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1520 1150 0 0 {name=l93 sig_type=std_logic lab=modout}
C {lab_pin.sym} 1480 1180 0 0 {name=l94 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1520 1210 0 0 {name=l95 sig_type=std_logic lab=oM}
C {lab_pin.sym} 1520 1180 0 0 {name=l96 sig_type=std_logic lab=vss}
T {output clock device, 2 um, stack of two so modout falls before sb is next sampled} 1540 1220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1440 0 0 {name=MNMQY
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1410 0 0 {name=l97 sig_type=std_logic lab=oM}
C {lab_pin.sym} -20 1440 0 0 {name=l98 sig_type=std_logic lab=yM}
C {lab_pin.sym} 20 1470 0 0 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1440 0 0 {name=l100 sig_type=std_logic lab=vss}
T {output pull-down, as wide as the clock device} 40 1480 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 300 1440 0 0 {name=CW1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 300 1410 0 0 {name=l101 sig_type=std_logic lab=do}
C {lab_pin.sym} 300 1470 0 0 {name=l102 sig_type=std_logic lab=vss}
T {estimated wire load} 340 1480 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 600 1440 0 0 {name=CW2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 600 1410 0 0 {name=l103 sig_type=std_logic lab=ds}
C {lab_pin.sym} 600 1470 0 0 {name=l104 sig_type=std_logic lab=vss}
T {estimated wire load} 640 1480 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 900 1440 0 0 {name=CW3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 900 1410 0 0 {name=l105 sig_type=std_logic lab=eM}
C {lab_pin.sym} 900 1470 0 0 {name=l106 sig_type=std_logic lab=vss}
T {estimated wire load} 940 1480 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1200 1440 0 0 {name=CW4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1200 1410 0 0 {name=l107 sig_type=std_logic lab=eO}
C {lab_pin.sym} 1200 1470 0 0 {name=l108 sig_type=std_logic lab=vss}
T {estimated wire load} 1240 1480 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1500 1440 0 0 {name=CW5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1500 1410 0 0 {name=l109 sig_type=std_logic lab=fM}
C {lab_pin.sym} 1500 1470 0 0 {name=l110 sig_type=std_logic lab=vss}
T {estimated wire load} 1540 1480 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 0 1700 0 0 {name=CW6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 1670 0 0 {name=l111 sig_type=std_logic lab=oM}
C {lab_pin.sym} 0 1730 0 0 {name=l112 sig_type=std_logic lab=vss}
T {estimated wire load} 40 1740 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 300 1700 0 0 {name=CW7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 300 1670 0 0 {name=l113 sig_type=std_logic lab=oO}
C {lab_pin.sym} 300 1730 0 0 {name=l114 sig_type=std_logic lab=vss}
T {estimated wire load} 340 1740 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 600 1700 0 0 {name=CW8 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 600 1670 0 0 {name=l115 sig_type=std_logic lab=sb}
C {lab_pin.sym} 600 1730 0 0 {name=l116 sig_type=std_logic lab=vss}
T {estimated wire load} 640 1740 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 900 1700 0 0 {name=CW9 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 900 1670 0 0 {name=l117 sig_type=std_logic lab=um}
C {lab_pin.sym} 900 1730 0 0 {name=l118 sig_type=std_logic lab=vss}
T {estimated wire load} 940 1740 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1200 1700 0 0 {name=CW10 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1200 1670 0 0 {name=l119 sig_type=std_logic lab=uo}
C {lab_pin.sym} 1200 1730 0 0 {name=l120 sig_type=std_logic lab=vss}
T {estimated wire load} 1240 1740 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1500 1700 0 0 {name=CW11 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1500 1670 0 0 {name=l121 sig_type=std_logic lab=xm}
C {lab_pin.sym} 1500 1730 0 0 {name=l122 sig_type=std_logic lab=vss}
T {estimated wire load} 1540 1740 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 0 1960 0 0 {name=CW12 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 1930 0 0 {name=l123 sig_type=std_logic lab=xo}
C {lab_pin.sym} 0 1990 0 0 {name=l124 sig_type=std_logic lab=vss}
T {estimated wire load} 40 2000 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 300 1960 0 0 {name=CW13 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 300 1930 0 0 {name=l125 sig_type=std_logic lab=yM}
C {lab_pin.sym} 300 1990 0 0 {name=l126 sig_type=std_logic lab=vss}
T {estimated wire load} 340 2000 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 600 1960 0 0 {name=CW14 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 600 1930 0 0 {name=l127 sig_type=std_logic lab=yO}
C {lab_pin.sym} 600 1990 0 0 {name=l128 sig_type=std_logic lab=vss}
T {estimated wire load} 640 2000 0 0 0.15 0.15 {}
