v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 60 300 0 0 {name=p0 lab=ck}
C {ipin.sym} 60 1300 0 0 {name=p1 lab=p}
C {ipin.sym} 60 1420 0 0 {name=p2 lab=modin}
C {opin.sym} 3350 300 0 0 {name=p3 lab=out}
C {opin.sym} 3350 1300 0 0 {name=p4 lab=modout}
C {iopin.sym} 60 -200 0 1 {name=p5 lab=vdd}
C {iopin.sym} 60 -140 0 1 {name=p6 lab=vss}
N 60 0 3150 0 {}
N 60 660 3150 660 {}
C {lab_pin.sym} 60 0 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 60 660 0 0 {name=l2 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 110 0 0 {name=MPOO l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 110 0 0 {name=MPOS l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 420 80 420 0 {}
C {lab_pin.sym} 380 110 0 0 {name=l3 sig_type=std_logic lab=out}
N 420 110 480 110 {}
C {lab_pin.sym} 480 110 0 1 {name=l4 sig_type=std_logic lab=vdd}
N 680 80 680 0 {}
C {lab_pin.sym} 640 110 0 0 {name=l5 sig_type=std_logic lab=sb}
N 680 110 740 110 {}
C {lab_pin.sym} 740 110 0 1 {name=l6 sig_type=std_logic lab=vdd}
N 420 140 420 190 {}
N 420 190 680 190 {}
N 680 190 680 140 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 250 0 0 {name=MPOC l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 420 250 480 250 {}
C {lab_pin.sym} 480 250 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 250 0 0 {name=l8 sig_type=std_logic lab=ck}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=MNOO l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 420 400 480 400 {}
C {lab_pin.sym} 480 400 0 1 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 400 0 0 {name=l10 sig_type=std_logic lab=out}
N 420 280 420 370 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 520 0 0 {name=MNOS l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 420 520 480 520 {}
C {lab_pin.sym} 480 520 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 520 0 0 {name=l12 sig_type=std_logic lab=sb}
N 420 430 420 490 {}
N 420 220 420 190 {}
N 420 550 420 660 {}
N 680 190 840 190 {}
C {lab_wire.sym} 790 190 0 0 {name=l13 sig_type=std_logic lab=uo}
C {sg13g2_pr/cap_cpara.sym} 840 220 0 0 {name=CW10 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 840 250 0 0 {name=l14 sig_type=std_logic lab=vss}
N 420 460 580 460 {}
C {lab_wire.sym} 530 460 0 0 {name=l15 sig_type=std_logic lab=do}
C {sg13g2_pr/cap_cpara.sym} 580 490 0 0 {name=CW1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 580 520 0 0 {name=l16 sig_type=std_logic lab=vss}
N 420 325 1090 325 {}
C {lab_wire.sym} 1030 325 0 0 {name=l17 sig_type=std_logic lab=xo}
C {sg13g2_pr/cap_cpara.sym} 950 355 0 0 {name=CW12 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 950 385 0 0 {name=l18 sig_type=std_logic lab=vss}
T {2u each: xo must rise through two
PMOS within the ck-low half} 760 40 0 0 0.15 0.15 {}
T {2u: clocked pull-up, xo rises
only while ck is low} 560 270 0 0 0.15 0.15 {}
T {1u each: nand pull-down,
xo has all of ck high to
fall} 640 420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1150 110 0 0 {name=MPOY l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1170 110 1230 110 {}
C {lab_pin.sym} 1230 110 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1130 110 0 0 {name=l20 sig_type=std_logic lab=ck}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 400 0 0 {name=MNOYX l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1170 400 1230 400 {}
C {lab_pin.sym} 1230 400 0 1 {name=l21 sig_type=std_logic lab=vss}
N 1170 140 1170 370 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 520 0 0 {name=MNOYC l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1170 520 1230 520 {}
C {lab_pin.sym} 1230 520 0 1 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1130 520 0 0 {name=l23 sig_type=std_logic lab=ck}
N 1170 430 1170 490 {}
N 1170 80 1170 0 {}
N 1170 550 1170 660 {}
N 1090 325 1090 400 {}
N 1090 400 1130 400 {}
N 1170 460 1330 460 {}
C {lab_wire.sym} 1280 460 0 0 {name=l24 sig_type=std_logic lab=eO}
C {sg13g2_pr/cap_cpara.sym} 1330 490 0 0 {name=CW4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1330 520 0 0 {name=l25 sig_type=std_logic lab=vss}
N 1170 250 1670 250 {}
C {lab_wire.sym} 1610 250 0 0 {name=l26 sig_type=std_logic lab=yO}
C {sg13g2_pr/cap_cpara.sym} 1450 280 0 0 {name=CW14 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1450 310 0 0 {name=l27 sig_type=std_logic lab=vss}
T {2u: yO must precharge within a
short ck-low phase at the slow
corner, 1u left it near 0.8 V} 1250 40 0 0 0.15 0.15 {}
T {1.5u each: discharge
yO early in ck high} 1390 400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 110 0 0 {name=MPOQ l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1770 110 1830 110 {}
C {lab_pin.sym} 1830 110 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 400 0 0 {name=MNOQC l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1770 400 1830 400 {}
C {lab_pin.sym} 1830 400 0 1 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1730 400 0 0 {name=l30 sig_type=std_logic lab=ck}
N 1770 140 1770 370 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 520 0 0 {name=MNOQY l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1770 520 1830 520 {}
C {lab_pin.sym} 1830 520 0 1 {name=l31 sig_type=std_logic lab=vss}
N 1770 430 1770 490 {}
N 1770 80 1770 0 {}
N 1770 550 1770 660 {}
N 1670 250 1670 110 {}
N 1670 110 1730 110 {}
N 1670 250 1670 520 {}
N 1670 520 1730 520 {}
N 1770 460 1930 460 {}
C {lab_wire.sym} 1880 460 0 0 {name=l32 sig_type=std_logic lab=oO}
C {sg13g2_pr/cap_cpara.sym} 1930 490 0 0 {name=CW7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1930 520 0 0 {name=l33 sig_type=std_logic lab=vss}
N 1770 300 3350 300 {}
T {3u: drives the next cell
clock, about 20 fF} 1850 40 0 0 0.15 0.15 {}
T {2u each: stack of two,
as strong as the pull-up} 1990 400 0 0 0.15 0.15 {}
N 60 1000 3150 1000 {}
N 60 1660 3150 1660 {}
C {lab_pin.sym} 60 1000 0 0 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 60 1660 0 0 {name=l35 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1110 0 0 {name=MPSM l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 1110 0 0 {name=MPSP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 420 1080 420 1000 {}
C {lab_pin.sym} 380 1110 0 0 {name=l36 sig_type=std_logic lab=ms}
N 420 1110 480 1110 {}
C {lab_pin.sym} 480 1110 0 1 {name=l37 sig_type=std_logic lab=vdd}
N 680 1080 680 1000 {}
C {lab_pin.sym} 640 1110 0 0 {name=l38 sig_type=std_logic lab=p}
N 680 1110 740 1110 {}
C {lab_pin.sym} 740 1110 0 1 {name=l39 sig_type=std_logic lab=vdd}
N 420 1140 420 1190 {}
N 420 1190 680 1190 {}
N 680 1190 680 1140 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1400 0 0 {name=MNSM l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 420 1400 480 1400 {}
C {lab_pin.sym} 480 1400 0 1 {name=l40 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 1400 0 0 {name=l41 sig_type=std_logic lab=ms}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1520 0 0 {name=MNSP l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 420 1520 480 1520 {}
C {lab_pin.sym} 480 1520 0 1 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 1520 0 0 {name=l43 sig_type=std_logic lab=p}
N 420 1430 420 1490 {}
N 420 1370 420 1190 {}
N 420 1550 420 1660 {}
N 420 1460 580 1460 {}
C {lab_wire.sym} 530 1460 0 0 {name=l44 sig_type=std_logic lab=ds}
C {sg13g2_pr/cap_cpara.sym} 580 1490 0 0 {name=CW2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 580 1520 0 0 {name=l45 sig_type=std_logic lab=vss}
N 680 1190 860 1190 {}
C {lab_pin.sym} 860 1190 0 1 {name=l46 sig_type=std_logic lab=sb}
C {sg13g2_pr/cap_cpara.sym} 780 1220 0 0 {name=CW8 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 780 1250 0 0 {name=l47 sig_type=std_logic lab=vss}
T {1u each: static gate, sb has a
whole clock period to reach the
out flop} 760 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1150 1110 0 0 {name=MPMO l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1170 1110 1230 1110 {}
C {lab_pin.sym} 1230 1110 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1130 1110 0 0 {name=l49 sig_type=std_logic lab=out}
C {sg13g2_pr/sg13_lv_pmos.sym} 1150 1230 0 0 {name=MPMC l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1170 1230 1230 1230 {}
C {lab_pin.sym} 1230 1230 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1130 1230 0 0 {name=l51 sig_type=std_logic lab=ck}
N 1170 1140 1170 1200 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 1520 0 0 {name=MNMO l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1170 1520 1230 1520 {}
C {lab_pin.sym} 1230 1520 0 1 {name=l52 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1130 1520 0 0 {name=l53 sig_type=std_logic lab=out}
N 1170 1260 1170 1490 {}
N 1170 1080 1170 1000 {}
N 1170 1550 1170 1660 {}
N 1170 1170 1330 1170 {}
C {lab_wire.sym} 1280 1170 0 0 {name=l54 sig_type=std_logic lab=um}
C {sg13g2_pr/cap_cpara.sym} 1330 1200 0 0 {name=CW9 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1330 1230 0 0 {name=l55 sig_type=std_logic lab=vss}
N 1170 1380 1610 1380 {}
C {lab_wire.sym} 1550 1380 0 0 {name=l56 sig_type=std_logic lab=xm}
C {sg13g2_pr/cap_cpara.sym} 1450 1410 0 0 {name=CW11 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1450 1440 0 0 {name=l57 sig_type=std_logic lab=vss}
T {1.5u/0.8u: xm falls as soon as
out rises, before modin can} 1250 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 1110 0 0 {name=MPMY l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1770 1110 1830 1110 {}
C {lab_pin.sym} 1830 1110 0 1 {name=l58 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1730 1110 0 0 {name=l59 sig_type=std_logic lab=ck}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 1300 0 0 {name=MNMYI l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1770 1300 1830 1300 {}
C {lab_pin.sym} 1830 1300 0 1 {name=l60 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1730 1300 0 0 {name=l61 sig_type=std_logic lab=modin}
N 1770 1140 1770 1270 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 1410 0 0 {name=MNMYX l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1770 1410 1830 1410 {}
C {lab_pin.sym} 1830 1410 0 1 {name=l62 sig_type=std_logic lab=vss}
N 1770 1330 1770 1380 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 1520 0 0 {name=MNMYC l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1770 1520 1830 1520 {}
C {lab_pin.sym} 1830 1520 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1730 1520 0 0 {name=l64 sig_type=std_logic lab=ck}
N 1770 1440 1770 1490 {}
N 1770 1080 1770 1000 {}
N 1770 1550 1770 1660 {}
N 1610 1380 1610 1410 {}
N 1610 1410 1730 1410 {}
N 1770 1355 1930 1355 {}
C {lab_wire.sym} 1880 1355 0 0 {name=l65 sig_type=std_logic lab=fM}
C {sg13g2_pr/cap_cpara.sym} 1930 1385 0 0 {name=CW5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1930 1415 0 0 {name=l66 sig_type=std_logic lab=vss}
N 1770 1465 1930 1465 {}
C {lab_wire.sym} 1880 1465 0 0 {name=l67 sig_type=std_logic lab=eM}
C {sg13g2_pr/cap_cpara.sym} 1930 1495 0 0 {name=CW3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1930 1525 0 0 {name=l68 sig_type=std_logic lab=vss}
N 1770 1200 2270 1200 {}
C {lab_wire.sym} 2210 1200 0 0 {name=l69 sig_type=std_logic lab=yM}
C {sg13g2_pr/cap_cpara.sym} 2050 1230 0 0 {name=CW13 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2050 1260 0 0 {name=l70 sig_type=std_logic lab=vss}
T {2u: yM must precharge within a
short ck-low phase at the slow
corner} 1850 1040 0 0 0.15 0.15 {}
T {2u each: modin on top,
so yM shares no charge
while modin is low} 2010 1300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2350 1110 0 0 {name=MPMS l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2370 1110 2430 1110 {}
C {lab_pin.sym} 2430 1110 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2350 1400 0 0 {name=MNMSC l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2370 1400 2430 1400 {}
C {lab_pin.sym} 2430 1400 0 1 {name=l72 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2330 1400 0 0 {name=l73 sig_type=std_logic lab=ck}
N 2370 1140 2370 1370 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2350 1520 0 0 {name=MNMSY l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2370 1520 2430 1520 {}
C {lab_pin.sym} 2430 1520 0 1 {name=l74 sig_type=std_logic lab=vss}
N 2370 1430 2370 1490 {}
N 2370 1080 2370 1000 {}
N 2370 1550 2370 1660 {}
N 2270 1200 2270 1110 {}
N 2270 1110 2330 1110 {}
N 2270 1200 2270 1520 {}
N 2270 1520 2330 1520 {}
N 2270 1200 2270 1620 {}
N 2270 1620 2870 1620 {}
N 2870 1620 2870 1200 {}
N 2370 1460 2530 1460 {}
C {lab_wire.sym} 2480 1460 0 0 {name=l75 sig_type=std_logic lab=oS}
C {sg13g2_pr/cap_cpara.sym} 2530 1490 0 0 {name=CW16 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2530 1520 0 0 {name=l76 sig_type=std_logic lab=vss}
N 2370 1300 2610 1300 {}
C {lab_pin.sym} 2610 1300 0 1 {name=l77 sig_type=std_logic lab=ms}
C {sg13g2_pr/cap_cpara.sym} 2530 1330 0 0 {name=CW15 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2530 1360 0 0 {name=l78 sig_type=std_logic lab=vss}
T {1.5u/1u: a fast copy for the
swallow gate alone, so sb is
back high well before the
next edge} 2450 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2950 1110 0 0 {name=MPMQ l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2970 1110 3030 1110 {}
C {lab_pin.sym} 3030 1110 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2950 1400 0 0 {name=MNMQC l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2970 1400 3030 1400 {}
C {lab_pin.sym} 3030 1400 0 1 {name=l80 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2930 1400 0 0 {name=l81 sig_type=std_logic lab=ck}
N 2970 1140 2970 1370 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2950 1520 0 0 {name=MNMQY l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2970 1520 3030 1520 {}
C {lab_pin.sym} 3030 1520 0 1 {name=l82 sig_type=std_logic lab=vss}
N 2970 1430 2970 1490 {}
N 2970 1080 2970 1000 {}
N 2970 1550 2970 1660 {}
N 2870 1200 2870 1110 {}
N 2870 1110 2930 1110 {}
N 2870 1200 2870 1520 {}
N 2870 1520 2930 1520 {}
N 2970 1460 3130 1460 {}
C {lab_wire.sym} 3080 1460 0 0 {name=l83 sig_type=std_logic lab=oM}
C {sg13g2_pr/cap_cpara.sym} 3130 1490 0 0 {name=CW6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3130 1520 0 0 {name=l84 sig_type=std_logic lab=vss}
N 2970 1300 3350 1300 {}
T {3u: modout rises within one
input cycle into the CML
cell modin, about 8 um of
gate, at the slow corner} 3050 1040 0 0 0.15 0.15 {}
T {0.6u each: weak on
purpose. modout then falls
late enough that the CML
cell still sees modin
through its sampling phase
at the fast corner and low
input frequencies} 3190 1400 0 0 0.15 0.15 {}
T {out flop: nand(out, sb)} 340 -90 0 0 0.4 0.4 {layer=4}
T {precharged stage} 1090 -90 0 0 0.4 0.4 {layer=4}
T {output stage} 1690 -90 0 0 0.4 0.4 {layer=4}
T {swallow gate} 340 910 0 0 0.4 0.4 {layer=4}
T {modout flop: clocked inverter of out} 1090 850 0 0 0.4 0.4 {layer=4}
T {precharged stage gated by modin} 1690 910 0 0 0.4 0.4 {layer=4}
T {swallow copy} 2290 850 0 0 0.4 0.4 {layer=4}
T {output stage} 2890 910 0 0 0.4 0.4 {layer=4}
