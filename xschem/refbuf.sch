v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p0 lab=in}
C {opin.sym} -400 40 0 0 {name=p1 lab=out}
C {iopin.sym} -400 80 0 0 {name=p2 lab=vdd}
C {iopin.sym} -400 120 0 0 {name=p3 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=mid}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {1u: small first stage keeps the reference input load near 5 fF} 40 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 30 0 0 {name=l5 sig_type=std_logic lab=mid}
C {lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=in}
C {lab_pin.sym} 320 -30 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {2u: twice the NMOS for a centred threshold} 340 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MN2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 sig_type=std_logic lab=out}
C {lab_pin.sym} 580 0 0 0 {name=l10 sig_type=std_logic lab=mid}
C {lab_pin.sym} 620 30 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {2u: drives the pfd ref input and a div2_tspc clock, about 20 fF} 640 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MP2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 30 0 0 {name=l13 sig_type=std_logic lab=out}
C {lab_pin.sym} 880 0 0 0 {name=l14 sig_type=std_logic lab=mid}
C {lab_pin.sym} 920 -30 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 0 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {4u: twice the NMOS for equal rise and fall} 940 45 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1200 0 0 0 {name=CW0 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l17 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1200 30 0 0 {name=l18 sig_type=std_logic lab=vss}
T {estimated wire load} 1240 45 0 0 0.15 0.15 {}
