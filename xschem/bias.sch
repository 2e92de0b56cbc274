v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=en}
C {opin.sym} -400 40 0 0 {name=p2 lab=ib_xc}
C {opin.sym} -400 80 0 0 {name=p3 lab=ib_gm}
C {opin.sym} -400 120 0 0 {name=p4 lab=ib_buf}
C {opin.sym} -400 160 0 0 {name=p5 lab=ib_cml}
C {opin.sym} -400 200 0 0 {name=p6 lab=iref}
C {opin.sym} -400 240 0 0 {name=p7 lab=vmid}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 320 0 0 {name=p9 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPEN
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=enb}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {enable inverter, minimum logic size} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=MNEN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 440 -30 0 0 {name=l5 sig_type=std_logic lab=enb}
C {lab_pin.sym} 400 0 0 0 {name=l6 sig_type=std_logic lab=en}
C {lab_pin.sym} 440 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {enable inverter, minimum logic size} 480 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=MN1
l=1u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 860 -30 0 0 {name=l9 sig_type=std_logic lab=nb}
C {lab_pin.sym} 820 0 0 0 {name=l10 sig_type=std_logic lab=nb}
C {lab_pin.sym} 860 30 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {K = 1 side; L = 1u for matching and low flicker noise} 900 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 0 0 0 {name=MN2
l=1u
w=2u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1280 -30 0 0 {name=l13 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1240 0 0 0 {name=l14 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1280 30 0 0 {name=l15 sig_type=std_logic lab=rs}
C {lab_pin.sym} 1280 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {K = 4 side of the beta multiplier} 1320 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 0 0 0 {name=RS
w=1e-6
l=20.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1680 -30 0 0 {name=l17 sig_type=std_logic lab=rs}
C {lab_pin.sym} 1680 30 0 0 {name=l18 sig_type=std_logic lab=vss}
T {sets 25 uA core current with K = 4} 1740 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=MP1
l=1u
w=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2120 30 0 0 {name=l19 sig_type=std_logic lab=nb}
C {lab_pin.sym} 2080 0 0 0 {name=l20 sig_type=std_logic lab=pb}
C {lab_pin.sym} 2120 -30 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 0 0 0 {name=l22 sig_type=std_logic lab=vdd}
T {mirror unit, 25 uA at about 0.25 V overdrive} 2160 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=MP2
l=1u
w=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 290 0 0 {name=l23 sig_type=std_logic lab=pb}
C {lab_pin.sym} -20 260 0 0 {name=l24 sig_type=std_logic lab=pb}
C {lab_pin.sym} 20 230 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 260 0 0 {name=l26 sig_type=std_logic lab=vdd}
T {mirror unit, diode on the K = 4 branch} 60 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 260 0 0 {name=MPSU
l=10u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 440 290 0 0 {name=l27 sig_type=std_logic lab=su}
C {lab_pin.sym} 400 260 0 0 {name=l28 sig_type=std_logic lab=nb}
C {lab_pin.sym} 440 230 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 260 0 0 {name=l30 sig_type=std_logic lab=vdd}
T {weak pull-up so the start-up inverter trips low} 480 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 260 0 0 {name=MNSU
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 860 230 0 0 {name=l31 sig_type=std_logic lab=su}
C {lab_pin.sym} 820 260 0 0 {name=l32 sig_type=std_logic lab=nb}
C {lab_pin.sym} 860 290 0 0 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 260 0 0 {name=l34 sig_type=std_logic lab=vss}
T {start-up sense, trips below the running nb} 900 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 260 0 0 {name=MNS1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1280 230 0 0 {name=l35 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1240 260 0 0 {name=l36 sig_type=std_logic lab=su}
C {lab_pin.sym} 1280 290 0 0 {name=l37 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1280 260 0 0 {name=l38 sig_type=std_logic lab=vss}
T {start-up kick into the PMOS gate} 1320 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 260 0 0 {name=MNS2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1700 230 0 0 {name=l39 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1660 260 0 0 {name=l40 sig_type=std_logic lab=en}
C {lab_pin.sym} 1700 290 0 0 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 260 0 0 {name=l42 sig_type=std_logic lab=vss}
T {no kick while disabled} 1740 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 260 0 0 {name=MPOFF
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2120 290 0 0 {name=l43 sig_type=std_logic lab=pb}
C {lab_pin.sym} 2080 260 0 0 {name=l44 sig_type=std_logic lab=en}
C {lab_pin.sym} 2120 230 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 260 0 0 {name=l46 sig_type=std_logic lab=vdd}
T {holds the PMOS mirror off when en is low} 2160 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=MNOFF
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 490 0 0 {name=l47 sig_type=std_logic lab=nb}
C {lab_pin.sym} -20 520 0 0 {name=l48 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 550 0 0 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 520 0 0 {name=l50 sig_type=std_logic lab=vss}
T {holds the NMOS gate low when en is low} 60 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 520 0 0 {name=MNOGOFF
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 440 490 0 0 {name=l51 sig_type=std_logic lab=og}
C {lab_pin.sym} 400 520 0 0 {name=l52 sig_type=std_logic lab=enb}
C {lab_pin.sym} 440 550 0 0 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 520 0 0 {name=l54 sig_type=std_logic lab=vss}
T {holds the follower off when en is low} 480 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 520 0 0 {name=MPPDOFF
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 860 550 0 0 {name=l55 sig_type=std_logic lab=pd}
C {lab_pin.sym} 820 520 0 0 {name=l56 sig_type=std_logic lab=en}
C {lab_pin.sym} 860 490 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 520 0 0 {name=l58 sig_type=std_logic lab=vdd}
T {holds the iref mirror off when en is low} 900 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 520 0 0 {name=MPXC
l=1u
w=10u
ng=1
m=4
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1280 550 0 0 {name=l59 sig_type=std_logic lab=ib_xc}
C {lab_pin.sym} 1240 520 0 0 {name=l60 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1280 490 0 0 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 520 0 0 {name=l62 sig_type=std_logic lab=vdd}
T {4 units, 100 uA} 1320 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 520 0 0 {name=MPGM
l=1u
w=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1700 550 0 0 {name=l63 sig_type=std_logic lab=ib_gm}
C {lab_pin.sym} 1660 520 0 0 {name=l64 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1700 490 0 0 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 520 0 0 {name=l66 sig_type=std_logic lab=vdd}
T {1 unit, 25 uA} 1740 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 520 0 0 {name=MPBUF
l=1u
w=10u
ng=1
m=4
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2120 550 0 0 {name=l67 sig_type=std_logic lab=ib_buf}
C {lab_pin.sym} 2080 520 0 0 {name=l68 sig_type=std_logic lab=pb}
C {lab_pin.sym} 2120 490 0 0 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 520 0 0 {name=l70 sig_type=std_logic lab=vdd}
T {4 units, 100 uA} 2160 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 780 0 0 {name=MPCML
l=1u
w=10u
ng=1
m=4
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 810 0 0 {name=l71 sig_type=std_logic lab=ib_cml}
C {lab_pin.sym} -20 780 0 0 {name=l72 sig_type=std_logic lab=pb}
C {lab_pin.sym} 20 750 0 0 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 780 0 0 {name=l74 sig_type=std_logic lab=vdd}
T {4 units, 100 uA} 60 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 780 0 0 {name=MPDIV
l=0.13u
w=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 440 810 0 0 {name=l75 sig_type=std_logic lab=dtop}
C {lab_pin.sym} 400 780 0 0 {name=l76 sig_type=std_logic lab=enb}
C {lab_pin.sym} 440 750 0 0 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 780 0 0 {name=l78 sig_type=std_logic lab=vdd}
T {divider switch, 0.2% of the string} 480 820 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 780 0 0 {name=RDT
w=1e-6
l=140e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 840 750 0 0 {name=l79 sig_type=std_logic lab=dtop}
C {lab_pin.sym} 840 810 0 0 {name=l80 sig_type=std_logic lab=vmid}
T {7 units of 20u above vmid; one contact pair instead of seven puts vmid 0.14% high} 900 820 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 780 0 0 {name=RDM
w=1e-6
l=60e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1260 750 0 0 {name=l81 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 1260 810 0 0 {name=l82 sig_type=std_logic lab=db3}
T {3 units between vmid and the half-vmid tap} 1320 820 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 780 0 0 {name=RDB
w=1e-6
l=60e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1680 750 0 0 {name=l83 sig_type=std_logic lab=db3}
C {lab_pin.sym} 1680 810 0 0 {name=l84 sig_type=std_logic lab=vss}
T {3 units below the tap, equal to RDM so db3 is vmid/2 exactly} 1740 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 780 0 0 {name=MPT
l=1u
w=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2120 810 0 0 {name=l85 sig_type=std_logic lab=ts}
C {lab_pin.sym} 2080 780 0 0 {name=l86 sig_type=std_logic lab=pb}
C {lab_pin.sym} 2120 750 0 0 {name=l87 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 780 0 0 {name=l88 sig_type=std_logic lab=vdd}
T {amplifier tail, one core unit (25 uA)} 2160 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1040 0 0 {name=MPA
l=1u
w=20u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 1070 0 0 {name=l89 sig_type=std_logic lab=oa}
C {lab_pin.sym} -20 1040 0 0 {name=l90 sig_type=std_logic lab=db3}
C {lab_pin.sym} 20 1010 0 0 {name=l91 sig_type=std_logic lab=ts}
C {lab_pin.sym} 20 1040 0 0 {name=l92 sig_type=std_logic lab=vdd}
T {PMOS pair: its 0.28 V input needs no NMOS threshold} 60 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1040 0 0 {name=MPB
l=1u
w=20u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 440 1070 0 0 {name=l93 sig_type=std_logic lab=og}
C {lab_pin.sym} 400 1040 0 0 {name=l94 sig_type=std_logic lab=x}
C {lab_pin.sym} 440 1010 0 0 {name=l95 sig_type=std_logic lab=ts}
C {lab_pin.sym} 440 1040 0 0 {name=l96 sig_type=std_logic lab=vdd}
T {PMOS pair, feedback side} 480 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1040 0 0 {name=MNLA
l=2u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 860 1010 0 0 {name=l97 sig_type=std_logic lab=oa}
C {lab_pin.sym} 820 1040 0 0 {name=l98 sig_type=std_logic lab=oa}
C {lab_pin.sym} 860 1070 0 0 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 1040 0 0 {name=l100 sig_type=std_logic lab=vss}
T {mirror load; 2u/2u puts oa near og, which cancels the systematic offset} 900 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1040 0 0 {name=MNLB
l=2u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1280 1010 0 0 {name=l101 sig_type=std_logic lab=og}
C {lab_pin.sym} 1240 1040 0 0 {name=l102 sig_type=std_logic lab=oa}
C {lab_pin.sym} 1280 1070 0 0 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 1040 0 0 {name=l104 sig_type=std_logic lab=vss}
T {mirror load, output side} 1320 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1680 1040 0 0 {name=CC
model=cap_cmim
w=18u
l=18u
m=1
spiceprefix=X
}
C {lab_pin.sym} 1680 1010 0 0 {name=l105 sig_type=std_logic lab=og}
C {lab_pin.sym} 1680 1070 0 0 {name=l106 sig_type=std_logic lab=vss}
T {0.5 pF compensation of the follower loop} 1740 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1040 0 0 {name=MNF
l=0.5u
w=20u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2120 1010 0 0 {name=l107 sig_type=std_logic lab=pd}
C {lab_pin.sym} 2080 1040 0 0 {name=l108 sig_type=std_logic lab=og}
C {lab_pin.sym} 2120 1070 0 0 {name=l109 sig_type=std_logic lab=x}
C {lab_pin.sym} 2120 1040 0 0 {name=l110 sig_type=std_logic lab=vss}
T {wide follower, keeps og near the load diode voltage} 2160 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1300 0 0 {name=MPD
l=2u
w=40u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 1330 0 0 {name=l111 sig_type=std_logic lab=pd}
C {lab_pin.sym} -20 1300 0 0 {name=l112 sig_type=std_logic lab=pd}
C {lab_pin.sym} 20 1270 0 0 {name=l113 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1300 0 0 {name=l114 sig_type=std_logic lab=vdd}
T {iref mirror diode, L = 2u for matching} 60 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1300 0 0 {name=MPO
l=2u
w=40u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 440 1330 0 0 {name=l115 sig_type=std_logic lab=iref}
C {lab_pin.sym} 400 1300 0 0 {name=l116 sig_type=std_logic lab=pd}
C {lab_pin.sym} 440 1270 0 0 {name=l117 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 1300 0 0 {name=l118 sig_type=std_logic lab=vdd}
T {iref mirror output, same as the diode} 480 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 1300 0 0 {name=RR1
w=1e-6
l=10.4e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 840 1270 0 0 {name=l119 sig_type=std_logic lab=x}
C {lab_pin.sym} 840 1330 0 0 {name=l120 sig_type=std_logic lab=dr1}
T {half of R_ref: 5 filter-resistor segments (w 1u, l 10.4u) under vmid/2} 900 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 1300 0 0 {name=RR2
w=1e-6
l=10.4e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1260 1270 0 0 {name=l121 sig_type=std_logic lab=dr1}
C {lab_pin.sym} 1260 1330 0 0 {name=l122 sig_type=std_logic lab=dr2}
T {half of R_ref: 5 filter-resistor segments (w 1u, l 10.4u) under vmid/2} 1320 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 1300 0 0 {name=RR3
w=1e-6
l=10.4e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1680 1270 0 0 {name=l123 sig_type=std_logic lab=dr2}
C {lab_pin.sym} 1680 1330 0 0 {name=l124 sig_type=std_logic lab=dr3}
T {half of R_ref: 5 filter-resistor segments (w 1u, l 10.4u) under vmid/2} 1740 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 1300 0 0 {name=RR4
w=1e-6
l=10.4e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2100 1270 0 0 {name=l125 sig_type=std_logic lab=dr3}
C {lab_pin.sym} 2100 1330 0 0 {name=l126 sig_type=std_logic lab=dr4}
T {half of R_ref: 5 filter-resistor segments (w 1u, l 10.4u) under vmid/2} 2160 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1560 0 0 {name=RR5
w=1e-6
l=10.4e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 1530 0 0 {name=l127 sig_type=std_logic lab=dr4}
C {lab_pin.sym} 0 1590 0 0 {name=l128 sig_type=std_logic lab=vss}
T {half of R_ref: 5 filter-resistor segments (w 1u, l 10.4u) under vmid/2} 60 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 1560 0 0 {name=CW1
model=cparasitic
C=2f
spiceprefix=X
}
C {lab_pin.sym} 420 1530 0 0 {name=l129 sig_type=std_logic lab=enb}
C {lab_pin.sym} 420 1590 0 0 {name=l130 sig_type=std_logic lab=vss}
T {estimated wire load} 480 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 840 1560 0 0 {name=CW2
model=cparasitic
C=2f
spiceprefix=X
}
C {lab_pin.sym} 840 1530 0 0 {name=l131 sig_type=std_logic lab=nb}
C {lab_pin.sym} 840 1590 0 0 {name=l132 sig_type=std_logic lab=vss}
T {estimated wire load} 900 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1260 1560 0 0 {name=CW3
model=cparasitic
C=2f
spiceprefix=X
}
C {lab_pin.sym} 1260 1530 0 0 {name=l133 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1260 1590 0 0 {name=l134 sig_type=std_logic lab=vss}
T {estimated wire load} 1320 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1680 1560 0 0 {name=CW4
model=cparasitic
C=2f
spiceprefix=X
}
C {lab_pin.sym} 1680 1530 0 0 {name=l135 sig_type=std_logic lab=rs}
C {lab_pin.sym} 1680 1590 0 0 {name=l136 sig_type=std_logic lab=vss}
T {estimated wire load} 1740 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 1560 0 0 {name=CW5
model=cparasitic
C=2f
spiceprefix=X
}
C {lab_pin.sym} 2100 1530 0 0 {name=l137 sig_type=std_logic lab=su}
C {lab_pin.sym} 2100 1590 0 0 {name=l138 sig_type=std_logic lab=vss}
T {estimated wire load} 2160 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1820 0 0 {name=CW6
model=cparasitic
C=2f
spiceprefix=X
}
C {lab_pin.sym} 0 1790 0 0 {name=l139 sig_type=std_logic lab=s1}
C {lab_pin.sym} 0 1850 0 0 {name=l140 sig_type=std_logic lab=vss}
T {estimated wire load} 60 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 1820 0 0 {name=CW7
model=cparasitic
C=2f
spiceprefix=X
}
C {lab_pin.sym} 420 1790 0 0 {name=l141 sig_type=std_logic lab=og}
C {lab_pin.sym} 420 1850 0 0 {name=l142 sig_type=std_logic lab=vss}
T {estimated wire load} 480 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 840 1820 0 0 {name=CW8
model=cparasitic
C=2f
spiceprefix=X
}
C {lab_pin.sym} 840 1790 0 0 {name=l143 sig_type=std_logic lab=oa}
C {lab_pin.sym} 840 1850 0 0 {name=l144 sig_type=std_logic lab=vss}
T {estimated wire load} 900 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1260 1820 0 0 {name=CW9
model=cparasitic
C=2f
spiceprefix=X
}
C {lab_pin.sym} 1260 1790 0 0 {name=l145 sig_type=std_logic lab=ts}
C {lab_pin.sym} 1260 1850 0 0 {name=l146 sig_type=std_logic lab=vss}
T {estimated wire load} 1320 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1680 1820 0 0 {name=CW10
model=cparasitic
C=2f
spiceprefix=X
}
C {lab_pin.sym} 1680 1790 0 0 {name=l147 sig_type=std_logic lab=x}
C {lab_pin.sym} 1680 1850 0 0 {name=l148 sig_type=std_logic lab=vss}
T {estimated wire load} 1740 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 1820 0 0 {name=CW11
model=cparasitic
C=2f
spiceprefix=X
}
C {lab_pin.sym} 2100 1790 0 0 {name=l149 sig_type=std_logic lab=pd}
C {lab_pin.sym} 2100 1850 0 0 {name=l150 sig_type=std_logic lab=vss}
T {estimated wire load} 2160 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 2080 0 0 {name=CW12
model=cparasitic
C=2f
spiceprefix=X
}
C {lab_pin.sym} 0 2050 0 0 {name=l151 sig_type=std_logic lab=dtop}
C {lab_pin.sym} 0 2110 0 0 {name=l152 sig_type=std_logic lab=vss}
T {estimated wire load} 60 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 2080 0 0 {name=CW13
model=cparasitic
C=2f
spiceprefix=X
}
C {lab_pin.sym} 420 2050 0 0 {name=l153 sig_type=std_logic lab=db3}
C {lab_pin.sym} 420 2110 0 0 {name=l154 sig_type=std_logic lab=vss}
T {estimated wire load} 480 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 840 2080 0 0 {name=CW14
model=cparasitic
C=2f
spiceprefix=X
}
C {lab_pin.sym} 840 2050 0 0 {name=l155 sig_type=std_logic lab=dr1}
C {lab_pin.sym} 840 2110 0 0 {name=l156 sig_type=std_logic lab=vss}
T {estimated wire load} 900 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1260 2080 0 0 {name=CW15
model=cparasitic
C=2f
spiceprefix=X
}
C {lab_pin.sym} 1260 2050 0 0 {name=l157 sig_type=std_logic lab=dr2}
C {lab_pin.sym} 1260 2110 0 0 {name=l158 sig_type=std_logic lab=vss}
T {estimated wire load} 1320 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1680 2080 0 0 {name=CW16
model=cparasitic
C=2f
spiceprefix=X
}
C {lab_pin.sym} 1680 2050 0 0 {name=l159 sig_type=std_logic lab=dr3}
C {lab_pin.sym} 1680 2110 0 0 {name=l160 sig_type=std_logic lab=vss}
T {estimated wire load} 1740 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 2080 0 0 {name=CW17
model=cparasitic
C=2f
spiceprefix=X
}
C {lab_pin.sym} 2100 2050 0 0 {name=l161 sig_type=std_logic lab=dr4}
C {lab_pin.sym} 2100 2110 0 0 {name=l162 sig_type=std_logic lab=vss}
T {estimated wire load} 2160 2120 0 0 0.2 0.2 {}
