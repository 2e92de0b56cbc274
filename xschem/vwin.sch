v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 1450 0 0 {name=p0 lab=vctrl}
C {ipin.sym} 0 -300 0 0 {name=p1 lab=en}
C {opin.sym} 5200 300 0 0 {name=p2 lab=in_lo}
C {opin.sym} 5200 1300 0 0 {name=p3 lab=in_hi}
C {iopin.sym} 0 -500 0 1 {name=p4 lab=vdd}
C {iopin.sym} 0 -420 0 1 {name=p5 lab=vss}
N 0 1450 100 1450 {}
C {lab_pin.sym} 100 1450 0 1 {name=l1 sig_type=std_logic lab=vctrl}
N 0 -300 100 -300 {}
C {lab_pin.sym} 100 -300 0 1 {name=l2 sig_type=std_logic lab=en}
N 5200 300 5100 300 {}
C {lab_pin.sym} 5100 300 0 0 {name=l3 sig_type=std_logic lab=in_lo}
N 5200 1300 5100 1300 {}
C {lab_pin.sym} 5100 1300 0 0 {name=l4 sig_type=std_logic lab=in_hi}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -350 0 0 {name=MPEI l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -380 0 1 {name=l5 sig_type=std_logic lab=vdd}
N 420 -350 460 -350 {}
C {lab_pin.sym} 460 -350 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -250 0 0 {name=MNEI l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -220 0 1 {name=l7 sig_type=std_logic lab=vss}
N 420 -250 460 -250 {}
C {lab_pin.sym} 460 -250 0 1 {name=l8 sig_type=std_logic lab=vss}
N 420 -320 420 -300 {}
N 420 -300 420 -280 {}
N 380 -350 350 -350 {}
N 350 -350 350 -300 {}
N 350 -300 350 -250 {}
N 350 -250 380 -250 {}
C {lab_pin.sym} 350 -300 0 0 {name=l9 sig_type=std_logic lab=en}
N 420 -300 480 -300 {}
C {lab_pin.sym} 480 -300 0 1 {name=l10 sig_type=std_logic lab=enb}
T {thresholds} 100 -60 0 0 0.5 0.5 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 90 0 0 {name=MPDIV l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 60 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 120 0 1 {name=l12 sig_type=std_logic lab=dtop}
C {lab_pin.sym} 380 90 0 0 {name=l13 sig_type=std_logic lab=enb}
N 420 90 460 90 {}
C {lab_pin.sym} 460 90 0 1 {name=l14 sig_type=std_logic lab=vdd}
T {10u: about 1 mV of drop at 5 uA} 490 65 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 420 300 0 0 {name=RT w=0.5e-6 l=155.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=rppd}
C {lab_pin.sym} 420 270 0 1 {name=l15 sig_type=std_logic lab=dtop}
C {lab_pin.sym} 420 330 0 1 {name=l16 sig_type=std_logic lab=thi}
T {0.5u x 155.5u: vdd - 0.405 V at
thi for vdd = 1.2 V} 480 275 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 420 550 0 0 {name=RM w=0.5e-6 l=169.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=rppd}
C {lab_pin.sym} 420 520 0 1 {name=l17 sig_type=std_logic lab=thi}
C {lab_pin.sym} 420 580 0 1 {name=l18 sig_type=std_logic lab=tlo}
C {sg13g2_pr/rppd.sym} 420 800 0 0 {name=RB w=0.5e-6 l=136.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=rppd}
C {lab_pin.sym} 420 770 0 1 {name=l19 sig_type=std_logic lab=tlo}
C {lab_pin.sym} 420 830 0 1 {name=l20 sig_type=std_logic lab=vss}
T {0.5u x 136.6u: 0.355 V at tlo, 240
kohm in all, so 5 uA} 480 775 0 0 0.15 0.15 {}
N 420 120 420 270 {}
N 420 330 420 520 {}
N 420 580 420 770 {}
T {bias} 1200 -60 0 0 0.5 0.5 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 90 0 0 {name=MPBOFF l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 60 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 120 0 1 {name=l22 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1080 90 0 0 {name=l23 sig_type=std_logic lab=en}
N 1120 90 1160 90 {}
C {lab_pin.sym} 1160 90 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 90 0 0 {name=MPBD l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 60 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 120 0 1 {name=l26 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1380 90 0 0 {name=l27 sig_type=std_logic lab=pb}
N 1420 90 1460 90 {}
C {lab_pin.sym} 1460 90 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {4u/1u: diode of the bias, mirrored
1:2 and 1:4} 1490 65 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1420 350 0 0 {name=RBI w=0.5e-6 l=280e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=rppd}
C {lab_pin.sym} 1420 320 0 1 {name=l29 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1420 380 0 1 {name=l30 sig_type=std_logic lab=bsw}
T {0.5u x 280u: 146 kohm, (vdd - 0.5
V) across it} 1480 325 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 560 0 0 {name=MNBSW l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 530 0 1 {name=l31 sig_type=std_logic lab=bsw}
C {lab_pin.sym} 1420 590 0 1 {name=l32 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 560 0 0 {name=l33 sig_type=std_logic lab=en}
N 1420 560 1460 560 {}
C {lab_pin.sym} 1460 560 0 1 {name=l34 sig_type=std_logic lab=vss}
N 1420 120 1420 320 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 90 0 0 {name=MPBN l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 60 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 120 0 1 {name=l36 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1980 90 0 0 {name=l37 sig_type=std_logic lab=pb}
N 2020 90 2060 90 {}
C {lab_pin.sym} 2060 90 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 330 0 0 {name=MNBD l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 300 0 1 {name=l39 sig_type=std_logic lab=nb}
C {lab_pin.sym} 2020 360 0 1 {name=l40 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1980 330 0 0 {name=l41 sig_type=std_logic lab=nb}
N 2020 330 2060 330 {}
C {lab_pin.sym} 2060 330 0 1 {name=l42 sig_type=std_logic lab=vss}
T {2u/1u: NMOS bias diode at half the
current} 2090 305 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 560 0 0 {name=MNBOFF l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 530 0 1 {name=l43 sig_type=std_logic lab=nb}
C {lab_pin.sym} 2020 590 0 1 {name=l44 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1980 560 0 0 {name=l45 sig_type=std_logic lab=enb}
N 2020 560 2060 560 {}
C {lab_pin.sym} 2060 560 0 1 {name=l46 sig_type=std_logic lab=vss}
T {in_lo: vctrl above tlo} 2400 -60 0 0 0.5 0.5 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 2750 90 0 0 {name=MPTL l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2770 60 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2770 120 0 1 {name=l48 sig_type=std_logic lab=sl}
C {lab_pin.sym} 2730 90 0 0 {name=l49 sig_type=std_logic lab=pb}
N 2770 90 2810 90 {}
C {lab_pin.sym} 2810 90 0 1 {name=l50 sig_type=std_logic lab=vdd}
T {2u/1u: 2.3 uA tail} 2840 65 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 260 0 0 {name=MPL1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 230 0 1 {name=l51 sig_type=std_logic lab=sl}
C {lab_pin.sym} 2620 290 0 1 {name=l52 sig_type=std_logic lab=dl}
C {lab_pin.sym} 2580 260 0 0 {name=l53 sig_type=std_logic lab=vctrl}
N 2620 260 2660 260 {}
C {lab_pin.sym} 2660 260 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 260 0 0 {name=MPL2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 230 0 1 {name=l55 sig_type=std_logic lab=sl}
C {lab_pin.sym} 2920 290 0 1 {name=l56 sig_type=std_logic lab=ol}
C {lab_pin.sym} 2880 260 0 0 {name=l57 sig_type=std_logic lab=tlo}
N 2920 260 2960 260 {}
C {lab_pin.sym} 2960 260 0 1 {name=l58 sig_type=std_logic lab=vdd}
T {2u/0.5u pair: vctrl sees only
about 8 fF of gate} 2990 235 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 480 0 0 {name=MNL3 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 450 0 1 {name=l59 sig_type=std_logic lab=dl}
C {lab_pin.sym} 2620 510 0 1 {name=l60 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2580 480 0 0 {name=l61 sig_type=std_logic lab=dl}
N 2620 480 2660 480 {}
C {lab_pin.sym} 2660 480 0 1 {name=l62 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 480 0 0 {name=MNL4 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 450 0 1 {name=l63 sig_type=std_logic lab=ol}
C {lab_pin.sym} 2920 510 0 1 {name=l64 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2880 480 0 0 {name=l65 sig_type=std_logic lab=dl}
N 2920 480 2960 480 {}
C {lab_pin.sym} 2960 480 0 1 {name=l66 sig_type=std_logic lab=vss}
T {1u/1u mirror; vctrl drives the
diode side, which hardly moves} 2990 455 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 260 0 0 {name=MPL6 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 230 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3520 290 0 1 {name=l68 sig_type=std_logic lab=ql}
C {lab_pin.sym} 3480 260 0 0 {name=l69 sig_type=std_logic lab=pb}
N 3520 260 3560 260 {}
C {lab_pin.sym} 3560 260 0 1 {name=l70 sig_type=std_logic lab=vdd}
T {1u/1u: half the tail, so ql
balances at the mirror density} 3590 235 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 480 0 0 {name=MNL5 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 450 0 1 {name=l71 sig_type=std_logic lab=ql}
C {lab_pin.sym} 3520 510 0 1 {name=l72 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3480 480 0 0 {name=l73 sig_type=std_logic lab=ol}
N 3520 480 3560 480 {}
C {lab_pin.sym} 3560 480 0 1 {name=l74 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4300 90 0 0 {name=MPLO1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4320 60 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4280 90 0 0 {name=l76 sig_type=std_logic lab=enb}
N 4320 90 4360 90 {}
C {lab_pin.sym} 4360 90 0 1 {name=l77 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4300 180 0 0 {name=MPLO2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4320 210 0 1 {name=l78 sig_type=std_logic lab=in_lo}
C {lab_pin.sym} 4280 180 0 0 {name=l79 sig_type=std_logic lab=ql}
N 4320 180 4360 180 {}
C {lab_pin.sym} 4360 180 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {nor with enb: CMOS level for the
logic} 4390 155 0 0 0.15 0.15 {}
N 4320 120 4320 150 {}
N 4320 120 4400 120 {}
C {lab_pin.sym} 4400 120 0 1 {name=l81 sig_type=std_logic lab=nlo}
C {sg13g2_pr/sg13_lv_nmos.sym} 4300 330 0 0 {name=MNLO1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4320 300 0 1 {name=l82 sig_type=std_logic lab=in_lo}
C {lab_pin.sym} 4320 360 0 1 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4280 330 0 0 {name=l84 sig_type=std_logic lab=ql}
N 4320 330 4360 330 {}
C {lab_pin.sym} 4360 330 0 1 {name=l85 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4600 330 0 0 {name=MNLO2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4620 300 0 1 {name=l86 sig_type=std_logic lab=in_lo}
C {lab_pin.sym} 4620 360 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4580 330 0 0 {name=l88 sig_type=std_logic lab=enb}
N 4620 330 4660 330 {}
C {lab_pin.sym} 4660 330 0 1 {name=l89 sig_type=std_logic lab=vss}
T {in_hi: vctrl below thi} 2400 940 0 0 0.5 0.5 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 1090 0 0 {name=MPH3 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 1060 0 1 {name=l90 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2620 1120 0 1 {name=l91 sig_type=std_logic lab=dh}
C {lab_pin.sym} 2580 1090 0 0 {name=l92 sig_type=std_logic lab=dh}
N 2620 1090 2660 1090 {}
C {lab_pin.sym} 2660 1090 0 1 {name=l93 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 1090 0 0 {name=MPH4 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 1060 0 1 {name=l94 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2920 1120 0 1 {name=l95 sig_type=std_logic lab=oh}
C {lab_pin.sym} 2880 1090 0 0 {name=l96 sig_type=std_logic lab=dh}
N 2920 1090 2960 1090 {}
C {lab_pin.sym} 2960 1090 0 1 {name=l97 sig_type=std_logic lab=vdd}
T {2u/1u mirror; vctrl drives the
diode side} 2990 1065 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1330 0 0 {name=MNH1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 1300 0 1 {name=l98 sig_type=std_logic lab=dh}
C {lab_pin.sym} 2620 1360 0 1 {name=l99 sig_type=std_logic lab=sh}
C {lab_pin.sym} 2580 1330 0 0 {name=l100 sig_type=std_logic lab=vctrl}
N 2620 1330 2660 1330 {}
C {lab_pin.sym} 2660 1330 0 1 {name=l101 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 1330 0 0 {name=MNH2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 1300 0 1 {name=l102 sig_type=std_logic lab=oh}
C {lab_pin.sym} 2920 1360 0 1 {name=l103 sig_type=std_logic lab=sh}
C {lab_pin.sym} 2880 1330 0 0 {name=l104 sig_type=std_logic lab=thi}
N 2920 1330 2960 1330 {}
C {lab_pin.sym} 2960 1330 0 1 {name=l105 sig_type=std_logic lab=vss}
T {2u/0.5u pair} 2990 1305 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2750 1520 0 0 {name=MNTH l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2770 1490 0 1 {name=l106 sig_type=std_logic lab=sh}
C {lab_pin.sym} 2770 1550 0 1 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2730 1520 0 0 {name=l108 sig_type=std_logic lab=nb}
N 2770 1520 2810 1520 {}
C {lab_pin.sym} 2810 1520 0 1 {name=l109 sig_type=std_logic lab=vss}
T {2u/1u: 2.3 uA tail} 2840 1495 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 1090 0 0 {name=MPH5 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 1060 0 1 {name=l110 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3520 1120 0 1 {name=l111 sig_type=std_logic lab=qh}
C {lab_pin.sym} 3480 1090 0 0 {name=l112 sig_type=std_logic lab=oh}
N 3520 1090 3560 1090 {}
C {lab_pin.sym} 3560 1090 0 1 {name=l113 sig_type=std_logic lab=vdd}
T {2u/1u: mirror density, so qh
balances at half the tail} 3590 1065 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 1330 0 0 {name=MNH6 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 1300 0 1 {name=l114 sig_type=std_logic lab=qh}
C {lab_pin.sym} 3520 1360 0 1 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3480 1330 0 0 {name=l116 sig_type=std_logic lab=nb}
N 3520 1330 3560 1330 {}
C {lab_pin.sym} 3560 1330 0 1 {name=l117 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 1330 0 0 {name=MNHOFF l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3820 1300 0 1 {name=l118 sig_type=std_logic lab=qh}
C {lab_pin.sym} 3820 1360 0 1 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3780 1330 0 0 {name=l120 sig_type=std_logic lab=enb}
N 3820 1330 3860 1330 {}
C {lab_pin.sym} 3860 1330 0 1 {name=l121 sig_type=std_logic lab=vss}
T {holds qh low while disabled, so
the inverter draws no current} 3890 1305 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3950 1250 0 0 {name=MPHI l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3970 1220 0 1 {name=l122 sig_type=std_logic lab=vdd}
N 3970 1250 4010 1250 {}
C {lab_pin.sym} 4010 1250 0 1 {name=l123 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3950 1350 0 0 {name=MNHI l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3970 1380 0 1 {name=l124 sig_type=std_logic lab=vss}
N 3970 1350 4010 1350 {}
C {lab_pin.sym} 4010 1350 0 1 {name=l125 sig_type=std_logic lab=vss}
N 3970 1280 3970 1300 {}
N 3970 1300 3970 1320 {}
N 3930 1250 3900 1250 {}
N 3900 1250 3900 1300 {}
N 3900 1300 3900 1350 {}
N 3900 1350 3930 1350 {}
C {lab_pin.sym} 3900 1300 0 0 {name=l126 sig_type=std_logic lab=qh}
N 3970 1300 4030 1300 {}
C {lab_pin.sym} 4030 1300 0 1 {name=l127 sig_type=std_logic lab=rh}
C {sg13g2_pr/sg13_lv_pmos.sym} 4300 1090 0 0 {name=MPHO1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4320 1060 0 1 {name=l128 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4280 1090 0 0 {name=l129 sig_type=std_logic lab=enb}
N 4320 1090 4360 1090 {}
C {lab_pin.sym} 4360 1090 0 1 {name=l130 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4300 1180 0 0 {name=MPHO2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4320 1210 0 1 {name=l131 sig_type=std_logic lab=in_hi}
C {lab_pin.sym} 4280 1180 0 0 {name=l132 sig_type=std_logic lab=rh}
N 4320 1180 4360 1180 {}
C {lab_pin.sym} 4360 1180 0 1 {name=l133 sig_type=std_logic lab=vdd}
N 4320 1120 4320 1150 {}
N 4320 1120 4400 1120 {}
C {lab_pin.sym} 4400 1120 0 1 {name=l134 sig_type=std_logic lab=nho}
C {sg13g2_pr/sg13_lv_nmos.sym} 4300 1330 0 0 {name=MNHO1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4320 1300 0 1 {name=l135 sig_type=std_logic lab=in_hi}
C {lab_pin.sym} 4320 1360 0 1 {name=l136 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4280 1330 0 0 {name=l137 sig_type=std_logic lab=rh}
N 4320 1330 4360 1330 {}
C {lab_pin.sym} 4360 1330 0 1 {name=l138 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4600 1330 0 0 {name=MNHO2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4620 1300 0 1 {name=l139 sig_type=std_logic lab=in_hi}
C {lab_pin.sym} 4620 1360 0 1 {name=l140 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4580 1330 0 0 {name=l141 sig_type=std_logic lab=enb}
N 4620 1330 4660 1330 {}
C {lab_pin.sym} 4660 1330 0 1 {name=l142 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 1900 0 0 {name=CW1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 300 1870 0 1 {name=l143 sig_type=std_logic lab=enb}
C {lab_pin.sym} 300 1930 0 1 {name=l144 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 550 1900 0 0 {name=CW2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 550 1870 0 1 {name=l145 sig_type=std_logic lab=dtop}
C {lab_pin.sym} 550 1930 0 1 {name=l146 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 1900 0 0 {name=CW3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 800 1870 0 1 {name=l147 sig_type=std_logic lab=thi}
C {lab_pin.sym} 800 1930 0 1 {name=l148 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1050 1900 0 0 {name=CW4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1050 1870 0 1 {name=l149 sig_type=std_logic lab=tlo}
C {lab_pin.sym} 1050 1930 0 1 {name=l150 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1300 1900 0 0 {name=CW5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1300 1870 0 1 {name=l151 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1300 1930 0 1 {name=l152 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1550 1900 0 0 {name=CW6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1550 1870 0 1 {name=l153 sig_type=std_logic lab=bsw}
C {lab_pin.sym} 1550 1930 0 1 {name=l154 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 1900 0 0 {name=CW7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1800 1870 0 1 {name=l155 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1800 1930 0 1 {name=l156 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2050 1900 0 0 {name=CW8 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2050 1870 0 1 {name=l157 sig_type=std_logic lab=sl}
C {lab_pin.sym} 2050 1930 0 1 {name=l158 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2300 1900 0 0 {name=CW9 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2300 1870 0 1 {name=l159 sig_type=std_logic lab=dl}
C {lab_pin.sym} 2300 1930 0 1 {name=l160 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2550 1900 0 0 {name=CW10 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2550 1870 0 1 {name=l161 sig_type=std_logic lab=ol}
C {lab_pin.sym} 2550 1930 0 1 {name=l162 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2800 1900 0 0 {name=CW11 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2800 1870 0 1 {name=l163 sig_type=std_logic lab=ql}
C {lab_pin.sym} 2800 1930 0 1 {name=l164 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3050 1900 0 0 {name=CW12 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3050 1870 0 1 {name=l165 sig_type=std_logic lab=nlo}
C {lab_pin.sym} 3050 1930 0 1 {name=l166 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3300 1900 0 0 {name=CW13 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3300 1870 0 1 {name=l167 sig_type=std_logic lab=sh}
C {lab_pin.sym} 3300 1930 0 1 {name=l168 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3550 1900 0 0 {name=CW14 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3550 1870 0 1 {name=l169 sig_type=std_logic lab=dh}
C {lab_pin.sym} 3550 1930 0 1 {name=l170 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3800 1900 0 0 {name=CW15 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3800 1870 0 1 {name=l171 sig_type=std_logic lab=oh}
C {lab_pin.sym} 3800 1930 0 1 {name=l172 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 4050 1900 0 0 {name=CW16 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 4050 1870 0 1 {name=l173 sig_type=std_logic lab=qh}
C {lab_pin.sym} 4050 1930 0 1 {name=l174 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 4300 1900 0 0 {name=CW17 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 4300 1870 0 1 {name=l175 sig_type=std_logic lab=rh}
C {lab_pin.sym} 4300 1930 0 1 {name=l176 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 4550 1900 0 0 {name=CW18 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 4550 1870 0 1 {name=l177 sig_type=std_logic lab=nho}
C {lab_pin.sym} 4550 1930 0 1 {name=l178 sig_type=std_logic lab=vss}
