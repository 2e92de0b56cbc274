v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 60 170 0 0 {name=p0 lab=ref}
C {ipin.sym} 60 1270 0 0 {name=p1 lab=fb}
C {ipin.sym} 60 80 0 0 {name=p2 lab=hold}
C {opin.sym} 3350 470 0 0 {name=p3 lab=up}
C {opin.sym} 3350 130 0 0 {name=p4 lab=upb}
C {opin.sym} 3350 1570 0 0 {name=p5 lab=dn}
C {opin.sym} 3350 1230 0 0 {name=p6 lab=dnb}
C {iopin.sym} 60 0 0 1 {name=p7 lab=vdd}
C {iopin.sym} 60 600 0 1 {name=p8 lab=vss}
N 60 0 3260 0 {}
N 60 600 1400 600 {}
N 2100 260 3260 260 {}
C {lab_pin.sym} 3260 260 0 1 {name=l1 sig_type=std_logic lab=vss}
N 2550 340 3260 340 {}
N 2550 600 3260 600 {}
C {lab_pin.sym} 3260 340 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3260 600 0 1 {name=l3 sig_type=std_logic lab=vss}
N 2100 680 3260 680 {}
N 2100 940 3260 940 {}
C {lab_pin.sym} 3260 680 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3260 940 0 1 {name=l5 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 80 0 0 {name=MPHu l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 170 0 0 {name=MPA1u l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 260 0 0 {name=MPA2u l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 380 0 0 {name=MNA1u l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 470 0 0 {name=MNA2u l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 320 50 320 0 {}
N 320 110 320 140 {}
N 320 200 320 230 {}
N 320 290 320 350 {}
N 320 410 320 440 {}
N 320 500 320 600 {}
N 320 80 400 80 {}
C {lab_pin.sym} 400 80 0 1 {name=l6 sig_type=std_logic lab=vdd}
N 320 170 400 170 {}
C {lab_pin.sym} 400 170 0 1 {name=l7 sig_type=std_logic lab=vdd}
N 320 260 400 260 {}
C {lab_pin.sym} 400 260 0 1 {name=l8 sig_type=std_logic lab=vdd}
N 320 380 400 380 {}
C {lab_pin.sym} 400 380 0 1 {name=l9 sig_type=std_logic lab=vss}
N 320 470 400 470 {}
C {lab_pin.sym} 400 470 0 1 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 260 0 0 {name=l11 sig_type=std_logic lab=x_u}
C {lab_pin.sym} 280 380 0 0 {name=l12 sig_type=std_logic lab=xd_u}
C {lab_pin.sym} 280 470 0 0 {name=l13 sig_type=std_logic lab=xd_d}
N 60 170 280 170 {}
N 60 80 280 80 {}
N 320 125 500 125 {}
C {lab_wire.sym} 440 125 0 0 {name=l14 sig_type=std_logic lab=ph_u}
C {sg13g2_pr/cap_cpara.sym} 500 155 0 0 {name=CWh1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 500 185 0 0 {name=l15 sig_type=std_logic lab=vss}
N 320 215 500 215 {}
C {lab_wire.sym} 440 215 0 0 {name=l16 sig_type=std_logic lab=pa_u}
C {sg13g2_pr/cap_cpara.sym} 500 245 0 0 {name=CW0 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 500 275 0 0 {name=l17 sig_type=std_logic lab=vss}
N 320 425 500 425 {}
C {lab_wire.sym} 440 425 0 0 {name=l18 sig_type=std_logic lab=na_u}
C {sg13g2_pr/cap_cpara.sym} 500 455 0 0 {name=CW3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 500 485 0 0 {name=l19 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 500 350 0 0 {name=CW1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 500 380 0 0 {name=l20 sig_type=std_logic lab=vss}
N 320 320 1220 320 {}
C {lab_wire.sym} 840 320 0 0 {name=l21 sig_type=std_logic lab=a_u}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 420 0 0 {name=MNHu l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 920 390 920 320 {}
N 920 450 920 600 {}
C {lab_pin.sym} 880 420 0 0 {name=l22 sig_type=std_logic lab=hold}
N 920 420 1000 420 {}
C {lab_pin.sym} 1000 420 0 1 {name=l23 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 170 0 0 {name=MPBu l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1320 260 0 0 {name=RBu w=0.5u l=0.5u model=rppd body=vss spiceprefix=X b=0 m=1 value=397}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 380 0 0 {name=MNB1u l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 470 0 0 {name=MNB2u l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1320 140 1320 0 {}
N 1320 200 1320 230 {}
N 1320 290 1320 350 {}
N 1320 410 1320 440 {}
N 1320 500 1320 600 {}
N 1320 170 1400 170 {}
C {lab_pin.sym} 1400 170 0 1 {name=l24 sig_type=std_logic lab=vdd}
N 1320 380 1400 380 {}
C {lab_pin.sym} 1400 380 0 1 {name=l25 sig_type=std_logic lab=vss}
N 1320 470 1400 470 {}
C {lab_pin.sym} 1400 470 0 1 {name=l26 sig_type=std_logic lab=vss}
N 1280 170 1220 170 {}
N 1220 170 1220 470 {}
N 1220 470 1280 470 {}
C {lab_pin.sym} 1280 380 0 0 {name=l27 sig_type=std_logic lab=ref}
N 1320 215 1500 215 {}
C {lab_wire.sym} 1440 215 0 0 {name=l28 sig_type=std_logic lab=bp_u}
C {sg13g2_pr/cap_cpara.sym} 1500 245 0 0 {name=CW5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1500 275 0 0 {name=l29 sig_type=std_logic lab=vss}
N 1320 425 1500 425 {}
C {lab_wire.sym} 1440 425 0 0 {name=l30 sig_type=std_logic lab=nb_u}
C {sg13g2_pr/cap_cpara.sym} 1500 455 0 0 {name=CW7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1500 485 0 0 {name=l31 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 350 0 0 {name=CW6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1500 380 0 0 {name=l32 sig_type=std_logic lab=vss}
N 1320 320 2060 320 {}
C {lab_wire.sym} 2020 320 0 0 {name=l33 sig_type=std_logic lab=b_u}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 70 0 0 {name=MPPu l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 190 0 0 {name=MNPu l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2120 100 2120 160 {}
N 2080 70 2060 70 {}
N 2060 70 2060 190 {}
N 2060 190 2080 190 {}
N 2120 40 2120 0 {}
N 2120 220 2120 260 {}
N 2120 70 2200 70 {}
C {lab_pin.sym} 2200 70 0 1 {name=l34 sig_type=std_logic lab=vdd}
N 2120 190 2200 190 {}
C {lab_pin.sym} 2200 190 0 1 {name=l35 sig_type=std_logic lab=vss}
N 2120 130 2470 130 {}
C {lab_wire.sym} 2450 130 0 0 {name=l36 sig_type=std_logic lab=p_u}
C {sg13g2_pr/cap_cpara.sym} 2300 160 0 0 {name=CW8 model=cparasitic C=2f spiceprefix=X}
N 2300 190 2300 260 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2550 80 0 0 {name=MPTu l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2550 180 0 0 {name=MNTu l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2570 110 2570 150 {}
N 2570 50 2570 20 {}
N 2570 20 2470 20 {}
N 2470 20 2470 470 {}
N 2470 470 2510 470 {}
N 2570 210 2570 240 {}
N 2570 240 2470 240 {}
C {lab_pin.sym} 2530 80 0 0 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2530 180 0 0 {name=l38 sig_type=std_logic lab=vdd}
N 2570 80 2650 80 {}
C {lab_pin.sym} 2650 80 0 1 {name=l39 sig_type=std_logic lab=vdd}
N 2570 180 2650 180 {}
C {lab_pin.sym} 2650 180 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2550 410 0 0 {name=MPLu l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2550 530 0 0 {name=MNLu l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2570 440 2570 500 {}
N 2530 410 2510 410 {}
N 2510 410 2510 530 {}
N 2510 530 2530 530 {}
N 2570 380 2570 340 {}
N 2570 560 2570 600 {}
N 2570 410 2650 410 {}
C {lab_pin.sym} 2650 410 0 1 {name=l41 sig_type=std_logic lab=vdd}
N 2570 530 2650 530 {}
C {lab_pin.sym} 2650 530 0 1 {name=l42 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 70 0 0 {name=MPFu l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 190 0 0 {name=MNFu l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3020 100 3020 160 {}
N 2980 70 2960 70 {}
N 2960 70 2960 190 {}
N 2960 190 2980 190 {}
N 3020 40 3020 0 {}
N 3020 220 3020 260 {}
N 3020 70 3100 70 {}
C {lab_pin.sym} 3100 70 0 1 {name=l43 sig_type=std_logic lab=vdd}
N 3020 190 3100 190 {}
C {lab_pin.sym} 3100 190 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 410 0 0 {name=MPGu l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 530 0 0 {name=MNGu l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3020 440 3020 500 {}
N 2980 410 2960 410 {}
N 2960 410 2960 530 {}
N 2960 530 2980 530 {}
N 3020 380 3020 340 {}
N 3020 560 3020 600 {}
N 3020 410 3100 410 {}
C {lab_pin.sym} 3100 410 0 1 {name=l45 sig_type=std_logic lab=vdd}
N 3020 530 3100 530 {}
C {lab_pin.sym} 3100 530 0 1 {name=l46 sig_type=std_logic lab=vss}
N 2570 130 2960 130 {}
N 2570 470 2960 470 {}
C {lab_wire.sym} 2940 130 0 0 {name=l47 sig_type=std_logic lab=h_u}
C {lab_wire.sym} 2940 470 0 0 {name=l48 sig_type=std_logic lab=l_u}
C {sg13g2_pr/cap_cpara.sym} 2750 160 0 0 {name=CWhu model=cparasitic C=1f spiceprefix=X}
N 2750 190 2750 260 {}
C {sg13g2_pr/cap_cpara.sym} 2750 500 0 0 {name=CWlu model=cparasitic C=1f spiceprefix=X}
N 2750 530 2750 600 {}
N 3020 130 3350 130 {}
N 3020 470 3350 470 {}
N 2060 190 2060 750 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 750 0 0 {name=MPXu l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 870 0 0 {name=MNXu l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2120 780 2120 840 {}
N 2080 750 2060 750 {}
N 2060 750 2060 870 {}
N 2060 870 2080 870 {}
N 2120 720 2120 680 {}
N 2120 900 2120 940 {}
N 2120 750 2200 750 {}
C {lab_pin.sym} 2200 750 0 1 {name=l49 sig_type=std_logic lab=vdd}
N 2120 870 2200 870 {}
C {lab_pin.sym} 2200 870 0 1 {name=l50 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2550 750 0 0 {name=MPD1u l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2550 870 0 0 {name=MND1u l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2570 780 2570 840 {}
N 2530 750 2510 750 {}
N 2510 750 2510 870 {}
N 2510 870 2530 870 {}
N 2570 720 2570 680 {}
N 2570 900 2570 940 {}
N 2570 750 2650 750 {}
C {lab_pin.sym} 2650 750 0 1 {name=l51 sig_type=std_logic lab=vdd}
N 2570 870 2650 870 {}
C {lab_pin.sym} 2650 870 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 750 0 0 {name=MPD2u l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 870 0 0 {name=MND2u l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3020 780 3020 840 {}
N 2980 750 2960 750 {}
N 2960 750 2960 870 {}
N 2960 870 2980 870 {}
N 3020 720 3020 680 {}
N 3020 900 3020 940 {}
N 3020 750 3100 750 {}
C {lab_pin.sym} 3100 750 0 1 {name=l53 sig_type=std_logic lab=vdd}
N 3020 870 3100 870 {}
C {lab_pin.sym} 3100 870 0 1 {name=l54 sig_type=std_logic lab=vss}
N 2120 810 2510 810 {}
N 2570 810 2960 810 {}
N 3020 810 3350 810 {}
C {lab_pin.sym} 3350 810 0 1 {name=l55 sig_type=std_logic lab=xd_u}
C {lab_wire.sym} 2490 810 0 0 {name=l56 sig_type=std_logic lab=x_u}
C {lab_wire.sym} 2940 810 0 0 {name=l57 sig_type=std_logic lab=d1_u}
C {sg13g2_pr/cap_cpara.sym} 2300 840 0 0 {name=CW2 model=cparasitic C=2f spiceprefix=X}
N 2300 870 2300 940 {}
C {sg13g2_pr/cap_cpara.sym} 2750 840 0 0 {name=CWd1u model=cparasitic C=2f spiceprefix=X}
N 2750 870 2750 940 {}
C {sg13g2_pr/cap_cpara.sym} 3200 840 0 0 {name=CWd2u model=cparasitic C=2f spiceprefix=X}
N 3200 870 3200 940 {}
T {1u: opens the precharge path while hold is
high} 600 60 0 0 0.15 0.15 {}
T {0.5u: precharges the armed node while the
clock is low} 600 150 0 0 0.15 0.15 {}
T {0.5u: series with MPA1, off while reset is
active so it never fights the stack} 600 240 0 0 0.15 0.15 {}
T {2u: reset stack, both sides fired disarms
the node, wide so RB sets more of the pulse} 600 360 0 0 0.15 0.15 {}
T {2u: other half of the reset AND} 600 450 0 0 0.15 0.15 {}
T {0.5u: pulls the armed node low while
hold is high, so the detector sits
in reset and both pump currents stay
in the dump node} 1040 400 0 0 0.15 0.15 {}
T {4u: restores b through RB, wide so
RB sets the time} 1600 150 0 0 0.15 0.15 {}
T {0.5u x 0.5u: short restore path so b
returns from any level at the same
rate} 1600 240 0 0 0.15 0.15 {}
T {1.5u: two in series discharge b on
the active edge} 1600 360 0 0 0.15 0.15 {}
T {1.5u: matches MNB1} 1600 450 0 0 0.15 0.15 {}
T {2u/4u: p inverter driving the
splitter} 2260 60 0 0 0.15 0.15 {}
T {1u/2u: always-on transmission gate,
in-phase copy of p with about one
inverter's delay, wide enough to
drive the 4u/8u final inverter} 2710 40 0 0 0.15 0.15 {}
T {2u/4u: inverted copy of p, sized
with the transmission gate so that
both copies switch together into the
final inverters} 2710 400 0 0 0.15 0.15 {}
T {4u/8u: identical final inverters, so
up/upb and dn/dnb are complementary
pairs aligned in time, each driving
one steering switch gate with fast
edges} 3160 40 0 0 0.15 0.15 {}
T {0.5u/2u: reset inverter, light load
on the dynamic node, wide PMOS so a
fast rise starts the reset} 2260 720 0 0 0.15 0.15 {}
T {0.5u/1u: reset delay, the later
side's b node discharges fully
before reset, so both outputs end
together whichever input came first} 2710 700 0 0 0.15 0.15 {}
T {0.5u/1u: second half of the reset
delay} 3160 720 0 0 0.15 0.15 {}
T {4u/8u: same as MNF/MPF} 3160 380 0 0 0.15 0.15 {}
T {up half, from ref} 60 -170 0 0 0.5 0.5 {layer=4}
T {arming stack} 240 -70 0 0 0.4 0.4 {layer=4}
T {b node and its restore path} 1240 -70 0 0 0.4 0.4 {layer=4}
T {p inverter} 2040 -70 0 0 0.4 0.4 {layer=4}
T {splitter} 2450 -70 0 0 0.4 0.4 {layer=4}
T {final inverters} 2940 -70 0 0 0.4 0.4 {layer=4}
T {reset delay} 2040 610 0 0 0.4 0.4 {layer=4}
N 60 1100 3260 1100 {}
N 60 1700 1400 1700 {}
C {lab_pin.sym} 60 1100 0 0 {name=l58 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 60 1700 0 0 {name=l59 sig_type=std_logic lab=vss}
N 2100 1360 3260 1360 {}
C {lab_pin.sym} 3260 1360 0 1 {name=l60 sig_type=std_logic lab=vss}
N 2550 1440 3260 1440 {}
N 2550 1700 3260 1700 {}
C {lab_pin.sym} 3260 1440 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3260 1700 0 1 {name=l62 sig_type=std_logic lab=vss}
N 2100 1780 3260 1780 {}
N 2100 2040 3260 2040 {}
C {lab_pin.sym} 3260 1780 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3260 2040 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1180 0 0 {name=MPHd l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1270 0 0 {name=MPA1d l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1360 0 0 {name=MPA2d l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1480 0 0 {name=MNA1d l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1570 0 0 {name=MNA2d l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 320 1150 320 1100 {}
N 320 1210 320 1240 {}
N 320 1300 320 1330 {}
N 320 1390 320 1450 {}
N 320 1510 320 1540 {}
N 320 1600 320 1700 {}
N 320 1180 400 1180 {}
C {lab_pin.sym} 400 1180 0 1 {name=l65 sig_type=std_logic lab=vdd}
N 320 1270 400 1270 {}
C {lab_pin.sym} 400 1270 0 1 {name=l66 sig_type=std_logic lab=vdd}
N 320 1360 400 1360 {}
C {lab_pin.sym} 400 1360 0 1 {name=l67 sig_type=std_logic lab=vdd}
N 320 1480 400 1480 {}
C {lab_pin.sym} 400 1480 0 1 {name=l68 sig_type=std_logic lab=vss}
N 320 1570 400 1570 {}
C {lab_pin.sym} 400 1570 0 1 {name=l69 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 1360 0 0 {name=l70 sig_type=std_logic lab=x_d}
C {lab_pin.sym} 280 1480 0 0 {name=l71 sig_type=std_logic lab=xd_d}
C {lab_pin.sym} 280 1570 0 0 {name=l72 sig_type=std_logic lab=xd_u}
N 60 1270 280 1270 {}
C {lab_pin.sym} 280 1180 0 0 {name=l73 sig_type=std_logic lab=hold}
N 320 1225 500 1225 {}
C {lab_wire.sym} 440 1225 0 0 {name=l74 sig_type=std_logic lab=ph_d}
C {sg13g2_pr/cap_cpara.sym} 500 1255 0 0 {name=CWh2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 500 1285 0 0 {name=l75 sig_type=std_logic lab=vss}
N 320 1315 500 1315 {}
C {lab_wire.sym} 440 1315 0 0 {name=l76 sig_type=std_logic lab=pa_d}
C {sg13g2_pr/cap_cpara.sym} 500 1345 0 0 {name=CW9 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 500 1375 0 0 {name=l77 sig_type=std_logic lab=vss}
N 320 1525 500 1525 {}
C {lab_wire.sym} 440 1525 0 0 {name=l78 sig_type=std_logic lab=na_d}
C {sg13g2_pr/cap_cpara.sym} 500 1555 0 0 {name=CW11 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 500 1585 0 0 {name=l79 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 500 1450 0 0 {name=CW10 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 500 1480 0 0 {name=l80 sig_type=std_logic lab=vss}
N 320 1420 1220 1420 {}
C {lab_wire.sym} 840 1420 0 0 {name=l81 sig_type=std_logic lab=a_d}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1520 0 0 {name=MNHd l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 920 1490 920 1420 {}
N 920 1550 920 1700 {}
C {lab_pin.sym} 880 1520 0 0 {name=l82 sig_type=std_logic lab=hold}
N 920 1520 1000 1520 {}
C {lab_pin.sym} 1000 1520 0 1 {name=l83 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1270 0 0 {name=MPBd l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1320 1360 0 0 {name=RBd w=0.5u l=0.5u model=rppd body=vss spiceprefix=X b=0 m=1 value=397}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1480 0 0 {name=MNB1d l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1570 0 0 {name=MNB2d l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1320 1240 1320 1100 {}
N 1320 1300 1320 1330 {}
N 1320 1390 1320 1450 {}
N 1320 1510 1320 1540 {}
N 1320 1600 1320 1700 {}
N 1320 1270 1400 1270 {}
C {lab_pin.sym} 1400 1270 0 1 {name=l84 sig_type=std_logic lab=vdd}
N 1320 1480 1400 1480 {}
C {lab_pin.sym} 1400 1480 0 1 {name=l85 sig_type=std_logic lab=vss}
N 1320 1570 1400 1570 {}
C {lab_pin.sym} 1400 1570 0 1 {name=l86 sig_type=std_logic lab=vss}
N 1280 1270 1220 1270 {}
N 1220 1270 1220 1570 {}
N 1220 1570 1280 1570 {}
C {lab_pin.sym} 1280 1480 0 0 {name=l87 sig_type=std_logic lab=fb}
N 1320 1315 1500 1315 {}
C {lab_wire.sym} 1440 1315 0 0 {name=l88 sig_type=std_logic lab=bp_d}
C {sg13g2_pr/cap_cpara.sym} 1500 1345 0 0 {name=CW12 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1500 1375 0 0 {name=l89 sig_type=std_logic lab=vss}
N 1320 1525 1500 1525 {}
C {lab_wire.sym} 1440 1525 0 0 {name=l90 sig_type=std_logic lab=nb_d}
C {sg13g2_pr/cap_cpara.sym} 1500 1555 0 0 {name=CW14 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1500 1585 0 0 {name=l91 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 1450 0 0 {name=CW13 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1500 1480 0 0 {name=l92 sig_type=std_logic lab=vss}
N 1320 1420 2060 1420 {}
C {lab_wire.sym} 2020 1420 0 0 {name=l93 sig_type=std_logic lab=b_d}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1170 0 0 {name=MPPd l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1290 0 0 {name=MNPd l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2120 1200 2120 1260 {}
N 2080 1170 2060 1170 {}
N 2060 1170 2060 1290 {}
N 2060 1290 2080 1290 {}
N 2120 1140 2120 1100 {}
N 2120 1320 2120 1360 {}
N 2120 1170 2200 1170 {}
C {lab_pin.sym} 2200 1170 0 1 {name=l94 sig_type=std_logic lab=vdd}
N 2120 1290 2200 1290 {}
C {lab_pin.sym} 2200 1290 0 1 {name=l95 sig_type=std_logic lab=vss}
N 2120 1230 2470 1230 {}
C {lab_wire.sym} 2450 1230 0 0 {name=l96 sig_type=std_logic lab=p_d}
C {sg13g2_pr/cap_cpara.sym} 2300 1260 0 0 {name=CW15 model=cparasitic C=2f spiceprefix=X}
N 2300 1290 2300 1360 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2550 1180 0 0 {name=MPTd l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2550 1280 0 0 {name=MNTd l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2570 1210 2570 1250 {}
N 2570 1150 2570 1120 {}
N 2570 1120 2470 1120 {}
N 2470 1120 2470 1570 {}
N 2470 1570 2510 1570 {}
N 2570 1310 2570 1340 {}
N 2570 1340 2470 1340 {}
C {lab_pin.sym} 2530 1180 0 0 {name=l97 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2530 1280 0 0 {name=l98 sig_type=std_logic lab=vdd}
N 2570 1180 2650 1180 {}
C {lab_pin.sym} 2650 1180 0 1 {name=l99 sig_type=std_logic lab=vdd}
N 2570 1280 2650 1280 {}
C {lab_pin.sym} 2650 1280 0 1 {name=l100 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2550 1510 0 0 {name=MPLd l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2550 1630 0 0 {name=MNLd l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2570 1540 2570 1600 {}
N 2530 1510 2510 1510 {}
N 2510 1510 2510 1630 {}
N 2510 1630 2530 1630 {}
N 2570 1480 2570 1440 {}
N 2570 1660 2570 1700 {}
N 2570 1510 2650 1510 {}
C {lab_pin.sym} 2650 1510 0 1 {name=l101 sig_type=std_logic lab=vdd}
N 2570 1630 2650 1630 {}
C {lab_pin.sym} 2650 1630 0 1 {name=l102 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 1170 0 0 {name=MPFd l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 1290 0 0 {name=MNFd l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3020 1200 3020 1260 {}
N 2980 1170 2960 1170 {}
N 2960 1170 2960 1290 {}
N 2960 1290 2980 1290 {}
N 3020 1140 3020 1100 {}
N 3020 1320 3020 1360 {}
N 3020 1170 3100 1170 {}
C {lab_pin.sym} 3100 1170 0 1 {name=l103 sig_type=std_logic lab=vdd}
N 3020 1290 3100 1290 {}
C {lab_pin.sym} 3100 1290 0 1 {name=l104 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 1510 0 0 {name=MPGd l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 1630 0 0 {name=MNGd l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3020 1540 3020 1600 {}
N 2980 1510 2960 1510 {}
N 2960 1510 2960 1630 {}
N 2960 1630 2980 1630 {}
N 3020 1480 3020 1440 {}
N 3020 1660 3020 1700 {}
N 3020 1510 3100 1510 {}
C {lab_pin.sym} 3100 1510 0 1 {name=l105 sig_type=std_logic lab=vdd}
N 3020 1630 3100 1630 {}
C {lab_pin.sym} 3100 1630 0 1 {name=l106 sig_type=std_logic lab=vss}
N 2570 1230 2960 1230 {}
N 2570 1570 2960 1570 {}
C {lab_wire.sym} 2940 1230 0 0 {name=l107 sig_type=std_logic lab=h_d}
C {lab_wire.sym} 2940 1570 0 0 {name=l108 sig_type=std_logic lab=l_d}
C {sg13g2_pr/cap_cpara.sym} 2750 1260 0 0 {name=CWhd model=cparasitic C=1f spiceprefix=X}
N 2750 1290 2750 1360 {}
C {sg13g2_pr/cap_cpara.sym} 2750 1600 0 0 {name=CWld model=cparasitic C=1f spiceprefix=X}
N 2750 1630 2750 1700 {}
N 3020 1230 3350 1230 {}
N 3020 1570 3350 1570 {}
N 2060 1290 2060 1850 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1850 0 0 {name=MPXd l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1970 0 0 {name=MNXd l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2120 1880 2120 1940 {}
N 2080 1850 2060 1850 {}
N 2060 1850 2060 1970 {}
N 2060 1970 2080 1970 {}
N 2120 1820 2120 1780 {}
N 2120 2000 2120 2040 {}
N 2120 1850 2200 1850 {}
C {lab_pin.sym} 2200 1850 0 1 {name=l109 sig_type=std_logic lab=vdd}
N 2120 1970 2200 1970 {}
C {lab_pin.sym} 2200 1970 0 1 {name=l110 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2550 1850 0 0 {name=MPD1d l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2550 1970 0 0 {name=MND1d l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2570 1880 2570 1940 {}
N 2530 1850 2510 1850 {}
N 2510 1850 2510 1970 {}
N 2510 1970 2530 1970 {}
N 2570 1820 2570 1780 {}
N 2570 2000 2570 2040 {}
N 2570 1850 2650 1850 {}
C {lab_pin.sym} 2650 1850 0 1 {name=l111 sig_type=std_logic lab=vdd}
N 2570 1970 2650 1970 {}
C {lab_pin.sym} 2650 1970 0 1 {name=l112 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 1850 0 0 {name=MPD2d l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 1970 0 0 {name=MND2d l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3020 1880 3020 1940 {}
N 2980 1850 2960 1850 {}
N 2960 1850 2960 1970 {}
N 2960 1970 2980 1970 {}
N 3020 1820 3020 1780 {}
N 3020 2000 3020 2040 {}
N 3020 1850 3100 1850 {}
C {lab_pin.sym} 3100 1850 0 1 {name=l113 sig_type=std_logic lab=vdd}
N 3020 1970 3100 1970 {}
C {lab_pin.sym} 3100 1970 0 1 {name=l114 sig_type=std_logic lab=vss}
N 2120 1910 2510 1910 {}
N 2570 1910 2960 1910 {}
N 3020 1910 3350 1910 {}
C {lab_pin.sym} 3350 1910 0 1 {name=l115 sig_type=std_logic lab=xd_d}
C {lab_wire.sym} 2490 1910 0 0 {name=l116 sig_type=std_logic lab=x_d}
C {lab_wire.sym} 2940 1910 0 0 {name=l117 sig_type=std_logic lab=d1_d}
C {sg13g2_pr/cap_cpara.sym} 2300 1940 0 0 {name=CW4 model=cparasitic C=2f spiceprefix=X}
N 2300 1970 2300 2040 {}
C {sg13g2_pr/cap_cpara.sym} 2750 1940 0 0 {name=CWd1d model=cparasitic C=2f spiceprefix=X}
N 2750 1970 2750 2040 {}
C {sg13g2_pr/cap_cpara.sym} 3200 1940 0 0 {name=CWd2d model=cparasitic C=2f spiceprefix=X}
N 3200 1970 3200 2040 {}
T {1u: opens the precharge path while hold is
high} 600 1160 0 0 0.15 0.15 {}
T {0.5u: precharges the armed node while the
clock is low} 600 1250 0 0 0.15 0.15 {}
T {0.5u: series with MPA1, off while reset is
active so it never fights the stack} 600 1340 0 0 0.15 0.15 {}
T {2u: reset stack, both sides fired disarms
the node, wide so RB sets more of the pulse} 600 1460 0 0 0.15 0.15 {}
T {2u: other half of the reset AND} 600 1550 0 0 0.15 0.15 {}
T {0.5u: pulls the armed node low while
hold is high, so the detector sits
in reset and both pump currents stay
in the dump node} 1040 1500 0 0 0.15 0.15 {}
T {4u: restores b through RB, wide so
RB sets the time} 1600 1250 0 0 0.15 0.15 {}
T {0.5u x 0.5u: short restore path so b
returns from any level at the same
rate} 1600 1340 0 0 0.15 0.15 {}
T {1.5u: two in series discharge b on
the active edge} 1600 1460 0 0 0.15 0.15 {}
T {1.5u: matches MNB1} 1600 1550 0 0 0.15 0.15 {}
T {2u/4u: p inverter driving the
splitter} 2260 1160 0 0 0.15 0.15 {}
T {1u/2u: always-on transmission gate,
in-phase copy of p with about one
inverter's delay, wide enough to
drive the 4u/8u final inverter} 2710 1140 0 0 0.15 0.15 {}
T {2u/4u: inverted copy of p, sized
with the transmission gate so that
both copies switch together into the
final inverters} 2710 1500 0 0 0.15 0.15 {}
T {4u/8u: identical final inverters, so
up/upb and dn/dnb are complementary
pairs aligned in time, each driving
one steering switch gate with fast
edges} 3160 1140 0 0 0.15 0.15 {}
T {0.5u/2u: reset inverter, light load
on the dynamic node, wide PMOS so a
fast rise starts the reset} 2260 1820 0 0 0.15 0.15 {}
T {0.5u/1u: reset delay, the later
side's b node discharges fully
before reset, so both outputs end
together whichever input came first} 2710 1800 0 0 0.15 0.15 {}
T {0.5u/1u: second half of the reset
delay} 3160 1820 0 0 0.15 0.15 {}
T {4u/8u: same as MNF/MPF} 3160 1480 0 0 0.15 0.15 {}
T {down half, from fb} 60 930 0 0 0.5 0.5 {layer=4}
T {arming stack} 240 1030 0 0 0.4 0.4 {layer=4}
T {b node and its restore path} 1240 1030 0 0 0.4 0.4 {layer=4}
T {p inverter} 2040 1030 0 0 0.4 0.4 {layer=4}
T {splitter} 2450 1030 0 0 0.4 0.4 {layer=4}
T {final inverters} 2940 1030 0 0 0.4 0.4 {layer=4}
T {reset delay} 2040 1710 0 0 0.4 0.4 {layer=4}
