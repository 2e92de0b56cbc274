v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -1100 960 0 0 {name=p0 lab=ckp}
C {ipin.sym} -1100 1010 0 0 {name=p1 lab=ckn}
C {ipin.sym} -1100 640 0 0 {name=p2 lab=p}
C {ipin.sym} -1100 700 0 0 {name=p3 lab=modin}
C {opin.sym} 6100 580 0 0 {name=p4 lab=outp}
C {opin.sym} 6100 640 0 0 {name=p5 lab=outn}
C {opin.sym} 6100 700 0 0 {name=p6 lab=modout}
C {ipin.sym} -1100 380 0 0 {name=p7 lab=ib}
C {iopin.sym} -1100 0 0 1 {name=p8 lab=vdd}
C {iopin.sym} -1100 1100 0 1 {name=p9 lab=vss}
N -1100 0 5900 0 {}
N -1100 1100 5900 1100 {}
C {sg13g2_pr/cap_cmim.sym} -900 960 3 0 {name=CCP model=cap_cmim w=14u l=14u m=1 spiceprefix=X hide_texts=true}
T {CCP} -930 915 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} -900 1010 3 0 {name=CCN model=cap_cmim w=14u l=14u m=1 spiceprefix=X hide_texts=true}
T {CCN} -930 965 0 0 0.25 0.25 {}
N -1100 960 -930 960 {}
N -1100 1010 -930 1010 {}
N -870 960 5800 960 {}
N -870 1010 5800 1010 {}
C {lab_wire.sym} -780 960 0 0 {name=l1 sig_type=std_logic lab=kp}
C {lab_wire.sym} -780 1010 0 0 {name=l2 sig_type=std_logic lab=kn}
T {CCP, CCN cmim 14u x 14u, 0.3 pF.
About four times the clock gate
load, and the bias no longer
follows the vco_buf common mode} -1040 1035 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -820 520 0 0 {name=MND l=0.13u w=3.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N -800 520 -750 520 {}
C {lab_pin.sym} -750 520 0 1 {name=l3 sig_type=std_logic lab=vss}
N -1100 380 -240 380 {}
N -800 490 -800 380 {}
N -840 520 -840 520 {}
N -840 520 -840 450 {}
N -840 450 -800 450 {}
N -800 550 -800 580 {}
C {lab_pin.sym} -800 580 0 1 {name=l4 sig_type=std_logic lab=vss}
T {3.4u in two fingers, as
drawn: ib_cml at 29 uA/um.
With 4u the drawn 9u and 6u
clock devices took 16% less
than their share at slow
(narrow fingers); 3.4u gives
0.23 mA per 9u device there} -680 440 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} -400 640 0 0 {name=RBP w=0.5e-6 l=60u model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
T {RBP 60u} -380 620 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} -240 640 0 0 {name=RBN w=0.5e-6 l=60u model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
T {RBN 60u} -220 620 0 0 0.25 0.25 {}
N -400 380 -400 610 {}
N -400 670 -400 960 {}
N -240 380 -240 610 {}
N -240 670 -240 1010 {}
T {RBP, RBN rppd 0.5u x
60u. About 30 kohm, so
the high-pass corner is
near 20 MHz, far below
the clock} -680 700 0 0 0.3 0.3 {}
T {clock input and bias} -1040 -110 0 0 0.6 0.6 {layer=4}
C {sg13g2_pr/rppd.sym} 220 130 0 0 {name=RLL1P w=0.5e-6 l=2.0u model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
T {RLL1P 2.0u} 240 110 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1320 130 0 0 {name=RLL1N w=0.5e-6 l=2.0u model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
T {RLL1N 2.0u} 1340 110 0 0 0.25 0.25 {}
N 220 0 220 100 {}
N 220 160 220 220 {}
N 1320 0 1320 100 {}
N 1320 160 1320 260 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 360 0 0 {name=MIL1P l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 220 360 270 360 {}
C {lab_pin.sym} 270 360 0 1 {name=l5 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 360 0 1 {name=MIL1N l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 520 360 470 360 {}
C {lab_pin.sym} 470 360 0 0 {name=l6 sig_type=std_logic lab=vss}
N 220 390 220 420 {}
N 220 420 520 420 {}
N 520 420 520 390 {}
C {lab_wire.sym} 320 420 0 0 {name=l7 sig_type=std_logic lab=wL1}
N 220 330 220 220 {}
N 520 330 520 260 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 360 0 0 {name=MHL1P l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1020 360 1070 360 {}
C {lab_pin.sym} 1070 360 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 360 0 1 {name=MHL1N l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1320 360 1270 360 {}
C {lab_pin.sym} 1270 360 0 0 {name=l9 sig_type=std_logic lab=vss}
N 1020 390 1020 420 {}
N 1020 420 1320 420 {}
N 1320 420 1320 390 {}
C {lab_wire.sym} 1120 420 0 0 {name=l10 sig_type=std_logic lab=hL1}
N 1020 330 1020 220 {}
N 1320 330 1320 260 {}
N 980 360 960 360 {}
N 960 360 960 260 {}
N 1360 360 1380 360 {}
N 1380 360 1380 220 {}
N 220 220 1600 220 {}
N 520 260 1540 260 {}
C {lab_wire.sym} 1430 220 0 0 {name=l11 sig_type=std_logic lab=l1p}
C {lab_wire.sym} 1430 260 0 0 {name=l12 sig_type=std_logic lab=l1n}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 640 0 0 {name=MWL1N l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 370 640 420 640 {}
C {lab_pin.sym} 420 640 0 1 {name=l13 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 640 0 1 {name=MWL1P l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 620 640 570 640 {}
C {lab_pin.sym} 570 640 0 0 {name=l14 sig_type=std_logic lab=vss}
N 370 610 370 420 {}
N 370 670 370 700 {}
N 370 700 620 700 {}
N 620 700 620 670 {}
N 620 610 620 220 {}
C {lab_wire.sym} 470 700 0 0 {name=l15 sig_type=std_logic lab=sL1}
N 370 700 370 830 {}
N 330 640 290 640 {}
C {lab_pin.sym} 290 640 0 0 {name=l16 sig_type=std_logic lab=l4n}
T {4u each, steered by l4. With l4p
high MWL1P takes the track current
from the data pair and forces l1p
low. Otherwise MWL1N passes it on,
in triode at about 0.1 V} 410 715 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 860 0 0 {name=MCL1T l=0.13u w=9u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 370 860 420 860 {}
C {lab_pin.sym} 420 860 0 1 {name=l17 sig_type=std_logic lab=vss}
N 330 860 310 860 {}
N 310 860 310 960 {}
N 370 890 370 1100 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 860 0 0 {name=MCL1H l=0.13u w=9u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1170 860 1220 860 {}
C {lab_pin.sym} 1220 860 0 1 {name=l18 sig_type=std_logic lab=vss}
N 1130 860 1110 860 {}
N 1110 860 1110 1010 {}
N 1170 890 1170 1100 {}
N 1170 420 1170 830 {}
T {RLL1P, RLL1N rppd 0.5u x 2.0u. About 1.1
kohm, 0.5 V swing at 0.45 mA: with
1.6u the hold pairs' gain stayed below
one at slow and the latches sat balanced
at 5 GHz with the weakest clock} 350 90 0 0 0.3 0.3 {}
T {5u: about 90 uA/um, fast
enough for a half cycle at
7 GHz at the slow corner} 20 480 0 0 0.3 0.3 {}
T {5u: as the data pair,
loop gain above 1 at the
swing} 1200 450 0 0 0.3 0.3 {}
T {9u in four fingers: track and hold
clock devices, copies of the diode,
0.45 mA per latch with no tail} 510 840 0 0 0.3 0.3 {}
T {l1 with the swallow pair} 100 -110 0 0 0.6 0.6 {layer=4}
N 180 360 140 360 {}
C {lab_pin.sym} 140 360 0 0 {name=l19 sig_type=std_logic lab=outn}
N 560 360 600 360 {}
C {lab_pin.sym} 600 360 0 1 {name=l20 sig_type=std_logic lab=outp}
N 660 640 700 640 {}
C {lab_pin.sym} 700 640 0 1 {name=l21 sig_type=std_logic lab=l4p}
C {sg13g2_pr/rppd.sym} 1720 130 0 0 {name=RLL2N w=0.5e-6 l=2.0u model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
T {RLL2N 2.0u} 1740 110 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 2820 130 0 0 {name=RLL2P w=0.5e-6 l=2.0u model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
T {RLL2P 2.0u} 2840 110 0 0 0.25 0.25 {}
N 1720 0 1720 100 {}
N 1720 160 1720 220 {}
N 2820 0 2820 100 {}
N 2820 160 2820 260 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 360 0 0 {name=MIL2N l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1720 360 1770 360 {}
C {lab_pin.sym} 1770 360 0 1 {name=l22 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 360 0 1 {name=MIL2P l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2020 360 1970 360 {}
C {lab_pin.sym} 1970 360 0 0 {name=l23 sig_type=std_logic lab=vss}
N 1720 390 1720 420 {}
N 1720 420 2020 420 {}
N 2020 420 2020 390 {}
C {lab_wire.sym} 1820 420 0 0 {name=l24 sig_type=std_logic lab=sL2}
N 1720 330 1720 220 {}
N 2020 330 2020 260 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 360 0 0 {name=MHL2N l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2520 360 2570 360 {}
C {lab_pin.sym} 2570 360 0 1 {name=l25 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2840 360 0 1 {name=MHL2P l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2820 360 2770 360 {}
C {lab_pin.sym} 2770 360 0 0 {name=l26 sig_type=std_logic lab=vss}
N 2520 390 2520 420 {}
N 2520 420 2820 420 {}
N 2820 420 2820 390 {}
C {lab_wire.sym} 2620 420 0 0 {name=l27 sig_type=std_logic lab=hL2}
N 2520 330 2520 220 {}
N 2820 330 2820 260 {}
N 2480 360 2460 360 {}
N 2460 360 2460 260 {}
N 2860 360 2880 360 {}
N 2880 360 2880 220 {}
N 1720 220 3100 220 {}
N 2020 260 3040 260 {}
C {lab_wire.sym} 2930 220 0 0 {name=l28 sig_type=std_logic lab=outp}
C {lab_wire.sym} 2930 260 0 0 {name=l29 sig_type=std_logic lab=outn}
N 1870 420 1870 830 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1850 860 0 0 {name=MCL2T l=0.13u w=9u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1870 860 1920 860 {}
C {lab_pin.sym} 1920 860 0 1 {name=l30 sig_type=std_logic lab=vss}
N 1830 860 1810 860 {}
N 1810 860 1810 1010 {}
N 1870 890 1870 1100 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2650 860 0 0 {name=MCL2H l=0.13u w=9u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2670 860 2720 860 {}
C {lab_pin.sym} 2720 860 0 1 {name=l31 sig_type=std_logic lab=vss}
N 2630 860 2610 860 {}
N 2610 860 2610 960 {}
N 2670 890 2670 1100 {}
N 2670 420 2670 830 {}
T {RLL2N, RLL2P rppd 0.5u x 2.0u. About 1.1
kohm, 0.5 V swing at 0.45 mA: with
1.6u the hold pairs' gain stayed below
one at slow and the latches sat balanced
at 5 GHz with the weakest clock} 1850 90 0 0 0.3 0.3 {}
T {5u: about 90 uA/um, fast
enough for a half cycle at
7 GHz at the slow corner} 1520 480 0 0 0.3 0.3 {}
T {5u: as the data pair,
loop gain above 1 at the
swing} 2700 450 0 0 0.3 0.3 {}
T {9u in four fingers: copies of the
diode, 0.45 mA per latch, no tail} 2010 840 0 0 0.3 0.3 {}
T {l2, outputs outp and outn} 1600 -110 0 0 0.6 0.6 {layer=4}
N 1600 220 1600 360 {}
N 1600 360 1680 360 {}
N 1540 260 1540 460 {}
N 1540 460 2080 460 {}
N 2080 460 2080 360 {}
N 2080 360 2060 360 {}
C {sg13g2_pr/rppd.sym} 3220 130 0 0 {name=RLL3P w=0.5e-6 l=2.6u model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
T {RLL3P 2.6u} 3240 110 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 4320 130 0 0 {name=RLL3N w=0.5e-6 l=2.6u model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
T {RLL3N 2.6u} 4340 110 0 0 0.25 0.25 {}
N 3220 0 3220 100 {}
N 3220 160 3220 220 {}
N 4320 0 4320 100 {}
N 4320 160 4320 260 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 360 0 0 {name=MIL3P l=0.13u w=3.3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3220 360 3270 360 {}
C {lab_pin.sym} 3270 360 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3540 360 0 1 {name=MIL3N l=0.13u w=3.3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3520 360 3470 360 {}
C {lab_pin.sym} 3470 360 0 0 {name=l33 sig_type=std_logic lab=vss}
N 3220 390 3220 420 {}
N 3220 420 3520 420 {}
N 3520 420 3520 390 {}
C {lab_wire.sym} 3320 420 0 0 {name=l34 sig_type=std_logic lab=gL3}
N 3220 330 3220 220 {}
N 3520 330 3520 260 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 360 0 0 {name=MHL3P l=0.13u w=3.3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4020 360 4070 360 {}
C {lab_pin.sym} 4070 360 0 1 {name=l35 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4340 360 0 1 {name=MHL3N l=0.13u w=3.3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4320 360 4270 360 {}
C {lab_pin.sym} 4270 360 0 0 {name=l36 sig_type=std_logic lab=vss}
N 4020 390 4020 420 {}
N 4020 420 4320 420 {}
N 4320 420 4320 390 {}
C {lab_wire.sym} 4120 420 0 0 {name=l37 sig_type=std_logic lab=hL3}
N 4020 330 4020 220 {}
N 4320 330 4320 260 {}
N 3980 360 3960 360 {}
N 3960 360 3960 260 {}
N 4360 360 4380 360 {}
N 4380 360 4380 220 {}
N 3220 220 4600 220 {}
N 3520 260 4540 260 {}
C {lab_wire.sym} 4430 220 0 0 {name=l38 sig_type=std_logic lab=modout}
C {lab_wire.sym} 4430 260 0 0 {name=l39 sig_type=std_logic lab=l3n}
C {sg13g2_pr/sg13_lv_nmos.sym} 3350 640 0 0 {name=MSL3P l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3370 640 3420 640 {}
C {lab_pin.sym} 3420 640 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3640 640 0 1 {name=MSL3F l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3620 640 3570 640 {}
C {lab_pin.sym} 3570 640 0 0 {name=l41 sig_type=std_logic lab=vss}
N 3370 610 3370 420 {}
N 3370 670 3370 700 {}
N 3370 700 3620 700 {}
N 3620 700 3620 670 {}
N 3620 610 3620 220 {}
C {lab_wire.sym} 3470 700 0 0 {name=l42 sig_type=std_logic lab=sL3}
N 3370 700 3370 830 {}
N 3330 640 3290 640 {}
C {lab_pin.sym} 3290 640 0 0 {name=l43 sig_type=std_logic lab=modin}
T {MSL3P 4u: with modin high it
passes the track current to the
data pair, in triode. MSL3F 2u:
with modin low its full-rail gate
takes the whole track current and
forces modout low} 3410 715 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3350 860 0 0 {name=MCL3T l=0.13u w=6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3370 860 3420 860 {}
C {lab_pin.sym} 3420 860 0 1 {name=l44 sig_type=std_logic lab=vss}
N 3330 860 3310 860 {}
N 3310 860 3310 960 {}
N 3370 890 3370 1100 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4150 860 0 0 {name=MCL3H l=0.13u w=6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4170 860 4220 860 {}
C {lab_pin.sym} 4220 860 0 1 {name=l45 sig_type=std_logic lab=vss}
N 4130 860 4110 860 {}
N 4110 860 4110 1010 {}
N 4170 890 4170 1100 {}
N 4170 420 4170 830 {}
T {RLL3P, RLL3N rppd 0.5u x 2.6u. About 1.4
kohm, 0.4 V swing at 0.3 mA} 3350 90 0 0 0.3 0.3 {}
T {3.3u: two thirds of the
prescaler pair for two
thirds of the current} 3020 480 0 0 0.3 0.3 {}
T {3.3u: as the data pair} 4200 450 0 0 0.3 0.3 {}
T {6u in four fingers: copies of
the diode, 0.3 mA per latch} 3510 840 0 0 0.3 0.3 {}
T {l3 gated by modin, output modout} 3100 -110 0 0 0.6 0.6 {layer=4}
N 3100 220 3100 360 {}
N 3100 360 3180 360 {}
N 3040 260 3040 460 {}
N 3040 460 3580 460 {}
N 3580 460 3580 360 {}
N 3580 360 3560 360 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3880 580 0 1 {name=MPMI l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3860 580 3810 580 {}
C {lab_pin.sym} 3810 580 0 0 {name=l46 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3880 700 0 1 {name=MNMI l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3860 700 3810 700 {}
C {lab_pin.sym} 3810 700 0 0 {name=l47 sig_type=std_logic lab=vss}
N 3860 610 3860 670 {}
N 3860 640 3660 640 {}
C {lab_wire.sym} 3800 640 0 0 {name=l48 sig_type=std_logic lab=modinb}
N 3860 550 3860 530 {}
C {lab_pin.sym} 3860 530 0 1 {name=l49 sig_type=std_logic lab=vdd}
N 3860 730 3860 750 {}
C {lab_pin.sym} 3860 750 0 1 {name=l50 sig_type=std_logic lab=vss}
N 3900 580 3920 580 {}
N 3920 580 3920 700 {}
N 3920 700 3900 700 {}
N 3920 640 3960 640 {}
C {lab_pin.sym} 3960 640 0 1 {name=l51 sig_type=std_logic lab=modin}
T {3u / 1u: modinb
follows modin in
a fraction of a
cycle at slow (1u /
0.5u lagged up to
0.8). Threshold
0.6 V, above the
0.5 V at which
modin floats} 3940 665 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 4720 130 0 0 {name=RLL4N w=0.5e-6 l=2.6u model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
T {RLL4N 2.6u} 4740 110 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 5820 130 0 0 {name=RLL4P w=0.5e-6 l=2.6u model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
T {RLL4P 2.6u} 5840 110 0 0 0.25 0.25 {}
N 4720 0 4720 100 {}
N 4720 160 4720 220 {}
N 5820 0 5820 100 {}
N 5820 160 5820 260 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4700 360 0 0 {name=MIL4N l=0.13u w=3.3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4720 360 4770 360 {}
C {lab_pin.sym} 4770 360 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 5040 360 0 1 {name=MIL4P l=0.13u w=3.3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 5020 360 4970 360 {}
C {lab_pin.sym} 4970 360 0 0 {name=l53 sig_type=std_logic lab=vss}
N 4720 390 4720 420 {}
N 4720 420 5020 420 {}
N 5020 420 5020 390 {}
C {lab_wire.sym} 4820 420 0 0 {name=l54 sig_type=std_logic lab=gL4}
N 4720 330 4720 220 {}
N 5020 330 5020 260 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5500 360 0 0 {name=MHL4N l=0.13u w=3.3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 5520 360 5570 360 {}
C {lab_pin.sym} 5570 360 0 1 {name=l55 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 5840 360 0 1 {name=MHL4P l=0.13u w=3.3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 5820 360 5770 360 {}
C {lab_pin.sym} 5770 360 0 0 {name=l56 sig_type=std_logic lab=vss}
N 5520 390 5520 420 {}
N 5520 420 5820 420 {}
N 5820 420 5820 390 {}
C {lab_wire.sym} 5620 420 0 0 {name=l57 sig_type=std_logic lab=hL4}
N 5520 330 5520 220 {}
N 5820 330 5820 260 {}
N 5480 360 5460 360 {}
N 5460 360 5460 260 {}
N 5860 360 5880 360 {}
N 5880 360 5880 220 {}
N 4720 220 6000 220 {}
N 5020 260 5940 260 {}
C {lab_wire.sym} 5930 220 0 0 {name=l58 sig_type=std_logic lab=l4n}
C {lab_wire.sym} 5930 260 0 0 {name=l59 sig_type=std_logic lab=l4p}
C {sg13g2_pr/sg13_lv_nmos.sym} 4850 640 0 0 {name=MSL4P l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4870 640 4920 640 {}
C {lab_pin.sym} 4920 640 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 5140 640 0 1 {name=MSL4F l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 5120 640 5070 640 {}
C {lab_pin.sym} 5070 640 0 0 {name=l61 sig_type=std_logic lab=vss}
N 4870 610 4870 420 {}
N 4870 670 4870 700 {}
N 4870 700 5120 700 {}
N 5120 700 5120 670 {}
N 5120 610 5120 260 {}
C {lab_wire.sym} 4970 700 0 0 {name=l62 sig_type=std_logic lab=sL4}
N 4870 700 4870 830 {}
N 4830 640 4790 640 {}
C {lab_pin.sym} 4790 640 0 0 {name=l63 sig_type=std_logic lab=p}
T {MSL4P 4u: with p high it passes
the track current to the data
pair, in triode. MSL4F 2u: with p
low its full-rail gate takes the
whole track current and forces l4p
low} 4910 715 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4850 860 0 0 {name=MCL4T l=0.13u w=6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4870 860 4920 860 {}
C {lab_pin.sym} 4920 860 0 1 {name=l64 sig_type=std_logic lab=vss}
N 4830 860 4810 860 {}
N 4810 860 4810 1010 {}
N 4870 890 4870 1100 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5650 860 0 0 {name=MCL4H l=0.13u w=6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 5670 860 5720 860 {}
C {lab_pin.sym} 5720 860 0 1 {name=l65 sig_type=std_logic lab=vss}
N 5630 860 5610 860 {}
N 5610 860 5610 960 {}
N 5670 890 5670 1100 {}
N 5670 420 5670 830 {}
T {RLL4N, RLL4P rppd 0.5u x 2.6u. About 1.4
kohm, 0.4 V swing at 0.3 mA} 4850 90 0 0 0.3 0.3 {}
T {3.3u: two thirds of the
prescaler pair for two
thirds of the current} 4520 480 0 0 0.3 0.3 {}
T {3.3u: as the data pair} 5700 450 0 0 0.3 0.3 {}
T {6u in four fingers: copies of
the diode, 0.3 mA per latch} 5010 840 0 0 0.3 0.3 {}
T {l4 gated by p, drives the swallow} 4600 -110 0 0 0.6 0.6 {layer=4}
N 4600 220 4600 360 {}
N 4600 360 4680 360 {}
N 4540 260 4540 460 {}
N 4540 460 5080 460 {}
N 5080 460 5080 360 {}
N 5080 360 5060 360 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5380 580 0 1 {name=MPPI l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 5360 580 5310 580 {}
C {lab_pin.sym} 5310 580 0 0 {name=l66 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 5380 700 0 1 {name=MNPI l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 5360 700 5310 700 {}
C {lab_pin.sym} 5310 700 0 0 {name=l67 sig_type=std_logic lab=vss}
N 5360 610 5360 670 {}
N 5360 640 5160 640 {}
C {lab_wire.sym} 5300 640 0 0 {name=l68 sig_type=std_logic lab=pb}
N 5360 550 5360 530 {}
C {lab_pin.sym} 5360 530 0 1 {name=l69 sig_type=std_logic lab=vdd}
N 5360 730 5360 750 {}
C {lab_pin.sym} 5360 750 0 1 {name=l70 sig_type=std_logic lab=vss}
N 5400 580 5420 580 {}
N 5420 580 5420 700 {}
N 5420 700 5400 700 {}
N 5420 640 5460 640 {}
C {lab_pin.sym} 5460 640 0 1 {name=l71 sig_type=std_logic lab=p}
T {0.5u / 0.3u: p is
a static bit} 5440 680 0 0 0.3 0.3 {}
