v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CML pre-amplifier} -780 -300 0 0 0.3 0.3 {}
T {AC-coupled self-biased taper, fanout 1.3 to 1.4 a stage; every self-bias time constant near 1.5 ns keeps the reference-rate gain low} -280 -300 0 0 0.3 0.3 {}
T {duty loop: mean of clk_out against vdd/2} 1100 -300 0 0 0.3 0.3 {}
T {estimated wire loads} -1120 270 0 0 0.3 0.3 {}
C {ipin.sym} -1160 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -1160 160 0 0 {name=p2 lab=inn}
C {opin.sym} 1220 -30 0 0 {name=p3 lab=clk_out}
C {iopin.sym} -1160 -280 0 1 {name=p4 lab=vdd}
C {iopin.sym} -1160 440 0 1 {name=p5 lab=vss}
N -1160 0 -1050 0 {lab=inp}
N -1160 160 -1050 160 {lab=inn}
C {sg13g2_pr/cap_cmim.sym} -1020 0 3 0 {name=CCP
model=cap_cmim
w=10u
l=10u
m=1
spiceprefix=X
}
T {150 fF: blocks the 0.64 V buffer common mode} -1070 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -1020 160 3 0 {name=CCN
model=cap_cmim
w=10u
l=10u
m=1
spiceprefix=X
}
T {same as CCP, keeps vco_buf balanced} -1070 180 0 0 0.2 0.2 {}
N -990 0 -960 0 {lab=gp}
N -960 -30 -960 0 {lab=gp}
N -990 160 -960 160 {lab=gn}
C {lab_pin.sym} -960 0 2 1 {name=l1 sig_type=std_logic lab=gp}
C {lab_pin.sym} -960 160 2 1 {name=l2 sig_type=std_logic lab=gn}
C {sg13g2_pr/rppd.sym} -960 -60 0 0 {name=RGP
w=0.5e-6
l=40e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} -960 -90 0 0 {name=l3 sig_type=std_logic lab=vg}
T {20.8 kohm feed, 50 MHz high-pass with CCP} -940 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -960 190 2 0 {name=RGN
w=0.5e-6
l=40e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} -960 220 0 0 {name=l4 sig_type=std_logic lab=vg}
T {same as RGP} -940 200 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -880 -200 0 0 {name=RD1
w=0.5e-6
l=4e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} -880 -230 0 0 {name=l5 sig_type=std_logic lab=vdd}
T {2.1 kohm over 18.7 kohm: pair gates at 0.9 vdd} -860 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -880 -140 0 0 {name=RD2
w=0.5e-6
l=36e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} -880 -170 2 0 {name=l6 sig_type=std_logic lab=vg}
C {lab_pin.sym} -880 -110 0 0 {name=l7 sig_type=std_logic lab=vss}
T {lower leg of the divider} -860 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -880 260 0 0 {name=RB
w=0.5e-6
l=10e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} -880 230 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {5.2 kohm: 80 uA into the mirror diode at typ} -860 240 0 0 0.2 0.2 {}
N -880 290 -880 320 {lab=nb}
N -920 350 -920 320 {lab=nb}
N -920 320 -880 320 {lab=nb}
C {lab_pin.sym} -880 290 2 0 {name=l9 sig_type=std_logic lab=nb}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 350 0 0 {name=MD
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -880 350 2 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} -880 380 0 0 {name=l11 sig_type=std_logic lab=vss}
T {mirror unit for every tail} -860 360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -720 -60 0 0 {name=RL1P
w=1e-6
l=2.3e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} -720 -90 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {600 ohm: 0.6 V swing} -790 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -620 -60 0 0 {name=RL1N
w=1e-6
l=2.3e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} -620 -90 2 0 {name=l13 sig_type=std_logic lab=vdd}
T {matches RL1P} -640 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -740 0 0 0 {name=M1P
l=0.13u
w=10u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -720 -30 0 1 {name=l14 sig_type=std_logic lab=on}
C {lab_pin.sym} -760 0 0 0 {name=l15 sig_type=std_logic lab=gp}
C {lab_pin.sym} -720 0 2 1 {name=l16 sig_type=std_logic lab=vss}
T {switches fully on 0.4 V a side} -830 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 0 0 1 {name=M1N
l=0.13u
w=10u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -620 -30 2 1 {name=l17 sig_type=std_logic lab=op}
C {lab_pin.sym} -580 0 2 0 {name=l18 sig_type=std_logic lab=gn}
C {lab_pin.sym} -620 0 0 1 {name=l19 sig_type=std_logic lab=vss}
T {matches M1P} -610 40 0 0 0.2 0.2 {}
N -720 30 -720 60 {lab=tail1}
N -720 60 -670 60 {lab=tail1}
N -670 60 -620 60 {lab=tail1}
N -620 60 -620 30 {lab=tail1}
C {lab_pin.sym} -670 60 0 0 {name=l20 sig_type=std_logic lab=tail1}
C {sg13g2_pr/sg13_lv_nmos.sym} -690 90 0 0 {name=MT1
l=0.13u
w=12u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -710 90 0 0 {name=l21 sig_type=std_logic lab=nb}
C {lab_pin.sym} -670 90 2 0 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} -670 120 0 0 {name=l23 sig_type=std_logic lab=vss}
T {12 units: 1 mA tail} -650 110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -500 -60 0 0 {name=RL2P
w=1e-6
l=2.3e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} -500 -90 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {600 ohm: 0.55 V on qp at slow} -570 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -400 -60 0 0 {name=RL2N
w=1e-6
l=2.3e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} -400 -90 2 0 {name=l25 sig_type=std_logic lab=vdd}
T {drives the taper} -420 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -520 0 0 0 {name=M2P
l=0.13u
w=16u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -500 -30 0 1 {name=l26 sig_type=std_logic lab=qn}
C {lab_pin.sym} -540 0 0 0 {name=l27 sig_type=std_logic lab=op}
C {lab_pin.sym} -500 0 2 1 {name=l28 sig_type=std_logic lab=vss}
T {16 um: switches fully on 0.3 V a side} -610 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -380 0 0 1 {name=M2N
l=0.13u
w=16u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -360 0 2 0 {name=l29 sig_type=std_logic lab=on}
C {lab_pin.sym} -400 0 0 1 {name=l30 sig_type=std_logic lab=vss}
T {matches M2P} -390 40 0 0 0.2 0.2 {}
N -500 30 -500 60 {lab=tail2}
N -500 60 -450 60 {lab=tail2}
N -450 60 -400 60 {lab=tail2}
N -400 60 -400 30 {lab=tail2}
C {lab_pin.sym} -450 60 0 0 {name=l31 sig_type=std_logic lab=tail2}
C {sg13g2_pr/sg13_lv_nmos.sym} -470 90 0 0 {name=MT2
l=0.13u
w=24u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -490 90 0 0 {name=l32 sig_type=std_logic lab=nb}
C {lab_pin.sym} -450 90 2 0 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} -450 120 0 0 {name=l34 sig_type=std_logic lab=vss}
T {24 units: 1.7 mA tail} -430 110 0 0 0.2 0.2 {}
N -400 -30 -270 -30 {lab=qp}
C {lab_pin.sym} -400 -30 2 1 {name=l35 sig_type=std_logic lab=qp}
C {sg13g2_pr/cap_cmim.sym} -240 -30 3 0 {name=CC1
model=cap_cmim
w=14u
l=14u
m=1
spiceprefix=X
}
T {290 fF, 12 times the gate} -290 10 0 0 0.2 0.2 {}
N -210 -30 -180 -30 {lab=g1}
N -180 -60 -180 -30 {lab=g1}
N -180 -30 -180 0 {lab=g1}
C {lab_pin.sym} -180 -30 0 1 {name=l36 sig_type=std_logic lab=g1}
C {sg13g2_pr/rppd.sym} -160 -150 1 0 {name=RF1
w=0.5e-6
l=10e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} -190 -150 0 0 {name=l37 sig_type=std_logic lab=g1}
C {lab_pin.sym} -130 -150 2 0 {name=l38 sig_type=std_logic lab=o1}
T {5.2 kohm: holds g1 at the trip point; 1.5 ns with CC1} -200 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -160 -60 0 0 {name=MP1
l=0.13u
w=10u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -140 -90 2 0 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -140 -60 2 0 {name=l40 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 0 0 0 {name=MN1
l=0.13u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -140 0 2 0 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} -140 30 2 0 {name=l42 sig_type=std_logic lab=vss}
T {MP1, MN1: 2.5 units, 2:1 puts the trip near vdd/2} -200 50 0 0 0.2 0.2 {}
N -140 -30 -70 -30 {lab=o1}
C {lab_pin.sym} -140 -30 2 1 {name=l167 sig_type=std_logic lab=o1}
C {sg13g2_pr/cap_cmim.sym} -40 -30 3 0 {name=CC2
model=cap_cmim
w=17u
l=17u
m=1
spiceprefix=X
}
T {430 fF, 12 times the gate} -90 10 0 0 0.2 0.2 {}
N -10 -30 20 -30 {lab=g2}
N 20 -60 20 -30 {lab=g2}
N 20 -30 20 0 {lab=g2}
C {lab_pin.sym} 20 -30 0 1 {name=l43 sig_type=std_logic lab=g2}
C {sg13g2_pr/rppd.sym} 40 -150 1 0 {name=RF2
w=0.5e-6
l=7.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 10 -150 0 0 {name=l44 sig_type=std_logic lab=g2}
C {lab_pin.sym} 70 -150 2 0 {name=l45 sig_type=std_logic lab=o2}
T {3.9 kohm self-bias, 1.7 ns} 10 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 -60 0 0 {name=MP2
l=0.13u
w=14u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 60 -90 2 0 {name=l46 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 60 -60 2 0 {name=l47 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 0 0 0 {name=MN2
l=0.13u
w=7u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 60 0 2 0 {name=l48 sig_type=std_logic lab=vss}
C {lab_pin.sym} 60 30 2 0 {name=l49 sig_type=std_logic lab=vss}
T {MP2, MN2: 3.5 units, fanout 1.4} 10 50 0 0 0.2 0.2 {}
N 60 -30 130 -30 {lab=o2}
C {lab_pin.sym} 60 -30 2 1 {name=l168 sig_type=std_logic lab=o2}
C {sg13g2_pr/cap_cmim.sym} 160 -30 3 0 {name=CC3
model=cap_cmim
w=20u
l=20u
m=1
spiceprefix=X
}
T {600 fF, 12 times the gate} 110 10 0 0 0.2 0.2 {}
N 190 -30 220 -30 {lab=g3}
N 220 -60 220 -30 {lab=g3}
N 220 -30 220 0 {lab=g3}
C {lab_pin.sym} 220 -30 0 1 {name=l50 sig_type=std_logic lab=g3}
C {sg13g2_pr/rppd.sym} 240 -150 1 0 {name=RF3
w=0.5e-6
l=5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 210 -150 0 0 {name=l51 sig_type=std_logic lab=g3}
C {lab_pin.sym} 270 -150 2 0 {name=l52 sig_type=std_logic lab=o3}
T {2.6 kohm self-bias, 1.6 ns} 210 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -60 0 0 {name=MP3
l=0.13u
w=20u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 260 -90 2 0 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 260 -60 2 0 {name=l54 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 0 0 0 {name=MN3
l=0.13u
w=10u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 260 0 2 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 260 30 2 0 {name=l56 sig_type=std_logic lab=vss}
T {MP3, MN3: 5 units, fanout 1.4} 210 50 0 0 0.2 0.2 {}
N 260 -30 330 -30 {lab=o3}
C {lab_pin.sym} 260 -30 2 1 {name=l169 sig_type=std_logic lab=o3}
C {sg13g2_pr/cap_cmim.sym} 360 -30 3 0 {name=CC4
model=cap_cmim
w=24u
l=24u
m=1
spiceprefix=X
}
T {860 fF, 12 times the gate} 310 10 0 0 0.2 0.2 {}
N 390 -30 420 -30 {lab=g4}
N 420 -60 420 -30 {lab=g4}
N 420 -30 420 0 {lab=g4}
C {lab_pin.sym} 420 -30 0 1 {name=l57 sig_type=std_logic lab=g4}
C {sg13g2_pr/rppd.sym} 440 -150 1 0 {name=RF4
w=1e-6
l=5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 410 -150 0 0 {name=l58 sig_type=std_logic lab=g4}
C {lab_pin.sym} 470 -150 2 0 {name=l59 sig_type=std_logic lab=o4}
T {1.3 kohm self-bias, 1.1 ns} 410 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -60 0 0 {name=MP4
l=0.13u
w=28u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 460 -90 2 0 {name=l60 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 -60 2 0 {name=l61 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 0 0 0 {name=MN4
l=0.13u
w=14u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 460 0 2 0 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 30 2 0 {name=l63 sig_type=std_logic lab=vss}
T {MP4, MN4: 7 units, fanout 1.4} 410 50 0 0 0.2 0.2 {}
N 460 -30 530 -30 {lab=o4}
C {lab_pin.sym} 460 -30 2 1 {name=l170 sig_type=std_logic lab=o4}
C {sg13g2_pr/cap_cmim.sym} 560 -30 3 0 {name=CC5
model=cap_cmim
w=27u
l=27u
m=1
spiceprefix=X
}
T {1.1 pF, 10 times the gate} 510 10 0 0 0.2 0.2 {}
N 590 -30 620 -30 {lab=g5}
N 620 -60 620 -30 {lab=g5}
N 620 -30 620 0 {lab=g5}
C {lab_pin.sym} 620 -30 0 1 {name=l64 sig_type=std_logic lab=g5}
C {sg13g2_pr/rppd.sym} 640 -150 1 0 {name=RF5
w=1e-6
l=3.8e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 610 -150 0 0 {name=l65 sig_type=std_logic lab=g5}
C {lab_pin.sym} 670 -150 2 0 {name=l66 sig_type=std_logic lab=o5}
T {1 kohm self-bias, 1.1 ns} 610 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -60 0 0 {name=MP5
l=0.13u
w=36u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 660 -90 2 0 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 -60 2 0 {name=l68 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 0 0 0 {name=MN5
l=0.13u
w=18u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 660 0 2 0 {name=l69 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 30 2 0 {name=l70 sig_type=std_logic lab=vss}
T {MP5, MN5: 9 units, fanout 1.4} 610 50 0 0 0.2 0.2 {}
N 660 -30 730 -30 {lab=o5}
C {lab_pin.sym} 660 -30 2 1 {name=l171 sig_type=std_logic lab=o5}
C {sg13g2_pr/cap_cmim.sym} 760 -30 3 0 {name=CC6
model=cap_cmim
w=32u
l=32u
m=1
spiceprefix=X
}
T {1.5 pF, 10 times the gate} 710 10 0 0 0.2 0.2 {}
N 790 -30 820 -30 {lab=g6}
N 820 -60 820 -30 {lab=g6}
N 820 -30 820 0 {lab=g6}
C {lab_pin.sym} 820 -30 0 1 {name=l71 sig_type=std_logic lab=g6}
C {sg13g2_pr/rppd.sym} 840 -150 1 0 {name=RF6
w=1e-6
l=3e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 810 -150 0 0 {name=l72 sig_type=std_logic lab=g6}
C {lab_pin.sym} 870 -150 2 0 {name=l73 sig_type=std_logic lab=o6}
T {0.8 kohm self-bias, 1.2 ns} 810 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 -60 0 0 {name=MP6
l=0.13u
w=48u
ng=12
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 860 -90 2 0 {name=l74 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 -60 2 0 {name=l75 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=MN6
l=0.13u
w=24u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 860 0 2 0 {name=l76 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 30 2 0 {name=l77 sig_type=std_logic lab=vss}
T {MP6, MN6: 12 units, fanout 1.4} 810 50 0 0 0.2 0.2 {}
N 860 -30 930 -30 {lab=o6}
C {lab_pin.sym} 860 -30 2 1 {name=l172 sig_type=std_logic lab=o6}
C {sg13g2_pr/cap_cmim.sym} 960 -30 3 0 {name=CC7
model=cap_cmim
w=38u
l=38u
m=1
spiceprefix=X
}
T {2.2 pF, 14 times the driver gate} 910 10 0 0 0.2 0.2 {}
N 990 -30 1020 -30 {lab=g7}
N 1020 -60 1020 -30 {lab=g7}
N 1020 -30 1020 0 {lab=g7}
C {lab_pin.sym} 1020 -30 0 1 {name=l78 sig_type=std_logic lab=g7}
C {sg13g2_pr/rppd.sym} 1040 -150 1 0 {name=RF7
w=1e-6
l=2.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1010 -150 0 0 {name=l79 sig_type=std_logic lab=g7}
C {lab_pin.sym} 1070 -150 2 0 {name=l80 sig_type=std_logic lab=clk_out}
T {0.65 kohm, 1.4 ns; the trim current through it shifts the mean of clk_out} 1010 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -60 0 0 {name=MPO
l=0.13u
w=64u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1060 -90 2 0 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 -60 2 0 {name=l82 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=MNO
l=0.13u
w=32u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1060 0 2 0 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 30 2 0 {name=l84 sig_type=std_logic lab=vss}
T {MPO, MNO: driver, 16 units, fanout 1.3 into the 200 fF spine} 1000 50 0 0 0.2 0.2 {}
N 1060 -30 1220 -30 {lab=clk_out}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 130 0 0 {name=MTP
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1060 100 2 0 {name=l86 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 130 2 0 {name=l87 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 190 0 0 {name=MTN
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1060 190 2 0 {name=l88 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 220 2 0 {name=l89 sig_type=std_logic lab=vss}
N 1020 130 1020 160 {lab=vt}
N 1020 160 1020 190 {lab=vt}
C {lab_pin.sym} 1020 160 0 0 {name=l90 sig_type=std_logic lab=vt}
C {lab_pin.sym} 1060 160 2 0 {name=l91 sig_type=std_logic lab=g7}
T {MTP, MTN: trim, an inverter from vt of 0.5 um length: up to 0.2 mA into g7, output resistance far above RF7} 900 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1180 60 0 0 {name=RA
w=0.5e-6
l=38e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1180 30 0 0 {name=l92 sig_type=std_logic lab=clk_out}
C {sg13g2_pr/cap_cmim.sym} 1180 120 0 0 {name=CA
model=cap_cmim
w=6u
l=6u
m=1
spiceprefix=X
}
C {lab_pin.sym} 1180 90 0 0 {name=l93 sig_type=std_logic lab=avg}
C {lab_pin.sym} 1180 150 0 0 {name=l94 sig_type=std_logic lab=vss}
T {20 kohm and 54 fF: mean of clk_out, 1.1 ns} 1120 170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 60 0 0 {name=RH1
w=0.5e-6
l=76e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1260 30 2 0 {name=l95 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} 1260 120 0 0 {name=RH2
w=0.5e-6
l=76e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1260 150 2 0 {name=l96 sig_type=std_logic lab=vss}
N 1260 90 1320 90 {lab=half}
C {lab_pin.sym} 1320 90 0 1 {name=l97 sig_type=std_logic lab=half}
C {sg13g2_pr/cap_cmim.sym} 1320 120 0 0 {name=CH
model=cap_cmim
w=6u
l=6u
m=1
spiceprefix=X
}
C {lab_pin.sym} 1320 150 2 0 {name=l98 sig_type=std_logic lab=vss}
T {two equal 40 kohm legs: vdd/2, 14 uA; CH filters it} 1220 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 60 0 0 {name=MLA
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1420 30 2 0 {name=l99 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 60 2 0 {name=l100 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 60 0 0 {name=l101 sig_type=std_logic lab=da}
C {lab_pin.sym} 1420 90 2 0 {name=l102 sig_type=std_logic lab=da}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 120 0 0 {name=MA1
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1380 120 0 0 {name=l103 sig_type=std_logic lab=half}
C {lab_pin.sym} 1420 120 2 0 {name=l104 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 60 0 1 {name=MLB
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1520 30 0 0 {name=l105 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 60 0 0 {name=l106 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1560 60 2 0 {name=l107 sig_type=std_logic lab=da}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 120 0 1 {name=MA2
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1560 120 2 0 {name=l108 sig_type=std_logic lab=avg}
C {lab_pin.sym} 1520 120 0 0 {name=l109 sig_type=std_logic lab=vss}
N 1420 150 1420 180 {lab=ta}
N 1420 180 1470 180 {lab=ta}
N 1470 180 1520 180 {lab=ta}
N 1520 180 1520 150 {lab=ta}
C {lab_pin.sym} 1470 180 0 0 {name=l110 sig_type=std_logic lab=ta}
T {MA1, MA2, MLA, MLB: error amplifier, 0.5 um length for gain and matching, 10 uA a side} 1340 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1450 210 0 0 {name=MTA
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1430 210 0 0 {name=l111 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1470 210 2 0 {name=l112 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1470 240 0 0 {name=l113 sig_type=std_logic lab=vss}
T {0.3 of the mirror unit: 20 uA tail} 1490 220 0 0 0.2 0.2 {}
N 1520 90 1620 90 {lab=vt}
C {lab_pin.sym} 1620 90 0 1 {name=l114 sig_type=std_logic lab=vt}
C {sg13g2_pr/cap_cmim.sym} 1620 120 0 0 {name=CI
model=cap_cmim
w=18u
l=18u
m=1
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 1620 180 0 0 {name=RZ
w=0.5e-6
l=9.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1620 150 2 0 {name=l115 sig_type=std_logic lab=vz}
C {lab_pin.sym} 1620 210 2 0 {name=l116 sig_type=std_logic lab=vss}
T {490 fF integrator; RZ 5 kohm puts its zero near the driver's self-bias pole} 1560 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -1100 330 0 0 {name=CW1
model=cparasitic
C=2f
spiceprefix=X
}
C {lab_pin.sym} -1100 300 0 0 {name=l117 sig_type=std_logic lab=vg}
C {lab_pin.sym} -1100 360 0 0 {name=l118 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} -1010 330 0 0 {name=CW2
model=cparasitic
C=2f
spiceprefix=X
}
C {lab_pin.sym} -1010 300 0 0 {name=l119 sig_type=std_logic lab=gp}
C {lab_pin.sym} -1010 360 0 0 {name=l120 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} -800 330 0 0 {name=CW3
model=cparasitic
C=2f
spiceprefix=X
}
C {lab_pin.sym} -800 300 0 0 {name=l121 sig_type=std_logic lab=gn}
C {lab_pin.sym} -800 360 0 0 {name=l122 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} -760 330 0 0 {name=CW4
model=cparasitic
C=2f
spiceprefix=X
}
C {lab_pin.sym} -760 300 0 0 {name=l123 sig_type=std_logic lab=nb}
C {lab_pin.sym} -760 360 0 0 {name=l124 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} -720 330 0 0 {name=CW5
model=cparasitic
C=3f
spiceprefix=X
}
C {lab_pin.sym} -720 300 0 0 {name=l125 sig_type=std_logic lab=tail1}
C {lab_pin.sym} -720 360 0 0 {name=l126 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} -680 330 0 0 {name=CW6
model=cparasitic
C=3f
spiceprefix=X
}
C {lab_pin.sym} -680 300 0 0 {name=l127 sig_type=std_logic lab=on}
C {lab_pin.sym} -680 360 0 0 {name=l128 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} -640 330 0 0 {name=CW7
model=cparasitic
C=3f
spiceprefix=X
}
C {lab_pin.sym} -640 300 0 0 {name=l129 sig_type=std_logic lab=op}
C {lab_pin.sym} -640 360 0 0 {name=l130 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} -520 330 0 0 {name=CW8
model=cparasitic
C=3f
spiceprefix=X
}
C {lab_pin.sym} -520 300 0 0 {name=l131 sig_type=std_logic lab=tail2}
C {lab_pin.sym} -520 360 0 0 {name=l132 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} -480 330 0 0 {name=CW9
model=cparasitic
C=3f
spiceprefix=X
}
C {lab_pin.sym} -480 300 0 0 {name=l133 sig_type=std_logic lab=qn}
C {lab_pin.sym} -480 360 0 0 {name=l134 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} -440 330 0 0 {name=CW10
model=cparasitic
C=3f
spiceprefix=X
}
C {lab_pin.sym} -440 300 0 0 {name=l135 sig_type=std_logic lab=qp}
C {lab_pin.sym} -440 360 0 0 {name=l136 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} -180 330 0 0 {name=CW11
model=cparasitic
C=2f
spiceprefix=X
}
C {lab_pin.sym} -180 300 0 0 {name=l137 sig_type=std_logic lab=g1}
C {lab_pin.sym} -180 360 0 0 {name=l138 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} -140 330 0 0 {name=CW12
model=cparasitic
C=3f
spiceprefix=X
}
C {lab_pin.sym} -140 300 0 0 {name=l139 sig_type=std_logic lab=o1}
C {lab_pin.sym} -140 360 0 0 {name=l140 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 20 330 0 0 {name=CW13
model=cparasitic
C=3f
spiceprefix=X
}
C {lab_pin.sym} 20 300 0 0 {name=l141 sig_type=std_logic lab=g2}
C {lab_pin.sym} 20 360 0 0 {name=l142 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 60 330 0 0 {name=CW14
model=cparasitic
C=3f
spiceprefix=X
}
C {lab_pin.sym} 60 300 0 0 {name=l143 sig_type=std_logic lab=o2}
C {lab_pin.sym} 60 360 0 0 {name=l144 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 220 330 0 0 {name=CW15
model=cparasitic
C=3f
spiceprefix=X
}
C {lab_pin.sym} 220 300 0 0 {name=l145 sig_type=std_logic lab=g3}
C {lab_pin.sym} 220 360 0 0 {name=l146 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 260 330 0 0 {name=CW16
model=cparasitic
C=4f
spiceprefix=X
}
C {lab_pin.sym} 260 300 0 0 {name=l147 sig_type=std_logic lab=o3}
C {lab_pin.sym} 260 360 0 0 {name=l148 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 420 330 0 0 {name=CW17
model=cparasitic
C=4f
spiceprefix=X
}
C {lab_pin.sym} 420 300 0 0 {name=l149 sig_type=std_logic lab=g4}
C {lab_pin.sym} 420 360 0 0 {name=l150 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 460 330 0 0 {name=CW18
model=cparasitic
C=4f
spiceprefix=X
}
C {lab_pin.sym} 460 300 0 0 {name=l151 sig_type=std_logic lab=o4}
C {lab_pin.sym} 460 360 0 0 {name=l152 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 620 330 0 0 {name=CW19
model=cparasitic
C=4f
spiceprefix=X
}
C {lab_pin.sym} 620 300 0 0 {name=l153 sig_type=std_logic lab=g5}
C {lab_pin.sym} 620 360 0 0 {name=l154 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 660 330 0 0 {name=CW20
model=cparasitic
C=5f
spiceprefix=X
}
C {lab_pin.sym} 660 300 0 0 {name=l155 sig_type=std_logic lab=o5}
C {lab_pin.sym} 660 360 0 0 {name=l156 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 820 330 0 0 {name=CW21
model=cparasitic
C=5f
spiceprefix=X
}
C {lab_pin.sym} 820 300 0 0 {name=l157 sig_type=std_logic lab=g6}
C {lab_pin.sym} 820 360 0 0 {name=l158 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 860 330 0 0 {name=CW22
model=cparasitic
C=6f
spiceprefix=X
}
C {lab_pin.sym} 860 300 0 0 {name=l159 sig_type=std_logic lab=o6}
C {lab_pin.sym} 860 360 0 0 {name=l160 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 330 0 0 {name=CW23
model=cparasitic
C=6f
spiceprefix=X
}
C {lab_pin.sym} 1000 300 0 0 {name=l161 sig_type=std_logic lab=g7}
C {lab_pin.sym} 1000 360 0 0 {name=l162 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1180 330 0 0 {name=CW24
model=cparasitic
C=2f
spiceprefix=X
}
C {lab_pin.sym} 1180 300 0 0 {name=l163 sig_type=std_logic lab=avg}
C {lab_pin.sym} 1180 360 0 0 {name=l164 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1620 330 0 0 {name=CW25
model=cparasitic
C=2f
spiceprefix=X
}
C {lab_pin.sym} 1620 300 0 0 {name=l165 sig_type=std_logic lab=vt}
C {lab_pin.sym} 1620 360 0 0 {name=l166 sig_type=std_logic lab=vss}
T {each CW: estimated wire load on its net, larger along the taper} -1120 390 0 0 0.2 0.2 {}
T {wire} -1090 320 0 0 0.15 0.15 {}
T {wire} -1000 320 0 0 0.15 0.15 {}
T {wire} -790 380 0 0 0.15 0.15 {}
T {wire} -750 320 0 0 0.15 0.15 {}
T {wire} -710 380 0 0 0.15 0.15 {}
T {wire} -670 320 0 0 0.15 0.15 {}
T {wire} -630 380 0 0 0.15 0.15 {}
T {wire} -510 320 0 0 0.15 0.15 {}
T {wire} -470 380 0 0 0.15 0.15 {}
T {wire} -430 320 0 0 0.15 0.15 {}
T {wire} -170 320 0 0 0.15 0.15 {}
T {wire} -130 380 0 0 0.15 0.15 {}
T {wire} 30 320 0 0 0.15 0.15 {}
T {wire} 70 380 0 0 0.15 0.15 {}
T {wire} 230 320 0 0 0.15 0.15 {}
T {wire} 270 380 0 0 0.15 0.15 {}
T {wire} 430 320 0 0 0.15 0.15 {}
T {wire} 470 380 0 0 0.15 0.15 {}
T {wire} 630 320 0 0 0.15 0.15 {}
T {wire} 670 380 0 0 0.15 0.15 {}
T {wire} 830 320 0 0 0.15 0.15 {}
T {wire} 870 380 0 0 0.15 0.15 {}
T {wire} 1010 320 0 0 0.15 0.15 {}
T {wire} 1190 320 0 0 0.15 0.15 {}
T {wire} 1630 320 0 0 0.15 0.15 {}
