v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p0 lab=vctrl}
C {iopin.sym} -400 40 0 0 {name=p1 lab=vss}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=1u l=10.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=r1}
T {1u x 10.4u, 2.76 kohm: one of four units of R_ref (same width and orientation), 11.0 kohm in all for a zero near 0.44 MHz} 40 45 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=R2 w=1u l=10.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -30 0 0 {name=l3 sig_type=std_logic lab=r1}
C {lab_pin.sym} 300 30 0 0 {name=l4 sig_type=std_logic lab=r2}
T {1u x 10.4u, 2.76 kohm: one of four units of R_ref (same width and orientation), 11.0 kohm in all for a zero near 0.44 MHz} 340 45 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=R3 w=1u l=10.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l5 sig_type=std_logic lab=r2}
C {lab_pin.sym} 600 30 0 0 {name=l6 sig_type=std_logic lab=r3}
T {1u x 10.4u, 2.76 kohm: one of four units of R_ref (same width and orientation), 11.0 kohm in all for a zero near 0.44 MHz} 640 45 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 900 0 0 0 {name=R4 w=1u l=10.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -30 0 0 {name=l7 sig_type=std_logic lab=r3}
C {lab_pin.sym} 900 30 0 0 {name=l8 sig_type=std_logic lab=vz}
T {1u x 10.4u, 2.76 kohm: one of four units of R_ref (same width and orientation), 11.0 kohm in all for a zero near 0.44 MHz} 940 45 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=C1 model=cap_cmim w=74u l=74u m=4 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l9 sig_type=std_logic lab=vz}
C {lab_pin.sym} 1200 30 0 0 {name=l10 sig_type=std_logic lab=vss}
T {74u x 74u x4, 32.9 pF: zero at 1/(2 pi R C1) = 0.44 MHz for about 60 degrees of margin} 1240 45 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1500 0 0 0 {name=C2 model=cap_cmim w=16.3u l=16.3u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 0 {name=l11 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1500 30 0 0 {name=l12 sig_type=std_logic lab=vss}
T {16.3u x 16.3u, 0.4 pF: with 0.7 pF of varactors puts the ripple pole near 14 MHz, above the bandwidth} 1540 45 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1800 0 0 0 {name=CW0 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 0 {name=l13 sig_type=std_logic lab=r1}
C {lab_pin.sym} 1800 30 0 0 {name=l14 sig_type=std_logic lab=vss}
T {estimated wire load} 1840 45 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2100 0 0 0 {name=CW1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 0 {name=l15 sig_type=std_logic lab=r2}
C {lab_pin.sym} 2100 30 0 0 {name=l16 sig_type=std_logic lab=vss}
T {estimated wire load} 2140 45 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 0 250 0 0 {name=CW2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 220 0 0 {name=l17 sig_type=std_logic lab=r3}
C {lab_pin.sym} 0 280 0 0 {name=l18 sig_type=std_logic lab=vss}
T {estimated wire load} 40 295 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 300 250 0 0 {name=CW3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 300 220 0 0 {name=l19 sig_type=std_logic lab=vz}
C {lab_pin.sym} 300 280 0 0 {name=l20 sig_type=std_logic lab=vss}
T {estimated wire load} 340 295 0 0 0.15 0.15 {}
