v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {opin.sym} -400 80 0 0 {name=p3 lab=clk_out}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CCA
model=cap_cmim
w=8.2u
l=8.2u
m=1
spiceprefix=X
}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=inp}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=xa}
T {100 fF coupling, five times the first gate} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 0 0 0 {name=RFA
w=0.5e-6
l=48e-6
model=rppd
body=sub!
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 420 -30 0 0 {name=l3 sig_type=std_logic lab=xa}
C {lab_pin.sym} 420 30 0 0 {name=l4 sig_type=std_logic lab=a1}
T {25 kohm self-bias at the trip point} 480 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 0 0 0 {name=MP1A
l=0.13u
w=5u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 860 30 0 0 {name=l5 sig_type=std_logic lab=a1}
C {lab_pin.sym} 820 0 0 0 {name=l6 sig_type=std_logic lab=xa}
C {lab_pin.sym} 860 -30 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {5:3 puts the trip at vdd/2} 900 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 0 0 0 {name=MN1A
l=0.13u
w=3u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1280 -30 0 0 {name=l9 sig_type=std_logic lab=a1}
C {lab_pin.sym} 1240 0 0 0 {name=l10 sig_type=std_logic lab=xa}
C {lab_pin.sym} 1280 30 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {first stage, sized for fanout 1} 1320 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 0 0 0 {name=MP2A
l=0.13u
w=5u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1700 30 0 0 {name=l13 sig_type=std_logic lab=a2}
C {lab_pin.sym} 1660 0 0 0 {name=l14 sig_type=std_logic lab=a1}
C {lab_pin.sym} 1700 -30 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 0 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {fanout 1: gain at 6 GHz} 1740 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=MN2A
l=0.13u
w=3u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2120 -30 0 0 {name=l17 sig_type=std_logic lab=a2}
C {lab_pin.sym} 2080 0 0 0 {name=l18 sig_type=std_logic lab=a1}
C {lab_pin.sym} 2120 30 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 0 0 0 {name=l20 sig_type=std_logic lab=vss}
T {fanout 1: gain at 6 GHz} 2160 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 0 0 0 {name=MP3A
l=0.13u
w=10u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2540 30 0 0 {name=l21 sig_type=std_logic lab=a3}
C {lab_pin.sym} 2500 0 0 0 {name=l22 sig_type=std_logic lab=a2}
C {lab_pin.sym} 2540 -30 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2540 0 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {fanout 2} 2580 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 0 0 0 {name=MN3A
l=0.13u
w=6u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2960 -30 0 0 {name=l25 sig_type=std_logic lab=a3}
C {lab_pin.sym} 2920 0 0 0 {name=l26 sig_type=std_logic lab=a2}
C {lab_pin.sym} 2960 30 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2960 0 0 0 {name=l28 sig_type=std_logic lab=vss}
T {fanout 2} 3000 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=MP4A
l=0.13u
w=20u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 290 0 0 {name=l29 sig_type=std_logic lab=a4}
C {lab_pin.sym} -20 260 0 0 {name=l30 sig_type=std_logic lab=a3}
C {lab_pin.sym} 20 230 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 260 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {fanout 2} 60 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 260 0 0 {name=MN4A
l=0.13u
w=12u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 440 230 0 0 {name=l33 sig_type=std_logic lab=a4}
C {lab_pin.sym} 400 260 0 0 {name=l34 sig_type=std_logic lab=a3}
C {lab_pin.sym} 440 290 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 260 0 0 {name=l36 sig_type=std_logic lab=vss}
T {fanout 2} 480 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 260 0 0 {name=CCB
model=cap_cmim
w=8.2u
l=8.2u
m=1
spiceprefix=X
}
C {lab_pin.sym} 840 230 0 0 {name=l37 sig_type=std_logic lab=inn}
C {lab_pin.sym} 840 290 0 0 {name=l38 sig_type=std_logic lab=xb}
T {100 fF coupling, five times the first gate, same as path A} 900 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 260 0 0 {name=RFB
w=0.5e-6
l=48e-6
model=rppd
body=sub!
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1260 230 0 0 {name=l39 sig_type=std_logic lab=xb}
C {lab_pin.sym} 1260 290 0 0 {name=l40 sig_type=std_logic lab=b1}
T {25 kohm self-bias at the trip point, same as path A} 1320 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 260 0 0 {name=MP1B
l=0.13u
w=5u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1700 290 0 0 {name=l41 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1660 260 0 0 {name=l42 sig_type=std_logic lab=xb}
C {lab_pin.sym} 1700 230 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 260 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {5:3 puts the trip at vdd/2, same as path A} 1740 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 260 0 0 {name=MN1B
l=0.13u
w=3u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2120 230 0 0 {name=l45 sig_type=std_logic lab=b1}
C {lab_pin.sym} 2080 260 0 0 {name=l46 sig_type=std_logic lab=xb}
C {lab_pin.sym} 2120 290 0 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 260 0 0 {name=l48 sig_type=std_logic lab=vss}
T {first stage, sized for fanout 1, same as path A} 2160 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 260 0 0 {name=MP2B
l=0.13u
w=5u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2540 290 0 0 {name=l49 sig_type=std_logic lab=b2}
C {lab_pin.sym} 2500 260 0 0 {name=l50 sig_type=std_logic lab=b1}
C {lab_pin.sym} 2540 230 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2540 260 0 0 {name=l52 sig_type=std_logic lab=vdd}
T {fanout 1: gain at 6 GHz, same as path A} 2580 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 260 0 0 {name=MN2B
l=0.13u
w=3u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2960 230 0 0 {name=l53 sig_type=std_logic lab=b2}
C {lab_pin.sym} 2920 260 0 0 {name=l54 sig_type=std_logic lab=b1}
C {lab_pin.sym} 2960 290 0 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2960 260 0 0 {name=l56 sig_type=std_logic lab=vss}
T {fanout 1: gain at 6 GHz, same as path A} 3000 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=MP3B
l=0.13u
w=10u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 550 0 0 {name=l57 sig_type=std_logic lab=b3}
C {lab_pin.sym} -20 520 0 0 {name=l58 sig_type=std_logic lab=b2}
C {lab_pin.sym} 20 490 0 0 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 520 0 0 {name=l60 sig_type=std_logic lab=vdd}
T {fanout 2, same as path A} 60 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 520 0 0 {name=MN3B
l=0.13u
w=6u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 440 490 0 0 {name=l61 sig_type=std_logic lab=b3}
C {lab_pin.sym} 400 520 0 0 {name=l62 sig_type=std_logic lab=b2}
C {lab_pin.sym} 440 550 0 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 520 0 0 {name=l64 sig_type=std_logic lab=vss}
T {fanout 2, same as path A} 480 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 520 0 0 {name=MP4B
l=0.13u
w=20u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 860 550 0 0 {name=l65 sig_type=std_logic lab=b4}
C {lab_pin.sym} 820 520 0 0 {name=l66 sig_type=std_logic lab=b3}
C {lab_pin.sym} 860 490 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 520 0 0 {name=l68 sig_type=std_logic lab=vdd}
T {fanout 2, same as path A} 900 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 520 0 0 {name=MN4B
l=0.13u
w=12u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1280 490 0 0 {name=l69 sig_type=std_logic lab=b4}
C {lab_pin.sym} 1240 520 0 0 {name=l70 sig_type=std_logic lab=b3}
C {lab_pin.sym} 1280 550 0 0 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 520 0 0 {name=l72 sig_type=std_logic lab=vss}
T {fanout 2, same as path A} 1320 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 520 0 0 {name=MPX2A
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1700 550 0 0 {name=l73 sig_type=std_logic lab=a2}
C {lab_pin.sym} 1660 520 0 0 {name=l74 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1700 490 0 0 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 520 0 0 {name=l76 sig_type=std_logic lab=vdd}
T {quarter-strength cross-coupling, aligns the A and B edges} 1740 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 520 0 0 {name=MNX2A
l=0.13u
w=0.75u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2120 490 0 0 {name=l77 sig_type=std_logic lab=a2}
C {lab_pin.sym} 2080 520 0 0 {name=l78 sig_type=std_logic lab=b2}
C {lab_pin.sym} 2120 550 0 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 520 0 0 {name=l80 sig_type=std_logic lab=vss}
T {quarter-strength cross-coupling} 2160 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 520 0 0 {name=MPX2B
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2540 550 0 0 {name=l81 sig_type=std_logic lab=b2}
C {lab_pin.sym} 2500 520 0 0 {name=l82 sig_type=std_logic lab=a2}
C {lab_pin.sym} 2540 490 0 0 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2540 520 0 0 {name=l84 sig_type=std_logic lab=vdd}
T {quarter-strength cross-coupling} 2580 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 520 0 0 {name=MNX2B
l=0.13u
w=0.75u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2960 490 0 0 {name=l85 sig_type=std_logic lab=b2}
C {lab_pin.sym} 2920 520 0 0 {name=l86 sig_type=std_logic lab=a2}
C {lab_pin.sym} 2960 550 0 0 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2960 520 0 0 {name=l88 sig_type=std_logic lab=vss}
T {quarter-strength cross-coupling} 3000 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 780 0 0 {name=MPX3A
l=0.13u
w=2.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 810 0 0 {name=l89 sig_type=std_logic lab=a3}
C {lab_pin.sym} -20 780 0 0 {name=l90 sig_type=std_logic lab=b3}
C {lab_pin.sym} 20 750 0 0 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 780 0 0 {name=l92 sig_type=std_logic lab=vdd}
T {quarter-strength cross-coupling, aligns the A and B edges} 60 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 780 0 0 {name=MNX3A
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 440 750 0 0 {name=l93 sig_type=std_logic lab=a3}
C {lab_pin.sym} 400 780 0 0 {name=l94 sig_type=std_logic lab=b3}
C {lab_pin.sym} 440 810 0 0 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 780 0 0 {name=l96 sig_type=std_logic lab=vss}
T {quarter-strength cross-coupling} 480 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 780 0 0 {name=MPX3B
l=0.13u
w=2.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 860 810 0 0 {name=l97 sig_type=std_logic lab=b3}
C {lab_pin.sym} 820 780 0 0 {name=l98 sig_type=std_logic lab=a3}
C {lab_pin.sym} 860 750 0 0 {name=l99 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 780 0 0 {name=l100 sig_type=std_logic lab=vdd}
T {quarter-strength cross-coupling} 900 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 780 0 0 {name=MNX3B
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1280 750 0 0 {name=l101 sig_type=std_logic lab=b3}
C {lab_pin.sym} 1240 780 0 0 {name=l102 sig_type=std_logic lab=a3}
C {lab_pin.sym} 1280 810 0 0 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 780 0 0 {name=l104 sig_type=std_logic lab=vss}
T {quarter-strength cross-coupling} 1320 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 780 0 0 {name=MPX4A
l=0.13u
w=5u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1700 810 0 0 {name=l105 sig_type=std_logic lab=a4}
C {lab_pin.sym} 1660 780 0 0 {name=l106 sig_type=std_logic lab=b4}
C {lab_pin.sym} 1700 750 0 0 {name=l107 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 780 0 0 {name=l108 sig_type=std_logic lab=vdd}
T {quarter-strength cross-coupling, aligns the A and B edges} 1740 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 780 0 0 {name=MNX4A
l=0.13u
w=3u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2120 750 0 0 {name=l109 sig_type=std_logic lab=a4}
C {lab_pin.sym} 2080 780 0 0 {name=l110 sig_type=std_logic lab=b4}
C {lab_pin.sym} 2120 810 0 0 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 780 0 0 {name=l112 sig_type=std_logic lab=vss}
T {quarter-strength cross-coupling} 2160 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 780 0 0 {name=MPX4B
l=0.13u
w=5u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2540 810 0 0 {name=l113 sig_type=std_logic lab=b4}
C {lab_pin.sym} 2500 780 0 0 {name=l114 sig_type=std_logic lab=a4}
C {lab_pin.sym} 2540 750 0 0 {name=l115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2540 780 0 0 {name=l116 sig_type=std_logic lab=vdd}
T {quarter-strength cross-coupling} 2580 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 780 0 0 {name=MNX4B
l=0.13u
w=3u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2960 750 0 0 {name=l117 sig_type=std_logic lab=b4}
C {lab_pin.sym} 2920 780 0 0 {name=l118 sig_type=std_logic lab=a4}
C {lab_pin.sym} 2960 810 0 0 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2960 780 0 0 {name=l120 sig_type=std_logic lab=vss}
T {quarter-strength cross-coupling} 3000 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1040 0 0 {name=MP5
l=0.13u
w=33u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 1070 0 0 {name=l121 sig_type=std_logic lab=clk_out}
C {lab_pin.sym} -20 1040 0 0 {name=l122 sig_type=std_logic lab=a4}
C {lab_pin.sym} 20 1010 0 0 {name=l123 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1040 0 0 {name=l124 sig_type=std_logic lab=vdd}
T {drives 200 fF of spine at 6 GHz; P:N set for 50% duty} 60 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1040 0 0 {name=MN5
l=0.13u
w=20u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 440 1010 0 0 {name=l125 sig_type=std_logic lab=clk_out}
C {lab_pin.sym} 400 1040 0 0 {name=l126 sig_type=std_logic lab=a4}
C {lab_pin.sym} 440 1070 0 0 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 1040 0 0 {name=l128 sig_type=std_logic lab=vss}
T {drives 200 fF of spine at 6 GHz} 480 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1040 0 0 {name=MP5B
l=0.13u
w=33u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 860 1070 0 0 {name=l129 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 1040 0 0 {name=l130 sig_type=std_logic lab=b4}
C {lab_pin.sym} 860 1010 0 0 {name=l131 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 1040 0 0 {name=l132 sig_type=std_logic lab=vdd}
T {gate-only twin of MP5: equal load on b4 without switching 200 fF} 900 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1040 0 0 {name=MN5B
l=0.13u
w=20u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1280 1010 0 0 {name=l133 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1240 1040 0 0 {name=l134 sig_type=std_logic lab=b4}
C {lab_pin.sym} 1280 1070 0 0 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 1040 0 0 {name=l136 sig_type=std_logic lab=vss}
T {gate-only twin of MN5} 1320 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1680 1040 0 0 {name=CW1
model=cparasitic
C=2f
spiceprefix=X
}
C {lab_pin.sym} 1680 1010 0 0 {name=l137 sig_type=std_logic lab=xa}
C {lab_pin.sym} 1680 1070 0 0 {name=l138 sig_type=std_logic lab=vss}
T {estimated wire load} 1740 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 1040 0 0 {name=CW2
model=cparasitic
C=2f
spiceprefix=X
}
C {lab_pin.sym} 2100 1010 0 0 {name=l139 sig_type=std_logic lab=xb}
C {lab_pin.sym} 2100 1070 0 0 {name=l140 sig_type=std_logic lab=vss}
T {estimated wire load} 2160 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2520 1040 0 0 {name=CW3
model=cparasitic
C=3f
spiceprefix=X
}
C {lab_pin.sym} 2520 1010 0 0 {name=l141 sig_type=std_logic lab=a1}
C {lab_pin.sym} 2520 1070 0 0 {name=l142 sig_type=std_logic lab=vss}
T {estimated wire load} 2580 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2940 1040 0 0 {name=CW4
model=cparasitic
C=3f
spiceprefix=X
}
C {lab_pin.sym} 2940 1010 0 0 {name=l143 sig_type=std_logic lab=b1}
C {lab_pin.sym} 2940 1070 0 0 {name=l144 sig_type=std_logic lab=vss}
T {estimated wire load} 3000 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1300 0 0 {name=CW5
model=cparasitic
C=3f
spiceprefix=X
}
C {lab_pin.sym} 0 1270 0 0 {name=l145 sig_type=std_logic lab=a2}
C {lab_pin.sym} 0 1330 0 0 {name=l146 sig_type=std_logic lab=vss}
T {estimated wire load} 60 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 1300 0 0 {name=CW6
model=cparasitic
C=3f
spiceprefix=X
}
C {lab_pin.sym} 420 1270 0 0 {name=l147 sig_type=std_logic lab=b2}
C {lab_pin.sym} 420 1330 0 0 {name=l148 sig_type=std_logic lab=vss}
T {estimated wire load} 480 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 840 1300 0 0 {name=CW7
model=cparasitic
C=3f
spiceprefix=X
}
C {lab_pin.sym} 840 1270 0 0 {name=l149 sig_type=std_logic lab=a3}
C {lab_pin.sym} 840 1330 0 0 {name=l150 sig_type=std_logic lab=vss}
T {estimated wire load} 900 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1260 1300 0 0 {name=CW8
model=cparasitic
C=3f
spiceprefix=X
}
C {lab_pin.sym} 1260 1270 0 0 {name=l151 sig_type=std_logic lab=b3}
C {lab_pin.sym} 1260 1330 0 0 {name=l152 sig_type=std_logic lab=vss}
T {estimated wire load} 1320 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1680 1300 0 0 {name=CW9
model=cparasitic
C=5f
spiceprefix=X
}
C {lab_pin.sym} 1680 1270 0 0 {name=l153 sig_type=std_logic lab=a4}
C {lab_pin.sym} 1680 1330 0 0 {name=l154 sig_type=std_logic lab=vss}
T {estimated wire load} 1740 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 1300 0 0 {name=CW10
model=cparasitic
C=5f
spiceprefix=X
}
C {lab_pin.sym} 2100 1270 0 0 {name=l155 sig_type=std_logic lab=b4}
C {lab_pin.sym} 2100 1330 0 0 {name=l156 sig_type=std_logic lab=vss}
T {estimated wire load} 2160 1340 0 0 0.2 0.2 {}
