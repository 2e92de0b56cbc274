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
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RD1
w=0.5e-6
l=4e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=vg}
T {2.1 kohm over 18.7 kohm: pair gates at 0.9 vdd, 58 uA} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 0 0 0 {name=RD2
w=0.5e-6
l=36e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 420 -30 0 0 {name=l3 sig_type=std_logic lab=vg}
C {lab_pin.sym} 420 30 0 0 {name=l4 sig_type=std_logic lab=vss}
T {lower leg of the 0.9 vdd divider} 480 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 0 0 0 {name=RGP
w=0.5e-6
l=40e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 840 -30 0 0 {name=l5 sig_type=std_logic lab=vg}
C {lab_pin.sym} 840 30 0 0 {name=l6 sig_type=std_logic lab=gp}
T {20.8 kohm feed: 50 MHz high-pass with CCP} 900 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 0 0 0 {name=RGN
w=0.5e-6
l=40e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1260 -30 0 0 {name=l7 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1260 30 0 0 {name=l8 sig_type=std_logic lab=gn}
T {20.8 kohm feed: 50 MHz high-pass with CCN} 1320 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1680 0 0 0 {name=CCP
model=cap_cmim
w=10u
l=10u
m=1
spiceprefix=X
}
C {lab_pin.sym} 1680 -30 0 0 {name=l9 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1680 30 0 0 {name=l10 sig_type=std_logic lab=gp}
T {150 fF: passes 0.87 of the buffer swing} 1740 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 0 0 0 {name=CCN
model=cap_cmim
w=10u
l=10u
m=1
spiceprefix=X
}
C {lab_pin.sym} 2100 -30 0 0 {name=l11 sig_type=std_logic lab=inn}
C {lab_pin.sym} 2100 30 0 0 {name=l12 sig_type=std_logic lab=gn}
T {150 fF: same as CCP, keeps vco_buf balanced} 2160 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 240 0 0 {name=RB
w=0.5e-6
l=10e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 210 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 270 0 0 {name=l14 sig_type=std_logic lab=nb}
T {5.2 kohm: 80 uA into the mirror diode at typ} 60 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 240 0 0 {name=MD
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 440 210 0 0 {name=l15 sig_type=std_logic lab=nb}
C {lab_pin.sym} 400 240 0 0 {name=l16 sig_type=std_logic lab=nb}
C {lab_pin.sym} 440 270 0 0 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 240 0 0 {name=l18 sig_type=std_logic lab=vss}
T {mirror unit, same length as the tails} 480 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 240 0 0 {name=MT1
l=0.13u
w=12u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 860 210 0 0 {name=l19 sig_type=std_logic lab=tail1}
C {lab_pin.sym} 820 240 0 0 {name=l20 sig_type=std_logic lab=nb}
C {lab_pin.sym} 860 270 0 0 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 240 0 0 {name=l22 sig_type=std_logic lab=vss}
T {12 units: 1 mA first tail} 900 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 240 0 0 {name=M1P
l=0.13u
w=10u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1280 210 0 0 {name=l23 sig_type=std_logic lab=on}
C {lab_pin.sym} 1240 240 0 0 {name=l24 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1280 270 0 0 {name=l25 sig_type=std_logic lab=tail1}
C {lab_pin.sym} 1280 240 0 0 {name=l26 sig_type=std_logic lab=vss}
T {switches fully on 0.4 V a side} 1320 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 240 0 0 {name=M1N
l=0.13u
w=10u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1700 210 0 0 {name=l27 sig_type=std_logic lab=op}
C {lab_pin.sym} 1660 240 0 0 {name=l28 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1700 270 0 0 {name=l29 sig_type=std_logic lab=tail1}
C {lab_pin.sym} 1700 240 0 0 {name=l30 sig_type=std_logic lab=vss}
T {matches M1P} 1740 280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 240 0 0 {name=RL1P
w=1e-6
l=2.3e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2100 210 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2100 270 0 0 {name=l32 sig_type=std_logic lab=on}
T {600 ohm: 0.6 V swing, output common mode near 0.85 V} 2160 280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 480 0 0 {name=RL1N
w=1e-6
l=2.3e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 450 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 510 0 0 {name=l34 sig_type=std_logic lab=op}
T {matches RL1P} 60 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 480 0 0 {name=MT2
l=0.13u
w=24u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 440 450 0 0 {name=l35 sig_type=std_logic lab=tail2}
C {lab_pin.sym} 400 480 0 0 {name=l36 sig_type=std_logic lab=nb}
C {lab_pin.sym} 440 510 0 0 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 480 0 0 {name=l38 sig_type=std_logic lab=vss}
T {24 units: 1.7 mA second tail} 480 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 480 0 0 {name=M2P
l=0.13u
w=16u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 860 450 0 0 {name=l39 sig_type=std_logic lab=qn}
C {lab_pin.sym} 820 480 0 0 {name=l40 sig_type=std_logic lab=op}
C {lab_pin.sym} 860 510 0 0 {name=l41 sig_type=std_logic lab=tail2}
C {lab_pin.sym} 860 480 0 0 {name=l42 sig_type=std_logic lab=vss}
T {16 um: switches fully on 0.3 V a side} 900 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 480 0 0 {name=M2N
l=0.13u
w=16u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1280 450 0 0 {name=l43 sig_type=std_logic lab=qp}
C {lab_pin.sym} 1240 480 0 0 {name=l44 sig_type=std_logic lab=on}
C {lab_pin.sym} 1280 510 0 0 {name=l45 sig_type=std_logic lab=tail2}
C {lab_pin.sym} 1280 480 0 0 {name=l46 sig_type=std_logic lab=vss}
T {matches M2P} 1320 520 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 480 0 0 {name=RL2P
w=1e-6
l=2.3e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1680 450 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1680 510 0 0 {name=l48 sig_type=std_logic lab=qn}
T {600 ohm: 0.6 to 0.7 V swing on qp} 1740 520 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 480 0 0 {name=RL2N
w=1e-6
l=2.3e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2100 450 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2100 510 0 0 {name=l50 sig_type=std_logic lab=qp}
T {drives the first inverter} 2160 520 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 720 0 0 {name=CC1
model=cap_cmim
w=10u
l=10u
m=1
spiceprefix=X
}
C {lab_pin.sym} 0 690 0 0 {name=l51 sig_type=std_logic lab=qp}
C {lab_pin.sym} 0 750 0 0 {name=l52 sig_type=std_logic lab=g1}
T {150 fF, ten times the first gate} 60 760 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 720 0 0 {name=RF1
w=0.5e-6
l=10e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 420 690 0 0 {name=l53 sig_type=std_logic lab=a1}
C {lab_pin.sym} 420 750 0 0 {name=l54 sig_type=std_logic lab=g1}
T {5.2 kohm: holds g1 at the trip point, settles in 15 ns} 480 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 720 0 0 {name=MP1
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 860 750 0 0 {name=l55 sig_type=std_logic lab=a1}
C {lab_pin.sym} 820 720 0 0 {name=l56 sig_type=std_logic lab=g1}
C {lab_pin.sym} 860 690 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 720 0 0 {name=l58 sig_type=std_logic lab=vdd}
T {first inverter, 8:5 for a trip near vdd/2} 900 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 720 0 0 {name=MN1
l=0.13u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1280 690 0 0 {name=l59 sig_type=std_logic lab=a1}
C {lab_pin.sym} 1240 720 0 0 {name=l60 sig_type=std_logic lab=g1}
C {lab_pin.sym} 1280 750 0 0 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 720 0 0 {name=l62 sig_type=std_logic lab=vss}
T {first inverter, small load on qp} 1320 760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1680 720 0 0 {name=CC2
model=cap_cmim
w=14u
l=14u
m=1
spiceprefix=X
}
C {lab_pin.sym} 1680 690 0 0 {name=l63 sig_type=std_logic lab=a1}
C {lab_pin.sym} 1680 750 0 0 {name=l64 sig_type=std_logic lab=g2}
T {290 fF, eight times the second gate} 1740 760 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 720 0 0 {name=RF2
w=0.5e-6
l=10e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2100 690 0 0 {name=l65 sig_type=std_logic lab=a2}
C {lab_pin.sym} 2100 750 0 0 {name=l66 sig_type=std_logic lab=g2}
T {5.2 kohm self-bias} 2160 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 960 0 0 {name=MP2
l=0.13u
w=16u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 990 0 0 {name=l67 sig_type=std_logic lab=a2}
C {lab_pin.sym} -20 960 0 0 {name=l68 sig_type=std_logic lab=g2}
C {lab_pin.sym} 20 930 0 0 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 960 0 0 {name=l70 sig_type=std_logic lab=vdd}
T {fanout 2} 60 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 960 0 0 {name=MN2
l=0.13u
w=10u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 440 930 0 0 {name=l71 sig_type=std_logic lab=a2}
C {lab_pin.sym} 400 960 0 0 {name=l72 sig_type=std_logic lab=g2}
C {lab_pin.sym} 440 990 0 0 {name=l73 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 960 0 0 {name=l74 sig_type=std_logic lab=vss}
T {fanout 2} 480 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 960 0 0 {name=CC3
model=cap_cmim
w=22u
l=22u
m=1
spiceprefix=X
}
C {lab_pin.sym} 840 930 0 0 {name=l75 sig_type=std_logic lab=a2}
C {lab_pin.sym} 840 990 0 0 {name=l76 sig_type=std_logic lab=g3}
T {730 fF, eight times the driver gate} 900 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 960 0 0 {name=RF3
w=0.5e-6
l=10e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1260 930 0 0 {name=l77 sig_type=std_logic lab=clk_out}
C {lab_pin.sym} 1260 990 0 0 {name=l78 sig_type=std_logic lab=g3}
T {5.2 kohm: clk_out average at the driver trip} 1320 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 960 0 0 {name=MPO
l=0.13u
w=40u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1700 990 0 0 {name=l79 sig_type=std_logic lab=clk_out}
C {lab_pin.sym} 1660 960 0 0 {name=l80 sig_type=std_logic lab=g3}
C {lab_pin.sym} 1700 930 0 0 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 960 0 0 {name=l82 sig_type=std_logic lab=vdd}
T {driver, fanout 2.3; 2:1 puts the trip near vdd/2 at slow} 1740 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 960 0 0 {name=MNO
l=0.13u
w=20u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2120 930 0 0 {name=l83 sig_type=std_logic lab=clk_out}
C {lab_pin.sym} 2080 960 0 0 {name=l84 sig_type=std_logic lab=g3}
C {lab_pin.sym} 2120 990 0 0 {name=l85 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 960 0 0 {name=l86 sig_type=std_logic lab=vss}
T {driver pull-down, 200 fF spine} 2160 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1440 0 0 {name=CW1
model=cparasitic
C=2f
spiceprefix=X
}
C {lab_pin.sym} 0 1410 0 0 {name=l87 sig_type=std_logic lab=vg}
C {lab_pin.sym} 0 1470 0 0 {name=l88 sig_type=std_logic lab=vss}
T {estimated wire load} 60 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 1440 0 0 {name=CW2
model=cparasitic
C=2f
spiceprefix=X
}
C {lab_pin.sym} 420 1410 0 0 {name=l89 sig_type=std_logic lab=gp}
C {lab_pin.sym} 420 1470 0 0 {name=l90 sig_type=std_logic lab=vss}
T {estimated wire load} 480 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 840 1440 0 0 {name=CW3
model=cparasitic
C=2f
spiceprefix=X
}
C {lab_pin.sym} 840 1410 0 0 {name=l91 sig_type=std_logic lab=gn}
C {lab_pin.sym} 840 1470 0 0 {name=l92 sig_type=std_logic lab=vss}
T {estimated wire load} 900 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1260 1440 0 0 {name=CW4
model=cparasitic
C=2f
spiceprefix=X
}
C {lab_pin.sym} 1260 1410 0 0 {name=l93 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1260 1470 0 0 {name=l94 sig_type=std_logic lab=vss}
T {estimated wire load} 1320 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1680 1440 0 0 {name=CW5
model=cparasitic
C=3f
spiceprefix=X
}
C {lab_pin.sym} 1680 1410 0 0 {name=l95 sig_type=std_logic lab=tail1}
C {lab_pin.sym} 1680 1470 0 0 {name=l96 sig_type=std_logic lab=vss}
T {estimated wire load} 1740 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 1440 0 0 {name=CW6
model=cparasitic
C=3f
spiceprefix=X
}
C {lab_pin.sym} 2100 1410 0 0 {name=l97 sig_type=std_logic lab=on}
C {lab_pin.sym} 2100 1470 0 0 {name=l98 sig_type=std_logic lab=vss}
T {estimated wire load} 2160 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1680 0 0 {name=CW7
model=cparasitic
C=3f
spiceprefix=X
}
C {lab_pin.sym} 0 1650 0 0 {name=l99 sig_type=std_logic lab=op}
C {lab_pin.sym} 0 1710 0 0 {name=l100 sig_type=std_logic lab=vss}
T {estimated wire load} 60 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 1680 0 0 {name=CW8
model=cparasitic
C=3f
spiceprefix=X
}
C {lab_pin.sym} 420 1650 0 0 {name=l101 sig_type=std_logic lab=tail2}
C {lab_pin.sym} 420 1710 0 0 {name=l102 sig_type=std_logic lab=vss}
T {estimated wire load} 480 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 840 1680 0 0 {name=CW9
model=cparasitic
C=3f
spiceprefix=X
}
C {lab_pin.sym} 840 1650 0 0 {name=l103 sig_type=std_logic lab=qn}
C {lab_pin.sym} 840 1710 0 0 {name=l104 sig_type=std_logic lab=vss}
T {estimated wire load} 900 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1260 1680 0 0 {name=CW10
model=cparasitic
C=3f
spiceprefix=X
}
C {lab_pin.sym} 1260 1650 0 0 {name=l105 sig_type=std_logic lab=qp}
C {lab_pin.sym} 1260 1710 0 0 {name=l106 sig_type=std_logic lab=vss}
T {estimated wire load} 1320 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1680 1680 0 0 {name=CW11
model=cparasitic
C=2f
spiceprefix=X
}
C {lab_pin.sym} 1680 1650 0 0 {name=l107 sig_type=std_logic lab=g1}
C {lab_pin.sym} 1680 1710 0 0 {name=l108 sig_type=std_logic lab=vss}
T {estimated wire load} 1740 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 1680 0 0 {name=CW12
model=cparasitic
C=3f
spiceprefix=X
}
C {lab_pin.sym} 2100 1650 0 0 {name=l109 sig_type=std_logic lab=a1}
C {lab_pin.sym} 2100 1710 0 0 {name=l110 sig_type=std_logic lab=vss}
T {estimated wire load} 2160 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1920 0 0 {name=CW13
model=cparasitic
C=2f
spiceprefix=X
}
C {lab_pin.sym} 0 1890 0 0 {name=l111 sig_type=std_logic lab=g2}
C {lab_pin.sym} 0 1950 0 0 {name=l112 sig_type=std_logic lab=vss}
T {estimated wire load} 60 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 1920 0 0 {name=CW14
model=cparasitic
C=3f
spiceprefix=X
}
C {lab_pin.sym} 420 1890 0 0 {name=l113 sig_type=std_logic lab=a2}
C {lab_pin.sym} 420 1950 0 0 {name=l114 sig_type=std_logic lab=vss}
T {estimated wire load} 480 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 840 1920 0 0 {name=CW15
model=cparasitic
C=3f
spiceprefix=X
}
C {lab_pin.sym} 840 1890 0 0 {name=l115 sig_type=std_logic lab=g3}
C {lab_pin.sym} 840 1950 0 0 {name=l116 sig_type=std_logic lab=vss}
T {estimated wire load} 900 1960 0 0 0.2 0.2 {}
