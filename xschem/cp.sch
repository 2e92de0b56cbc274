v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p0 lab=up}
C {ipin.sym} -400 40 0 0 {name=p1 lab=upb}
C {ipin.sym} -400 80 0 0 {name=p2 lab=dn}
C {ipin.sym} -400 120 0 0 {name=p3 lab=dnb}
C {ipin.sym} -400 160 0 0 {name=p4 lab=code3}
C {ipin.sym} -400 200 0 0 {name=p5 lab=code2}
C {ipin.sym} -400 240 0 0 {name=p6 lab=code1}
C {ipin.sym} -400 280 0 0 {name=p7 lab=code0}
C {ipin.sym} -400 320 0 0 {name=p8 lab=hold}
C {ipin.sym} -400 360 0 0 {name=p9 lab=preset}
C {ipin.sym} -400 400 0 0 {name=p10 lab=vmid}
C {iopin.sym} -400 440 0 0 {name=p11 lab=iref}
C {iopin.sym} -400 480 0 0 {name=p12 lab=vctrl}
C {iopin.sym} -400 520 0 0 {name=p13 lab=vdd}
C {iopin.sym} -400 560 0 0 {name=p14 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNLR l=2u w=3u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=nr}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=iref}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {3u/2u x4: lower half of the self-cascoded iref diode, 5 uA a unit as in the arrays} 40 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MNUR l=0.5u w=24u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 sig_type=std_logic lab=iref}
C {lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=iref}
C {lab_pin.sym} 320 30 0 0 {name=l7 sig_type=std_logic lab=nr}
C {lab_pin.sym} 320 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {24u/0.5u x4: upper half, 32 times the W/L of the lower as in the arrays} 340 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MNPB l=2u w=3u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 580 0 0 0 {name=l10 sig_type=std_logic lab=iref}
C {lab_pin.sym} 620 30 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {3u/2u x4: about 20 uA into the PMOS diode, only the amplifier tail depends on it} 640 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MPPB l=2u w=8u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 30 0 0 {name=l13 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 880 0 0 0 {name=l14 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 920 -30 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 0 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {8u/2u x4: PMOS diode for the amplifier tail} 940 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MPH l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l17 sig_type=std_logic lab=ng}
C {lab_pin.sym} 1180 0 0 0 {name=l18 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1220 -30 0 0 {name=l19 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1220 0 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {1u: passes the iref gate voltage onto the array gates, no DC current} 1240 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MNH l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 sig_type=std_logic lab=ng}
C {lab_pin.sym} 1480 0 0 0 {name=l22 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1520 30 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 0 0 0 {name=l24 sig_type=std_logic lab=vss}
T {1u: pulls the array gates off in hold, alone this leaves 100 nA at 125 C} 1540 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MNHB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l25 sig_type=std_logic lab=holdb}
C {lab_pin.sym} 1780 0 0 0 {name=l26 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1820 30 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 0 0 0 {name=l28 sig_type=std_logic lab=vss}
T {0.5u: static control inverter} 1840 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=MPHB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 30 0 0 {name=l29 sig_type=std_logic lab=holdb}
C {lab_pin.sym} 2080 0 0 0 {name=l30 sig_type=std_logic lab=hold}
C {lab_pin.sym} 2120 -30 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 0 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {1u: twice the NMOS} 2140 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=MNF l=0.13u w=2u ng=1 m=64 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=l33 sig_type=std_logic lab=nf}
C {lab_pin.sym} 2380 0 0 0 {name=l34 sig_type=std_logic lab=holdb}
C {lab_pin.sym} 2420 30 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 0 0 0 {name=l36 sig_type=std_logic lab=vss}
T {2u x64: foot under all code switches, under 1 mV at 150 uA; open in hold it stacks with the off arrays} 2440 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 0 0 0 {name=MNLU0 l=2u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 -30 0 0 {name=l37 sig_type=std_logic lab=nu}
C {lab_pin.sym} 2680 0 0 0 {name=l38 sig_type=std_logic lab=ng}
C {lab_pin.sym} 2720 30 0 0 {name=l39 sig_type=std_logic lab=su0}
C {lab_pin.sym} 2720 0 0 0 {name=l40 sig_type=std_logic lab=vss}
T {3u/2u x1: lower halves of 1 self-cascoded 5 uA units of the up array} 2740 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=MNKU0 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 0 {name=l41 sig_type=std_logic lab=su0}
C {lab_pin.sym} -20 250 0 0 {name=l42 sig_type=std_logic lab=code0}
C {lab_pin.sym} 20 280 0 0 {name=l43 sig_type=std_logic lab=nf}
C {lab_pin.sym} 20 250 0 0 {name=l44 sig_type=std_logic lab=vss}
T {8u x1: code switch, under 1 mV at 5 uA a unit, so the iref diode needs no copy of it; one per array, as a shared switch lets current pass between the arrays through an idle bit} 40 295 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 250 0 0 {name=MNLD0 l=2u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 220 0 0 {name=l45 sig_type=std_logic lab=nd}
C {lab_pin.sym} 280 250 0 0 {name=l46 sig_type=std_logic lab=ng}
C {lab_pin.sym} 320 280 0 0 {name=l47 sig_type=std_logic lab=sd0}
C {lab_pin.sym} 320 250 0 0 {name=l48 sig_type=std_logic lab=vss}
T {3u/2u x1: lower halves of 1 self-cascoded 5 uA units of the dn array} 340 295 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 250 0 0 {name=MNKD0 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 220 0 0 {name=l49 sig_type=std_logic lab=sd0}
C {lab_pin.sym} 580 250 0 0 {name=l50 sig_type=std_logic lab=code0}
C {lab_pin.sym} 620 280 0 0 {name=l51 sig_type=std_logic lab=nf}
C {lab_pin.sym} 620 250 0 0 {name=l52 sig_type=std_logic lab=vss}
T {8u x1: code switch, under 1 mV at 5 uA a unit, so the iref diode needs no copy of it; one per array, as a shared switch lets current pass between the arrays through an idle bit} 640 295 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 250 0 0 {name=MNLU1 l=2u w=3u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 220 0 0 {name=l53 sig_type=std_logic lab=nu}
C {lab_pin.sym} 880 250 0 0 {name=l54 sig_type=std_logic lab=ng}
C {lab_pin.sym} 920 280 0 0 {name=l55 sig_type=std_logic lab=su1}
C {lab_pin.sym} 920 250 0 0 {name=l56 sig_type=std_logic lab=vss}
T {3u/2u x2: lower halves of 2 self-cascoded 5 uA units of the up array} 940 295 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 250 0 0 {name=MNKU1 l=0.13u w=8u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 220 0 0 {name=l57 sig_type=std_logic lab=su1}
C {lab_pin.sym} 1180 250 0 0 {name=l58 sig_type=std_logic lab=code1}
C {lab_pin.sym} 1220 280 0 0 {name=l59 sig_type=std_logic lab=nf}
C {lab_pin.sym} 1220 250 0 0 {name=l60 sig_type=std_logic lab=vss}
T {8u x2: code switch, under 1 mV at 5 uA a unit, so the iref diode needs no copy of it; one per array, as a shared switch lets current pass between the arrays through an idle bit} 1240 295 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 250 0 0 {name=MNLD1 l=2u w=3u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 220 0 0 {name=l61 sig_type=std_logic lab=nd}
C {lab_pin.sym} 1480 250 0 0 {name=l62 sig_type=std_logic lab=ng}
C {lab_pin.sym} 1520 280 0 0 {name=l63 sig_type=std_logic lab=sd1}
C {lab_pin.sym} 1520 250 0 0 {name=l64 sig_type=std_logic lab=vss}
T {3u/2u x2: lower halves of 2 self-cascoded 5 uA units of the dn array} 1540 295 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 250 0 0 {name=MNKD1 l=0.13u w=8u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 220 0 0 {name=l65 sig_type=std_logic lab=sd1}
C {lab_pin.sym} 1780 250 0 0 {name=l66 sig_type=std_logic lab=code1}
C {lab_pin.sym} 1820 280 0 0 {name=l67 sig_type=std_logic lab=nf}
C {lab_pin.sym} 1820 250 0 0 {name=l68 sig_type=std_logic lab=vss}
T {8u x2: code switch, under 1 mV at 5 uA a unit, so the iref diode needs no copy of it; one per array, as a shared switch lets current pass between the arrays through an idle bit} 1840 295 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 250 0 0 {name=MNLU2 l=2u w=3u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 220 0 0 {name=l69 sig_type=std_logic lab=nu}
C {lab_pin.sym} 2080 250 0 0 {name=l70 sig_type=std_logic lab=ng}
C {lab_pin.sym} 2120 280 0 0 {name=l71 sig_type=std_logic lab=su2}
C {lab_pin.sym} 2120 250 0 0 {name=l72 sig_type=std_logic lab=vss}
T {3u/2u x4: lower halves of 4 self-cascoded 5 uA units of the up array} 2140 295 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 250 0 0 {name=MNKU2 l=0.13u w=8u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 220 0 0 {name=l73 sig_type=std_logic lab=su2}
C {lab_pin.sym} 2380 250 0 0 {name=l74 sig_type=std_logic lab=code2}
C {lab_pin.sym} 2420 280 0 0 {name=l75 sig_type=std_logic lab=nf}
C {lab_pin.sym} 2420 250 0 0 {name=l76 sig_type=std_logic lab=vss}
T {8u x4: code switch, under 1 mV at 5 uA a unit, so the iref diode needs no copy of it; one per array, as a shared switch lets current pass between the arrays through an idle bit} 2440 295 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 250 0 0 {name=MNLD2 l=2u w=3u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 220 0 0 {name=l77 sig_type=std_logic lab=nd}
C {lab_pin.sym} 2680 250 0 0 {name=l78 sig_type=std_logic lab=ng}
C {lab_pin.sym} 2720 280 0 0 {name=l79 sig_type=std_logic lab=sd2}
C {lab_pin.sym} 2720 250 0 0 {name=l80 sig_type=std_logic lab=vss}
T {3u/2u x4: lower halves of 4 self-cascoded 5 uA units of the dn array} 2740 295 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=MNKD2 l=0.13u w=8u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l81 sig_type=std_logic lab=sd2}
C {lab_pin.sym} -20 500 0 0 {name=l82 sig_type=std_logic lab=code2}
C {lab_pin.sym} 20 530 0 0 {name=l83 sig_type=std_logic lab=nf}
C {lab_pin.sym} 20 500 0 0 {name=l84 sig_type=std_logic lab=vss}
T {8u x4: code switch, under 1 mV at 5 uA a unit, so the iref diode needs no copy of it; one per array, as a shared switch lets current pass between the arrays through an idle bit} 40 545 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 500 0 0 {name=MNLU3 l=2u w=3u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 470 0 0 {name=l85 sig_type=std_logic lab=nu}
C {lab_pin.sym} 280 500 0 0 {name=l86 sig_type=std_logic lab=ng}
C {lab_pin.sym} 320 530 0 0 {name=l87 sig_type=std_logic lab=su3}
C {lab_pin.sym} 320 500 0 0 {name=l88 sig_type=std_logic lab=vss}
T {3u/2u x8: lower halves of 8 self-cascoded 5 uA units of the up array} 340 545 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 500 0 0 {name=MNKU3 l=0.13u w=8u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 470 0 0 {name=l89 sig_type=std_logic lab=su3}
C {lab_pin.sym} 580 500 0 0 {name=l90 sig_type=std_logic lab=code3}
C {lab_pin.sym} 620 530 0 0 {name=l91 sig_type=std_logic lab=nf}
C {lab_pin.sym} 620 500 0 0 {name=l92 sig_type=std_logic lab=vss}
T {8u x8: code switch, under 1 mV at 5 uA a unit, so the iref diode needs no copy of it; one per array, as a shared switch lets current pass between the arrays through an idle bit} 640 545 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 500 0 0 {name=MNLD3 l=2u w=3u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 470 0 0 {name=l93 sig_type=std_logic lab=nd}
C {lab_pin.sym} 880 500 0 0 {name=l94 sig_type=std_logic lab=ng}
C {lab_pin.sym} 920 530 0 0 {name=l95 sig_type=std_logic lab=sd3}
C {lab_pin.sym} 920 500 0 0 {name=l96 sig_type=std_logic lab=vss}
T {3u/2u x8: lower halves of 8 self-cascoded 5 uA units of the dn array} 940 545 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 500 0 0 {name=MNKD3 l=0.13u w=8u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 470 0 0 {name=l97 sig_type=std_logic lab=sd3}
C {lab_pin.sym} 1180 500 0 0 {name=l98 sig_type=std_logic lab=code3}
C {lab_pin.sym} 1220 530 0 0 {name=l99 sig_type=std_logic lab=nf}
C {lab_pin.sym} 1220 500 0 0 {name=l100 sig_type=std_logic lab=vss}
T {8u x8: code switch, under 1 mV at 5 uA a unit, so the iref diode needs no copy of it; one per array, as a shared switch lets current pass between the arrays through an idle bit} 1240 545 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 500 0 0 {name=MNUU l=0.5u w=24u ng=1 m=15 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 470 0 0 {name=l101 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1480 500 0 0 {name=l102 sig_type=std_logic lab=ng}
C {lab_pin.sym} 1520 530 0 0 {name=l103 sig_type=std_logic lab=nu}
C {lab_pin.sym} 1520 500 0 0 {name=l104 sig_type=std_logic lab=vss}
T {24u/0.5u x15: upper half shared by the up array; wider than the running units at low codes, as in the dn array} 1540 545 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 500 0 0 {name=MNUD l=0.5u w=24u ng=1 m=15 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 470 0 0 {name=l105 sig_type=std_logic lab=tdn}
C {lab_pin.sym} 1780 500 0 0 {name=l106 sig_type=std_logic lab=ng}
C {lab_pin.sym} 1820 530 0 0 {name=l107 sig_type=std_logic lab=nd}
C {lab_pin.sym} 1820 500 0 0 {name=l108 sig_type=std_logic lab=vss}
T {24u/0.5u x15: same as MNUU, so both arrays move alike with the code} 1840 545 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 500 0 0 {name=MPD l=3u w=10.09u ng=1 m=15 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 530 0 0 {name=l109 sig_type=std_logic lab=pd}
C {lab_pin.sym} 2080 500 0 0 {name=l110 sig_type=std_logic lab=pd}
C {lab_pin.sym} 2120 470 0 0 {name=l111 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 500 0 0 {name=l112 sig_type=std_logic lab=vdd}
T {10.09u/3u x15: diode of the up mirror, 0.9% wider than MPO to cancel the up array's higher drain voltage} 2140 545 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 500 0 0 {name=MPO l=3u w=10u ng=1 m=15 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 530 0 0 {name=l113 sig_type=std_logic lab=tup}
C {lab_pin.sym} 2380 500 0 0 {name=l114 sig_type=std_logic lab=pd}
C {lab_pin.sym} 2420 470 0 0 {name=l115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2420 500 0 0 {name=l116 sig_type=std_logic lab=vdd}
T {10u/3u x15: up current, 3u long for output resistance in weak inversion, narrow for little drain leakage at 125 C} 2440 545 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 500 0 0 {name=MNSO l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 470 0 0 {name=l117 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 2680 500 0 0 {name=l118 sig_type=std_logic lab=dn}
C {lab_pin.sym} 2720 530 0 0 {name=l119 sig_type=std_logic lab=tdn}
C {lab_pin.sym} 2720 500 0 0 {name=l120 sig_type=std_logic lab=vss}
T {8u: 75 uA with about 15 mV drop at the slow corner, keeps the sink compliant at 0.25 V} 2740 545 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 750 0 0 {name=MNSD l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 720 0 0 {name=l121 sig_type=std_logic lab=dump}
C {lab_pin.sym} -20 750 0 0 {name=l122 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 20 780 0 0 {name=l123 sig_type=std_logic lab=tdn}
C {lab_pin.sym} 20 750 0 0 {name=l124 sig_type=std_logic lab=vss}
T {8u: equal to MNSO so the array sees the same drop either way} 40 795 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 750 0 0 {name=MPSO l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 780 0 0 {name=l125 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 280 750 0 0 {name=l126 sig_type=std_logic lab=upb}
C {lab_pin.sym} 320 720 0 0 {name=l127 sig_type=std_logic lab=tup}
C {lab_pin.sym} 320 750 0 0 {name=l128 sig_type=std_logic lab=vdd}
T {8u: 75 uA with about 20 mV drop, the source has headroom to spare} 340 795 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 750 0 0 {name=MPSD l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 780 0 0 {name=l129 sig_type=std_logic lab=dump}
C {lab_pin.sym} 580 750 0 0 {name=l130 sig_type=std_logic lab=up}
C {lab_pin.sym} 620 720 0 0 {name=l131 sig_type=std_logic lab=tup}
C {lab_pin.sym} 620 750 0 0 {name=l132 sig_type=std_logic lab=vdd}
T {8u: equal to MPSO} 640 795 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 750 0 0 {name=MNTN l=2u w=3u ng=1 m=20 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 720 0 0 {name=l133 sig_type=std_logic lab=tn}
C {lab_pin.sym} 880 750 0 0 {name=l134 sig_type=std_logic lab=iref}
C {lab_pin.sym} 920 780 0 0 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 750 0 0 {name=l136 sig_type=std_logic lab=vss}
T {3u/2u x20: about 100 uA NMOS-pair tail, its exact value does not matter} 940 795 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 750 0 0 {name=MNIA l=0.5u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 720 0 0 {name=l137 sig_type=std_logic lab=xa}
C {lab_pin.sym} 1180 750 0 0 {name=l138 sig_type=std_logic lab=ain}
C {lab_pin.sym} 1220 780 0 0 {name=l139 sig_type=std_logic lab=tn}
C {lab_pin.sym} 1220 750 0 0 {name=l140 sig_type=std_logic lab=vss}
T {10u/0.5u: near weak inversion so the pair works from 0.45 V} 1240 795 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 750 0 0 {name=MNIB l=0.5u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 720 0 0 {name=l141 sig_type=std_logic lab=dump}
C {lab_pin.sym} 1480 750 0 0 {name=l142 sig_type=std_logic lab=dump}
C {lab_pin.sym} 1520 780 0 0 {name=l143 sig_type=std_logic lab=tn}
C {lab_pin.sym} 1520 750 0 0 {name=l144 sig_type=std_logic lab=vss}
T {10u/0.5u: matches MNIA, output side} 1540 795 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 750 0 0 {name=MPLA l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 780 0 0 {name=l145 sig_type=std_logic lab=xa}
C {lab_pin.sym} 1780 750 0 0 {name=l146 sig_type=std_logic lab=xa}
C {lab_pin.sym} 1820 720 0 0 {name=l147 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 750 0 0 {name=l148 sig_type=std_logic lab=vdd}
T {10u/1u: mirror load of the NMOS pair, 1u for matching} 1840 795 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 750 0 0 {name=MPLB l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 780 0 0 {name=l149 sig_type=std_logic lab=dump}
C {lab_pin.sym} 2080 750 0 0 {name=l150 sig_type=std_logic lab=xa}
C {lab_pin.sym} 2120 720 0 0 {name=l151 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 750 0 0 {name=l152 sig_type=std_logic lab=vdd}
T {10u/1u: matches MPLA} 2140 795 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 750 0 0 {name=MPTP l=2u w=8u ng=1 m=20 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 780 0 0 {name=l153 sig_type=std_logic lab=tp}
C {lab_pin.sym} 2380 750 0 0 {name=l154 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 2420 720 0 0 {name=l155 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2420 750 0 0 {name=l156 sig_type=std_logic lab=vdd}
T {8u/2u x20: 100 uA PMOS-pair tail} 2440 795 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 750 0 0 {name=MPIA l=0.5u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 780 0 0 {name=l157 sig_type=std_logic lab=ya}
C {lab_pin.sym} 2680 750 0 0 {name=l158 sig_type=std_logic lab=ain}
C {lab_pin.sym} 2720 720 0 0 {name=l159 sig_type=std_logic lab=tp}
C {lab_pin.sym} 2720 750 0 0 {name=l160 sig_type=std_logic lab=vdd}
T {20u/0.5u: PMOS pair takes over below about 0.55 V} 2740 795 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MPIB l=0.5u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1030 0 0 {name=l161 sig_type=std_logic lab=dump}
C {lab_pin.sym} -20 1000 0 0 {name=l162 sig_type=std_logic lab=dump}
C {lab_pin.sym} 20 970 0 0 {name=l163 sig_type=std_logic lab=tp}
C {lab_pin.sym} 20 1000 0 0 {name=l164 sig_type=std_logic lab=vdd}
T {20u/0.5u: matches MPIA, output side} 40 1045 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1000 0 0 {name=MNLA l=1u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 970 0 0 {name=l165 sig_type=std_logic lab=ya}
C {lab_pin.sym} 280 1000 0 0 {name=l166 sig_type=std_logic lab=ya}
C {lab_pin.sym} 320 1030 0 0 {name=l167 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 1000 0 0 {name=l168 sig_type=std_logic lab=vss}
T {5u/1u: mirror load of the PMOS pair} 340 1045 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1000 0 0 {name=MNLB l=1u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 970 0 0 {name=l169 sig_type=std_logic lab=dump}
C {lab_pin.sym} 580 1000 0 0 {name=l170 sig_type=std_logic lab=ya}
C {lab_pin.sym} 620 1030 0 0 {name=l171 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 1000 0 0 {name=l172 sig_type=std_logic lab=vss}
T {5u/1u: matches MNLA} 640 1045 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 900 1000 0 0 {name=CD model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
C {lab_pin.sym} 900 970 0 0 {name=l173 sig_type=std_logic lab=dump}
C {lab_pin.sym} 900 1030 0 0 {name=l174 sig_type=std_logic lab=vss}
T {25u x 25u, 0.94 pF: holds the dump node through a 75 uA pulse of 100 ps within 8 mV} 940 1045 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1000 0 0 {name=MNP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 970 0 0 {name=l175 sig_type=std_logic lab=presetb}
C {lab_pin.sym} 1180 1000 0 0 {name=l176 sig_type=std_logic lab=preset}
C {lab_pin.sym} 1220 1030 0 0 {name=l177 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 1000 0 0 {name=l178 sig_type=std_logic lab=vss}
T {0.5u: static control inverter} 1240 1045 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1000 0 0 {name=MPP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1030 0 0 {name=l179 sig_type=std_logic lab=presetb}
C {lab_pin.sym} 1480 1000 0 0 {name=l180 sig_type=std_logic lab=preset}
C {lab_pin.sym} 1520 970 0 0 {name=l181 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 1000 0 0 {name=l182 sig_type=std_logic lab=vdd}
T {1u: twice the NMOS} 1540 1045 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1000 0 0 {name=MNP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 970 0 0 {name=l183 sig_type=std_logic lab=ain}
C {lab_pin.sym} 1780 1000 0 0 {name=l184 sig_type=std_logic lab=presetb}
C {lab_pin.sym} 1820 1030 0 0 {name=l185 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1820 1000 0 0 {name=l186 sig_type=std_logic lab=vss}
T {1u: amplifier input follows vctrl, gate load only} 1840 1045 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1000 0 0 {name=MPP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1030 0 0 {name=l187 sig_type=std_logic lab=ain}
C {lab_pin.sym} 2080 1000 0 0 {name=l188 sig_type=std_logic lab=preset}
C {lab_pin.sym} 2120 970 0 0 {name=l189 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 2120 1000 0 0 {name=l190 sig_type=std_logic lab=vdd}
T {2u: PMOS half for the top of the window} 2140 1045 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1000 0 0 {name=MNP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 970 0 0 {name=l191 sig_type=std_logic lab=ain}
C {lab_pin.sym} 2380 1000 0 0 {name=l192 sig_type=std_logic lab=preset}
C {lab_pin.sym} 2420 1030 0 0 {name=l193 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 2420 1000 0 0 {name=l194 sig_type=std_logic lab=vss}
T {1u: NMOS alone passes vmid, below vdd/2 at every corner, onto a gate} 2440 1045 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 1000 0 0 {name=MNP3 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 970 0 0 {name=l195 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 2680 1000 0 0 {name=l196 sig_type=std_logic lab=preset}
C {lab_pin.sym} 2720 1030 0 0 {name=l197 sig_type=std_logic lab=dump}
C {lab_pin.sym} 2720 1000 0 0 {name=l198 sig_type=std_logic lab=vss}
T {8u: NMOS alone carries the amplifier current onto the filter, both sides end near vmid} 2740 1045 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 0 1250 0 0 {name=CW0 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 1220 0 0 {name=l199 sig_type=std_logic lab=nr}
C {lab_pin.sym} 0 1280 0 0 {name=l200 sig_type=std_logic lab=vss}
T {estimated wire load} 40 1295 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 300 1250 0 0 {name=CW1 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 300 1220 0 0 {name=l201 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 300 1280 0 0 {name=l202 sig_type=std_logic lab=vss}
T {estimated wire load} 340 1295 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 600 1250 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 600 1220 0 0 {name=l203 sig_type=std_logic lab=ng}
C {lab_pin.sym} 600 1280 0 0 {name=l204 sig_type=std_logic lab=vss}
T {estimated wire load} 640 1295 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 900 1250 0 0 {name=CW3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 900 1220 0 0 {name=l205 sig_type=std_logic lab=holdb}
C {lab_pin.sym} 900 1280 0 0 {name=l206 sig_type=std_logic lab=vss}
T {estimated wire load} 940 1295 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1200 1250 0 0 {name=CW4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1200 1220 0 0 {name=l207 sig_type=std_logic lab=nf}
C {lab_pin.sym} 1200 1280 0 0 {name=l208 sig_type=std_logic lab=vss}
T {estimated wire load} 1240 1295 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1500 1250 0 0 {name=CW5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1500 1220 0 0 {name=l209 sig_type=std_logic lab=nu}
C {lab_pin.sym} 1500 1280 0 0 {name=l210 sig_type=std_logic lab=vss}
T {estimated wire load} 1540 1295 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1800 1250 0 0 {name=CW6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1800 1220 0 0 {name=l211 sig_type=std_logic lab=su0}
C {lab_pin.sym} 1800 1280 0 0 {name=l212 sig_type=std_logic lab=vss}
T {estimated wire load} 1840 1295 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2100 1250 0 0 {name=CW7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2100 1220 0 0 {name=l213 sig_type=std_logic lab=nd}
C {lab_pin.sym} 2100 1280 0 0 {name=l214 sig_type=std_logic lab=vss}
T {estimated wire load} 2140 1295 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2400 1250 0 0 {name=CW8 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2400 1220 0 0 {name=l215 sig_type=std_logic lab=sd0}
C {lab_pin.sym} 2400 1280 0 0 {name=l216 sig_type=std_logic lab=vss}
T {estimated wire load} 2440 1295 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2700 1250 0 0 {name=CW9 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2700 1220 0 0 {name=l217 sig_type=std_logic lab=su1}
C {lab_pin.sym} 2700 1280 0 0 {name=l218 sig_type=std_logic lab=vss}
T {estimated wire load} 2740 1295 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 0 1500 0 0 {name=CW10 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 1470 0 0 {name=l219 sig_type=std_logic lab=sd1}
C {lab_pin.sym} 0 1530 0 0 {name=l220 sig_type=std_logic lab=vss}
T {estimated wire load} 40 1545 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 300 1500 0 0 {name=CW11 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 300 1470 0 0 {name=l221 sig_type=std_logic lab=su2}
C {lab_pin.sym} 300 1530 0 0 {name=l222 sig_type=std_logic lab=vss}
T {estimated wire load} 340 1545 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 600 1500 0 0 {name=CW12 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 600 1470 0 0 {name=l223 sig_type=std_logic lab=sd2}
C {lab_pin.sym} 600 1530 0 0 {name=l224 sig_type=std_logic lab=vss}
T {estimated wire load} 640 1545 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 900 1500 0 0 {name=CW13 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 900 1470 0 0 {name=l225 sig_type=std_logic lab=su3}
C {lab_pin.sym} 900 1530 0 0 {name=l226 sig_type=std_logic lab=vss}
T {estimated wire load} 940 1545 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1200 1500 0 0 {name=CW14 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1200 1470 0 0 {name=l227 sig_type=std_logic lab=sd3}
C {lab_pin.sym} 1200 1530 0 0 {name=l228 sig_type=std_logic lab=vss}
T {estimated wire load} 1240 1545 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1500 1500 0 0 {name=CW15 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1500 1470 0 0 {name=l229 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1500 1530 0 0 {name=l230 sig_type=std_logic lab=vss}
T {estimated wire load} 1540 1545 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1800 1500 0 0 {name=CW16 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1800 1470 0 0 {name=l231 sig_type=std_logic lab=tdn}
C {lab_pin.sym} 1800 1530 0 0 {name=l232 sig_type=std_logic lab=vss}
T {estimated wire load} 1840 1545 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2100 1500 0 0 {name=CW17 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 2100 1470 0 0 {name=l233 sig_type=std_logic lab=tup}
C {lab_pin.sym} 2100 1530 0 0 {name=l234 sig_type=std_logic lab=vss}
T {estimated wire load} 2140 1545 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2400 1500 0 0 {name=CW18 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 2400 1470 0 0 {name=l235 sig_type=std_logic lab=dump}
C {lab_pin.sym} 2400 1530 0 0 {name=l236 sig_type=std_logic lab=vss}
T {estimated wire load} 2440 1545 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2700 1500 0 0 {name=CW19 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2700 1470 0 0 {name=l237 sig_type=std_logic lab=tn}
C {lab_pin.sym} 2700 1530 0 0 {name=l238 sig_type=std_logic lab=vss}
T {estimated wire load} 2740 1545 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 0 1750 0 0 {name=CW20 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 1720 0 0 {name=l239 sig_type=std_logic lab=xa}
C {lab_pin.sym} 0 1780 0 0 {name=l240 sig_type=std_logic lab=vss}
T {estimated wire load} 40 1795 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 300 1750 0 0 {name=CW21 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 300 1720 0 0 {name=l241 sig_type=std_logic lab=ain}
C {lab_pin.sym} 300 1780 0 0 {name=l242 sig_type=std_logic lab=vss}
T {estimated wire load} 340 1795 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 600 1750 0 0 {name=CW22 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 600 1720 0 0 {name=l243 sig_type=std_logic lab=tp}
C {lab_pin.sym} 600 1780 0 0 {name=l244 sig_type=std_logic lab=vss}
T {estimated wire load} 640 1795 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 900 1750 0 0 {name=CW23 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 900 1720 0 0 {name=l245 sig_type=std_logic lab=ya}
C {lab_pin.sym} 900 1780 0 0 {name=l246 sig_type=std_logic lab=vss}
T {estimated wire load} 940 1795 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1200 1750 0 0 {name=CW24 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1200 1720 0 0 {name=l247 sig_type=std_logic lab=presetb}
C {lab_pin.sym} 1200 1780 0 0 {name=l248 sig_type=std_logic lab=vss}
T {estimated wire load} 1240 1795 0 0 0.15 0.15 {}
