v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 80 120 0 0 {name=p0 lab=up}
C {ipin.sym} 80 170 0 0 {name=p1 lab=upb}
C {ipin.sym} 80 220 0 0 {name=p2 lab=dn}
C {ipin.sym} 80 270 0 0 {name=p3 lab=dnb}
C {ipin.sym} 80 320 0 0 {name=p4 lab=code3}
C {ipin.sym} 80 370 0 0 {name=p5 lab=code2}
C {ipin.sym} 80 420 0 0 {name=p6 lab=code1}
C {ipin.sym} 80 470 0 0 {name=p7 lab=code0}
C {ipin.sym} 80 520 0 0 {name=p8 lab=preset}
C {ipin.sym} 80 570 0 0 {name=p9 lab=vmid}
C {iopin.sym} 60 700 0 1 {name=p10 lab=iref}
C {iopin.sym} 5260 300 0 0 {name=p11 lab=vctrl}
C {iopin.sym} 60 0 0 1 {name=p12 lab=vdd}
C {iopin.sym} 60 940 0 1 {name=p13 lab=vss}
N 60 0 5060 0 {}
N 60 940 5060 940 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 760 0 0 {name=MNUR l=0.5u w=24u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 850 0 0 {name=MNLR l=2u w=3u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
N 60 700 910 700 {}
N 420 700 420 730 {}
N 420 790 420 820 {}
N 420 880 420 940 {}
N 380 760 360 760 {}
N 360 760 360 850 {}
N 360 850 380 850 {}
N 360 760 360 700 {}
N 420 760 500 760 {}
C {lab_pin.sym} 500 760 0 1 {name=l1 sig_type=std_logic lab=vss}
N 420 850 500 850 {}
C {lab_pin.sym} 500 850 0 1 {name=l2 sig_type=std_logic lab=vss}
N 420 805 600 805 {}
C {lab_wire.sym} 540 805 0 0 {name=l3 sig_type=std_logic lab=nr}
C {sg13g2_pr/cap_cpara.sym} 600 835 0 0 {name=CW0 model=cparasitic C=2f spiceprefix=X}
N 600 865 600 940 {}
T {24u/0.5u x4: upper half, 32
times the W/L of the lower as in
the arrays} 690 730 0 0 0.15 0.15 {}
T {3u/2u x4: lower half of the
self-cascoded iref diode, 5 uA a
unit as in the arrays} 690 835 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 950 300 0 0 {name=MPPB l=2u w=8u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 950 560 0 0 {name=MNPB l=2u w=3u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
N 970 270 970 0 {}
N 970 330 970 530 {}
N 970 590 970 940 {}
N 930 300 910 300 {}
N 910 300 910 400 {}
N 910 400 970 400 {}
N 910 700 910 560 {}
N 910 560 930 560 {}
N 970 300 1050 300 {}
C {lab_pin.sym} 1050 300 0 1 {name=l4 sig_type=std_logic lab=vdd}
N 970 560 1050 560 {}
C {lab_pin.sym} 1050 560 0 1 {name=l5 sig_type=std_logic lab=vss}
N 970 450 1150 450 {}
C {lab_wire.sym} 1090 450 0 0 {name=l6 sig_type=std_logic lab=pbias}
C {sg13g2_pr/cap_cpara.sym} 1150 480 0 0 {name=CW1 model=cparasitic C=4f spiceprefix=X}
N 1150 510 1150 940 {}
T {8u/2u x4: PMOS diode for the
amplifier tails} 1070 270 0 0 0.15 0.15 {}
T {3u/2u x4: about 20 uA into the
PMOS diode, only the amplifier
tails depend on it} 1070 600 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2750 100 0 0 {name=MPD l=2.25u w=120u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3110 100 0 0 {name=MPO l=2.25u w=120u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2750 240 0 0 {name=MNUU l=0.5u w=360u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2770 70 2770 0 {}
N 3130 70 3130 0 {}
N 2770 130 2770 150 {}
N 2770 150 2770 210 {}
N 2730 100 2710 100 {}
N 2710 100 2710 150 {}
N 2710 150 2770 150 {}
N 2770 150 3070 150 {}
N 3070 150 3070 100 {}
N 3070 100 3090 100 {}
C {lab_wire.sym} 2890 150 0 0 {name=l7 sig_type=std_logic lab=pd}
C {sg13g2_pr/cap_cpara.sym} 2990 180 0 0 {name=CW15 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2990 210 0 0 {name=l8 sig_type=std_logic lab=vss}
N 2770 100 2850 100 {}
C {lab_pin.sym} 2850 100 0 1 {name=l9 sig_type=std_logic lab=vdd}
N 3130 100 3210 100 {}
C {lab_pin.sym} 3210 100 0 1 {name=l10 sig_type=std_logic lab=vdd}
N 2770 240 2850 240 {}
C {lab_pin.sym} 2850 240 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2730 240 0 0 {name=l12 sig_type=std_logic lab=iref}
T {120u/2.25u in 16 fingers: long, because tup
follows vctrl across the whole window; even
fingers share drains, which halves the
junction on tup. Diode and output matched} 3260 30 0 0 0.15 0.15 {}
T {360u/0.5u in 30 fingers: upper half
shared by the up array, wider than the
running units at low codes, as in the dn
array} 2900 225 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 750 0 0 {name=MNLU0 l=2u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 860 0 0 {name=MNKU0 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1420 720 1420 670 {}
N 1420 780 1420 830 {}
N 1420 890 1420 940 {}
C {lab_pin.sym} 1380 750 0 0 {name=l13 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1380 860 0 0 {name=l14 sig_type=std_logic lab=code0}
N 1420 750 1500 750 {}
C {lab_pin.sym} 1500 750 0 1 {name=l15 sig_type=std_logic lab=vss}
N 1420 860 1500 860 {}
C {lab_pin.sym} 1500 860 0 1 {name=l16 sig_type=std_logic lab=vss}
N 1420 805 1600 805 {}
C {lab_wire.sym} 1540 805 0 0 {name=l17 sig_type=std_logic lab=su0}
C {sg13g2_pr/cap_cpara.sym} 1600 835 0 0 {name=CW6 model=cparasitic C=2f spiceprefix=X}
N 1600 865 1600 940 {}
T {3u/2u x1: lower halves of 1
self-cascoded 5 uA units of
the up array} 1650 720 0 0 0.15 0.15 {}
T {8u x1: code switch, under 1 mV
at 5 uA a unit, so the iref
diode needs no copy of it. One
per array, as a shared switch
lets current pass between the
arrays through an idle bit} 1650 850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1850 750 0 0 {name=MNLU1 l=2u w=3u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1850 860 0 0 {name=MNKU1 l=0.13u w=8u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
N 1870 720 1870 670 {}
N 1870 780 1870 830 {}
N 1870 890 1870 940 {}
C {lab_pin.sym} 1830 750 0 0 {name=l18 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1830 860 0 0 {name=l19 sig_type=std_logic lab=code1}
N 1870 750 1950 750 {}
C {lab_pin.sym} 1950 750 0 1 {name=l20 sig_type=std_logic lab=vss}
N 1870 860 1950 860 {}
C {lab_pin.sym} 1950 860 0 1 {name=l21 sig_type=std_logic lab=vss}
N 1870 805 2050 805 {}
C {lab_wire.sym} 1990 805 0 0 {name=l22 sig_type=std_logic lab=su1}
C {sg13g2_pr/cap_cpara.sym} 2050 835 0 0 {name=CW9 model=cparasitic C=2f spiceprefix=X}
N 2050 865 2050 940 {}
T {3u/2u x2: lower halves of 2
self-cascoded 5 uA units of
the up array} 2100 720 0 0 0.15 0.15 {}
T {8u x2: code switch, as MNKU0} 2100 850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 750 0 0 {name=MNLU2 l=2u w=3u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 860 0 0 {name=MNKU2 l=0.13u w=8u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
N 2320 720 2320 670 {}
N 2320 780 2320 830 {}
N 2320 890 2320 940 {}
C {lab_pin.sym} 2280 750 0 0 {name=l23 sig_type=std_logic lab=iref}
C {lab_pin.sym} 2280 860 0 0 {name=l24 sig_type=std_logic lab=code2}
N 2320 750 2400 750 {}
C {lab_pin.sym} 2400 750 0 1 {name=l25 sig_type=std_logic lab=vss}
N 2320 860 2400 860 {}
C {lab_pin.sym} 2400 860 0 1 {name=l26 sig_type=std_logic lab=vss}
N 2320 805 2500 805 {}
C {lab_wire.sym} 2440 805 0 0 {name=l27 sig_type=std_logic lab=su2}
C {sg13g2_pr/cap_cpara.sym} 2500 835 0 0 {name=CW11 model=cparasitic C=2f spiceprefix=X}
N 2500 865 2500 940 {}
T {3u/2u x4: lower halves of 4
self-cascoded 5 uA units of
the up array} 2550 720 0 0 0.15 0.15 {}
T {8u x4: code switch, as MNKU0} 2550 850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2750 750 0 0 {name=MNLU3 l=2u w=3u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2750 860 0 0 {name=MNKU3 l=0.13u w=8u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
N 2770 720 2770 670 {}
N 2770 780 2770 830 {}
N 2770 890 2770 940 {}
C {lab_pin.sym} 2730 750 0 0 {name=l28 sig_type=std_logic lab=iref}
C {lab_pin.sym} 2730 860 0 0 {name=l29 sig_type=std_logic lab=code3}
N 2770 750 2850 750 {}
C {lab_pin.sym} 2850 750 0 1 {name=l30 sig_type=std_logic lab=vss}
N 2770 860 2850 860 {}
C {lab_pin.sym} 2850 860 0 1 {name=l31 sig_type=std_logic lab=vss}
N 2770 805 2950 805 {}
C {lab_wire.sym} 2890 805 0 0 {name=l32 sig_type=std_logic lab=su3}
C {sg13g2_pr/cap_cpara.sym} 2950 835 0 0 {name=CW13 model=cparasitic C=2f spiceprefix=X}
N 2950 865 2950 940 {}
T {3u/2u x8: lower halves of 8
self-cascoded 5 uA units of
the up array} 3000 720 0 0 0.15 0.15 {}
T {8u x8: code switch, as MNKU0} 3000 850 0 0 0.15 0.15 {}
N 1420 670 2770 670 {}
N 2770 270 2770 670 {}
N 1420 670 1300 670 {}
C {lab_wire.sym} 1480 670 0 0 {name=l33 sig_type=std_logic lab=nu}
C {sg13g2_pr/cap_cpara.sym} 1300 700 0 0 {name=CW5 model=cparasitic C=2f spiceprefix=X}
N 1300 730 1300 940 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3410 240 0 0 {name=MPSO l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3810 240 0 0 {name=MPSD l=0.13u w=2.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3410 480 0 0 {name=MNSO l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3810 480 0 0 {name=MNSD l=0.13u w=7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3130 130 3130 170 {}
N 3130 170 3830 170 {}
N 3430 210 3430 170 {}
N 3830 210 3830 170 {}
C {lab_wire.sym} 3610 170 0 0 {name=l34 sig_type=std_logic lab=tup}
C {sg13g2_pr/cap_cpara.sym} 3260 200 0 0 {name=CW17 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 3260 230 0 0 {name=l35 sig_type=std_logic lab=vss}
N 3430 270 3430 450 {}
N 3830 270 3830 450 {}
N 3430 510 3430 540 {}
N 3430 540 3830 540 {}
N 3830 540 3830 510 {}
N 3830 540 4010 540 {}
C {lab_wire.sym} 3710 540 0 0 {name=l36 sig_type=std_logic lab=tdn}
C {sg13g2_pr/cap_cpara.sym} 4010 570 0 0 {name=CW16 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 4010 600 0 0 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3390 240 0 0 {name=l38 sig_type=std_logic lab=upb}
C {lab_pin.sym} 3790 240 0 0 {name=l39 sig_type=std_logic lab=up}
C {lab_pin.sym} 3390 480 0 0 {name=l40 sig_type=std_logic lab=dn}
C {lab_pin.sym} 3790 480 0 0 {name=l41 sig_type=std_logic lab=dnb}
N 3430 240 3510 240 {}
C {lab_pin.sym} 3510 240 0 1 {name=l42 sig_type=std_logic lab=vdd}
N 3830 240 3910 240 {}
C {lab_pin.sym} 3910 240 0 1 {name=l43 sig_type=std_logic lab=vdd}
N 3430 480 3510 480 {}
C {lab_pin.sym} 3510 480 0 1 {name=l44 sig_type=std_logic lab=vss}
N 3830 480 3910 480 {}
C {lab_pin.sym} 3910 480 0 1 {name=l45 sig_type=std_logic lab=vss}
T {3u: PMOS half of the up
transmission gate, narrower
than its NMOS half, which sets
the up and down charge per
cycle in balance} 3560 215 0 0 0.15 0.15 {}
T {2.6u: 0.87 of MPSO. Dump halves
as wide as the output halves took the
current over late at one edge, and
detector and pump held +5.3 ps at
0.51 V (N = 29) and -3.5 ps at 0.70 V
(N = 30) at typ; 0.87 holds +1.4 and
-0.6 ps} 3960 215 0 0 0.15 0.15 {}
T {8u: 75 uA with about 15 mV
drop at the slow corner, keeps
the sink compliant at 0.25 V} 3560 455 0 0 0.15 0.15 {}
T {7u: 0.87 of MNSO, as MPSD} 3960 455 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5560 150 0 0 {name=MNSUO l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5540 150 0 0 {name=l46 sig_type=std_logic lab=up}
N 5580 120 5580 80 {}
N 5580 80 5640 80 {}
N 5580 180 5580 220 {}
N 5580 220 5640 220 {}
C {lab_pin.sym} 5640 80 0 1 {name=l47 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 5640 220 0 1 {name=l48 sig_type=std_logic lab=tup}
N 5580 150 5660 150 {}
C {lab_pin.sym} 5660 150 0 1 {name=l49 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 5560 330 0 0 {name=MNSUD l=0.13u w=3.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5540 330 0 0 {name=l50 sig_type=std_logic lab=upb}
N 5580 300 5580 260 {}
N 5580 260 5640 260 {}
N 5580 360 5580 400 {}
N 5580 400 5640 400 {}
C {lab_pin.sym} 5640 260 0 1 {name=l51 sig_type=std_logic lab=dump}
C {lab_pin.sym} 5640 400 0 1 {name=l52 sig_type=std_logic lab=tup}
N 5580 330 5660 330 {}
C {lab_pin.sym} 5660 330 0 1 {name=l53 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 5560 560 0 0 {name=MPSNO l=0.13u w=9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5540 560 0 0 {name=l54 sig_type=std_logic lab=dnb}
N 5580 530 5580 490 {}
N 5580 490 5640 490 {}
N 5580 590 5580 630 {}
N 5580 630 5640 630 {}
C {lab_pin.sym} 5640 490 0 1 {name=l55 sig_type=std_logic lab=tdn}
C {lab_pin.sym} 5640 630 0 1 {name=l56 sig_type=std_logic lab=vctrl}
N 5580 560 5660 560 {}
C {lab_pin.sym} 5660 560 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 5560 740 0 0 {name=MPSND l=0.13u w=7.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5540 740 0 0 {name=l58 sig_type=std_logic lab=dn}
N 5580 710 5580 670 {}
N 5580 670 5640 670 {}
N 5580 770 5580 810 {}
N 5580 810 5640 810 {}
C {lab_pin.sym} 5640 670 0 1 {name=l59 sig_type=std_logic lab=tdn}
C {lab_pin.sym} 5640 810 0 1 {name=l60 sig_type=std_logic lab=dump}
N 5580 740 5660 740 {}
C {lab_pin.sym} 5660 740 0 1 {name=l61 sig_type=std_logic lab=vdd}
T {4u: NMOS half of the up switches. A
PMOS switch alone is near its
threshold at the low end of the
window at slow, so tup sat about
0.26 V above vctrl and carried
charge between the steering edges} 5710 90 0 0 0.15 0.15 {}
T {9u: PMOS half of the dn switches, as
MNSUO for the top of the window. With
the dump halves at 0.87 of the output
halves, its width sets the static
phase error near zero with vctrl free} 5710 500 0 0 0.15 0.15 {}
T {transmission gate halves} 5500 0 0 0 0.4 0.4 {layer=4}
T {3.5u: 0.87 of MNSUO, as MPSD} 5710 300 0 0 0.15 0.15 {}
T {7.8u: 0.87 of MPSNO, as MPSD} 5710 710 0 0 0.15 0.15 {}
N 3430 300 5260 300 {}
N 3830 420 4960 420 {}
C {lab_pin.sym} 4960 420 0 1 {name=l62 sig_type=std_logic lab=dump}
C {lab_wire.sym} 4860 420 0 0 {name=l63 sig_type=std_logic lab=dump}
C {sg13g2_pr/sg13_lv_nmos.sym} 4210 360 0 0 {name=MNP3 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4230 330 4230 300 {}
N 4230 390 4230 420 {}
C {lab_pin.sym} 4190 360 0 0 {name=l64 sig_type=std_logic lab=preset}
N 4230 360 4310 360 {}
C {lab_pin.sym} 4310 360 0 1 {name=l65 sig_type=std_logic lab=vss}
T {8u: NMOS alone carries the amplifier
current onto the filter, both sides
end near vmid} 4360 330 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 4110 450 0 0 {name=CW18 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 4110 480 0 0 {name=l66 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 4760 450 0 0 {name=CD model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
N 4760 420 4760 420 {}
C {lab_pin.sym} 4760 480 0 0 {name=l67 sig_type=std_logic lab=vss}
T {25u x 25u, 0.94 pF: holds the dump
node through a 75 uA pulse of 100 ps
within 8 mV} 4900 450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3410 610 0 0 {name=MNUD l=0.5u w=360u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3430 580 3430 540 {}
N 3430 640 3430 670 {}
C {lab_pin.sym} 3390 610 0 0 {name=l68 sig_type=std_logic lab=iref}
N 3430 610 3510 610 {}
C {lab_pin.sym} 3510 610 0 1 {name=l69 sig_type=std_logic lab=vss}
T {360u/0.5u in 30 fingers: same as MNUU,
so both arrays move alike with the code;
shared drains keep the junction on tdn
small} 3560 600 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3410 750 0 0 {name=MNLD0 l=2u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3410 860 0 0 {name=MNKD0 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3430 720 3430 670 {}
N 3430 780 3430 830 {}
N 3430 890 3430 940 {}
C {lab_pin.sym} 3390 750 0 0 {name=l70 sig_type=std_logic lab=iref}
C {lab_pin.sym} 3390 860 0 0 {name=l71 sig_type=std_logic lab=code0}
N 3430 750 3510 750 {}
C {lab_pin.sym} 3510 750 0 1 {name=l72 sig_type=std_logic lab=vss}
N 3430 860 3510 860 {}
C {lab_pin.sym} 3510 860 0 1 {name=l73 sig_type=std_logic lab=vss}
N 3430 805 3610 805 {}
C {lab_wire.sym} 3550 805 0 0 {name=l74 sig_type=std_logic lab=sd0}
C {sg13g2_pr/cap_cpara.sym} 3610 835 0 0 {name=CW8 model=cparasitic C=2f spiceprefix=X}
N 3610 865 3610 940 {}
T {3u/2u x1: lower halves of 1
self-cascoded 5 uA units of
the dn array} 3660 720 0 0 0.15 0.15 {}
T {8u x1: code switch, under 1 mV
at 5 uA a unit, so the iref
diode needs no copy of it. One
per array, as a shared switch
lets current pass between the
arrays through an idle bit} 3660 850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3860 750 0 0 {name=MNLD1 l=2u w=3u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3860 860 0 0 {name=MNKD1 l=0.13u w=8u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
N 3880 720 3880 670 {}
N 3880 780 3880 830 {}
N 3880 890 3880 940 {}
C {lab_pin.sym} 3840 750 0 0 {name=l75 sig_type=std_logic lab=iref}
C {lab_pin.sym} 3840 860 0 0 {name=l76 sig_type=std_logic lab=code1}
N 3880 750 3960 750 {}
C {lab_pin.sym} 3960 750 0 1 {name=l77 sig_type=std_logic lab=vss}
N 3880 860 3960 860 {}
C {lab_pin.sym} 3960 860 0 1 {name=l78 sig_type=std_logic lab=vss}
N 3880 805 4060 805 {}
C {lab_wire.sym} 4000 805 0 0 {name=l79 sig_type=std_logic lab=sd1}
C {sg13g2_pr/cap_cpara.sym} 4060 835 0 0 {name=CW10 model=cparasitic C=2f spiceprefix=X}
N 4060 865 4060 940 {}
T {3u/2u x2: lower halves of 2
self-cascoded 5 uA units of
the dn array} 4110 720 0 0 0.15 0.15 {}
T {8u x2: code switch, as MNKD0} 4110 850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4310 750 0 0 {name=MNLD2 l=2u w=3u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4310 860 0 0 {name=MNKD2 l=0.13u w=8u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
N 4330 720 4330 670 {}
N 4330 780 4330 830 {}
N 4330 890 4330 940 {}
C {lab_pin.sym} 4290 750 0 0 {name=l80 sig_type=std_logic lab=iref}
C {lab_pin.sym} 4290 860 0 0 {name=l81 sig_type=std_logic lab=code2}
N 4330 750 4410 750 {}
C {lab_pin.sym} 4410 750 0 1 {name=l82 sig_type=std_logic lab=vss}
N 4330 860 4410 860 {}
C {lab_pin.sym} 4410 860 0 1 {name=l83 sig_type=std_logic lab=vss}
N 4330 805 4510 805 {}
C {lab_wire.sym} 4450 805 0 0 {name=l84 sig_type=std_logic lab=sd2}
C {sg13g2_pr/cap_cpara.sym} 4510 835 0 0 {name=CW12 model=cparasitic C=2f spiceprefix=X}
N 4510 865 4510 940 {}
T {3u/2u x4: lower halves of 4
self-cascoded 5 uA units of
the dn array} 4560 720 0 0 0.15 0.15 {}
T {8u x4: code switch, as MNKD0} 4560 850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4760 750 0 0 {name=MNLD3 l=2u w=3u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4760 860 0 0 {name=MNKD3 l=0.13u w=8u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
N 4780 720 4780 670 {}
N 4780 780 4780 830 {}
N 4780 890 4780 940 {}
C {lab_pin.sym} 4740 750 0 0 {name=l85 sig_type=std_logic lab=iref}
C {lab_pin.sym} 4740 860 0 0 {name=l86 sig_type=std_logic lab=code3}
N 4780 750 4860 750 {}
C {lab_pin.sym} 4860 750 0 1 {name=l87 sig_type=std_logic lab=vss}
N 4780 860 4860 860 {}
C {lab_pin.sym} 4860 860 0 1 {name=l88 sig_type=std_logic lab=vss}
N 4780 805 4960 805 {}
C {lab_wire.sym} 4900 805 0 0 {name=l89 sig_type=std_logic lab=sd3}
C {sg13g2_pr/cap_cpara.sym} 4960 835 0 0 {name=CW14 model=cparasitic C=2f spiceprefix=X}
N 4960 865 4960 940 {}
T {3u/2u x8: lower halves of 8
self-cascoded 5 uA units of
the dn array} 5010 720 0 0 0.15 0.15 {}
T {8u x8: code switch, as MNKD0} 5010 850 0 0 0.15 0.15 {}
N 3430 670 4780 670 {}
N 3430 670 3310 670 {}
C {lab_wire.sym} 3490 670 0 0 {name=l90 sig_type=std_logic lab=nd}
C {sg13g2_pr/cap_cpara.sym} 3310 700 0 0 {name=CW7 model=cparasitic C=2f spiceprefix=X}
N 3310 730 3310 940 {}
T {iref diode} 340 640 0 0 0.4 0.4 {layer=4}
T {pbias} 890 200 0 0 0.4 0.4 {layer=4}
T {up array} 1340 970 0 0 0.4 0.4 {layer=4}
T {up mirror} 2690 -80 0 0 0.4 0.4 {layer=4}
T {steering switches} 3350 -80 0 0 0.4 0.4 {layer=4}
T {dn array} 3350 970 0 0 0.4 0.4 {layer=4}
T {preset onto the dump node} 4170 230 0 0 0.4 0.4 {layer=4}
N 60 1300 5020 1300 {}
N 60 2100 5020 2100 {}
C {lab_pin.sym} 60 1300 0 0 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 60 2100 0 0 {name=l92 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1650 0 0 {name=MPP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1750 0 0 {name=MNP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 420 1680 420 1720 {}
N 420 1620 420 1590 {}
N 420 1590 300 1590 {}
N 300 1590 300 1810 {}
N 300 1810 420 1810 {}
N 420 1810 420 1780 {}
N 300 1700 240 1700 {}
C {lab_pin.sym} 240 1700 0 0 {name=l93 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 380 1650 0 0 {name=l94 sig_type=std_logic lab=preset}
C {lab_pin.sym} 380 1750 0 0 {name=l95 sig_type=std_logic lab=presetb}
N 420 1650 500 1650 {}
C {lab_pin.sym} 500 1650 0 1 {name=l96 sig_type=std_logic lab=vdd}
N 420 1750 500 1750 {}
C {lab_pin.sym} 500 1750 0 1 {name=l97 sig_type=std_logic lab=vss}
T {2u: PMOS half for the top of
the window} 540 1595 0 0 0.15 0.15 {}
T {1u: amplifier input follows
vctrl, gate load only} 540 1780 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1830 0 0 {name=MNP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 920 1800 920 1700 {}
N 920 1860 920 1900 {}
C {lab_pin.sym} 920 1900 0 0 {name=l98 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 880 1830 0 0 {name=l99 sig_type=std_logic lab=preset}
N 920 1830 1000 1830 {}
C {lab_pin.sym} 1000 1830 0 1 {name=l100 sig_type=std_logic lab=vss}
T {1u: NMOS alone passes vmid,
below vdd/2 at every corner,
onto a gate} 1040 1810 0 0 0.15 0.15 {}
N 420 1700 1240 1700 {}
C {lab_wire.sym} 800 1700 0 0 {name=l101 sig_type=std_logic lab=ain}
C {lab_pin.sym} 1240 1700 0 1 {name=l102 sig_type=std_logic lab=ain}
C {sg13g2_pr/cap_cpara.sym} 1100 1730 0 0 {name=CW21 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1100 1760 0 0 {name=l103 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 1410 0 1 {name=MPLAB l=1u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 1410 0 0 {name=MPLBB l=1u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 1740 0 0 {name=MNAB l=1u w=40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2320 1740 0 1 {name=MNBB l=1u w=40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2030 1880 0 0 {name=MNTB l=2u w=3u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2030 1990 0 0 {name=MNEB l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1800 1380 1800 1300 {}
N 2300 1380 2300 1300 {}
N 1840 1410 2260 1410 {}
N 1800 1470 2050 1470 {}
N 2050 1470 2050 1410 {}
N 1800 1440 1800 1710 {}
N 2300 1440 2300 1710 {}
N 1800 1770 1800 1820 {}
N 1800 1820 2300 1820 {}
N 2300 1820 2300 1770 {}
N 1800 1410 1720 1410 {}
C {lab_pin.sym} 1720 1410 0 0 {name=l104 sig_type=std_logic lab=vdd}
N 2300 1410 2380 1410 {}
C {lab_pin.sym} 2380 1410 0 1 {name=l105 sig_type=std_logic lab=vdd}
N 1800 1740 2300 1740 {}
C {lab_pin.sym} 2030 1740 0 1 {name=l106 sig_type=std_logic lab=vss}
N 2050 1850 2050 1820 {}
N 2050 1910 2050 1960 {}
C {lab_wire.sym} 2050 1935 0 0 {name=l107 sig_type=std_logic lab=tbe}
N 2050 2020 2050 2100 {}
C {lab_pin.sym} 2010 1880 0 0 {name=l108 sig_type=std_logic lab=iref}
C {lab_pin.sym} 2010 1990 0 0 {name=l109 sig_type=std_logic lab=presetb}
N 2050 1880 2130 1880 {}
C {lab_pin.sym} 2130 1880 0 1 {name=l110 sig_type=std_logic lab=vss}
N 2050 1990 2130 1990 {}
C {lab_pin.sym} 2130 1990 0 1 {name=l111 sig_type=std_logic lab=vss}
N 1800 1500 1640 1500 {}
C {lab_wire.sym} 1740 1500 0 0 {name=l112 sig_type=std_logic lab=xb}
C {sg13g2_pr/cap_cpara.sym} 1640 1530 0 0 {name=CWxb model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1640 1560 0 0 {name=l113 sig_type=std_logic lab=vss}
N 1800 1820 1640 1820 {}
C {lab_wire.sym} 1740 1820 0 0 {name=l114 sig_type=std_logic lab=tb}
C {sg13g2_pr/cap_cpara.sym} 1640 1850 0 0 {name=CWtb model=cparasitic C=2f spiceprefix=X}
N 1640 1880 1640 2100 {}
T {12u/1u: mirror load at the
same current density as MPOB,
so the diode node and gb sit
at the same voltage and the
pair has no systematic offset} 1330 1350 0 0 0.15 0.15 {}
T {12u/1u: matches MPLAB} 2070 1330 0 0 0.15 0.15 {}
T {40u/1u: NMOS input pair with
dump on the diode side, long
channel so the drain voltage
difference across the pair
moves the offset little; 40 um2
each, since every mV of offset
is about 6.5 ps of static error} 1330 1700 0 0 0.15 0.15 {}
T {40u/1u: matches MNAB,
ain on the output side} 2070 1620 0 0 0.15 0.15 {}
T {3u/2u x4: 20 uA tail of the
NMOS pair from iref} 2230 1860 0 0 0.15 0.15 {}
T {2u: turns the NMOS pair tail
off in preset} 2230 1970 0 0 0.15 0.15 {}
C {lab_pin.sym} 1760 1740 0 0 {name=l115 sig_type=std_logic lab=dump}
C {lab_pin.sym} 2340 1740 0 1 {name=l116 sig_type=std_logic lab=ain}
C {sg13g2_pr/sg13_lv_pmos.sym} 3030 1380 0 0 {name=MPEB l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3030 1470 0 0 {name=MPTB l=2u w=8u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2780 1600 0 0 {name=MPBB l=1u w=80u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3320 1600 0 1 {name=MPAB l=1u w=80u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2820 1940 0 1 {name=MNLBB l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3280 1940 0 0 {name=MNLAB l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3050 1350 3050 1300 {}
N 3050 1410 3050 1440 {}
C {lab_wire.sym} 3050 1425 0 0 {name=l117 sig_type=std_logic lab=pbe}
N 3050 1500 3050 1530 {}
C {lab_pin.sym} 3010 1380 0 0 {name=l118 sig_type=std_logic lab=preset}
C {lab_pin.sym} 3010 1470 0 0 {name=l119 sig_type=std_logic lab=pbias}
N 3050 1380 3130 1380 {}
C {lab_pin.sym} 3130 1380 0 1 {name=l120 sig_type=std_logic lab=vdd}
N 3050 1470 3130 1470 {}
C {lab_pin.sym} 3130 1470 0 1 {name=l121 sig_type=std_logic lab=vdd}
N 2800 1570 2800 1530 {}
N 2800 1530 3300 1530 {}
N 3300 1530 3300 1570 {}
N 2800 1630 2800 1910 {}
N 3300 1630 3300 1910 {}
N 2840 1940 3260 1940 {}
N 3300 1860 3050 1860 {}
N 3050 1860 3050 1940 {}
N 2800 1970 2800 2100 {}
N 3300 1970 3300 2100 {}
N 2800 1600 3300 1600 {}
C {lab_pin.sym} 3030 1600 0 1 {name=l122 sig_type=std_logic lab=vdd}
N 2800 1940 2720 1940 {}
C {lab_pin.sym} 2720 1940 0 0 {name=l123 sig_type=std_logic lab=vss}
N 3300 1940 3380 1940 {}
C {lab_pin.sym} 3380 1940 0 1 {name=l124 sig_type=std_logic lab=vss}
N 3300 1770 3420 1770 {}
C {lab_wire.sym} 3380 1770 0 0 {name=l125 sig_type=std_logic lab=yb}
C {sg13g2_pr/cap_cpara.sym} 3420 1800 0 0 {name=CWyb model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3420 1830 0 0 {name=l126 sig_type=std_logic lab=vss}
T {4u: turns the PMOS pair tail
off in preset} 3230 1350 0 0 0.15 0.15 {}
T {8u/2u x4: 20 uA tail of the
PMOS pair from pbias} 3230 1450 0 0 0.15 0.15 {}
T {80u/1u: matches MPAB,
ain on the output side} 2840 1680 0 0 0.15 0.15 {}
T {80u/1u: PMOS input pair for
the low end of the control
window, dump on the diode side;
80 um2 each for its offset} 3340 1640 0 0 0.15 0.15 {}
T {2u/8u: matches MNLAB} 2840 1980 0 0 0.15 0.15 {}
T {2u/8u: mirror load with a high
Vgs, so its drain sits near gb;
16 um2, four times the first
cut's area, for its offset} 3360 1980 0 0 0.15 0.15 {}
C {lab_pin.sym} 2760 1600 0 0 {name=l127 sig_type=std_logic lab=ain}
C {lab_pin.sym} 3340 1600 0 1 {name=l128 sig_type=std_logic lab=dump}
C {sg13g2_pr/sg13_lv_pmos.sym} 3720 1600 0 1 {name=MPSB l=1u w=80u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
N 3300 1530 3920 1530 {}
N 3700 1570 3700 1530 {}
N 3700 1630 3700 2100 {}
C {lab_pin.sym} 3740 1600 0 1 {name=l129 sig_type=std_logic lab=vmid}
N 3700 1600 3620 1600 {}
C {lab_pin.sym} 3620 1600 0 0 {name=l130 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 3820 1530 0 0 {name=l131 sig_type=std_logic lab=pb}
C {sg13g2_pr/cap_cpara.sym} 3920 1560 0 0 {name=CWpb model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3920 1590 0 0 {name=l132 sig_type=std_logic lab=vss}
T {80u/1u x2: steers the PMOS
pair's tail away above vmid,
so only the NMOS pair works
there} 3740 1640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2530 1450 0 0 {name=MPGB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2550 1420 2550 1300 {}
N 2550 1480 2550 1670 {}
C {lab_pin.sym} 2510 1450 0 0 {name=l133 sig_type=std_logic lab=presetb}
N 2550 1450 2630 1450 {}
C {lab_pin.sym} 2630 1450 0 1 {name=l134 sig_type=std_logic lab=vdd}
N 2300 1670 2800 1670 {}
C {lab_wire.sym} 2450 1670 0 0 {name=l135 sig_type=std_logic lab=gb}
C {sg13g2_pr/cap_cpara.sym} 2670 1700 0 0 {name=CWgb model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2670 1730 0 0 {name=l136 sig_type=std_logic lab=vss}
T {1u: holds gb at vdd in
preset so the output
stage is off} 2570 1520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4580 1450 0 0 {name=MPOB l=1u w=12u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4580 1880 0 0 {name=MNOB l=2u w=3u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4580 1990 0 0 {name=MNEO l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4600 1420 4600 1300 {}
N 4600 1480 4600 1750 {}
N 4600 1750 4600 1850 {}
N 4600 1910 4600 1960 {}
C {lab_wire.sym} 4600 1935 0 0 {name=l137 sig_type=std_logic lab=obe}
N 4600 2020 4600 2100 {}
C {lab_pin.sym} 4560 1880 0 0 {name=l138 sig_type=std_logic lab=iref}
C {lab_pin.sym} 4560 1990 0 0 {name=l139 sig_type=std_logic lab=presetb}
N 4600 1450 4680 1450 {}
C {lab_pin.sym} 4680 1450 0 1 {name=l140 sig_type=std_logic lab=vdd}
N 4600 1880 4680 1880 {}
C {lab_pin.sym} 4680 1880 0 1 {name=l141 sig_type=std_logic lab=vss}
N 4600 1990 4680 1990 {}
C {lab_pin.sym} 4680 1990 0 1 {name=l142 sig_type=std_logic lab=vss}
N 4200 1450 4300 1450 {}
N 4300 1450 4560 1450 {}
C {lab_pin.sym} 4200 1450 0 0 {name=l143 sig_type=std_logic lab=gb}
C {sg13g2_pr/rppd.sym} 4300 1560 0 0 {name=RZB w=1u l=6.5u model=rppd body=vss spiceprefix=X b=0 m=1 value=1.75k}
C {sg13g2_pr/cap_cmim.sym} 4300 1700 0 0 {name=CCB model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
N 4300 1450 4300 1530 {}
N 4300 1590 4300 1640 {}
N 4300 1640 4300 1670 {}
C {lab_wire.sym} 4300 1640 0 0 {name=l144 sig_type=std_logic lab=zb}
N 4300 1730 4300 1750 {}
N 4300 1750 4600 1750 {}
N 4600 1750 4800 1750 {}
C {lab_pin.sym} 4800 1750 0 1 {name=l145 sig_type=std_logic lab=dump}
T {1u x 6.5u, about 1.7 kohm:
moves the Miller zero out} 4050 1520 0 0 0.15 0.15 {}
T {36u x 36u, about 1.9 pF: Miller
compensation with RZB, about 45
degrees of margin into the 1 pF
on dump} 3980 1770 0 0 0.15 0.15 {}
T {12u/1u x4: output stage, 40 uA} 4780 1420 0 0 0.15 0.15 {}
T {3u/2u x8: 40 uA output sink
from iref} 4780 1860 0 0 0.15 0.15 {}
T {4u: turns the output sink
off in preset} 4780 1970 0 0 0.15 0.15 {}
T {amplifier input} 240 1220 0 0 0.4 0.4 {layer=4}
T {dump buffer} 1330 1120 0 0 0.5 0.5 {layer=4}
T {NMOS pair} 1740 1220 0 0 0.4 0.4 {layer=4}
T {summing node} 2450 1220 0 0 0.4 0.4 {layer=4}
T {PMOS pair} 2740 1220 0 0 0.4 0.4 {layer=4}
T {output stage} 4200 1220 0 0 0.4 0.4 {layer=4}
N 60 2400 3800 2400 {}
N 60 3200 3800 3200 {}
C {lab_pin.sym} 60 2400 0 0 {name=l146 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 60 3200 0 0 {name=l147 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2740 0 0 {name=MPP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2860 0 0 {name=MNP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 420 2770 420 2830 {}
N 380 2740 360 2740 {}
N 360 2740 360 2860 {}
N 360 2860 380 2860 {}
N 360 2800 300 2800 {}
C {lab_pin.sym} 300 2800 0 0 {name=l148 sig_type=std_logic lab=preset}
N 420 2710 420 2400 {}
N 420 2890 420 3200 {}
N 420 2740 500 2740 {}
C {lab_pin.sym} 500 2740 0 1 {name=l149 sig_type=std_logic lab=vdd}
N 420 2860 500 2860 {}
C {lab_pin.sym} 500 2860 0 1 {name=l150 sig_type=std_logic lab=vss}
N 420 2800 700 2800 {}
C {lab_pin.sym} 700 2800 0 1 {name=l151 sig_type=std_logic lab=presetb}
C {sg13g2_pr/cap_cpara.sym} 600 2830 0 0 {name=CW24 model=cparasitic C=2f spiceprefix=X}
N 600 2860 600 3200 {}
T {0.5u/1u: static control
inverter, PMOS twice the NMOS} 550 2680 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 2510 0 1 {name=MPLA l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 2510 0 0 {name=MPLB l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 2840 0 0 {name=MNIA l=0.5u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2320 2840 0 1 {name=MNIB l=0.5u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2030 2980 0 0 {name=MNTN l=2u w=3u ng=1 m=20 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2030 3090 0 0 {name=MNTE l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1800 2480 1800 2400 {}
N 2300 2480 2300 2400 {}
N 1840 2510 2260 2510 {}
N 1800 2570 2050 2570 {}
N 2050 2570 2050 2510 {}
N 1800 2540 1800 2810 {}
N 2300 2540 2300 2810 {}
N 1800 2870 1800 2920 {}
N 1800 2920 2300 2920 {}
N 2300 2920 2300 2870 {}
N 1800 2510 1720 2510 {}
C {lab_pin.sym} 1720 2510 0 0 {name=l152 sig_type=std_logic lab=vdd}
N 2300 2510 2380 2510 {}
C {lab_pin.sym} 2380 2510 0 1 {name=l153 sig_type=std_logic lab=vdd}
N 1800 2840 2300 2840 {}
C {lab_pin.sym} 2030 2840 0 1 {name=l154 sig_type=std_logic lab=vss}
N 2050 2950 2050 2920 {}
N 2050 3010 2050 3060 {}
C {lab_wire.sym} 2050 3035 0 0 {name=l155 sig_type=std_logic lab=te}
N 2050 3120 2050 3200 {}
C {lab_pin.sym} 2010 2980 0 0 {name=l156 sig_type=std_logic lab=iref}
C {lab_pin.sym} 2010 3090 0 0 {name=l157 sig_type=std_logic lab=preset}
N 2050 2980 2130 2980 {}
C {lab_pin.sym} 2130 2980 0 1 {name=l158 sig_type=std_logic lab=vss}
N 2050 3090 2130 3090 {}
C {lab_pin.sym} 2130 3090 0 1 {name=l159 sig_type=std_logic lab=vss}
N 1800 2600 1640 2600 {}
C {lab_wire.sym} 1740 2600 0 0 {name=l160 sig_type=std_logic lab=xa}
C {sg13g2_pr/cap_cpara.sym} 1640 2630 0 0 {name=CW20 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1640 2660 0 0 {name=l161 sig_type=std_logic lab=vss}
N 1800 2920 1640 2920 {}
C {lab_wire.sym} 1740 2920 0 0 {name=l162 sig_type=std_logic lab=tn}
C {sg13g2_pr/cap_cpara.sym} 1640 2950 0 0 {name=CW19 model=cparasitic C=2f spiceprefix=X}
N 1640 2980 1640 3200 {}
T {10u/1u: mirror load of the
NMOS pair, 1u for matching} 1330 2450 0 0 0.15 0.15 {}
T {10u/1u: matches MPLA} 2070 2430 0 0 0.15 0.15 {}
T {10u/0.5u: near weak inversion
so the pair works from 0.45 V} 1330 2800 0 0 0.15 0.15 {}
T {10u/0.5u: matches MNIA,
output side} 2070 2720 0 0 0.15 0.15 {}
T {3u/2u x20: about 100 uA
NMOS-pair tail, its exact
value does not matter} 2230 2960 0 0 0.15 0.15 {}
T {4u: runs the one-stage
amplifier only in preset,
where it drives the filter
to vmid} 2230 3070 0 0 0.15 0.15 {}
C {lab_pin.sym} 1760 2840 0 0 {name=l163 sig_type=std_logic lab=ain}
C {sg13g2_pr/sg13_lv_pmos.sym} 3030 2480 0 0 {name=MPTE l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3030 2570 0 0 {name=MPTP l=2u w=8u ng=1 m=20 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2780 2700 0 0 {name=MPIB l=0.5u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3320 2700 0 1 {name=MPIA l=0.5u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2820 3040 0 1 {name=MNLB l=1u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3280 3040 0 0 {name=MNLA l=1u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3050 2450 3050 2400 {}
N 3050 2510 3050 2540 {}
C {lab_wire.sym} 3050 2525 0 0 {name=l164 sig_type=std_logic lab=tpe}
N 3050 2600 3050 2630 {}
C {lab_pin.sym} 3010 2480 0 0 {name=l165 sig_type=std_logic lab=presetb}
C {lab_pin.sym} 3010 2570 0 0 {name=l166 sig_type=std_logic lab=pbias}
N 3050 2480 3130 2480 {}
C {lab_pin.sym} 3130 2480 0 1 {name=l167 sig_type=std_logic lab=vdd}
N 3050 2570 3130 2570 {}
C {lab_pin.sym} 3130 2570 0 1 {name=l168 sig_type=std_logic lab=vdd}
N 2800 2670 2800 2630 {}
N 2800 2630 3300 2630 {}
N 3300 2630 3300 2670 {}
N 2800 2730 2800 3010 {}
N 3300 2730 3300 3010 {}
N 2840 3040 3260 3040 {}
N 3300 2960 3050 2960 {}
N 3050 2960 3050 3040 {}
N 2800 3070 2800 3200 {}
N 3300 3070 3300 3200 {}
N 2800 2700 3300 2700 {}
C {lab_pin.sym} 3030 2700 0 1 {name=l169 sig_type=std_logic lab=vdd}
N 2800 3040 2720 3040 {}
C {lab_pin.sym} 2720 3040 0 0 {name=l170 sig_type=std_logic lab=vss}
N 3300 3040 3380 3040 {}
C {lab_pin.sym} 3380 3040 0 1 {name=l171 sig_type=std_logic lab=vss}
N 3300 2870 3420 2870 {}
C {lab_wire.sym} 3380 2870 0 0 {name=l172 sig_type=std_logic lab=ya}
C {sg13g2_pr/cap_cpara.sym} 3420 2900 0 0 {name=CW23 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3420 2930 0 0 {name=l173 sig_type=std_logic lab=vss}
T {8u: PMOS side of the preset
enable} 3230 2450 0 0 0.15 0.15 {}
T {8u/2u x20: 100 uA PMOS-pair
tail} 3230 2550 0 0 0.15 0.15 {}
T {20u/0.5u: matches MPIA,
output side} 2840 2780 0 0 0.15 0.15 {}
T {20u/0.5u: PMOS pair takes over
below about 0.55 V} 3340 2740 0 0 0.15 0.15 {}
T {5u/1u: matches MNLA} 2840 3080 0 0 0.15 0.15 {}
T {5u/1u: mirror load of the PMOS
pair} 3360 3080 0 0 0.15 0.15 {}
C {lab_pin.sym} 3340 2700 0 1 {name=l174 sig_type=std_logic lab=ain}
N 3300 2630 3460 2630 {}
C {lab_wire.sym} 3400 2630 0 0 {name=l175 sig_type=std_logic lab=tp}
C {sg13g2_pr/cap_cpara.sym} 3460 2660 0 0 {name=CW22 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3460 2690 0 0 {name=l176 sig_type=std_logic lab=vss}
N 2300 2770 2800 2770 {}
N 2340 2840 2340 2770 {}
N 2760 2700 2760 2770 {}
C {lab_wire.sym} 2550 2770 0 0 {name=l177 sig_type=std_logic lab=dump}
T {preset control} 340 2320 0 0 0.4 0.4 {layer=4}
T {preset amplifier} 1330 2220 0 0 0.5 0.5 {layer=4}
T {NMOS pair} 1740 2320 0 0 0.4 0.4 {layer=4}
T {PMOS pair} 2740 2320 0 0 0.4 0.4 {layer=4}
