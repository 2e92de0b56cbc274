v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=p1p}
C {iopin.sym} -400 40 0 0 {name=p2 lab=p1n}
C {iopin.sym} -400 80 0 0 {name=p3 lab=p2p}
C {iopin.sym} -400 120 0 0 {name=p4 lab=p2n}
C {iopin.sym} -400 160 0 0 {name=p5 lab=rap}
C {iopin.sym} -400 200 0 0 {name=p6 lab=ran}
C {iopin.sym} -400 240 0 0 {name=p7 lab=rbp}
C {iopin.sym} -400 280 0 0 {name=p8 lab=rbn}
C {ipin.sym} -400 320 0 0 {name=p9 lab=vctrl}
C {ipin.sym} -400 360 0 0 {name=p10 lab=ring_a}
C {ipin.sym} -400 400 0 0 {name=p11 lab=ring_b}
C {ipin.sym} -400 440 0 0 {name=p12 lab=ib_xc}
C {ipin.sym} -400 480 0 0 {name=p13 lab=ib_gm}
C {ipin.sym} -400 520 0 0 {name=p14 lab=en}
C {iopin.sym} -400 560 0 0 {name=p15 lab=vdd}
C {iopin.sym} -400 600 0 0 {name=p16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MENP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos}
C {lab_pin.sym} 220 -30 0 0 {name=l_MENP_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 0 0 0 {name=l_MENP_g sig_type=std_logic lab=en}
C {lab_pin.sym} 220 30 0 0 {name=l_MENP_d sig_type=std_logic lab=enb}
C {lab_pin.sym} 220 0 0 0 {name=l_MENP_b sig_type=std_logic lab=vdd}
T {MENP: enable inverter, static, minimum length} 140 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MENN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos}
C {lab_pin.sym} 620 -30 0 0 {name=l_MENN_d sig_type=std_logic lab=enb}
C {lab_pin.sym} 580 0 0 0 {name=l_MENN_g sig_type=std_logic lab=en}
C {lab_pin.sym} 620 30 0 0 {name=l_MENN_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l_MENN_b sig_type=std_logic lab=vss}
T {MENN: enable inverter, static, minimum length} 540 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MDXC l=0.26u w=4u ng=2 m=1 model=sg13_lv_nmos}
C {lab_pin.sym} 1020 -30 0 0 {name=l_MDXC_d sig_type=std_logic lab=ib_xc}
C {lab_pin.sym} 980 0 0 0 {name=l_MDXC_g sig_type=std_logic lab=ib_xc}
C {lab_pin.sym} 1020 30 0 0 {name=l_MDXC_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 0 0 0 {name=l_MDXC_b sig_type=std_logic lab=vss}
T {MDXC: tail mirror unit at 100 uA, twice minimum length for flicker noise} 940 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MOFFXC l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos}
C {lab_pin.sym} 1420 -30 0 0 {name=l_MOFFXC_d sig_type=std_logic lab=ib_xc}
C {lab_pin.sym} 1380 0 0 0 {name=l_MOFFXC_g sig_type=std_logic lab=enb}
C {lab_pin.sym} 1420 30 0 0 {name=l_MOFFXC_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 0 0 0 {name=l_MOFFXC_b sig_type=std_logic lab=vss}
T {MOFFXC: pulls the mirror gate down when en is low, stops the tail} 1340 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MTAIL l=0.26u w=4u ng=2 m=30 model=sg13_lv_nmos}
C {lab_pin.sym} 1820 -30 0 0 {name=l_MTAIL_d sig_type=std_logic lab=tail}
C {lab_pin.sym} 1780 0 0 0 {name=l_MTAIL_g sig_type=std_logic lab=ib_xc}
C {lab_pin.sym} 1820 30 0 0 {name=l_MTAIL_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 0 0 0 {name=l_MTAIL_b sig_type=std_logic lab=vss}
T {MTAIL: 30 mirror units give the 3.0 mA tail from 100 uA} 1740 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 0 0 0 {name=MXP l=0.13u w=64u ng=16 m=1 model=sg13_lv_nmos}
C {lab_pin.sym} 2220 -30 0 0 {name=l_MXP_d sig_type=std_logic lab=p1p}
C {lab_pin.sym} 2180 0 0 0 {name=l_MXP_g sig_type=std_logic lab=p1n}
C {lab_pin.sym} 2220 30 0 0 {name=l_MXP_s sig_type=std_logic lab=tail}
C {lab_pin.sym} 2220 0 0 0 {name=l_MXP_b sig_type=std_logic lab=vss}
T {MXP: cross-coupled pair: 24 um barely started, 64 um starts every mode at every corner; minimum length keeps the tank capacitance low} 2140 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=MXN l=0.13u w=64u ng=16 m=1 model=sg13_lv_nmos}
C {lab_pin.sym} 220 270 0 0 {name=l_MXN_d sig_type=std_logic lab=p1n}
C {lab_pin.sym} 180 300 0 0 {name=l_MXN_g sig_type=std_logic lab=p1p}
C {lab_pin.sym} 220 330 0 0 {name=l_MXN_s sig_type=std_logic lab=tail}
C {lab_pin.sym} 220 300 0 0 {name=l_MXN_b sig_type=std_logic lab=vss}
T {MXN: matches MXP} 140 360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=MDGM l=0.26u w=2u ng=1 m=1 model=sg13_lv_nmos}
C {lab_pin.sym} 620 270 0 0 {name=l_MDGM_d sig_type=std_logic lab=ib_gm}
C {lab_pin.sym} 580 300 0 0 {name=l_MDGM_g sig_type=std_logic lab=ib_gm}
C {lab_pin.sym} 620 330 0 0 {name=l_MDGM_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 300 0 0 {name=l_MDGM_b sig_type=std_logic lab=vss}
T {MDGM: gm mirror unit at 25 uA, twice minimum length} 540 360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 300 0 0 {name=MOFFGM l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos}
C {lab_pin.sym} 1020 270 0 0 {name=l_MOFFGM_d sig_type=std_logic lab=ib_gm}
C {lab_pin.sym} 980 300 0 0 {name=l_MOFFGM_g sig_type=std_logic lab=enb}
C {lab_pin.sym} 1020 330 0 0 {name=l_MOFFGM_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 300 0 0 {name=l_MOFFGM_b sig_type=std_logic lab=vss}
T {MOFFGM: pulls the gm mirror gate down when en is low} 940 360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 300 0 0 {name=MTGM l=0.26u w=2u ng=1 m=20 model=sg13_lv_nmos}
C {lab_pin.sym} 1420 270 0 0 {name=l_MTGM_d sig_type=std_logic lab=tailgm}
C {lab_pin.sym} 1380 300 0 0 {name=l_MTGM_g sig_type=std_logic lab=ib_gm}
C {lab_pin.sym} 1420 330 0 0 {name=l_MTGM_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 300 0 0 {name=l_MTGM_b sig_type=std_logic lab=vss}
T {MTGM: 20 units give 0.50 mA, small so the pair only pulls the primary} 1340 360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 300 0 0 {name=MGP l=0.26u w=8u ng=4 m=1 model=sg13_lv_nmos}
C {lab_pin.sym} 1820 270 0 0 {name=l_MGP_d sig_type=std_logic lab=p1p}
C {lab_pin.sym} 1780 300 0 0 {name=l_MGP_g sig_type=std_logic lab=p2p}
C {lab_pin.sym} 1820 330 0 0 {name=l_MGP_s sig_type=std_logic lab=tailgm}
C {lab_pin.sym} 1820 300 0 0 {name=l_MGP_b sig_type=std_logic lab=vss}
T {MGP: gm pair, secondary to primary; twice minimum length for flicker noise} 1740 360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 300 0 0 {name=MGN l=0.26u w=8u ng=4 m=1 model=sg13_lv_nmos}
C {lab_pin.sym} 2220 270 0 0 {name=l_MGN_d sig_type=std_logic lab=p1n}
C {lab_pin.sym} 2180 300 0 0 {name=l_MGN_g sig_type=std_logic lab=p2n}
C {lab_pin.sym} 2220 330 0 0 {name=l_MGN_s sig_type=std_logic lab=tailgm}
C {lab_pin.sym} 2220 300 0 0 {name=l_MGN_b sig_type=std_logic lab=vss}
T {MGN: matches MGP} 2140 360 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2600 300 0 0 {name=RSV model=rppd w=1e-6 l=3.6e-6 b=0 m=1 body=vss spiceprefix=X}
C {lab_pin.sym} 2600 270 0 0 {name=l_RSV_p sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 2600 330 0 0 {name=l_RSV_m sig_type=std_logic lab=vvar}
T {RSV: 1 kohm between vctrl and the varactors, so the 0.40 pF of C2 at the pump output keeps their 2f0 ripple off vctrl. The pole with the varactors' largest capacitance behind it (about 1.1 pF) stays above 120 MHz at every corner, 30 times the loop bandwidth} 2540 360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 200 600 0 0 {name=MVPH l=0.5u w=2u ng=1 m=18 rfmode=1 model=sg13_lv_nmos}
C {lab_pin.sym} 220 570 0 0 {name=l_MVPH_d sig_type=std_logic lab=vvar}
C {lab_pin.sym} 180 600 0 0 {name=l_MVPH_g sig_type=std_logic lab=vgph}
C {lab_pin.sym} 220 630 0 0 {name=l_MVPH_s sig_type=std_logic lab=vvar}
C {lab_pin.sym} 220 600 0 0 {name=l_MVPH_b sig_type=std_logic lab=vss}
T {MVPH: varactor, high-bias bank: area sets the tuning range; the two banks' steep parts sit either side of the window centre} 140 660 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 600 600 0 0 {name=MVNH l=0.5u w=2u ng=1 m=18 rfmode=1 model=sg13_lv_nmos}
C {lab_pin.sym} 620 570 0 0 {name=l_MVNH_d sig_type=std_logic lab=vvar}
C {lab_pin.sym} 580 600 0 0 {name=l_MVNH_g sig_type=std_logic lab=vgnh}
C {lab_pin.sym} 620 630 0 0 {name=l_MVNH_s sig_type=std_logic lab=vvar}
C {lab_pin.sym} 620 600 0 0 {name=l_MVNH_b sig_type=std_logic lab=vss}
T {MVNH: matches MVPH} 540 660 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1000 600 0 0 {name=MVPL l=0.5u w=2u ng=1 m=18 rfmode=1 model=sg13_lv_nmos}
C {lab_pin.sym} 1020 570 0 0 {name=l_MVPL_d sig_type=std_logic lab=vvar}
C {lab_pin.sym} 980 600 0 0 {name=l_MVPL_g sig_type=std_logic lab=vgpl}
C {lab_pin.sym} 1020 630 0 0 {name=l_MVPL_s sig_type=std_logic lab=vvar}
C {lab_pin.sym} 1020 600 0 0 {name=l_MVPL_b sig_type=std_logic lab=vss}
T {MVPL: varactor, low-bias bank, same size as the high one} 940 660 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1400 600 0 0 {name=MVNL l=0.5u w=2u ng=1 m=18 rfmode=1 model=sg13_lv_nmos}
C {lab_pin.sym} 1420 570 0 0 {name=l_MVNL_d sig_type=std_logic lab=vvar}
C {lab_pin.sym} 1380 600 0 0 {name=l_MVNL_g sig_type=std_logic lab=vgnl}
C {lab_pin.sym} 1420 630 0 0 {name=l_MVNL_s sig_type=std_logic lab=vvar}
C {lab_pin.sym} 1420 600 0 0 {name=l_MVNL_b sig_type=std_logic lab=vss}
T {MVNL: matches MVPL} 1340 660 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1800 600 0 0 {name=CCPH model=cap_cmim w=28e-6 l=28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 570 0 0 {name=l_CCPH_p sig_type=std_logic lab=p1p}
C {lab_pin.sym} 1800 630 0 0 {name=l_CCPH_m sig_type=std_logic lab=vgph}
T {CCPH: varactor coupling, several times the bank's largest capacitance} 1740 660 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2200 600 0 0 {name=CCNH model=cap_cmim w=28e-6 l=28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2200 570 0 0 {name=l_CCNH_p sig_type=std_logic lab=p1n}
C {lab_pin.sym} 2200 630 0 0 {name=l_CCNH_m sig_type=std_logic lab=vgnh}
T {CCNH: matches CCPH} 2140 660 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 200 900 0 0 {name=CCPL model=cap_cmim w=28e-6 l=28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 870 0 0 {name=l_CCPL_p sig_type=std_logic lab=p1p}
C {lab_pin.sym} 200 930 0 0 {name=l_CCPL_m sig_type=std_logic lab=vgpl}
T {CCPL: matches CCPH} 140 960 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 600 900 0 0 {name=CCNL model=cap_cmim w=28e-6 l=28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 870 0 0 {name=l_CCNL_p sig_type=std_logic lab=p1n}
C {lab_pin.sym} 600 930 0 0 {name=l_CCNL_m sig_type=std_logic lab=vgnl}
T {CCNL: matches CCPH} 540 960 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1000 900 0 0 {name=RGPH model=rppd w=0.5e-6 l=40e-6 b=0 m=1 body=vss spiceprefix=X}
C {lab_pin.sym} 1000 870 0 0 {name=l_RGPH_p sig_type=std_logic lab=vgph}
C {lab_pin.sym} 1000 930 0 0 {name=l_RGPH_m sig_type=std_logic lab=vbh}
T {RGPH: varactor gate bias, 20 kohm leaves the tank Q alone} 940 960 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1400 900 0 0 {name=RGNH model=rppd w=0.5e-6 l=40e-6 b=0 m=1 body=vss spiceprefix=X}
C {lab_pin.sym} 1400 870 0 0 {name=l_RGNH_p sig_type=std_logic lab=vgnh}
C {lab_pin.sym} 1400 930 0 0 {name=l_RGNH_m sig_type=std_logic lab=vbh}
T {RGNH: matches RGPH} 1340 960 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1800 900 0 0 {name=RGPL model=rppd w=0.5e-6 l=40e-6 b=0 m=1 body=vss spiceprefix=X}
C {lab_pin.sym} 1800 870 0 0 {name=l_RGPL_p sig_type=std_logic lab=vgpl}
C {lab_pin.sym} 1800 930 0 0 {name=l_RGPL_m sig_type=std_logic lab=vbl}
T {RGPL: matches RGPH} 1740 960 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2200 900 0 0 {name=RGNL model=rppd w=0.5e-6 l=40e-6 b=0 m=1 body=vss spiceprefix=X}
C {lab_pin.sym} 2200 870 0 0 {name=l_RGNL_p sig_type=std_logic lab=vgnl}
C {lab_pin.sym} 2200 930 0 0 {name=l_RGNL_m sig_type=std_logic lab=vbl}
T {RGNL: matches RGPH} 2140 960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1200 0 0 {name=MBIAS l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos}
C {lab_pin.sym} 220 1170 0 0 {name=l_MBIAS_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 1200 0 0 {name=l_MBIAS_g sig_type=std_logic lab=enb}
C {lab_pin.sym} 220 1230 0 0 {name=l_MBIAS_d sig_type=std_logic lab=vtop}
C {lab_pin.sym} 220 1200 0 0 {name=l_MBIAS_b sig_type=std_logic lab=vdd}
T {MBIAS: turns the divider off with en low; drop under 5 mV} 140 1260 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 600 1200 0 0 {name=RTOP model=rppd w=0.5e-6 l=3.6e-6 b=0 m=1 body=vss spiceprefix=X}
C {lab_pin.sym} 600 1170 0 0 {name=l_RTOP_p sig_type=std_logic lab=vtop}
C {lab_pin.sym} 600 1230 0 0 {name=l_RTOP_m sig_type=std_logic lab=vbh}
T {RTOP: divider top: the divider sets both bank biases as fixed fractions of vdd} 540 1260 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1000 1200 0 0 {name=RMID model=rppd w=0.5e-6 l=14.5e-6 b=0 m=1 body=vss spiceprefix=X}
C {lab_pin.sym} 1000 1170 0 0 {name=l_RMID_p sig_type=std_logic lab=vbh}
C {lab_pin.sym} 1000 1230 0 0 {name=l_RMID_m sig_type=std_logic lab=vbl}
T {RMID: divider middle, sets the 0.29 V step between the bank biases} 940 1260 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1400 1200 0 0 {name=RBOT model=rppd w=0.5e-6 l=40e-6 b=0 m=1 body=vss spiceprefix=X}
C {lab_pin.sym} 1400 1170 0 0 {name=l_RBOT_p sig_type=std_logic lab=vbl}
C {lab_pin.sym} 1400 1230 0 0 {name=l_RBOT_m sig_type=std_logic lab=vss}
T {RBOT: divider bottom, same width and orientation as RTOP and RMID so the ratios track} 1340 1260 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1800 1200 0 0 {name=CBH model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 1170 0 0 {name=l_CBH_p sig_type=std_logic lab=vbh}
C {lab_pin.sym} 1800 1230 0 0 {name=l_CBH_m sig_type=std_logic lab=vss}
T {CBH: decouples the high bias, 0.6 pF} 1740 1260 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2200 1200 0 0 {name=CBL model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2200 1170 0 0 {name=l_CBL_p sig_type=std_logic lab=vbl}
C {lab_pin.sym} 2200 1230 0 0 {name=l_CBL_m sig_type=std_logic lab=vss}
T {CBL: decouples the low bias, 0.6 pF} 2140 1260 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 200 1500 0 0 {name=C1 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 1470 0 0 {name=l_C1_p sig_type=std_logic lab=p1p}
C {lab_pin.sym} 200 1530 0 0 {name=l_C1_m sig_type=std_logic lab=p1n}
T {C1: fixed primary capacitance, sets the mode-0 centre} 140 1560 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 600 1500 0 0 {name=C2 model=cap_cmim w=17e-6 l=17e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 1470 0 0 {name=l_C2_p sig_type=std_logic lab=p2p}
C {lab_pin.sym} 600 1530 0 0 {name=l_C2_m sig_type=std_logic lab=p2n}
T {C2: secondary tuned about 1.3 times above the primary} 540 1560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1500 0 0 {name=MSA l=0.13u w=1600u ng=320 m=1 model=sg13_lv_nmos}
C {lab_pin.sym} 1020 1470 0 0 {name=l_MSA_d sig_type=std_logic lab=rap}
C {lab_pin.sym} 980 1500 0 0 {name=l_MSA_g sig_type=std_logic lab=ring_a}
C {lab_pin.sym} 1020 1530 0 0 {name=l_MSA_s sig_type=std_logic lab=ran}
C {lab_pin.sym} 1020 1500 0 0 {name=l_MSA_b sig_type=std_logic lab=vss}
T {MSA: ring A switch: on-resistance for a shorted-ring Q near 8, off capacitance keeps the open ring above 9 GHz} 940 1560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1500 0 0 {name=MSB l=0.13u w=1600u ng=320 m=1 model=sg13_lv_nmos}
C {lab_pin.sym} 1420 1470 0 0 {name=l_MSB_d sig_type=std_logic lab=rbp}
C {lab_pin.sym} 1380 1500 0 0 {name=l_MSB_g sig_type=std_logic lab=ring_b}
C {lab_pin.sym} 1420 1530 0 0 {name=l_MSB_s sig_type=std_logic lab=rbn}
C {lab_pin.sym} 1420 1500 0 0 {name=l_MSB_b sig_type=std_logic lab=vss}
T {MSB: matches MSA} 1340 1560 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1800 1500 0 0 {name=RAP model=rppd w=0.5e-6 l=20e-6 b=0 m=1 body=vss spiceprefix=X}
C {lab_pin.sym} 1800 1470 0 0 {name=l_RAP_p sig_type=std_logic lab=rap}
C {lab_pin.sym} 1800 1530 0 0 {name=l_RAP_m sig_type=std_logic lab=vss}
T {RAP: ties the floating ring to vss so the switch sees its full gate drive; 10 kohm barely loads the open ring} 1740 1560 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2200 1500 0 0 {name=RAN model=rppd w=0.5e-6 l=20e-6 b=0 m=1 body=vss spiceprefix=X}
C {lab_pin.sym} 2200 1470 0 0 {name=l_RAN_p sig_type=std_logic lab=ran}
C {lab_pin.sym} 2200 1530 0 0 {name=l_RAN_m sig_type=std_logic lab=vss}
T {RAN: matches RAP} 2140 1560 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 200 1800 0 0 {name=RBP model=rppd w=0.5e-6 l=20e-6 b=0 m=1 body=vss spiceprefix=X}
C {lab_pin.sym} 200 1770 0 0 {name=l_RBP_p sig_type=std_logic lab=rbp}
C {lab_pin.sym} 200 1830 0 0 {name=l_RBP_m sig_type=std_logic lab=vss}
T {RBP: matches RAP} 140 1860 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 600 1800 0 0 {name=RBN model=rppd w=0.5e-6 l=20e-6 b=0 m=1 body=vss spiceprefix=X}
C {lab_pin.sym} 600 1770 0 0 {name=l_RBN_p sig_type=std_logic lab=rbn}
C {lab_pin.sym} 600 1830 0 0 {name=l_RBN_m sig_type=std_logic lab=vss}
T {RBN: matches RAP} 540 1860 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1000 1800 0 0 {name=CWTAIL model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1000 1770 0 0 {name=l_CWTAIL_p sig_type=std_logic lab=tail}
C {lab_pin.sym} 1000 1830 0 0 {name=l_CWTAIL_m sig_type=std_logic lab=vss}
T {CWTAIL: wire estimate, tail} 940 1860 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1400 1800 0 0 {name=CWTGM model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1400 1770 0 0 {name=l_CWTGM_p sig_type=std_logic lab=tailgm}
C {lab_pin.sym} 1400 1830 0 0 {name=l_CWTGM_m sig_type=std_logic lab=vss}
T {CWTGM: wire estimate, gm tail} 1340 1860 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1800 1800 0 0 {name=CWVGPH model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1800 1770 0 0 {name=l_CWVGPH_p sig_type=std_logic lab=vgph}
C {lab_pin.sym} 1800 1830 0 0 {name=l_CWVGPH_m sig_type=std_logic lab=vss}
T {CWVGPH: wire estimate, varactor gate} 1740 1860 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2200 1800 0 0 {name=CWVGNH model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2200 1770 0 0 {name=l_CWVGNH_p sig_type=std_logic lab=vgnh}
C {lab_pin.sym} 2200 1830 0 0 {name=l_CWVGNH_m sig_type=std_logic lab=vss}
T {CWVGNH: wire estimate, varactor gate} 2140 1860 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 200 2100 0 0 {name=CWVGPL model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 200 2070 0 0 {name=l_CWVGPL_p sig_type=std_logic lab=vgpl}
C {lab_pin.sym} 200 2130 0 0 {name=l_CWVGPL_m sig_type=std_logic lab=vss}
T {CWVGPL: wire estimate, varactor gate} 140 2160 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 600 2100 0 0 {name=CWVGNL model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 600 2070 0 0 {name=l_CWVGNL_p sig_type=std_logic lab=vgnl}
C {lab_pin.sym} 600 2130 0 0 {name=l_CWVGNL_m sig_type=std_logic lab=vss}
T {CWVGNL: wire estimate, varactor gate} 540 2160 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1000 2100 0 0 {name=CWVBH model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1000 2070 0 0 {name=l_CWVBH_p sig_type=std_logic lab=vbh}
C {lab_pin.sym} 1000 2130 0 0 {name=l_CWVBH_m sig_type=std_logic lab=vss}
T {CWVBH: wire estimate, bias} 940 2160 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1400 2100 0 0 {name=CWVBL model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1400 2070 0 0 {name=l_CWVBL_p sig_type=std_logic lab=vbl}
C {lab_pin.sym} 1400 2130 0 0 {name=l_CWVBL_m sig_type=std_logic lab=vss}
T {CWVBL: wire estimate, bias} 1340 2160 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1800 2100 0 0 {name=CWVT model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1800 2070 0 0 {name=l_CWVT_p sig_type=std_logic lab=vtop}
C {lab_pin.sym} 1800 2130 0 0 {name=l_CWVT_m sig_type=std_logic lab=vss}
T {CWVT: wire estimate, divider} 1740 2160 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2200 2100 0 0 {name=CWENB model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2200 2070 0 0 {name=l_CWENB_p sig_type=std_logic lab=enb}
C {lab_pin.sym} 2200 2130 0 0 {name=l_CWENB_m sig_type=std_logic lab=vss}
T {CWENB: wire estimate, enable} 2140 2160 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 200 2400 0 0 {name=CW1P model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 200 2370 0 0 {name=l_CW1P_p sig_type=std_logic lab=p1p}
C {lab_pin.sym} 200 2430 0 0 {name=l_CW1P_m sig_type=std_logic lab=vss}
T {CW1P: wire estimate, primary to coil} 140 2460 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 600 2400 0 0 {name=CW1N model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 600 2370 0 0 {name=l_CW1N_p sig_type=std_logic lab=p1n}
C {lab_pin.sym} 600 2430 0 0 {name=l_CW1N_m sig_type=std_logic lab=vss}
T {CW1N: wire estimate, primary to coil} 540 2460 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1000 2400 0 0 {name=CW2P model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1000 2370 0 0 {name=l_CW2P_p sig_type=std_logic lab=p2p}
C {lab_pin.sym} 1000 2430 0 0 {name=l_CW2P_m sig_type=std_logic lab=vss}
T {CW2P: wire estimate, secondary to coil} 940 2460 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1400 2400 0 0 {name=CW2N model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1400 2370 0 0 {name=l_CW2N_p sig_type=std_logic lab=p2n}
C {lab_pin.sym} 1400 2430 0 0 {name=l_CW2N_m sig_type=std_logic lab=vss}
T {CW2N: wire estimate, secondary to coil} 1340 2460 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1800 2400 0 0 {name=CWVVAR model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1800 2370 0 0 {name=l_CWVVAR_p sig_type=std_logic lab=vvar}
C {lab_pin.sym} 1800 2430 0 0 {name=l_CWVVAR_m sig_type=std_logic lab=vss}
T {CWVVAR: wire estimate, varactor node across the four banks} 1740 2460 0 0 0.15 0.15 {}
