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
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 370 0 0 {name=l1 sig_type=std_logic lab=ib}
C {lab_pin.sym} -20 400 0 0 {name=l2 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 430 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l4 sig_type=std_logic lab=vss}
T {clock bias diode: ib_cml at 25 uA/um, so the clock devices sit near 0.15 V overdrive at rest} 40 440 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 320 400 0 0 {name=CCP
model=cap_cmim
w=14u
l=14u
m=1
spiceprefix=X
}
C {lab_pin.sym} 320 370 0 0 {name=l5 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 320 430 0 0 {name=l6 sig_type=std_logic lab=kp}
T {clock coupling, 0.3 pF: about four times the clock gate load; frees the bias from the vco_buf common mode} 360 440 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 640 400 0 0 {name=CCN
model=cap_cmim
w=14u
l=14u
m=1
spiceprefix=X
}
C {lab_pin.sym} 640 370 0 0 {name=l7 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 640 430 0 0 {name=l8 sig_type=std_logic lab=kn}
T {clock coupling, other side} 680 440 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 960 400 0 0 {name=RBP
w=0.5e-6
l=60u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 960 370 0 0 {name=l9 sig_type=std_logic lab=ib}
C {lab_pin.sym} 960 430 0 0 {name=l10 sig_type=std_logic lab=kp}
T {clock bias feed, about 30 kohm: high-pass corner near 20 MHz, far below the clock} 1000 440 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1280 400 0 0 {name=RBN
w=0.5e-6
l=60u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1280 370 0 0 {name=l11 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1280 430 0 0 {name=l12 sig_type=std_logic lab=kn}
T {clock bias, other side} 1320 440 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1600 400 0 0 {name=RLL1P
w=0.5e-6
l=1.6u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1600 370 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1600 430 0 0 {name=l14 sig_type=std_logic lab=l1p}
T {load, about 0.9 kohm: 0.4 V swing at 0.45 mA} 1640 440 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 660 0 0 {name=RLL1N
w=0.5e-6
l=1.6u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 630 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 690 0 0 {name=l16 sig_type=std_logic lab=l1n}
T {load, about 0.9 kohm: 0.4 V swing at 0.45 mA} 40 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 660 0 0 {name=MCL1T
l=0.13u
w=9u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 340 630 0 0 {name=l17 sig_type=std_logic lab=sL1}
C {lab_pin.sym} 300 660 0 0 {name=l18 sig_type=std_logic lab=kp}
C {lab_pin.sym} 340 690 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 660 0 0 {name=l20 sig_type=std_logic lab=vss}
T {clock device, no tail below it: a 9 um copy of the bias diode, 0.45 mA per latch} 360 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 660 0 0 {name=MCL1H
l=0.13u
w=9u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 660 630 0 0 {name=l21 sig_type=std_logic lab=hL1}
C {lab_pin.sym} 620 660 0 0 {name=l22 sig_type=std_logic lab=kn}
C {lab_pin.sym} 660 690 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 660 0 0 {name=l24 sig_type=std_logic lab=vss}
T {clock device, hold side} 680 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 660 0 0 {name=MWL1P
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 980 630 0 0 {name=l25 sig_type=std_logic lab=l1p}
C {lab_pin.sym} 940 660 0 0 {name=l26 sig_type=std_logic lab=l4p}
C {lab_pin.sym} 980 690 0 0 {name=l27 sig_type=std_logic lab=sL1}
C {lab_pin.sym} 980 660 0 0 {name=l28 sig_type=std_logic lab=vss}
T {swallow: 4 um, takes the track current from the data pair and forces l1p low} 1000 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 660 0 0 {name=MWL1N
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1300 630 0 0 {name=l29 sig_type=std_logic lab=wL1}
C {lab_pin.sym} 1260 660 0 0 {name=l30 sig_type=std_logic lab=l4n}
C {lab_pin.sym} 1300 690 0 0 {name=l31 sig_type=std_logic lab=sL1}
C {lab_pin.sym} 1300 660 0 0 {name=l32 sig_type=std_logic lab=vss}
T {swallow pair: passes the track current to the data pair, in triode at 0.1 V} 1320 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 660 0 0 {name=MIL1P
l=0.13u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 630 0 0 {name=l33 sig_type=std_logic lab=l1p}
C {lab_pin.sym} 1580 660 0 0 {name=l34 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1620 690 0 0 {name=l35 sig_type=std_logic lab=wL1}
C {lab_pin.sym} 1620 660 0 0 {name=l36 sig_type=std_logic lab=vss}
T {data pair: 5 um, about 90 uA/um, fast enough for a half cycle at 7 GHz slow} 1640 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 920 0 0 {name=MIL1N
l=0.13u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 890 0 0 {name=l37 sig_type=std_logic lab=l1n}
C {lab_pin.sym} -20 920 0 0 {name=l38 sig_type=std_logic lab=outp}
C {lab_pin.sym} 20 950 0 0 {name=l39 sig_type=std_logic lab=wL1}
C {lab_pin.sym} 20 920 0 0 {name=l40 sig_type=std_logic lab=vss}
T {data pair, other side} 40 960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 920 0 0 {name=MHL1P
l=0.13u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 340 890 0 0 {name=l41 sig_type=std_logic lab=l1p}
C {lab_pin.sym} 300 920 0 0 {name=l42 sig_type=std_logic lab=l1n}
C {lab_pin.sym} 340 950 0 0 {name=l43 sig_type=std_logic lab=hL1}
C {lab_pin.sym} 340 920 0 0 {name=l44 sig_type=std_logic lab=vss}
T {hold pair: same as the data pair, loop gain above 1 at the swing} 360 960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 920 0 0 {name=MHL1N
l=0.13u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 660 890 0 0 {name=l45 sig_type=std_logic lab=l1n}
C {lab_pin.sym} 620 920 0 0 {name=l46 sig_type=std_logic lab=l1p}
C {lab_pin.sym} 660 950 0 0 {name=l47 sig_type=std_logic lab=hL1}
C {lab_pin.sym} 660 920 0 0 {name=l48 sig_type=std_logic lab=vss}
T {hold pair, other side} 680 960 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 960 920 0 0 {name=RLL2P
w=0.5e-6
l=1.6u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 960 890 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 960 950 0 0 {name=l50 sig_type=std_logic lab=outn}
T {load, about 0.9 kohm: 0.4 V swing at 0.45 mA} 1000 960 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1280 920 0 0 {name=RLL2N
w=0.5e-6
l=1.6u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1280 890 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 950 0 0 {name=l52 sig_type=std_logic lab=outp}
T {load, about 0.9 kohm: 0.4 V swing at 0.45 mA} 1320 960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 920 0 0 {name=MCL2T
l=0.13u
w=9u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 890 0 0 {name=l53 sig_type=std_logic lab=sL2}
C {lab_pin.sym} 1580 920 0 0 {name=l54 sig_type=std_logic lab=kn}
C {lab_pin.sym} 1620 950 0 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 920 0 0 {name=l56 sig_type=std_logic lab=vss}
T {clock device, no tail below it: a 9 um copy of the bias diode, 0.45 mA per latch} 1640 960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1180 0 0 {name=MCL2H
l=0.13u
w=9u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1150 0 0 {name=l57 sig_type=std_logic lab=hL2}
C {lab_pin.sym} -20 1180 0 0 {name=l58 sig_type=std_logic lab=kp}
C {lab_pin.sym} 20 1210 0 0 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1180 0 0 {name=l60 sig_type=std_logic lab=vss}
T {clock device, hold side} 40 1220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1180 0 0 {name=MIL2P
l=0.13u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 340 1150 0 0 {name=l61 sig_type=std_logic lab=outn}
C {lab_pin.sym} 300 1180 0 0 {name=l62 sig_type=std_logic lab=l1n}
C {lab_pin.sym} 340 1210 0 0 {name=l63 sig_type=std_logic lab=sL2}
C {lab_pin.sym} 340 1180 0 0 {name=l64 sig_type=std_logic lab=vss}
T {data pair: 5 um, about 90 uA/um, fast enough for a half cycle at 7 GHz slow} 360 1220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1180 0 0 {name=MIL2N
l=0.13u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 660 1150 0 0 {name=l65 sig_type=std_logic lab=outp}
C {lab_pin.sym} 620 1180 0 0 {name=l66 sig_type=std_logic lab=l1p}
C {lab_pin.sym} 660 1210 0 0 {name=l67 sig_type=std_logic lab=sL2}
C {lab_pin.sym} 660 1180 0 0 {name=l68 sig_type=std_logic lab=vss}
T {data pair, other side} 680 1220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1180 0 0 {name=MHL2P
l=0.13u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 980 1150 0 0 {name=l69 sig_type=std_logic lab=outn}
C {lab_pin.sym} 940 1180 0 0 {name=l70 sig_type=std_logic lab=outp}
C {lab_pin.sym} 980 1210 0 0 {name=l71 sig_type=std_logic lab=hL2}
C {lab_pin.sym} 980 1180 0 0 {name=l72 sig_type=std_logic lab=vss}
T {hold pair: same as the data pair, loop gain above 1 at the swing} 1000 1220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1180 0 0 {name=MHL2N
l=0.13u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1300 1150 0 0 {name=l73 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1260 1180 0 0 {name=l74 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1300 1210 0 0 {name=l75 sig_type=std_logic lab=hL2}
C {lab_pin.sym} 1300 1180 0 0 {name=l76 sig_type=std_logic lab=vss}
T {hold pair, other side} 1320 1220 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1600 1180 0 0 {name=RLL3P
w=0.5e-6
l=2.6u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1600 1150 0 0 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1600 1210 0 0 {name=l78 sig_type=std_logic lab=modout}
T {load, about 1.4 kohm: 0.4 V swing at 0.3 mA} 1640 1220 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 1440 0 0 {name=RLL3N
w=0.5e-6
l=2.6u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 1410 0 0 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 1470 0 0 {name=l80 sig_type=std_logic lab=l3n}
T {load, about 1.4 kohm: 0.4 V swing at 0.3 mA} 40 1480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1440 0 0 {name=MCL3T
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 340 1410 0 0 {name=l81 sig_type=std_logic lab=sL3}
C {lab_pin.sym} 300 1440 0 0 {name=l82 sig_type=std_logic lab=kp}
C {lab_pin.sym} 340 1470 0 0 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 1440 0 0 {name=l84 sig_type=std_logic lab=vss}
T {clock device: a 6 um copy of the bias diode, 0.3 mA per latch} 360 1480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1440 0 0 {name=MCL3H
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 660 1410 0 0 {name=l85 sig_type=std_logic lab=hL3}
C {lab_pin.sym} 620 1440 0 0 {name=l86 sig_type=std_logic lab=kn}
C {lab_pin.sym} 660 1470 0 0 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 1440 0 0 {name=l88 sig_type=std_logic lab=vss}
T {clock device, hold side} 680 1480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1440 0 0 {name=MSL3F
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 980 1410 0 0 {name=l89 sig_type=std_logic lab=modout}
C {lab_pin.sym} 940 1440 0 0 {name=l90 sig_type=std_logic lab=modinb}
C {lab_pin.sym} 980 1470 0 0 {name=l91 sig_type=std_logic lab=sL3}
C {lab_pin.sym} 980 1440 0 0 {name=l92 sig_type=std_logic lab=vss}
T {modin low: 2 um with a full-rail gate takes the whole track current and forces l3 low} 1000 1480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1440 0 0 {name=MSL3P
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1300 1410 0 0 {name=l93 sig_type=std_logic lab=gL3}
C {lab_pin.sym} 1260 1440 0 0 {name=l94 sig_type=std_logic lab=modin}
C {lab_pin.sym} 1300 1470 0 0 {name=l95 sig_type=std_logic lab=sL3}
C {lab_pin.sym} 1300 1440 0 0 {name=l96 sig_type=std_logic lab=vss}
T {modin high: 4 um switch in triode passes the track current to the data pair} 1320 1480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1440 0 0 {name=MIL3P
l=0.13u
w=3.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 1410 0 0 {name=l97 sig_type=std_logic lab=modout}
C {lab_pin.sym} 1580 1440 0 0 {name=l98 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1620 1470 0 0 {name=l99 sig_type=std_logic lab=gL3}
C {lab_pin.sym} 1620 1440 0 0 {name=l100 sig_type=std_logic lab=vss}
T {data pair: two thirds of the prescaler pair for two thirds of the current} 1640 1480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1700 0 0 {name=MIL3N
l=0.13u
w=3.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1670 0 0 {name=l101 sig_type=std_logic lab=l3n}
C {lab_pin.sym} -20 1700 0 0 {name=l102 sig_type=std_logic lab=outn}
C {lab_pin.sym} 20 1730 0 0 {name=l103 sig_type=std_logic lab=gL3}
C {lab_pin.sym} 20 1700 0 0 {name=l104 sig_type=std_logic lab=vss}
T {data pair, other side} 40 1740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1700 0 0 {name=MHL3P
l=0.13u
w=3.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 340 1670 0 0 {name=l105 sig_type=std_logic lab=modout}
C {lab_pin.sym} 300 1700 0 0 {name=l106 sig_type=std_logic lab=l3n}
C {lab_pin.sym} 340 1730 0 0 {name=l107 sig_type=std_logic lab=hL3}
C {lab_pin.sym} 340 1700 0 0 {name=l108 sig_type=std_logic lab=vss}
T {hold pair: same as the data pair} 360 1740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1700 0 0 {name=MHL3N
l=0.13u
w=3.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 660 1670 0 0 {name=l109 sig_type=std_logic lab=l3n}
C {lab_pin.sym} 620 1700 0 0 {name=l110 sig_type=std_logic lab=modout}
C {lab_pin.sym} 660 1730 0 0 {name=l111 sig_type=std_logic lab=hL3}
C {lab_pin.sym} 660 1700 0 0 {name=l112 sig_type=std_logic lab=vss}
T {hold pair, other side} 680 1740 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 960 1700 0 0 {name=RLL4P
w=0.5e-6
l=2.6u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 960 1670 0 0 {name=l113 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 960 1730 0 0 {name=l114 sig_type=std_logic lab=l4p}
T {load, about 1.4 kohm: 0.4 V swing at 0.3 mA} 1000 1740 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1280 1700 0 0 {name=RLL4N
w=0.5e-6
l=2.6u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1280 1670 0 0 {name=l115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 1730 0 0 {name=l116 sig_type=std_logic lab=l4n}
T {load, about 1.4 kohm: 0.4 V swing at 0.3 mA} 1320 1740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1700 0 0 {name=MCL4T
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 1670 0 0 {name=l117 sig_type=std_logic lab=sL4}
C {lab_pin.sym} 1580 1700 0 0 {name=l118 sig_type=std_logic lab=kn}
C {lab_pin.sym} 1620 1730 0 0 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 1700 0 0 {name=l120 sig_type=std_logic lab=vss}
T {clock device: a 6 um copy of the bias diode, 0.3 mA per latch} 1640 1740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1960 0 0 {name=MCL4H
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1930 0 0 {name=l121 sig_type=std_logic lab=hL4}
C {lab_pin.sym} -20 1960 0 0 {name=l122 sig_type=std_logic lab=kp}
C {lab_pin.sym} 20 1990 0 0 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1960 0 0 {name=l124 sig_type=std_logic lab=vss}
T {clock device, hold side} 40 2000 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1960 0 0 {name=MSL4F
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 340 1930 0 0 {name=l125 sig_type=std_logic lab=l4p}
C {lab_pin.sym} 300 1960 0 0 {name=l126 sig_type=std_logic lab=pb}
C {lab_pin.sym} 340 1990 0 0 {name=l127 sig_type=std_logic lab=sL4}
C {lab_pin.sym} 340 1960 0 0 {name=l128 sig_type=std_logic lab=vss}
T {p low: 2 um with a full-rail gate takes the whole track current and forces l4 low} 360 2000 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1960 0 0 {name=MSL4P
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 660 1930 0 0 {name=l129 sig_type=std_logic lab=gL4}
C {lab_pin.sym} 620 1960 0 0 {name=l130 sig_type=std_logic lab=p}
C {lab_pin.sym} 660 1990 0 0 {name=l131 sig_type=std_logic lab=sL4}
C {lab_pin.sym} 660 1960 0 0 {name=l132 sig_type=std_logic lab=vss}
T {p high: 4 um switch in triode passes the track current to the data pair} 680 2000 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1960 0 0 {name=MIL4P
l=0.13u
w=3.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 980 1930 0 0 {name=l133 sig_type=std_logic lab=l4p}
C {lab_pin.sym} 940 1960 0 0 {name=l134 sig_type=std_logic lab=l3n}
C {lab_pin.sym} 980 1990 0 0 {name=l135 sig_type=std_logic lab=gL4}
C {lab_pin.sym} 980 1960 0 0 {name=l136 sig_type=std_logic lab=vss}
T {data pair: two thirds of the prescaler pair for two thirds of the current} 1000 2000 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1960 0 0 {name=MIL4N
l=0.13u
w=3.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1300 1930 0 0 {name=l137 sig_type=std_logic lab=l4n}
C {lab_pin.sym} 1260 1960 0 0 {name=l138 sig_type=std_logic lab=modout}
C {lab_pin.sym} 1300 1990 0 0 {name=l139 sig_type=std_logic lab=gL4}
C {lab_pin.sym} 1300 1960 0 0 {name=l140 sig_type=std_logic lab=vss}
T {data pair, other side} 1320 2000 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1960 0 0 {name=MHL4P
l=0.13u
w=3.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 1930 0 0 {name=l141 sig_type=std_logic lab=l4p}
C {lab_pin.sym} 1580 1960 0 0 {name=l142 sig_type=std_logic lab=l4n}
C {lab_pin.sym} 1620 1990 0 0 {name=l143 sig_type=std_logic lab=hL4}
C {lab_pin.sym} 1620 1960 0 0 {name=l144 sig_type=std_logic lab=vss}
T {hold pair: same as the data pair} 1640 2000 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2220 0 0 {name=MHL4N
l=0.13u
w=3.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 2190 0 0 {name=l145 sig_type=std_logic lab=l4n}
C {lab_pin.sym} -20 2220 0 0 {name=l146 sig_type=std_logic lab=l4p}
C {lab_pin.sym} 20 2250 0 0 {name=l147 sig_type=std_logic lab=hL4}
C {lab_pin.sym} 20 2220 0 0 {name=l148 sig_type=std_logic lab=vss}
T {hold pair, other side} 40 2260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 2220 0 0 {name=MPMI
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 340 2250 0 0 {name=l149 sig_type=std_logic lab=modinb}
C {lab_pin.sym} 300 2220 0 0 {name=l150 sig_type=std_logic lab=modin}
C {lab_pin.sym} 340 2190 0 0 {name=l151 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 2220 0 0 {name=l152 sig_type=std_logic lab=vdd}
T {modin inverter: drives one 2 um gate} 360 2260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 2220 0 0 {name=MNMI
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 660 2190 0 0 {name=l153 sig_type=std_logic lab=modinb}
C {lab_pin.sym} 620 2220 0 0 {name=l154 sig_type=std_logic lab=modin}
C {lab_pin.sym} 660 2250 0 0 {name=l155 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 2220 0 0 {name=l156 sig_type=std_logic lab=vss}
T {modin inverter pull-down} 680 2260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 2220 0 0 {name=MPPI
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 980 2250 0 0 {name=l157 sig_type=std_logic lab=pb}
C {lab_pin.sym} 940 2220 0 0 {name=l158 sig_type=std_logic lab=p}
C {lab_pin.sym} 980 2190 0 0 {name=l159 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 2220 0 0 {name=l160 sig_type=std_logic lab=vdd}
T {p inverter: static bit, small} 1000 2260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 2220 0 0 {name=MNPI
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1300 2190 0 0 {name=l161 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1260 2220 0 0 {name=l162 sig_type=std_logic lab=p}
C {lab_pin.sym} 1300 2250 0 0 {name=l163 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 2220 0 0 {name=l164 sig_type=std_logic lab=vss}
T {p inverter pull-down, small} 1320 2260 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1600 2220 0 0 {name=CW1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1600 2190 0 0 {name=l165 sig_type=std_logic lab=gL3}
C {lab_pin.sym} 1600 2250 0 0 {name=l166 sig_type=std_logic lab=vss}
T {estimated wire load} 1640 2260 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 0 2480 0 0 {name=CW2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 2450 0 0 {name=l167 sig_type=std_logic lab=gL4}
C {lab_pin.sym} 0 2510 0 0 {name=l168 sig_type=std_logic lab=vss}
T {estimated wire load} 40 2520 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 320 2480 0 0 {name=CW3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 320 2450 0 0 {name=l169 sig_type=std_logic lab=hL1}
C {lab_pin.sym} 320 2510 0 0 {name=l170 sig_type=std_logic lab=vss}
T {estimated wire load} 360 2520 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 640 2480 0 0 {name=CW4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 640 2450 0 0 {name=l171 sig_type=std_logic lab=hL2}
C {lab_pin.sym} 640 2510 0 0 {name=l172 sig_type=std_logic lab=vss}
T {estimated wire load} 680 2520 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 960 2480 0 0 {name=CW5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 960 2450 0 0 {name=l173 sig_type=std_logic lab=hL3}
C {lab_pin.sym} 960 2510 0 0 {name=l174 sig_type=std_logic lab=vss}
T {estimated wire load} 1000 2520 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1280 2480 0 0 {name=CW6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1280 2450 0 0 {name=l175 sig_type=std_logic lab=hL4}
C {lab_pin.sym} 1280 2510 0 0 {name=l176 sig_type=std_logic lab=vss}
T {estimated wire load} 1320 2520 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1600 2480 0 0 {name=CW7 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1600 2450 0 0 {name=l177 sig_type=std_logic lab=kn}
C {lab_pin.sym} 1600 2510 0 0 {name=l178 sig_type=std_logic lab=vss}
T {estimated wire load} 1640 2520 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 0 2740 0 0 {name=CW8 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 0 2710 0 0 {name=l179 sig_type=std_logic lab=kp}
C {lab_pin.sym} 0 2770 0 0 {name=l180 sig_type=std_logic lab=vss}
T {estimated wire load} 40 2780 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 320 2740 0 0 {name=CW9 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 320 2710 0 0 {name=l181 sig_type=std_logic lab=l1n}
C {lab_pin.sym} 320 2770 0 0 {name=l182 sig_type=std_logic lab=vss}
T {estimated wire load} 360 2780 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 640 2740 0 0 {name=CW10 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 640 2710 0 0 {name=l183 sig_type=std_logic lab=l1p}
C {lab_pin.sym} 640 2770 0 0 {name=l184 sig_type=std_logic lab=vss}
T {estimated wire load} 680 2780 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 960 2740 0 0 {name=CW11 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 960 2710 0 0 {name=l185 sig_type=std_logic lab=l3n}
C {lab_pin.sym} 960 2770 0 0 {name=l186 sig_type=std_logic lab=vss}
T {estimated wire load} 1000 2780 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1280 2740 0 0 {name=CW12 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1280 2710 0 0 {name=l187 sig_type=std_logic lab=l4n}
C {lab_pin.sym} 1280 2770 0 0 {name=l188 sig_type=std_logic lab=vss}
T {estimated wire load} 1320 2780 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1600 2740 0 0 {name=CW13 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1600 2710 0 0 {name=l189 sig_type=std_logic lab=l4p}
C {lab_pin.sym} 1600 2770 0 0 {name=l190 sig_type=std_logic lab=vss}
T {estimated wire load} 1640 2780 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 0 3000 0 0 {name=CW14 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 2970 0 0 {name=l191 sig_type=std_logic lab=modinb}
C {lab_pin.sym} 0 3030 0 0 {name=l192 sig_type=std_logic lab=vss}
T {estimated wire load} 40 3040 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 320 3000 0 0 {name=CW15 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 320 2970 0 0 {name=l193 sig_type=std_logic lab=pb}
C {lab_pin.sym} 320 3030 0 0 {name=l194 sig_type=std_logic lab=vss}
T {estimated wire load} 360 3040 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 640 3000 0 0 {name=CW16 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 640 2970 0 0 {name=l195 sig_type=std_logic lab=sL1}
C {lab_pin.sym} 640 3030 0 0 {name=l196 sig_type=std_logic lab=vss}
T {estimated wire load} 680 3040 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 960 3000 0 0 {name=CW17 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 960 2970 0 0 {name=l197 sig_type=std_logic lab=sL2}
C {lab_pin.sym} 960 3030 0 0 {name=l198 sig_type=std_logic lab=vss}
T {estimated wire load} 1000 3040 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1280 3000 0 0 {name=CW18 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1280 2970 0 0 {name=l199 sig_type=std_logic lab=sL3}
C {lab_pin.sym} 1280 3030 0 0 {name=l200 sig_type=std_logic lab=vss}
T {estimated wire load} 1320 3040 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1600 3000 0 0 {name=CW19 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1600 2970 0 0 {name=l201 sig_type=std_logic lab=sL4}
C {lab_pin.sym} 1600 3030 0 0 {name=l202 sig_type=std_logic lab=vss}
T {estimated wire load} 1640 3040 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 0 3260 0 0 {name=CW20 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 3230 0 0 {name=l203 sig_type=std_logic lab=wL1}
C {lab_pin.sym} 0 3290 0 0 {name=l204 sig_type=std_logic lab=vss}
T {estimated wire load} 40 3300 0 0 0.15 0.15 {}
