v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 300 0 0 {name=p0 lab=up}
C {ipin.sym} 0 500 0 0 {name=p1 lab=dn}
C {ipin.sym} 0 1200 0 0 {name=p2 lab=ref}
C {opin.sym} 6900 1200 0 0 {name=p3 lab=phase_ok}
C {iopin.sym} 0 -200 0 1 {name=p4 lab=vdd}
C {iopin.sym} 0 -120 0 1 {name=p5 lab=vss}
N 0 300 100 300 {}
C {lab_pin.sym} 100 300 0 1 {name=l1 sig_type=std_logic lab=up}
N 0 500 100 500 {}
C {lab_pin.sym} 100 500 0 1 {name=l2 sig_type=std_logic lab=dn}
N 0 1200 100 1200 {}
C {lab_pin.sym} 100 1200 0 1 {name=l3 sig_type=std_logic lab=ref}
N 6900 1200 6800 1200 {}
C {lab_pin.sym} 6800 1200 0 0 {name=l4 sig_type=std_logic lab=phase_ok}
T {sampling clock} 250 -60 0 0 0.5 0.5 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 120 0 0 {name=MPO1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 90 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 120 0 0 {name=l6 sig_type=std_logic lab=up}
N 420 120 460 120 {}
C {lab_pin.sym} 460 120 0 1 {name=l7 sig_type=std_logic lab=vdd}
T {0.5u: restores between cycles only} 490 95 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 210 0 0 {name=MPO2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 240 0 1 {name=l8 sig_type=std_logic lab=nany}
C {lab_pin.sym} 380 210 0 0 {name=l9 sig_type=std_logic lab=dn}
N 420 210 460 210 {}
C {lab_pin.sym} 460 210 0 1 {name=l10 sig_type=std_logic lab=vdd}
N 420 150 420 180 {}
N 420 150 500 150 {}
C {lab_pin.sym} 500 150 0 1 {name=l11 sig_type=std_logic lab=po}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 420 0 0 {name=MNO1 l=0.13u w=1.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 390 0 1 {name=l12 sig_type=std_logic lab=nany}
C {lab_pin.sym} 420 450 0 1 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 420 0 0 {name=l14 sig_type=std_logic lab=up}
N 420 420 460 420 {}
C {lab_pin.sym} 460 420 0 1 {name=l15 sig_type=std_logic lab=vss}
T {1.7u on up, 2.3u on dn: the window
is then the same with either input
leading (8 ps apart with 2u on
both)} 490 395 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 420 0 0 {name=MNO2 l=0.13u w=2.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 390 0 1 {name=l16 sig_type=std_logic lab=nany}
C {lab_pin.sym} 720 450 0 1 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 420 0 0 {name=l18 sig_type=std_logic lab=dn}
N 720 420 760 420 {}
C {lab_pin.sym} 760 420 0 1 {name=l19 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1150 250 0 0 {name=MPK l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1170 220 0 1 {name=l20 sig_type=std_logic lab=vdd}
N 1170 250 1210 250 {}
C {lab_pin.sym} 1210 250 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 350 0 0 {name=MNK l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1170 380 0 1 {name=l22 sig_type=std_logic lab=vss}
N 1170 350 1210 350 {}
C {lab_pin.sym} 1210 350 0 1 {name=l23 sig_type=std_logic lab=vss}
N 1170 280 1170 300 {}
N 1170 300 1170 320 {}
N 1130 250 1100 250 {}
N 1100 250 1100 300 {}
N 1100 300 1100 350 {}
N 1100 350 1130 350 {}
C {lab_pin.sym} 1100 300 0 0 {name=l24 sig_type=std_logic lab=nany}
N 1170 300 1230 300 {}
C {lab_pin.sym} 1230 300 0 1 {name=l25 sig_type=std_logic lab=k}
T {5u/0.5u: a fast rise of k into the
3u sampling stack} 1250 190 0 0 0.15 0.15 {}
T {sampler} 1600 -60 0 0 0.5 0.5 {layer=4}
T {bads is high when up and dn had not both risen at the rise
of k. The delay of the 0.3u/0.3u stacks against that of nany
and k sets the window. There is one stack in each order, so
either output can be the later one.} 1600 620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 0 0 0 {name=MPSA1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1770 -30 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1770 30 0 1 {name=l27 sig_type=std_logic lab=ssp}
C {lab_pin.sym} 1730 0 0 0 {name=l28 sig_type=std_logic lab=up}
N 1770 0 1810 0 {}
C {lab_pin.sym} 1810 0 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 90 0 0 {name=MPSA2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1770 60 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1770 120 0 1 {name=l31 sig_type=std_logic lab=ssp}
C {lab_pin.sym} 1730 90 0 0 {name=l32 sig_type=std_logic lab=dn}
N 1770 90 1810 90 {}
C {lab_pin.sym} 1810 90 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 180 0 0 {name=MPSC l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1770 150 0 1 {name=l34 sig_type=std_logic lab=ssp}
C {lab_pin.sym} 1770 210 0 1 {name=l35 sig_type=std_logic lab=sx}
C {lab_pin.sym} 1730 180 0 0 {name=l36 sig_type=std_logic lab=k}
N 1770 180 1810 180 {}
C {lab_pin.sym} 1810 180 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 420 0 0 {name=MNSA1 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1770 390 0 1 {name=l38 sig_type=std_logic lab=sx}
C {lab_pin.sym} 1770 450 0 1 {name=l39 sig_type=std_logic lab=sna}
C {lab_pin.sym} 1730 420 0 0 {name=l40 sig_type=std_logic lab=up}
N 1770 420 1810 420 {}
C {lab_pin.sym} 1810 420 0 1 {name=l41 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 510 0 0 {name=MNSA2 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1770 480 0 1 {name=l42 sig_type=std_logic lab=sna}
C {lab_pin.sym} 1770 540 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1730 510 0 0 {name=l44 sig_type=std_logic lab=dn}
N 1770 510 1810 510 {}
C {lab_pin.sym} 1810 510 0 1 {name=l45 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2050 420 0 0 {name=MNSB1 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2070 390 0 1 {name=l46 sig_type=std_logic lab=sx}
C {lab_pin.sym} 2070 450 0 1 {name=l47 sig_type=std_logic lab=snb}
C {lab_pin.sym} 2030 420 0 0 {name=l48 sig_type=std_logic lab=dn}
N 2070 420 2110 420 {}
C {lab_pin.sym} 2110 420 0 1 {name=l49 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2050 510 0 0 {name=MNSB2 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2070 480 0 1 {name=l50 sig_type=std_logic lab=snb}
C {lab_pin.sym} 2070 540 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2030 510 0 0 {name=l52 sig_type=std_logic lab=up}
N 2070 510 2110 510 {}
C {lab_pin.sym} 2110 510 0 1 {name=l53 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2450 90 0 0 {name=MPSY l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2470 60 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2470 120 0 1 {name=l55 sig_type=std_logic lab=sy}
C {lab_pin.sym} 2430 90 0 0 {name=l56 sig_type=std_logic lab=k}
N 2470 90 2510 90 {}
C {lab_pin.sym} 2510 90 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2450 330 0 0 {name=MNSYX l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2470 300 0 1 {name=l58 sig_type=std_logic lab=sy}
C {lab_pin.sym} 2430 330 0 0 {name=l59 sig_type=std_logic lab=sx}
N 2470 330 2510 330 {}
C {lab_pin.sym} 2510 330 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2450 420 0 0 {name=MNSYC l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2470 450 0 1 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2430 420 0 0 {name=l62 sig_type=std_logic lab=k}
N 2470 420 2510 420 {}
C {lab_pin.sym} 2510 420 0 1 {name=l63 sig_type=std_logic lab=vss}
N 2470 360 2470 390 {}
N 2470 360 2550 360 {}
C {lab_pin.sym} 2550 360 0 1 {name=l64 sig_type=std_logic lab=sye}
C {sg13g2_pr/sg13_lv_pmos.sym} 2850 90 0 0 {name=MPSQ l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2870 60 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2870 120 0 1 {name=l66 sig_type=std_logic lab=bads}
C {lab_pin.sym} 2830 90 0 0 {name=l67 sig_type=std_logic lab=sy}
N 2870 90 2910 90 {}
C {lab_pin.sym} 2910 90 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2850 330 0 0 {name=MNSQC l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2870 300 0 1 {name=l69 sig_type=std_logic lab=bads}
C {lab_pin.sym} 2830 330 0 0 {name=l70 sig_type=std_logic lab=k}
N 2870 330 2910 330 {}
C {lab_pin.sym} 2910 330 0 1 {name=l71 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2850 420 0 0 {name=MNSQY l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2870 450 0 1 {name=l72 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2830 420 0 0 {name=l73 sig_type=std_logic lab=sy}
N 2870 420 2910 420 {}
C {lab_pin.sym} 2910 420 0 1 {name=l74 sig_type=std_logic lab=vss}
N 2870 360 2870 390 {}
N 2870 360 2950 360 {}
C {lab_pin.sym} 2950 360 0 1 {name=l75 sig_type=std_logic lab=sqo}
T {3u: a fast fall of sy once k
rises, so the decision is sharp} 2450 -40 0 0 0.15 0.15 {}
T {cycle result and its two-cycle hold} 250 840 0 0 0.5 0.5 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1150 0 0 {name=MPR l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1120 0 1 {name=l76 sig_type=std_logic lab=vdd}
N 520 1150 560 1150 {}
C {lab_pin.sym} 560 1150 0 1 {name=l77 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1250 0 0 {name=MNR l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1280 0 1 {name=l78 sig_type=std_logic lab=vss}
N 520 1250 560 1250 {}
C {lab_pin.sym} 560 1250 0 1 {name=l79 sig_type=std_logic lab=vss}
N 520 1180 520 1200 {}
N 520 1200 520 1220 {}
N 480 1150 450 1150 {}
N 450 1150 450 1200 {}
N 450 1200 450 1250 {}
N 450 1250 480 1250 {}
C {lab_pin.sym} 450 1200 0 0 {name=l80 sig_type=std_logic lab=ref}
N 520 1200 580 1200 {}
C {lab_pin.sym} 580 1200 0 1 {name=l81 sig_type=std_logic lab=refb}
T {0.6u/0.3u: a small load on the
reference beside the detector} 600 1090 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 900 0 0 {name=MPGA1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 870 0 1 {name=l82 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 930 0 1 {name=l83 sig_type=std_logic lab=gaa}
C {lab_pin.sym} 1080 900 0 0 {name=l84 sig_type=std_logic lab=bads}
N 1120 900 1160 900 {}
C {lab_pin.sym} 1160 900 0 1 {name=l85 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 990 0 0 {name=MPGA2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 960 0 1 {name=l86 sig_type=std_logic lab=gaa}
C {lab_pin.sym} 1120 1020 0 1 {name=l87 sig_type=std_logic lab=gab}
C {lab_pin.sym} 1080 990 0 0 {name=l88 sig_type=std_logic lab=k}
N 1120 990 1160 990 {}
C {lab_pin.sym} 1160 990 0 1 {name=l89 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1080 0 0 {name=MPGAC l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 1050 0 1 {name=l90 sig_type=std_logic lab=gab}
C {lab_pin.sym} 1120 1110 0 1 {name=l91 sig_type=std_logic lab=gax}
C {lab_pin.sym} 1080 1080 0 0 {name=l92 sig_type=std_logic lab=refb}
N 1120 1080 1160 1080 {}
C {lab_pin.sym} 1160 1080 0 1 {name=l93 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1320 0 0 {name=MNGA1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1290 0 1 {name=l94 sig_type=std_logic lab=gax}
C {lab_pin.sym} 1120 1350 0 1 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1080 1320 0 0 {name=l96 sig_type=std_logic lab=bads}
N 1120 1320 1160 1320 {}
C {lab_pin.sym} 1160 1320 0 1 {name=l97 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1410 0 0 {name=MNGA2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1380 0 1 {name=l98 sig_type=std_logic lab=gax}
C {lab_pin.sym} 1120 1440 0 1 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1080 1410 0 0 {name=l100 sig_type=std_logic lab=k}
N 1120 1410 1160 1410 {}
C {lab_pin.sym} 1160 1410 0 1 {name=l101 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 990 0 0 {name=MPGAY l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 960 0 1 {name=l102 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 1020 0 1 {name=l103 sig_type=std_logic lab=gay}
C {lab_pin.sym} 1780 990 0 0 {name=l104 sig_type=std_logic lab=refb}
N 1820 990 1860 990 {}
C {lab_pin.sym} 1860 990 0 1 {name=l105 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1230 0 0 {name=MNGAYX l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1200 0 1 {name=l106 sig_type=std_logic lab=gay}
C {lab_pin.sym} 1780 1230 0 0 {name=l107 sig_type=std_logic lab=gax}
N 1820 1230 1860 1230 {}
C {lab_pin.sym} 1860 1230 0 1 {name=l108 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1320 0 0 {name=MNGAYC l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1350 0 1 {name=l109 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 1320 0 0 {name=l110 sig_type=std_logic lab=refb}
N 1820 1320 1860 1320 {}
C {lab_pin.sym} 1860 1320 0 1 {name=l111 sig_type=std_logic lab=vss}
N 1820 1260 1820 1290 {}
N 1820 1260 1900 1260 {}
C {lab_pin.sym} 1900 1260 0 1 {name=l112 sig_type=std_logic lab=gaye}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 990 0 0 {name=MPGAQ l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 960 0 1 {name=l113 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 1020 0 1 {name=l114 sig_type=std_logic lab=ok}
C {lab_pin.sym} 2180 990 0 0 {name=l115 sig_type=std_logic lab=gay}
N 2220 990 2260 990 {}
C {lab_pin.sym} 2260 990 0 1 {name=l116 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1230 0 0 {name=MNGAQC l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 1200 0 1 {name=l117 sig_type=std_logic lab=ok}
C {lab_pin.sym} 2180 1230 0 0 {name=l118 sig_type=std_logic lab=refb}
N 2220 1230 2260 1230 {}
C {lab_pin.sym} 2260 1230 0 1 {name=l119 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1320 0 0 {name=MNGAQY l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 1350 0 1 {name=l120 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2180 1320 0 0 {name=l121 sig_type=std_logic lab=gay}
N 2220 1320 2260 1320 {}
C {lab_pin.sym} 2260 1320 0 1 {name=l122 sig_type=std_logic lab=vss}
N 2220 1260 2220 1290 {}
N 2220 1260 2300 1260 {}
C {lab_pin.sym} 2300 1260 0 1 {name=l123 sig_type=std_logic lab=gaqo}
T {k still high means an output that never ended, as with a
lost feedback clock. Minimum sizes serve at 200 MHz.} 1100 1520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 900 0 0 {name=MPGB1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 870 0 1 {name=l124 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2920 930 0 1 {name=l125 sig_type=std_logic lab=gbu}
C {lab_pin.sym} 2880 900 0 0 {name=l126 sig_type=std_logic lab=ok}
N 2920 900 2960 900 {}
C {lab_pin.sym} 2960 900 0 1 {name=l127 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 990 0 0 {name=MPGB2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 960 0 1 {name=l128 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2920 1020 0 1 {name=l129 sig_type=std_logic lab=gbu}
C {lab_pin.sym} 2880 990 0 0 {name=l130 sig_type=std_logic lab=gax}
N 2920 990 2960 990 {}
C {lab_pin.sym} 2960 990 0 1 {name=l131 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 1080 0 0 {name=MPGBC l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 1050 0 1 {name=l132 sig_type=std_logic lab=gbu}
C {lab_pin.sym} 2920 1110 0 1 {name=l133 sig_type=std_logic lab=gbx}
C {lab_pin.sym} 2880 1080 0 0 {name=l134 sig_type=std_logic lab=refb}
N 2920 1080 2960 1080 {}
C {lab_pin.sym} 2960 1080 0 1 {name=l135 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 1320 0 0 {name=MNGB1 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 1290 0 1 {name=l136 sig_type=std_logic lab=gbx}
C {lab_pin.sym} 2920 1350 0 1 {name=l137 sig_type=std_logic lab=gbn}
C {lab_pin.sym} 2880 1320 0 0 {name=l138 sig_type=std_logic lab=ok}
N 2920 1320 2960 1320 {}
C {lab_pin.sym} 2960 1320 0 1 {name=l139 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 1410 0 0 {name=MNGB2 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 1380 0 1 {name=l140 sig_type=std_logic lab=gbn}
C {lab_pin.sym} 2920 1440 0 1 {name=l141 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2880 1410 0 0 {name=l142 sig_type=std_logic lab=gax}
N 2920 1410 2960 1410 {}
C {lab_pin.sym} 2960 1410 0 1 {name=l143 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 990 0 0 {name=MPGBY l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 960 0 1 {name=l144 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3620 1020 0 1 {name=l145 sig_type=std_logic lab=gby}
C {lab_pin.sym} 3580 990 0 0 {name=l146 sig_type=std_logic lab=refb}
N 3620 990 3660 990 {}
C {lab_pin.sym} 3660 990 0 1 {name=l147 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 1230 0 0 {name=MNGBYX l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 1200 0 1 {name=l148 sig_type=std_logic lab=gby}
C {lab_pin.sym} 3580 1230 0 0 {name=l149 sig_type=std_logic lab=gbx}
N 3620 1230 3660 1230 {}
C {lab_pin.sym} 3660 1230 0 1 {name=l150 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 1320 0 0 {name=MNGBYC l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 1350 0 1 {name=l151 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3580 1320 0 0 {name=l152 sig_type=std_logic lab=refb}
N 3620 1320 3660 1320 {}
C {lab_pin.sym} 3660 1320 0 1 {name=l153 sig_type=std_logic lab=vss}
N 3620 1260 3620 1290 {}
N 3620 1260 3700 1260 {}
C {lab_pin.sym} 3700 1260 0 1 {name=l154 sig_type=std_logic lab=gbye}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 990 0 0 {name=MPGBQ l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 960 0 1 {name=l155 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4020 1020 0 1 {name=l156 sig_type=std_logic lab=nok}
C {lab_pin.sym} 3980 990 0 0 {name=l157 sig_type=std_logic lab=gby}
N 4020 990 4060 990 {}
C {lab_pin.sym} 4060 990 0 1 {name=l158 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 1230 0 0 {name=MNGBQC l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 1200 0 1 {name=l159 sig_type=std_logic lab=nok}
C {lab_pin.sym} 3980 1230 0 0 {name=l160 sig_type=std_logic lab=refb}
N 4020 1230 4060 1230 {}
C {lab_pin.sym} 4060 1230 0 1 {name=l161 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 1320 0 0 {name=MNGBQY l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 1350 0 1 {name=l162 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3980 1320 0 0 {name=l163 sig_type=std_logic lab=gby}
N 4020 1320 4060 1320 {}
C {lab_pin.sym} 4060 1320 0 1 {name=l164 sig_type=std_logic lab=vss}
N 4020 1260 4020 1290 {}
N 4020 1260 4100 1260 {}
C {lab_pin.sym} 4100 1260 0 1 {name=l165 sig_type=std_logic lab=gbqo}
T {ok is the cycle before and gax the cycle now ending, so a
failing cycle keeps phase_ok low for two reference periods.} 2900 1520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4600 1150 0 0 {name=MPP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4620 1120 0 1 {name=l166 sig_type=std_logic lab=vdd}
N 4620 1150 4660 1150 {}
C {lab_pin.sym} 4660 1150 0 1 {name=l167 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4600 1250 0 0 {name=MNP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4620 1280 0 1 {name=l168 sig_type=std_logic lab=vss}
N 4620 1250 4660 1250 {}
C {lab_pin.sym} 4660 1250 0 1 {name=l169 sig_type=std_logic lab=vss}
N 4620 1180 4620 1200 {}
N 4620 1200 4620 1220 {}
N 4580 1150 4550 1150 {}
N 4550 1150 4550 1200 {}
N 4550 1200 4550 1250 {}
N 4550 1250 4580 1250 {}
C {lab_pin.sym} 4550 1200 0 0 {name=l170 sig_type=std_logic lab=nok}
N 4620 1200 4680 1200 {}
C {lab_pin.sym} 4680 1200 0 1 {name=l171 sig_type=std_logic lab=phase_ok}
T {1u/0.5u: drives the logic input} 4700 1090 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 300 1850 0 0 {name=CW1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 300 1820 0 1 {name=l172 sig_type=std_logic lab=po}
C {lab_pin.sym} 300 1880 0 1 {name=l173 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 550 1850 0 0 {name=CW2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 550 1820 0 1 {name=l174 sig_type=std_logic lab=nany}
C {lab_pin.sym} 550 1880 0 1 {name=l175 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 1850 0 0 {name=CW3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 800 1820 0 1 {name=l176 sig_type=std_logic lab=k}
C {lab_pin.sym} 800 1880 0 1 {name=l177 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1050 1850 0 0 {name=CW4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1050 1820 0 1 {name=l178 sig_type=std_logic lab=ssp}
C {lab_pin.sym} 1050 1880 0 1 {name=l179 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1300 1850 0 0 {name=CW5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1300 1820 0 1 {name=l180 sig_type=std_logic lab=sx}
C {lab_pin.sym} 1300 1880 0 1 {name=l181 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1550 1850 0 0 {name=CW6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1550 1820 0 1 {name=l182 sig_type=std_logic lab=sna}
C {lab_pin.sym} 1550 1880 0 1 {name=l183 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 1850 0 0 {name=CW7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1800 1820 0 1 {name=l184 sig_type=std_logic lab=snb}
C {lab_pin.sym} 1800 1880 0 1 {name=l185 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2050 1850 0 0 {name=CW8 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2050 1820 0 1 {name=l186 sig_type=std_logic lab=sy}
C {lab_pin.sym} 2050 1880 0 1 {name=l187 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2300 1850 0 0 {name=CW9 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2300 1820 0 1 {name=l188 sig_type=std_logic lab=sye}
C {lab_pin.sym} 2300 1880 0 1 {name=l189 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2550 1850 0 0 {name=CW10 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2550 1820 0 1 {name=l190 sig_type=std_logic lab=bads}
C {lab_pin.sym} 2550 1880 0 1 {name=l191 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2800 1850 0 0 {name=CW11 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2800 1820 0 1 {name=l192 sig_type=std_logic lab=sqo}
C {lab_pin.sym} 2800 1880 0 1 {name=l193 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3050 1850 0 0 {name=CW12 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3050 1820 0 1 {name=l194 sig_type=std_logic lab=refb}
C {lab_pin.sym} 3050 1880 0 1 {name=l195 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3300 1850 0 0 {name=CW13 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3300 1820 0 1 {name=l196 sig_type=std_logic lab=gaa}
C {lab_pin.sym} 3300 1880 0 1 {name=l197 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3550 1850 0 0 {name=CW14 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3550 1820 0 1 {name=l198 sig_type=std_logic lab=gab}
C {lab_pin.sym} 3550 1880 0 1 {name=l199 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3800 1850 0 0 {name=CW15 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3800 1820 0 1 {name=l200 sig_type=std_logic lab=gax}
C {lab_pin.sym} 3800 1880 0 1 {name=l201 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 4050 1850 0 0 {name=CW16 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 4050 1820 0 1 {name=l202 sig_type=std_logic lab=gay}
C {lab_pin.sym} 4050 1880 0 1 {name=l203 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 4300 1850 0 0 {name=CW17 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 4300 1820 0 1 {name=l204 sig_type=std_logic lab=gaye}
C {lab_pin.sym} 4300 1880 0 1 {name=l205 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 4550 1850 0 0 {name=CW18 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 4550 1820 0 1 {name=l206 sig_type=std_logic lab=ok}
C {lab_pin.sym} 4550 1880 0 1 {name=l207 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 4800 1850 0 0 {name=CW19 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 4800 1820 0 1 {name=l208 sig_type=std_logic lab=gaqo}
C {lab_pin.sym} 4800 1880 0 1 {name=l209 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 5050 1850 0 0 {name=CW20 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 5050 1820 0 1 {name=l210 sig_type=std_logic lab=gbu}
C {lab_pin.sym} 5050 1880 0 1 {name=l211 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 5300 1850 0 0 {name=CW21 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 5300 1820 0 1 {name=l212 sig_type=std_logic lab=gbx}
C {lab_pin.sym} 5300 1880 0 1 {name=l213 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 5550 1850 0 0 {name=CW22 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 5550 1820 0 1 {name=l214 sig_type=std_logic lab=gbn}
C {lab_pin.sym} 5550 1880 0 1 {name=l215 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 5800 1850 0 0 {name=CW23 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 5800 1820 0 1 {name=l216 sig_type=std_logic lab=gby}
C {lab_pin.sym} 5800 1880 0 1 {name=l217 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 6050 1850 0 0 {name=CW24 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 6050 1820 0 1 {name=l218 sig_type=std_logic lab=gbye}
C {lab_pin.sym} 6050 1880 0 1 {name=l219 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 6300 1850 0 0 {name=CW25 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 6300 1820 0 1 {name=l220 sig_type=std_logic lab=nok}
C {lab_pin.sym} 6300 1880 0 1 {name=l221 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 6550 1850 0 0 {name=CW26 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 6550 1820 0 1 {name=l222 sig_type=std_logic lab=gbqo}
C {lab_pin.sym} 6550 1880 0 1 {name=l223 sig_type=std_logic lab=vss}
