v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p0 lab=ref}
C {ipin.sym} -400 40 0 0 {name=p1 lab=fb}
C {opin.sym} -400 80 0 0 {name=p2 lab=up}
C {opin.sym} -400 120 0 0 {name=p3 lab=upb}
C {opin.sym} -400 160 0 0 {name=p4 lab=dn}
C {opin.sym} -400 200 0 0 {name=p5 lab=dnb}
C {iopin.sym} -400 240 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 280 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPA1u l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=pa_u}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ref}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {0.5u: precharges the armed node while the clock is low} 40 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MPA2u l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 30 0 0 {name=l5 sig_type=std_logic lab=a_u}
C {lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=x_u}
C {lab_pin.sym} 320 -30 0 0 {name=l7 sig_type=std_logic lab=pa_u}
C {lab_pin.sym} 320 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {0.5u: series with MPA1, off while reset is active so it never fights the stack} 340 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MNA1u l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 sig_type=std_logic lab=a_u}
C {lab_pin.sym} 580 0 0 0 {name=l10 sig_type=std_logic lab=x_u}
C {lab_pin.sym} 620 30 0 0 {name=l11 sig_type=std_logic lab=na_u}
C {lab_pin.sym} 620 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {2u: reset stack, both sides fired disarms the node, wide so RB sets more of the pulse} 640 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MNA2u l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l13 sig_type=std_logic lab=na_u}
C {lab_pin.sym} 880 0 0 0 {name=l14 sig_type=std_logic lab=x_d}
C {lab_pin.sym} 920 30 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {2u: other half of the reset AND} 940 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MPBu l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l17 sig_type=std_logic lab=bp_u}
C {lab_pin.sym} 1180 0 0 0 {name=l18 sig_type=std_logic lab=a_u}
C {lab_pin.sym} 1220 -30 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 0 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {4u: restores b through RB, wide so RB sets the time} 1240 45 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1500 0 0 0 {name=RBu w=0.5u l=3.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -30 0 0 {name=l21 sig_type=std_logic lab=bp_u}
C {lab_pin.sym} 1500 30 0 0 {name=l22 sig_type=std_logic lab=b_u}
T {0.5u x 3.2u, 1.8 kohm: RC with the load of b spreads less over the corners than a gate, sized for a reset pulse of 85 to 143 ps} 1540 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MNB1u l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l23 sig_type=std_logic lab=b_u}
C {lab_pin.sym} 1780 0 0 0 {name=l24 sig_type=std_logic lab=ref}
C {lab_pin.sym} 1820 30 0 0 {name=l25 sig_type=std_logic lab=nb_u}
C {lab_pin.sym} 1820 0 0 0 {name=l26 sig_type=std_logic lab=vss}
T {1.5u: two in series discharge b on the active edge} 1840 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=MNB2u l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=l27 sig_type=std_logic lab=nb_u}
C {lab_pin.sym} 2080 0 0 0 {name=l28 sig_type=std_logic lab=a_u}
C {lab_pin.sym} 2120 30 0 0 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 0 0 0 {name=l30 sig_type=std_logic lab=vss}
T {1.5u: matches MNB1} 2140 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=MNXu l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 0 {name=l31 sig_type=std_logic lab=x_u}
C {lab_pin.sym} -20 250 0 0 {name=l32 sig_type=std_logic lab=b_u}
C {lab_pin.sym} 20 280 0 0 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 250 0 0 {name=l34 sig_type=std_logic lab=vss}
T {0.5u: reset inverter, light load on the dynamic node} 40 295 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 250 0 0 {name=MPXu l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 280 0 0 {name=l35 sig_type=std_logic lab=x_u}
C {lab_pin.sym} 280 250 0 0 {name=l36 sig_type=std_logic lab=b_u}
C {lab_pin.sym} 320 220 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 250 0 0 {name=l38 sig_type=std_logic lab=vdd}
T {2u: fast rise starts the reset} 340 295 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 250 0 0 {name=MNPu l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 220 0 0 {name=l39 sig_type=std_logic lab=p_u}
C {lab_pin.sym} 580 250 0 0 {name=l40 sig_type=std_logic lab=b_u}
C {lab_pin.sym} 620 280 0 0 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 250 0 0 {name=l42 sig_type=std_logic lab=vss}
T {3u: first output stage; as wide as its PMOS, so it trips early on the slow restore of b and ends the pulse sooner} 640 295 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 250 0 0 {name=MPPu l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 280 0 0 {name=l43 sig_type=std_logic lab=p_u}
C {lab_pin.sym} 880 250 0 0 {name=l44 sig_type=std_logic lab=b_u}
C {lab_pin.sym} 920 220 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 250 0 0 {name=l46 sig_type=std_logic lab=vdd}
T {3u: equal to the NMOS, see MNP} 940 295 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 250 0 0 {name=MNQu l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 220 0 0 {name=l47 sig_type=std_logic lab=upb}
C {lab_pin.sym} 1180 250 0 0 {name=l48 sig_type=std_logic lab=p_u}
C {lab_pin.sym} 1220 280 0 0 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 250 0 0 {name=l50 sig_type=std_logic lab=vss}
T {3u: complement output, drives a pump switch gate and the true output stage} 1240 295 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 250 0 0 {name=MPQu l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 280 0 0 {name=l51 sig_type=std_logic lab=upb}
C {lab_pin.sym} 1480 250 0 0 {name=l52 sig_type=std_logic lab=p_u}
C {lab_pin.sym} 1520 220 0 0 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 250 0 0 {name=l54 sig_type=std_logic lab=vdd}
T {6u: twice the NMOS} 1540 295 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 250 0 0 {name=MNOu l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 220 0 0 {name=l55 sig_type=std_logic lab=up}
C {lab_pin.sym} 1780 250 0 0 {name=l56 sig_type=std_logic lab=upb}
C {lab_pin.sym} 1820 280 0 0 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 250 0 0 {name=l58 sig_type=std_logic lab=vss}
T {2u: true output, one stage after the complement, drives a pump switch gate and lockdet} 1840 295 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 250 0 0 {name=MPOu l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 280 0 0 {name=l59 sig_type=std_logic lab=up}
C {lab_pin.sym} 2080 250 0 0 {name=l60 sig_type=std_logic lab=upb}
C {lab_pin.sym} 2120 220 0 0 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 250 0 0 {name=l62 sig_type=std_logic lab=vdd}
T {4u: twice the NMOS} 2140 295 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=MPA1d l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 530 0 0 {name=l63 sig_type=std_logic lab=pa_d}
C {lab_pin.sym} -20 500 0 0 {name=l64 sig_type=std_logic lab=fb}
C {lab_pin.sym} 20 470 0 0 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 500 0 0 {name=l66 sig_type=std_logic lab=vdd}
T {0.5u: precharges the armed node while the clock is low} 40 545 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 500 0 0 {name=MPA2d l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 530 0 0 {name=l67 sig_type=std_logic lab=a_d}
C {lab_pin.sym} 280 500 0 0 {name=l68 sig_type=std_logic lab=x_d}
C {lab_pin.sym} 320 470 0 0 {name=l69 sig_type=std_logic lab=pa_d}
C {lab_pin.sym} 320 500 0 0 {name=l70 sig_type=std_logic lab=vdd}
T {0.5u: series with MPA1, off while reset is active so it never fights the stack} 340 545 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 500 0 0 {name=MNA1d l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 470 0 0 {name=l71 sig_type=std_logic lab=a_d}
C {lab_pin.sym} 580 500 0 0 {name=l72 sig_type=std_logic lab=x_d}
C {lab_pin.sym} 620 530 0 0 {name=l73 sig_type=std_logic lab=na_d}
C {lab_pin.sym} 620 500 0 0 {name=l74 sig_type=std_logic lab=vss}
T {2u: reset stack, both sides fired disarms the node, wide so RB sets more of the pulse} 640 545 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 500 0 0 {name=MNA2d l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 470 0 0 {name=l75 sig_type=std_logic lab=na_d}
C {lab_pin.sym} 880 500 0 0 {name=l76 sig_type=std_logic lab=x_u}
C {lab_pin.sym} 920 530 0 0 {name=l77 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 500 0 0 {name=l78 sig_type=std_logic lab=vss}
T {2u: other half of the reset AND} 940 545 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 500 0 0 {name=MPBd l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 530 0 0 {name=l79 sig_type=std_logic lab=bp_d}
C {lab_pin.sym} 1180 500 0 0 {name=l80 sig_type=std_logic lab=a_d}
C {lab_pin.sym} 1220 470 0 0 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 500 0 0 {name=l82 sig_type=std_logic lab=vdd}
T {4u: restores b through RB, wide so RB sets the time} 1240 545 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1500 500 0 0 {name=RBd w=0.5u l=3.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 470 0 0 {name=l83 sig_type=std_logic lab=bp_d}
C {lab_pin.sym} 1500 530 0 0 {name=l84 sig_type=std_logic lab=b_d}
T {0.5u x 3.2u, 1.8 kohm: RC with the load of b spreads less over the corners than a gate, sized for a reset pulse of 85 to 143 ps} 1540 545 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 500 0 0 {name=MNB1d l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 470 0 0 {name=l85 sig_type=std_logic lab=b_d}
C {lab_pin.sym} 1780 500 0 0 {name=l86 sig_type=std_logic lab=fb}
C {lab_pin.sym} 1820 530 0 0 {name=l87 sig_type=std_logic lab=nb_d}
C {lab_pin.sym} 1820 500 0 0 {name=l88 sig_type=std_logic lab=vss}
T {1.5u: two in series discharge b on the active edge} 1840 545 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 500 0 0 {name=MNB2d l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 470 0 0 {name=l89 sig_type=std_logic lab=nb_d}
C {lab_pin.sym} 2080 500 0 0 {name=l90 sig_type=std_logic lab=a_d}
C {lab_pin.sym} 2120 530 0 0 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 500 0 0 {name=l92 sig_type=std_logic lab=vss}
T {1.5u: matches MNB1} 2140 545 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 750 0 0 {name=MNXd l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 720 0 0 {name=l93 sig_type=std_logic lab=x_d}
C {lab_pin.sym} -20 750 0 0 {name=l94 sig_type=std_logic lab=b_d}
C {lab_pin.sym} 20 780 0 0 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 750 0 0 {name=l96 sig_type=std_logic lab=vss}
T {0.5u: reset inverter, light load on the dynamic node} 40 795 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 750 0 0 {name=MPXd l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 780 0 0 {name=l97 sig_type=std_logic lab=x_d}
C {lab_pin.sym} 280 750 0 0 {name=l98 sig_type=std_logic lab=b_d}
C {lab_pin.sym} 320 720 0 0 {name=l99 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 750 0 0 {name=l100 sig_type=std_logic lab=vdd}
T {2u: fast rise starts the reset} 340 795 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 750 0 0 {name=MNPd l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 720 0 0 {name=l101 sig_type=std_logic lab=p_d}
C {lab_pin.sym} 580 750 0 0 {name=l102 sig_type=std_logic lab=b_d}
C {lab_pin.sym} 620 780 0 0 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 750 0 0 {name=l104 sig_type=std_logic lab=vss}
T {3u: first output stage; as wide as its PMOS, so it trips early on the slow restore of b and ends the pulse sooner} 640 795 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 750 0 0 {name=MPPd l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 780 0 0 {name=l105 sig_type=std_logic lab=p_d}
C {lab_pin.sym} 880 750 0 0 {name=l106 sig_type=std_logic lab=b_d}
C {lab_pin.sym} 920 720 0 0 {name=l107 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 750 0 0 {name=l108 sig_type=std_logic lab=vdd}
T {3u: equal to the NMOS, see MNP} 940 795 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 750 0 0 {name=MNQd l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 720 0 0 {name=l109 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 1180 750 0 0 {name=l110 sig_type=std_logic lab=p_d}
C {lab_pin.sym} 1220 780 0 0 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 750 0 0 {name=l112 sig_type=std_logic lab=vss}
T {3u: complement output, drives a pump switch gate and the true output stage} 1240 795 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 750 0 0 {name=MPQd l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 780 0 0 {name=l113 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 1480 750 0 0 {name=l114 sig_type=std_logic lab=p_d}
C {lab_pin.sym} 1520 720 0 0 {name=l115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 750 0 0 {name=l116 sig_type=std_logic lab=vdd}
T {6u: twice the NMOS} 1540 795 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 750 0 0 {name=MNOd l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 720 0 0 {name=l117 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1780 750 0 0 {name=l118 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 1820 780 0 0 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 750 0 0 {name=l120 sig_type=std_logic lab=vss}
T {2u: true output, one stage after the complement, drives a pump switch gate and lockdet} 1840 795 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 750 0 0 {name=MPOd l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 780 0 0 {name=l121 sig_type=std_logic lab=dn}
C {lab_pin.sym} 2080 750 0 0 {name=l122 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 2120 720 0 0 {name=l123 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 750 0 0 {name=l124 sig_type=std_logic lab=vdd}
T {4u: twice the NMOS} 2140 795 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 0 1000 0 0 {name=CW0 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 970 0 0 {name=l125 sig_type=std_logic lab=pa_u}
C {lab_pin.sym} 0 1030 0 0 {name=l126 sig_type=std_logic lab=vss}
T {estimated wire load} 40 1045 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 300 1000 0 0 {name=CW1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 300 970 0 0 {name=l127 sig_type=std_logic lab=a_u}
C {lab_pin.sym} 300 1030 0 0 {name=l128 sig_type=std_logic lab=vss}
T {estimated wire load} 340 1045 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 600 1000 0 0 {name=CW2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 600 970 0 0 {name=l129 sig_type=std_logic lab=x_u}
C {lab_pin.sym} 600 1030 0 0 {name=l130 sig_type=std_logic lab=vss}
T {estimated wire load} 640 1045 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 900 1000 0 0 {name=CW3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 900 970 0 0 {name=l131 sig_type=std_logic lab=na_u}
C {lab_pin.sym} 900 1030 0 0 {name=l132 sig_type=std_logic lab=vss}
T {estimated wire load} 940 1045 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1200 1000 0 0 {name=CW4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1200 970 0 0 {name=l133 sig_type=std_logic lab=x_d}
C {lab_pin.sym} 1200 1030 0 0 {name=l134 sig_type=std_logic lab=vss}
T {estimated wire load} 1240 1045 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1500 1000 0 0 {name=CW5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1500 970 0 0 {name=l135 sig_type=std_logic lab=bp_u}
C {lab_pin.sym} 1500 1030 0 0 {name=l136 sig_type=std_logic lab=vss}
T {estimated wire load} 1540 1045 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1800 1000 0 0 {name=CW6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1800 970 0 0 {name=l137 sig_type=std_logic lab=b_u}
C {lab_pin.sym} 1800 1030 0 0 {name=l138 sig_type=std_logic lab=vss}
T {estimated wire load} 1840 1045 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2100 1000 0 0 {name=CW7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2100 970 0 0 {name=l139 sig_type=std_logic lab=nb_u}
C {lab_pin.sym} 2100 1030 0 0 {name=l140 sig_type=std_logic lab=vss}
T {estimated wire load} 2140 1045 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 0 1250 0 0 {name=CW8 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 1220 0 0 {name=l141 sig_type=std_logic lab=p_u}
C {lab_pin.sym} 0 1280 0 0 {name=l142 sig_type=std_logic lab=vss}
T {estimated wire load} 40 1295 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 300 1250 0 0 {name=CW9 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 300 1220 0 0 {name=l143 sig_type=std_logic lab=pa_d}
C {lab_pin.sym} 300 1280 0 0 {name=l144 sig_type=std_logic lab=vss}
T {estimated wire load} 340 1295 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 600 1250 0 0 {name=CW10 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 600 1220 0 0 {name=l145 sig_type=std_logic lab=a_d}
C {lab_pin.sym} 600 1280 0 0 {name=l146 sig_type=std_logic lab=vss}
T {estimated wire load} 640 1295 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 900 1250 0 0 {name=CW11 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 900 1220 0 0 {name=l147 sig_type=std_logic lab=na_d}
C {lab_pin.sym} 900 1280 0 0 {name=l148 sig_type=std_logic lab=vss}
T {estimated wire load} 940 1295 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1200 1250 0 0 {name=CW12 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1200 1220 0 0 {name=l149 sig_type=std_logic lab=bp_d}
C {lab_pin.sym} 1200 1280 0 0 {name=l150 sig_type=std_logic lab=vss}
T {estimated wire load} 1240 1295 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1500 1250 0 0 {name=CW13 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1500 1220 0 0 {name=l151 sig_type=std_logic lab=b_d}
C {lab_pin.sym} 1500 1280 0 0 {name=l152 sig_type=std_logic lab=vss}
T {estimated wire load} 1540 1295 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1800 1250 0 0 {name=CW14 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1800 1220 0 0 {name=l153 sig_type=std_logic lab=nb_d}
C {lab_pin.sym} 1800 1280 0 0 {name=l154 sig_type=std_logic lab=vss}
T {estimated wire load} 1840 1295 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2100 1250 0 0 {name=CW15 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2100 1220 0 0 {name=l155 sig_type=std_logic lab=p_d}
C {lab_pin.sym} 2100 1280 0 0 {name=l156 sig_type=std_logic lab=vss}
T {estimated wire load} 2140 1295 0 0 0.15 0.15 {}
