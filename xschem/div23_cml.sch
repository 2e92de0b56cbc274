v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=ckp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=ckn}
C {ipin.sym} -400 80 0 0 {name=p3 lab=p}
C {ipin.sym} -400 120 0 0 {name=p4 lab=modin}
C {opin.sym} -400 160 0 0 {name=p5 lab=outp}
C {opin.sym} -400 200 0 0 {name=p6 lab=outn}
C {opin.sym} -400 240 0 0 {name=p7 lab=modout}
C {ipin.sym} -400 280 0 0 {name=p8 lab=ib}
C {iopin.sym} -400 320 0 0 {name=p9 lab=vdd}
C {iopin.sym} -400 360 0 0 {name=p10 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MND
l=0.5u
w=2u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 370 0 0 {name=l1 sig_type=std_logic lab=ib}
C {lab_pin.sym} -20 400 0 0 {name=l2 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 430 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l4 sig_type=std_logic lab=vss}
T {mirror diode: 4 units of 25 uA take ib_cml, wide for a low tail saturation voltage} 40 440 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 300 400 0 0 {name=RLL1P
w=0.5e-6
l=1.4e-6
model=rppd
body=sub!
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 300 370 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 430 0 0 {name=l6 sig_type=std_logic lab=l1p}
T {850 ohm: 0.5 V swing at 0.6 mA, enough to switch the 6 um pairs} 340 440 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 600 400 0 0 {name=RLL1N
w=0.5e-6
l=1.4e-6
model=rppd
body=sub!
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 600 370 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 430 0 0 {name=l8 sig_type=std_logic lab=l1n}
T {850 ohm: 0.5 V swing at 0.6 mA, enough to switch the 6 um pairs} 640 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 400 0 0 {name=MTL1
l=0.5u
w=2u
ng=1
m=24
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 370 0 0 {name=l9 sig_type=std_logic lab=tL1}
C {lab_pin.sym} 880 400 0 0 {name=l10 sig_type=std_logic lab=ib}
C {lab_pin.sym} 920 430 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 400 0 0 {name=l12 sig_type=std_logic lab=vss}
T {24 units: 0.6 mA, the full-rate loop settles within a half cycle at 6.6 GHz slow} 940 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=MCL1T
l=0.13u
w=14u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 370 0 0 {name=l13 sig_type=std_logic lab=sL1}
C {lab_pin.sym} 1180 400 0 0 {name=l14 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 1220 430 0 0 {name=l15 sig_type=std_logic lab=tL1}
C {lab_pin.sym} 1220 400 0 0 {name=l16 sig_type=std_logic lab=vss}
T {clock pair: wide, so the tail keeps 0.2 V or more with the clock common mode near 0.9 V} 1240 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 400 0 0 {name=MCL1H
l=0.13u
w=14u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1520 370 0 0 {name=l17 sig_type=std_logic lab=hL1}
C {lab_pin.sym} 1480 400 0 0 {name=l18 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 1520 430 0 0 {name=l19 sig_type=std_logic lab=tL1}
C {lab_pin.sym} 1520 400 0 0 {name=l20 sig_type=std_logic lab=vss}
T {clock pair, hold side} 1540 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 660 0 0 {name=MWL1P
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 630 0 0 {name=l21 sig_type=std_logic lab=l1p}
C {lab_pin.sym} -20 660 0 0 {name=l22 sig_type=std_logic lab=l4p}
C {lab_pin.sym} 20 690 0 0 {name=l23 sig_type=std_logic lab=sL1}
C {lab_pin.sym} 20 660 0 0 {name=l24 sig_type=std_logic lab=vss}
T {swallow: takes the track current and forces the latch low} 40 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 660 0 0 {name=MWL1N
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 630 0 0 {name=l25 sig_type=std_logic lab=wL1}
C {lab_pin.sym} 280 660 0 0 {name=l26 sig_type=std_logic lab=l4n}
C {lab_pin.sym} 320 690 0 0 {name=l27 sig_type=std_logic lab=sL1}
C {lab_pin.sym} 320 660 0 0 {name=l28 sig_type=std_logic lab=vss}
T {swallow pair, passes the track current to the input pair} 340 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 660 0 0 {name=MIL1P
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 630 0 0 {name=l29 sig_type=std_logic lab=l1p}
C {lab_pin.sym} 580 660 0 0 {name=l30 sig_type=std_logic lab=outn}
C {lab_pin.sym} 620 690 0 0 {name=l31 sig_type=std_logic lab=wL1}
C {lab_pin.sym} 620 660 0 0 {name=l32 sig_type=std_logic lab=vss}
T {track pair: minimum length, overdrive near 0.2 V at the tail current} 640 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 660 0 0 {name=MIL1N
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 630 0 0 {name=l33 sig_type=std_logic lab=l1n}
C {lab_pin.sym} 880 660 0 0 {name=l34 sig_type=std_logic lab=outp}
C {lab_pin.sym} 920 690 0 0 {name=l35 sig_type=std_logic lab=wL1}
C {lab_pin.sym} 920 660 0 0 {name=l36 sig_type=std_logic lab=vss}
T {track pair, other side} 940 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 660 0 0 {name=MHL1P
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 630 0 0 {name=l37 sig_type=std_logic lab=l1p}
C {lab_pin.sym} 1180 660 0 0 {name=l38 sig_type=std_logic lab=l1n}
C {lab_pin.sym} 1220 690 0 0 {name=l39 sig_type=std_logic lab=hL1}
C {lab_pin.sym} 1220 660 0 0 {name=l40 sig_type=std_logic lab=vss}
T {hold pair: loop gain above 1 at the swing} 1240 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 660 0 0 {name=MHL1N
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1520 630 0 0 {name=l41 sig_type=std_logic lab=l1n}
C {lab_pin.sym} 1480 660 0 0 {name=l42 sig_type=std_logic lab=l1p}
C {lab_pin.sym} 1520 690 0 0 {name=l43 sig_type=std_logic lab=hL1}
C {lab_pin.sym} 1520 660 0 0 {name=l44 sig_type=std_logic lab=vss}
T {hold pair, other side} 1540 700 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 920 0 0 {name=RLL2P
w=0.5e-6
l=1.4e-6
model=rppd
body=sub!
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 890 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 950 0 0 {name=l46 sig_type=std_logic lab=outn}
T {850 ohm: 0.5 V swing at 0.6 mA, enough to switch the 6 um pairs} 40 960 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 300 920 0 0 {name=RLL2N
w=0.5e-6
l=1.4e-6
model=rppd
body=sub!
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 300 890 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 950 0 0 {name=l48 sig_type=std_logic lab=outp}
T {850 ohm: 0.5 V swing at 0.6 mA, enough to switch the 6 um pairs} 340 960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 920 0 0 {name=MTL2
l=0.5u
w=2u
ng=1
m=24
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 890 0 0 {name=l49 sig_type=std_logic lab=tL2}
C {lab_pin.sym} 580 920 0 0 {name=l50 sig_type=std_logic lab=ib}
C {lab_pin.sym} 620 950 0 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 920 0 0 {name=l52 sig_type=std_logic lab=vss}
T {24 units: 0.6 mA, the full-rate loop settles within a half cycle at 6.6 GHz slow} 640 960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 920 0 0 {name=MCL2T
l=0.13u
w=14u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 890 0 0 {name=l53 sig_type=std_logic lab=sL2}
C {lab_pin.sym} 880 920 0 0 {name=l54 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 920 950 0 0 {name=l55 sig_type=std_logic lab=tL2}
C {lab_pin.sym} 920 920 0 0 {name=l56 sig_type=std_logic lab=vss}
T {clock pair: wide, so the tail keeps 0.2 V or more with the clock common mode near 0.9 V} 940 960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 920 0 0 {name=MCL2H
l=0.13u
w=14u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 890 0 0 {name=l57 sig_type=std_logic lab=hL2}
C {lab_pin.sym} 1180 920 0 0 {name=l58 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 1220 950 0 0 {name=l59 sig_type=std_logic lab=tL2}
C {lab_pin.sym} 1220 920 0 0 {name=l60 sig_type=std_logic lab=vss}
T {clock pair, hold side} 1240 960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 920 0 0 {name=MIL2P
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1520 890 0 0 {name=l61 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1480 920 0 0 {name=l62 sig_type=std_logic lab=l1n}
C {lab_pin.sym} 1520 950 0 0 {name=l63 sig_type=std_logic lab=sL2}
C {lab_pin.sym} 1520 920 0 0 {name=l64 sig_type=std_logic lab=vss}
T {track pair: minimum length, overdrive near 0.2 V at the tail current} 1540 960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1180 0 0 {name=MIL2N
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1150 0 0 {name=l65 sig_type=std_logic lab=outp}
C {lab_pin.sym} -20 1180 0 0 {name=l66 sig_type=std_logic lab=l1p}
C {lab_pin.sym} 20 1210 0 0 {name=l67 sig_type=std_logic lab=sL2}
C {lab_pin.sym} 20 1180 0 0 {name=l68 sig_type=std_logic lab=vss}
T {track pair, other side} 40 1220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1180 0 0 {name=MHL2P
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 1150 0 0 {name=l69 sig_type=std_logic lab=outn}
C {lab_pin.sym} 280 1180 0 0 {name=l70 sig_type=std_logic lab=outp}
C {lab_pin.sym} 320 1210 0 0 {name=l71 sig_type=std_logic lab=hL2}
C {lab_pin.sym} 320 1180 0 0 {name=l72 sig_type=std_logic lab=vss}
T {hold pair: loop gain above 1 at the swing} 340 1220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1180 0 0 {name=MHL2N
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 1150 0 0 {name=l73 sig_type=std_logic lab=outp}
C {lab_pin.sym} 580 1180 0 0 {name=l74 sig_type=std_logic lab=outn}
C {lab_pin.sym} 620 1210 0 0 {name=l75 sig_type=std_logic lab=hL2}
C {lab_pin.sym} 620 1180 0 0 {name=l76 sig_type=std_logic lab=vss}
T {hold pair, other side} 640 1220 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 900 1180 0 0 {name=RLL3P
w=0.5e-6
l=3.0e-6
model=rppd
body=sub!
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 900 1150 0 0 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 1210 0 0 {name=l78 sig_type=std_logic lab=modout}
T {1.67 kohm: 0.5 V swing at 0.3 mA} 940 1220 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1200 1180 0 0 {name=RLL3N
w=0.5e-6
l=3.0e-6
model=rppd
body=sub!
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1200 1150 0 0 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1200 1210 0 0 {name=l80 sig_type=std_logic lab=l3n}
T {1.67 kohm: 0.5 V swing at 0.3 mA} 1240 1220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1180 0 0 {name=MTL3
l=0.5u
w=2u
ng=1
m=12
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1520 1150 0 0 {name=l81 sig_type=std_logic lab=tL3}
C {lab_pin.sym} 1480 1180 0 0 {name=l82 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1520 1210 0 0 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 1180 0 0 {name=l84 sig_type=std_logic lab=vss}
T {12 units: 0.3 mA, the swallow path has the same half cycle as the loop} 1540 1220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1440 0 0 {name=MCL3T
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1410 0 0 {name=l85 sig_type=std_logic lab=sL3}
C {lab_pin.sym} -20 1440 0 0 {name=l86 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 20 1470 0 0 {name=l87 sig_type=std_logic lab=tL3}
C {lab_pin.sym} 20 1440 0 0 {name=l88 sig_type=std_logic lab=vss}
T {clock pair: wide, so the tail keeps 0.2 V or more with the clock common mode near 0.9 V} 40 1480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1440 0 0 {name=MCL3H
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 1410 0 0 {name=l89 sig_type=std_logic lab=hL3}
C {lab_pin.sym} 280 1440 0 0 {name=l90 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 320 1470 0 0 {name=l91 sig_type=std_logic lab=tL3}
C {lab_pin.sym} 320 1440 0 0 {name=l92 sig_type=std_logic lab=vss}
T {clock pair, hold side} 340 1480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1440 0 0 {name=MIL3P
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 1410 0 0 {name=l93 sig_type=std_logic lab=modout}
C {lab_pin.sym} 580 1440 0 0 {name=l94 sig_type=std_logic lab=outp}
C {lab_pin.sym} 620 1470 0 0 {name=l95 sig_type=std_logic lab=sL3}
C {lab_pin.sym} 620 1440 0 0 {name=l96 sig_type=std_logic lab=vss}
T {track pair: minimum length, overdrive near 0.2 V at the tail current} 640 1480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1440 0 0 {name=MIL3N
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 1410 0 0 {name=l97 sig_type=std_logic lab=l3n}
C {lab_pin.sym} 880 1440 0 0 {name=l98 sig_type=std_logic lab=outn}
C {lab_pin.sym} 920 1470 0 0 {name=l99 sig_type=std_logic lab=sL3}
C {lab_pin.sym} 920 1440 0 0 {name=l100 sig_type=std_logic lab=vss}
T {track pair, other side} 940 1480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1440 0 0 {name=MMDL3
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 1410 0 0 {name=l101 sig_type=std_logic lab=modout}
C {lab_pin.sym} 1180 1440 0 0 {name=l102 sig_type=std_logic lab=modinb}
C {lab_pin.sym} 1220 1470 0 0 {name=l103 sig_type=std_logic lab=sL3}
C {lab_pin.sym} 1220 1440 0 0 {name=l104 sig_type=std_logic lab=vss}
T {modin low: 2 x the track device with a full-rail gate, forces l3 low} 1240 1480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1440 0 0 {name=MHL3P
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1520 1410 0 0 {name=l105 sig_type=std_logic lab=modout}
C {lab_pin.sym} 1480 1440 0 0 {name=l106 sig_type=std_logic lab=l3n}
C {lab_pin.sym} 1520 1470 0 0 {name=l107 sig_type=std_logic lab=hL3}
C {lab_pin.sym} 1520 1440 0 0 {name=l108 sig_type=std_logic lab=vss}
T {hold pair: loop gain above 1 at the swing} 1540 1480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1700 0 0 {name=MHL3N
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1670 0 0 {name=l109 sig_type=std_logic lab=l3n}
C {lab_pin.sym} -20 1700 0 0 {name=l110 sig_type=std_logic lab=modout}
C {lab_pin.sym} 20 1730 0 0 {name=l111 sig_type=std_logic lab=hL3}
C {lab_pin.sym} 20 1700 0 0 {name=l112 sig_type=std_logic lab=vss}
T {hold pair, other side} 40 1740 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 300 1700 0 0 {name=RLL4P
w=0.5e-6
l=3.0e-6
model=rppd
body=sub!
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 300 1670 0 0 {name=l113 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 1730 0 0 {name=l114 sig_type=std_logic lab=l4p}
T {1.67 kohm: 0.5 V swing at 0.3 mA} 340 1740 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 600 1700 0 0 {name=RLL4N
w=0.5e-6
l=3.0e-6
model=rppd
body=sub!
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 600 1670 0 0 {name=l115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 1730 0 0 {name=l116 sig_type=std_logic lab=l4n}
T {1.67 kohm: 0.5 V swing at 0.3 mA} 640 1740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1700 0 0 {name=MTL4
l=0.5u
w=2u
ng=1
m=12
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 1670 0 0 {name=l117 sig_type=std_logic lab=tL4}
C {lab_pin.sym} 880 1700 0 0 {name=l118 sig_type=std_logic lab=ib}
C {lab_pin.sym} 920 1730 0 0 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 1700 0 0 {name=l120 sig_type=std_logic lab=vss}
T {12 units: 0.3 mA, the swallow path has the same half cycle as the loop} 940 1740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1700 0 0 {name=MCL4T
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 1670 0 0 {name=l121 sig_type=std_logic lab=sL4}
C {lab_pin.sym} 1180 1700 0 0 {name=l122 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 1220 1730 0 0 {name=l123 sig_type=std_logic lab=tL4}
C {lab_pin.sym} 1220 1700 0 0 {name=l124 sig_type=std_logic lab=vss}
T {clock pair: wide, so the tail keeps 0.2 V or more with the clock common mode near 0.9 V} 1240 1740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1700 0 0 {name=MCL4H
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1520 1670 0 0 {name=l125 sig_type=std_logic lab=hL4}
C {lab_pin.sym} 1480 1700 0 0 {name=l126 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 1520 1730 0 0 {name=l127 sig_type=std_logic lab=tL4}
C {lab_pin.sym} 1520 1700 0 0 {name=l128 sig_type=std_logic lab=vss}
T {clock pair, hold side} 1540 1740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1960 0 0 {name=MIL4P
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1930 0 0 {name=l129 sig_type=std_logic lab=l4p}
C {lab_pin.sym} -20 1960 0 0 {name=l130 sig_type=std_logic lab=l3n}
C {lab_pin.sym} 20 1990 0 0 {name=l131 sig_type=std_logic lab=sL4}
C {lab_pin.sym} 20 1960 0 0 {name=l132 sig_type=std_logic lab=vss}
T {track pair: minimum length, overdrive near 0.2 V at the tail current} 40 2000 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1960 0 0 {name=MIL4N
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 1930 0 0 {name=l133 sig_type=std_logic lab=l4n}
C {lab_pin.sym} 280 1960 0 0 {name=l134 sig_type=std_logic lab=modout}
C {lab_pin.sym} 320 1990 0 0 {name=l135 sig_type=std_logic lab=sL4}
C {lab_pin.sym} 320 1960 0 0 {name=l136 sig_type=std_logic lab=vss}
T {track pair, other side} 340 2000 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1960 0 0 {name=MPBL4
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 1930 0 0 {name=l137 sig_type=std_logic lab=l4p}
C {lab_pin.sym} 580 1960 0 0 {name=l138 sig_type=std_logic lab=pb}
C {lab_pin.sym} 620 1990 0 0 {name=l139 sig_type=std_logic lab=sL4}
C {lab_pin.sym} 620 1960 0 0 {name=l140 sig_type=std_logic lab=vss}
T {p low: 2 x the track device with a full-rail gate, forces l4 low} 640 2000 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1960 0 0 {name=MHL4P
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 1930 0 0 {name=l141 sig_type=std_logic lab=l4p}
C {lab_pin.sym} 880 1960 0 0 {name=l142 sig_type=std_logic lab=l4n}
C {lab_pin.sym} 920 1990 0 0 {name=l143 sig_type=std_logic lab=hL4}
C {lab_pin.sym} 920 1960 0 0 {name=l144 sig_type=std_logic lab=vss}
T {hold pair: loop gain above 1 at the swing} 940 2000 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1960 0 0 {name=MHL4N
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 1930 0 0 {name=l145 sig_type=std_logic lab=l4n}
C {lab_pin.sym} 1180 1960 0 0 {name=l146 sig_type=std_logic lab=l4p}
C {lab_pin.sym} 1220 1990 0 0 {name=l147 sig_type=std_logic lab=hL4}
C {lab_pin.sym} 1220 1960 0 0 {name=l148 sig_type=std_logic lab=vss}
T {hold pair, other side} 1240 2000 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1960 0 0 {name=MPMI
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1520 1990 0 0 {name=l149 sig_type=std_logic lab=modinb}
C {lab_pin.sym} 1480 1960 0 0 {name=l150 sig_type=std_logic lab=modin}
C {lab_pin.sym} 1520 1930 0 0 {name=l151 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 1960 0 0 {name=l152 sig_type=std_logic lab=vdd}
T {modin inverter, drives one 6 um gate} 1540 2000 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2220 0 0 {name=MNMI
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 2190 0 0 {name=l153 sig_type=std_logic lab=modinb}
C {lab_pin.sym} -20 2220 0 0 {name=l154 sig_type=std_logic lab=modin}
C {lab_pin.sym} 20 2250 0 0 {name=l155 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2220 0 0 {name=l156 sig_type=std_logic lab=vss}
T {modin inverter pull-down} 40 2260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2220 0 0 {name=MPPI
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 2250 0 0 {name=l157 sig_type=std_logic lab=pb}
C {lab_pin.sym} 280 2220 0 0 {name=l158 sig_type=std_logic lab=p}
C {lab_pin.sym} 320 2190 0 0 {name=l159 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 2220 0 0 {name=l160 sig_type=std_logic lab=vdd}
T {p inverter: static bit, small} 340 2260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2220 0 0 {name=MNPI
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 2190 0 0 {name=l161 sig_type=std_logic lab=pb}
C {lab_pin.sym} 580 2220 0 0 {name=l162 sig_type=std_logic lab=p}
C {lab_pin.sym} 620 2250 0 0 {name=l163 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 2220 0 0 {name=l164 sig_type=std_logic lab=vss}
T {p inverter pull-down, small} 640 2260 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 900 2220 0 0 {name=CW1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 900 2190 0 0 {name=l165 sig_type=std_logic lab=hL1}
C {lab_pin.sym} 900 2250 0 0 {name=l166 sig_type=std_logic lab=vss}
T {estimated wire load} 940 2260 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1200 2220 0 0 {name=CW2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1200 2190 0 0 {name=l167 sig_type=std_logic lab=hL2}
C {lab_pin.sym} 1200 2250 0 0 {name=l168 sig_type=std_logic lab=vss}
T {estimated wire load} 1240 2260 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1500 2220 0 0 {name=CW3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1500 2190 0 0 {name=l169 sig_type=std_logic lab=hL3}
C {lab_pin.sym} 1500 2250 0 0 {name=l170 sig_type=std_logic lab=vss}
T {estimated wire load} 1540 2260 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 0 2480 0 0 {name=CW4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 2450 0 0 {name=l171 sig_type=std_logic lab=hL4}
C {lab_pin.sym} 0 2510 0 0 {name=l172 sig_type=std_logic lab=vss}
T {estimated wire load} 40 2520 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 300 2480 0 0 {name=CW5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 300 2450 0 0 {name=l173 sig_type=std_logic lab=l1n}
C {lab_pin.sym} 300 2510 0 0 {name=l174 sig_type=std_logic lab=vss}
T {estimated wire load} 340 2520 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 600 2480 0 0 {name=CW6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 600 2450 0 0 {name=l175 sig_type=std_logic lab=l1p}
C {lab_pin.sym} 600 2510 0 0 {name=l176 sig_type=std_logic lab=vss}
T {estimated wire load} 640 2520 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 900 2480 0 0 {name=CW7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 900 2450 0 0 {name=l177 sig_type=std_logic lab=l3n}
C {lab_pin.sym} 900 2510 0 0 {name=l178 sig_type=std_logic lab=vss}
T {estimated wire load} 940 2520 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1200 2480 0 0 {name=CW8 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1200 2450 0 0 {name=l179 sig_type=std_logic lab=l4n}
C {lab_pin.sym} 1200 2510 0 0 {name=l180 sig_type=std_logic lab=vss}
T {estimated wire load} 1240 2520 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1500 2480 0 0 {name=CW9 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1500 2450 0 0 {name=l181 sig_type=std_logic lab=l4p}
C {lab_pin.sym} 1500 2510 0 0 {name=l182 sig_type=std_logic lab=vss}
T {estimated wire load} 1540 2520 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 0 2740 0 0 {name=CW10 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 2710 0 0 {name=l183 sig_type=std_logic lab=modinb}
C {lab_pin.sym} 0 2770 0 0 {name=l184 sig_type=std_logic lab=vss}
T {estimated wire load} 40 2780 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 300 2740 0 0 {name=CW11 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 300 2710 0 0 {name=l185 sig_type=std_logic lab=pb}
C {lab_pin.sym} 300 2770 0 0 {name=l186 sig_type=std_logic lab=vss}
T {estimated wire load} 340 2780 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 600 2740 0 0 {name=CW12 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 600 2710 0 0 {name=l187 sig_type=std_logic lab=sL1}
C {lab_pin.sym} 600 2770 0 0 {name=l188 sig_type=std_logic lab=vss}
T {estimated wire load} 640 2780 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 900 2740 0 0 {name=CW13 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 900 2710 0 0 {name=l189 sig_type=std_logic lab=sL2}
C {lab_pin.sym} 900 2770 0 0 {name=l190 sig_type=std_logic lab=vss}
T {estimated wire load} 940 2780 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1200 2740 0 0 {name=CW14 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1200 2710 0 0 {name=l191 sig_type=std_logic lab=sL3}
C {lab_pin.sym} 1200 2770 0 0 {name=l192 sig_type=std_logic lab=vss}
T {estimated wire load} 1240 2780 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1500 2740 0 0 {name=CW15 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1500 2710 0 0 {name=l193 sig_type=std_logic lab=sL4}
C {lab_pin.sym} 1500 2770 0 0 {name=l194 sig_type=std_logic lab=vss}
T {estimated wire load} 1540 2780 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 0 3000 0 0 {name=CW16 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 2970 0 0 {name=l195 sig_type=std_logic lab=tL1}
C {lab_pin.sym} 0 3030 0 0 {name=l196 sig_type=std_logic lab=vss}
T {estimated wire load} 40 3040 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 300 3000 0 0 {name=CW17 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 300 2970 0 0 {name=l197 sig_type=std_logic lab=tL2}
C {lab_pin.sym} 300 3030 0 0 {name=l198 sig_type=std_logic lab=vss}
T {estimated wire load} 340 3040 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 600 3000 0 0 {name=CW18 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 600 2970 0 0 {name=l199 sig_type=std_logic lab=tL3}
C {lab_pin.sym} 600 3030 0 0 {name=l200 sig_type=std_logic lab=vss}
T {estimated wire load} 640 3040 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 900 3000 0 0 {name=CW19 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 900 2970 0 0 {name=l201 sig_type=std_logic lab=tL4}
C {lab_pin.sym} 900 3030 0 0 {name=l202 sig_type=std_logic lab=vss}
T {estimated wire load} 940 3040 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1200 3000 0 0 {name=CW20 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1200 2970 0 0 {name=l203 sig_type=std_logic lab=wL1}
C {lab_pin.sym} 1200 3030 0 0 {name=l204 sig_type=std_logic lab=vss}
T {estimated wire load} 1240 3040 0 0 0.15 0.15 {}
