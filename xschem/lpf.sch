v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p0 lab=vctrl}
C {iopin.sym} -400 40 0 0 {name=p1 lab=vss}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=1u l=42.3u model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=vz}
T {1u x 42.3u, 11 kohm: sets the zero with C1 near 0.44 MHz, well below the 4 MHz bandwidth} 40 45 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=C1 model=cap_cmim w=74u l=74u m=4 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=l3 sig_type=std_logic lab=vz}
C {lab_pin.sym} 300 30 0 0 {name=l4 sig_type=std_logic lab=vss}
T {74u x 74u x4, 32.9 pF: zero at 1/(2 pi R C1) = 0.44 MHz for about 60 degrees of margin} 340 45 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=C2 model=cap_cmim w=16.3u l=16.3u m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l5 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 600 30 0 0 {name=l6 sig_type=std_logic lab=vss}
T {16.3u x 16.3u, 0.4 pF: with 0.7 pF of varactors puts the ripple pole near 14 MHz, above the bandwidth} 640 45 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 900 0 0 0 {name=CW0 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l7 sig_type=std_logic lab=vz}
C {lab_pin.sym} 900 30 0 0 {name=l8 sig_type=std_logic lab=vss}
T {estimated wire load} 940 45 0 0 0.15 0.15 {}
