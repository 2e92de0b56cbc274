v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -450 0 0 1 {name=p0 lab=vctrl}
C {iopin.sym} -450 820 0 1 {name=p1 lab=vss}
T {loop filter} -470 -140 0 0 0.5 0.5 {layer=4}
N -450 0 400 0 {}
N -450 820 1450 820 {}
C {lab_wire.sym} -300 0 0 0 {name=l1 sig_type=std_logic lab=vctrl}
C {lab_wire.sym} -300 820 0 0 {name=l2 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 400 80 0 0 {name=R1 w=1u l=10.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 400 240 0 0 {name=R2 w=1u l=10.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 400 400 0 0 {name=R3 w=1u l=10.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 400 560 0 0 {name=R4 w=1u l=10.4u model=rppd body=vss spiceprefix=X b=0 m=1}
N 400 0 400 50 {}
N 400 110 400 210 {}
N 400 270 400 370 {}
N 400 430 400 530 {}
N 400 590 400 670 {}
T {R1 to R4: rppd 1u x 10.4u, 2.76 kohm each,
11.0 kohm in series (9.8 fast, 12.3 slow).
Each is one unit of the bias block's R_ref,
in the same width and orientation, so
Icp x R moves only with vdd.} 1050 10 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 400 700 0 0 {name=C1 model=cap_cmim w=74u l=74u m=4 spiceprefix=X}
N 400 730 400 820 {}
T {C1: cmim 74u x 74u, m=4, 32.9 pF.
Zero at 1/(2 pi R C1) = 0.44 MHz,
well below the 4 MHz bandwidth.} 520 690 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 150 420 0 0 {name=C2 model=cap_cmim w=16.3u l=16.3u m=1 spiceprefix=X}
N 150 0 150 390 {}
N 150 450 150 820 {}
T {C2: cmim 16.3u x 16.3u, 0.40 pF at
the pump output. The varactors sit
behind RSV (1 kohm) in vco_core, so
C2 keeps the pump node's own
capacitance and shunts what is left
of their 2f0 ripple to 1 mV or so.} -380 100 0 0 0.3 0.3 {}
N 400 160 1450 160 {}
C {lab_wire.sym} 700 160 0 0 {name=l3 sig_type=std_logic lab=r1}
C {sg13g2_pr/cap_cpara.sym} 1450 190 0 0 {name=CW0 model=cparasitic C=2f spiceprefix=X}
N 400 320 1450 320 {}
C {lab_wire.sym} 700 320 0 0 {name=l4 sig_type=std_logic lab=r2}
C {sg13g2_pr/cap_cpara.sym} 1450 350 0 0 {name=CW1 model=cparasitic C=2f spiceprefix=X}
N 400 480 1450 480 {}
C {lab_wire.sym} 700 480 0 0 {name=l5 sig_type=std_logic lab=r3}
C {sg13g2_pr/cap_cpara.sym} 1450 510 0 0 {name=CW2 model=cparasitic C=2f spiceprefix=X}
N 400 630 1450 630 {}
C {lab_wire.sym} 700 630 0 0 {name=l6 sig_type=std_logic lab=vz}
C {sg13g2_pr/cap_cpara.sym} 1450 660 0 0 {name=CW3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1450 220 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1450 380 0 0 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1450 540 0 0 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1450 690 0 0 {name=l10 sig_type=std_logic lab=vss}
T {CW0 to CW3: estimated wire loads} 1050 370 0 0 0.3 0.3 {}
