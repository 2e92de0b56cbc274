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
amplifier tail} 1070 270 0 0 0.15 0.15 {}
T {3u/2u x4: about 20 uA into the
PMOS diode, only the amplifier
tail depends on it} 1070 600 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2750 100 0 0 {name=MPD l=0.36u w=1.2u ng=1 m=15 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3110 100 0 0 {name=MPO l=0.36u w=1.2u ng=1 m=15 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2750 240 0 0 {name=MNUU l=0.5u w=24u ng=1 m=15 model=sg13_lv_nmos spiceprefix=X}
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
T {1.2u/0.36u x15: small drain on the switch
node tup so that a difference between dump
and vctrl moves little charge, diode and
output matched} 3260 30 0 0 0.15 0.15 {}
T {24u/0.5u x15: upper half shared by the
up array, wider than the running units
at low codes, as in the dn array} 2900 225 0 0 0.15 0.15 {}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 3410 240 0 0 {name=MPSO l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3810 240 0 0 {name=MPSD l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3410 480 0 0 {name=MNSO l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3810 480 0 0 {name=MNSD l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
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
T {8u: 75 uA with about 20 mV
drop, the source has headroom
to spare} 3560 215 0 0 0.15 0.15 {}
T {8u: equal to MPSO} 3960 215 0 0 0.15 0.15 {}
T {8u: 75 uA with about 15 mV
drop at the slow corner, keeps
the sink compliant at 0.25 V} 3560 455 0 0 0.15 0.15 {}
T {8u: equal to MNSO so the array
sees the same drop either way} 3960 455 0 0 0.15 0.15 {}
N 3430 300 5260 300 {}
N 3830 420 4960 420 {}
C {lab_pin.sym} 4960 420 0 1 {name=l46 sig_type=std_logic lab=dump}
C {lab_wire.sym} 4860 420 0 0 {name=l47 sig_type=std_logic lab=dump}
C {sg13g2_pr/sg13_lv_nmos.sym} 4210 360 0 0 {name=MNP3 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4230 330 4230 300 {}
N 4230 390 4230 420 {}
C {lab_pin.sym} 4190 360 0 0 {name=l48 sig_type=std_logic lab=preset}
N 4230 360 4310 360 {}
C {lab_pin.sym} 4310 360 0 1 {name=l49 sig_type=std_logic lab=vss}
T {8u: NMOS alone carries the amplifier
current onto the filter, both sides
end near vmid} 4360 330 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 4110 450 0 0 {name=CW18 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 4110 480 0 0 {name=l50 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 4760 450 0 0 {name=CD model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
N 4760 420 4760 420 {}
C {lab_pin.sym} 4760 480 0 0 {name=l51 sig_type=std_logic lab=vss}
T {25u x 25u, 0.94 pF: holds the dump
node through a 75 uA pulse of 100 ps
within 8 mV} 4900 450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3410 610 0 0 {name=MNUD l=0.5u w=24u ng=1 m=15 model=sg13_lv_nmos spiceprefix=X}
N 3430 580 3430 540 {}
N 3430 640 3430 670 {}
C {lab_pin.sym} 3390 610 0 0 {name=l52 sig_type=std_logic lab=iref}
N 3430 610 3510 610 {}
C {lab_pin.sym} 3510 610 0 1 {name=l53 sig_type=std_logic lab=vss}
T {24u/0.5u x15: same as MNUU, so both
arrays move alike with the code} 3560 600 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3410 750 0 0 {name=MNLD0 l=2u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3410 860 0 0 {name=MNKD0 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3430 720 3430 670 {}
N 3430 780 3430 830 {}
N 3430 890 3430 940 {}
C {lab_pin.sym} 3390 750 0 0 {name=l54 sig_type=std_logic lab=iref}
C {lab_pin.sym} 3390 860 0 0 {name=l55 sig_type=std_logic lab=code0}
N 3430 750 3510 750 {}
C {lab_pin.sym} 3510 750 0 1 {name=l56 sig_type=std_logic lab=vss}
N 3430 860 3510 860 {}
C {lab_pin.sym} 3510 860 0 1 {name=l57 sig_type=std_logic lab=vss}
N 3430 805 3610 805 {}
C {lab_wire.sym} 3550 805 0 0 {name=l58 sig_type=std_logic lab=sd0}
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
C {lab_pin.sym} 3840 750 0 0 {name=l59 sig_type=std_logic lab=iref}
C {lab_pin.sym} 3840 860 0 0 {name=l60 sig_type=std_logic lab=code1}
N 3880 750 3960 750 {}
C {lab_pin.sym} 3960 750 0 1 {name=l61 sig_type=std_logic lab=vss}
N 3880 860 3960 860 {}
C {lab_pin.sym} 3960 860 0 1 {name=l62 sig_type=std_logic lab=vss}
N 3880 805 4060 805 {}
C {lab_wire.sym} 4000 805 0 0 {name=l63 sig_type=std_logic lab=sd1}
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
C {lab_pin.sym} 4290 750 0 0 {name=l64 sig_type=std_logic lab=iref}
C {lab_pin.sym} 4290 860 0 0 {name=l65 sig_type=std_logic lab=code2}
N 4330 750 4410 750 {}
C {lab_pin.sym} 4410 750 0 1 {name=l66 sig_type=std_logic lab=vss}
N 4330 860 4410 860 {}
C {lab_pin.sym} 4410 860 0 1 {name=l67 sig_type=std_logic lab=vss}
N 4330 805 4510 805 {}
C {lab_wire.sym} 4450 805 0 0 {name=l68 sig_type=std_logic lab=sd2}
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
C {lab_pin.sym} 4740 750 0 0 {name=l69 sig_type=std_logic lab=iref}
C {lab_pin.sym} 4740 860 0 0 {name=l70 sig_type=std_logic lab=code3}
N 4780 750 4860 750 {}
C {lab_pin.sym} 4860 750 0 1 {name=l71 sig_type=std_logic lab=vss}
N 4780 860 4860 860 {}
C {lab_pin.sym} 4860 860 0 1 {name=l72 sig_type=std_logic lab=vss}
N 4780 805 4960 805 {}
C {lab_wire.sym} 4900 805 0 0 {name=l73 sig_type=std_logic lab=sd3}
C {sg13g2_pr/cap_cpara.sym} 4960 835 0 0 {name=CW14 model=cparasitic C=2f spiceprefix=X}
N 4960 865 4960 940 {}
T {3u/2u x8: lower halves of 8
self-cascoded 5 uA units of
the dn array} 5010 720 0 0 0.15 0.15 {}
T {8u x8: code switch, as MNKD0} 5010 850 0 0 0.15 0.15 {}
N 3430 670 4780 670 {}
N 3430 670 3310 670 {}
C {lab_wire.sym} 3490 670 0 0 {name=l74 sig_type=std_logic lab=nd}
C {sg13g2_pr/cap_cpara.sym} 3310 700 0 0 {name=CW7 model=cparasitic C=2f spiceprefix=X}
N 3310 730 3310 940 {}
N 60 1200 5060 1200 {}
N 60 1840 5060 1840 {}
C {lab_pin.sym} 60 1200 0 0 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 60 1840 0 0 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1460 0 0 {name=MPP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1580 0 0 {name=MNP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 420 1490 420 1550 {}
N 380 1460 360 1460 {}
N 360 1460 360 1580 {}
N 360 1580 380 1580 {}
N 360 1520 300 1520 {}
C {lab_pin.sym} 300 1520 0 0 {name=l77 sig_type=std_logic lab=preset}
N 420 1430 420 1200 {}
N 420 1610 420 1840 {}
N 420 1460 500 1460 {}
C {lab_pin.sym} 500 1460 0 1 {name=l78 sig_type=std_logic lab=vdd}
N 420 1580 500 1580 {}
C {lab_pin.sym} 500 1580 0 1 {name=l79 sig_type=std_logic lab=vss}
N 420 1520 700 1520 {}
C {lab_pin.sym} 700 1520 0 1 {name=l80 sig_type=std_logic lab=presetb}
C {sg13g2_pr/cap_cpara.sym} 600 1550 0 0 {name=CW24 model=cparasitic C=2f spiceprefix=X}
N 600 1580 600 1840 {}
T {0.5u/1u: static control
inverter, PMOS twice the NMOS} 550 1400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1470 0 0 {name=MPP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1570 0 0 {name=MNP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1120 1500 1120 1540 {}
N 1120 1440 1120 1410 {}
N 1120 1410 1000 1410 {}
N 1000 1410 1000 1630 {}
N 1000 1630 1120 1630 {}
N 1120 1630 1120 1600 {}
N 1000 1520 940 1520 {}
C {lab_pin.sym} 940 1520 0 0 {name=l81 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1080 1470 0 0 {name=l82 sig_type=std_logic lab=preset}
C {lab_pin.sym} 1080 1570 0 0 {name=l83 sig_type=std_logic lab=presetb}
N 1120 1470 1200 1470 {}
C {lab_pin.sym} 1200 1470 0 1 {name=l84 sig_type=std_logic lab=vdd}
N 1120 1570 1200 1570 {}
C {lab_pin.sym} 1200 1570 0 1 {name=l85 sig_type=std_logic lab=vss}
T {2u: PMOS half for the top of
the window} 1240 1415 0 0 0.15 0.15 {}
T {1u: amplifier input follows
vctrl, gate load only} 1240 1600 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1650 0 0 {name=MNP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1620 1620 1620 1520 {}
N 1620 1680 1620 1720 {}
C {lab_pin.sym} 1620 1720 0 0 {name=l86 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 1580 1650 0 0 {name=l87 sig_type=std_logic lab=preset}
N 1620 1650 1700 1650 {}
C {lab_pin.sym} 1700 1650 0 1 {name=l88 sig_type=std_logic lab=vss}
T {1u: NMOS alone passes vmid,
below vdd/2 at every corner,
onto a gate} 1740 1630 0 0 0.15 0.15 {}
N 1120 1520 2410 1520 {}
C {lab_wire.sym} 1500 1520 0 0 {name=l89 sig_type=std_logic lab=ain}
C {sg13g2_pr/cap_cpara.sym} 1800 1550 0 0 {name=CW21 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1800 1580 0 0 {name=l90 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2470 1300 0 1 {name=MPLA l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2830 1300 0 0 {name=MPLB l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2430 1520 0 0 {name=MNIA l=0.5u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2870 1520 0 1 {name=MNIB l=0.5u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2630 1700 0 0 {name=MNTN l=2u w=3u ng=1 m=20 model=sg13_lv_nmos spiceprefix=X}
N 2450 1270 2450 1200 {}
N 2850 1270 2850 1200 {}
N 2490 1300 2810 1300 {}
N 2450 1330 2450 1490 {}
N 2450 1360 2650 1360 {}
N 2650 1360 2650 1300 {}
N 2850 1330 2850 1490 {}
N 2450 1550 2450 1600 {}
N 2450 1600 2850 1600 {}
N 2850 1600 2850 1550 {}
N 2650 1670 2650 1600 {}
N 2650 1730 2650 1840 {}
C {lab_pin.sym} 2610 1700 0 0 {name=l91 sig_type=std_logic lab=iref}
N 2450 1300 2370 1300 {}
C {lab_pin.sym} 2370 1300 0 0 {name=l92 sig_type=std_logic lab=vdd}
N 2850 1300 2930 1300 {}
C {lab_pin.sym} 2930 1300 0 1 {name=l93 sig_type=std_logic lab=vdd}
N 2450 1520 2850 1520 {}
C {lab_pin.sym} 2630 1520 0 1 {name=l94 sig_type=std_logic lab=vss}
N 2650 1700 2730 1700 {}
C {lab_pin.sym} 2730 1700 0 1 {name=l95 sig_type=std_logic lab=vss}
N 2450 1360 2290 1360 {}
C {lab_wire.sym} 2390 1360 0 0 {name=l96 sig_type=std_logic lab=xa}
C {sg13g2_pr/cap_cpara.sym} 2290 1390 0 0 {name=CW20 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2290 1420 0 0 {name=l97 sig_type=std_logic lab=vss}
N 2450 1600 2290 1600 {}
C {lab_wire.sym} 2390 1600 0 0 {name=l98 sig_type=std_logic lab=tn}
C {sg13g2_pr/cap_cpara.sym} 2290 1630 0 0 {name=CW19 model=cparasitic C=2f spiceprefix=X}
N 2290 1660 2290 1840 {}
T {10u/1u: mirror load of the
NMOS pair, 1u for matching} 2030 1260 0 0 0.15 0.15 {}
T {10u/1u: matches MPLA} 2990 1260 0 0 0.15 0.15 {}
T {10u/0.5u: near weak
inversion so the pair
works from 0.45 V} 2030 1450 0 0 0.15 0.15 {}
T {10u/0.5u: matches MNIA,
output side} 2940 1490 0 0 0.15 0.15 {}
T {3u/2u x20: about 100 uA
NMOS-pair tail, its exact
value does not matter} 2800 1700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3630 1280 0 0 {name=MPTP l=2u w=8u ng=1 m=20 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3430 1420 0 0 {name=MPIB l=0.5u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3870 1420 0 1 {name=MPIA l=0.5u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3470 1660 0 1 {name=MNLB l=1u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3830 1660 0 0 {name=MNLA l=1u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3650 1250 3650 1200 {}
N 3650 1310 3650 1340 {}
N 3450 1390 3450 1340 {}
N 3450 1340 3850 1340 {}
N 3850 1340 3850 1390 {}
N 3450 1450 3450 1630 {}
N 3850 1450 3850 1630 {}
N 3490 1660 3810 1660 {}
N 3850 1600 3650 1600 {}
N 3650 1600 3650 1660 {}
N 3450 1690 3450 1840 {}
N 3850 1690 3850 1840 {}
C {lab_pin.sym} 3610 1280 0 0 {name=l99 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 3890 1420 0 1 {name=l100 sig_type=std_logic lab=ain}
N 3650 1280 3730 1280 {}
C {lab_pin.sym} 3730 1280 0 1 {name=l101 sig_type=std_logic lab=vdd}
N 3450 1420 3850 1420 {}
C {lab_pin.sym} 3630 1420 0 1 {name=l102 sig_type=std_logic lab=vdd}
N 3450 1660 3370 1660 {}
C {lab_pin.sym} 3370 1660 0 0 {name=l103 sig_type=std_logic lab=vss}
N 3850 1660 3930 1660 {}
C {lab_pin.sym} 3930 1660 0 1 {name=l104 sig_type=std_logic lab=vss}
N 3850 1340 4010 1340 {}
C {lab_wire.sym} 3950 1340 0 0 {name=l105 sig_type=std_logic lab=tp}
C {sg13g2_pr/cap_cpara.sym} 4010 1370 0 0 {name=CW22 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 4010 1400 0 0 {name=l106 sig_type=std_logic lab=vss}
N 3850 1600 4010 1600 {}
C {lab_wire.sym} 3950 1600 0 0 {name=l107 sig_type=std_logic lab=ya}
C {sg13g2_pr/cap_cpara.sym} 4010 1630 0 0 {name=CW23 model=cparasitic C=2f spiceprefix=X}
N 4010 1660 4010 1840 {}
T {8u/2u x20: 100 uA PMOS-pair
tail} 3800 1230 0 0 0.15 0.15 {}
T {20u/0.5u: matches MPIA,
output side} 3150 1350 0 0 0.15 0.15 {}
T {20u/0.5u: PMOS pair takes
over below about 0.55 V} 4110 1410 0 0 0.15 0.15 {}
T {5u/1u: matches MNLA} 3150 1650 0 0 0.15 0.15 {}
T {5u/1u: mirror load of the
PMOS pair} 4110 1650 0 0 0.15 0.15 {}
N 2850 1460 3450 1460 {}
N 2890 1460 2890 1520 {}
N 3410 1460 3410 1420 {}
C {lab_wire.sym} 3150 1460 0 0 {name=l108 sig_type=std_logic lab=dump}
T {iref diode} 340 640 0 0 0.4 0.4 {layer=4}
T {pbias} 890 200 0 0 0.4 0.4 {layer=4}
T {up array} 1340 970 0 0 0.4 0.4 {layer=4}
T {up mirror} 2690 -80 0 0 0.4 0.4 {layer=4}
T {steering switches} 3350 -80 0 0 0.4 0.4 {layer=4}
T {dn array} 3350 970 0 0 0.4 0.4 {layer=4}
T {preset onto the dump node} 4170 230 0 0 0.4 0.4 {layer=4}
T {preset control} 340 1120 0 0 0.4 0.4 {layer=4}
T {amplifier input} 940 1120 0 0 0.4 0.4 {layer=4}
T {dump amplifier, NMOS pair} 2390 1120 0 0 0.4 0.4 {layer=4}
T {dump amplifier, PMOS pair} 3390 1120 0 0 0.4 0.4 {layer=4}
