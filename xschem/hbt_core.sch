v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vcc}
C {iopin.sym} -300 40 0 0 {name=p2 lab=gnd}
C {iopin.sym} -300 80 0 0 {name=p3 lab=b1}
C {iopin.sym} -300 120 0 0 {name=p4 lab=e1}
C {iopin.sym} -300 160 0 0 {name=p5 lab=c1}
C {iopin.sym} -300 200 0 0 {name=p6 lab=vb1}
C {iopin.sym} -300 240 0 0 {name=p7 lab=b2}
C {iopin.sym} -300 280 0 0 {name=p8 lab=e2}
C {iopin.sym} -300 320 0 0 {name=p9 lab=c2}
C {iopin.sym} -300 360 0 0 {name=p10 lab=vb2}
C {iopin.sym} -300 400 0 0 {name=p11 lab=b3}
C {iopin.sym} -300 440 0 0 {name=p12 lab=e3}
C {iopin.sym} -300 480 0 0 {name=p13 lab=c3}
C {iopin.sym} -300 520 0 0 {name=p14 lab=vb3}
C {sg13g2_pr/npn13G2.sym} 0 400 0 0 {name=Q1
model=npn13G2
spiceprefix=X
Nx=8
}
C {lab_pin.sym} 20 370 2 0 {name=l1 sig_type=std_logic lab=mid1}
C {lab_pin.sym} -20 400 0 0 {name=l2 sig_type=std_logic lab=b1}
C {lab_pin.sym} 20 430 2 0 {name=l3 sig_type=std_logic lab=e1}
C {lab_pin.sym} 20 400 2 0 {name=l4 sig_type=std_logic lab=gnd}
T {8 emitters at 0.5 mA each} 30 440 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 200 0 0 {name=Q2
model=npn13G2
spiceprefix=X
Nx=8
}
C {lab_pin.sym} 20 170 2 0 {name=l5 sig_type=std_logic lab=c1}
C {lab_pin.sym} -20 200 0 0 {name=l6 sig_type=std_logic lab=cas1}
C {lab_pin.sym} 20 230 2 0 {name=l7 sig_type=std_logic lab=mid1}
C {lab_pin.sym} 20 200 2 0 {name=l8 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 300 400 0 0 {name=QR1
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 320 370 2 0 {name=l9 sig_type=std_logic lab=rep1}
C {lab_pin.sym} 280 400 0 0 {name=l10 sig_type=std_logic lab=repb1}
C {lab_pin.sym} 320 430 2 0 {name=l11 sig_type=std_logic lab=repe1}
C {lab_pin.sym} 320 400 2 0 {name=l12 sig_type=std_logic lab=gnd}
T {1/8 of the RF device} 330 440 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 200 0 0 {name=QRC1
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 320 170 2 0 {name=l13 sig_type=std_logic lab=vb1}
C {lab_pin.sym} 280 200 0 0 {name=l14 sig_type=std_logic lab=rcb1}
C {lab_pin.sym} 320 230 2 0 {name=l15 sig_type=std_logic lab=rep1}
C {lab_pin.sym} 320 200 2 0 {name=l16 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 200 0 0 {name=MF1
model=sg13_hv_pmos
spiceprefix=X
w=100u
l=0.45u
ng=10
m=1
}
C {lab_pin.sym} 620 230 2 0 {name=l17 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 580 200 0 0 {name=l18 sig_type=std_logic lab=vb1}
C {lab_pin.sym} 620 170 2 0 {name=l19 sig_type=std_logic lab=rcb1}
C {lab_pin.sym} 620 200 2 0 {name=l20 sig_type=std_logic lab=rcb1}
T {holds the replica cascode base one |vgs| (0.5 to 0.6 V) above vb, so its base-collector junction stays off when hot} 630 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 60 0 0 {name=RF1
w=1u
l=26.8u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 600 30 0 0 {name=l21 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 600 90 0 0 {name=l22 sig_type=std_logic lab=rcb1}
T {7 k, near vcc when cold where the follower turns off} 630 100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 750 200 0 0 {name=CRC1
model=cap_cmim
w=20u
l=20u
m=1
spiceprefix=X
}
C {lab_pin.sym} 750 170 0 0 {name=l23 sig_type=std_logic lab=rcb1}
C {lab_pin.sym} 750 230 0 0 {name=l24 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 0 620 0 0 {name=RB1
w=1u
l=7.45u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 590 0 0 {name=l25 sig_type=std_logic lab=vb1}
C {lab_pin.sym} 0 650 0 0 {name=l26 sig_type=std_logic lab=b1}
T {Rb 2 k, 9 mV base drop at 4.7 uA} 30 660 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 150 620 0 0 {name=RBR1
w=1u
l=61.5u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 150 590 0 0 {name=l27 sig_type=std_logic lab=vb1}
C {lab_pin.sym} 150 650 0 0 {name=l28 sig_type=std_logic lab=repb1}
T {8 Rb, same drop at 1/8 of the base current} 180 660 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 300 620 0 0 {name=RE1
w=10u
l=982.5n
model=rsil
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 300 590 0 0 {name=l29 sig_type=std_logic lab=repe1}
C {lab_pin.sym} 300 650 0 0 {name=l30 sig_type=std_logic lab=gnd}
T {8 x 0.20 ohm of emitter coil metal} 330 660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 450 620 0 0 {name=CVB1
model=cap_cmim
w=40u
l=40u
m=3
spiceprefix=X
}
C {lab_pin.sym} 450 590 0 0 {name=l31 sig_type=std_logic lab=vb1}
C {lab_pin.sym} 450 650 0 0 {name=l32 sig_type=std_logic lab=gnd}
T {7.2 pF keeps the vb loop near 60 degrees} 480 660 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 150 60 0 0 {name=RCAS1
w=1u
l=3.6u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 150 30 0 0 {name=l33 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 150 90 0 0 {name=l34 sig_type=std_logic lab=cas1}
T {1 k, 10 mV drop} 180 100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 450 200 0 0 {name=CCAS1
model=cap_cmim
w=36.5u
l=36.5u
m=1
spiceprefix=X
}
C {lab_pin.sym} 450 170 0 0 {name=l35 sig_type=std_logic lab=cas1}
C {lab_pin.sym} 450 230 0 0 {name=l36 sig_type=std_logic lab=gnd}
T {2 pF, 2.5 ohm at 32 GHz} 480 240 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 900 400 0 0 {name=Q3
model=npn13G2
spiceprefix=X
Nx=8
}
C {lab_pin.sym} 920 370 2 0 {name=l37 sig_type=std_logic lab=mid2}
C {lab_pin.sym} 880 400 0 0 {name=l38 sig_type=std_logic lab=b2}
C {lab_pin.sym} 920 430 2 0 {name=l39 sig_type=std_logic lab=e2}
C {lab_pin.sym} 920 400 2 0 {name=l40 sig_type=std_logic lab=gnd}
T {8 emitters at 0.5 mA each} 930 440 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 900 200 0 0 {name=Q4
model=npn13G2
spiceprefix=X
Nx=8
}
C {lab_pin.sym} 920 170 2 0 {name=l41 sig_type=std_logic lab=c2}
C {lab_pin.sym} 880 200 0 0 {name=l42 sig_type=std_logic lab=cas2}
C {lab_pin.sym} 920 230 2 0 {name=l43 sig_type=std_logic lab=mid2}
C {lab_pin.sym} 920 200 2 0 {name=l44 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1200 400 0 0 {name=QR2
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1220 370 2 0 {name=l45 sig_type=std_logic lab=rep2}
C {lab_pin.sym} 1180 400 0 0 {name=l46 sig_type=std_logic lab=repb2}
C {lab_pin.sym} 1220 430 2 0 {name=l47 sig_type=std_logic lab=repe2}
C {lab_pin.sym} 1220 400 2 0 {name=l48 sig_type=std_logic lab=gnd}
T {1/8 of the RF device} 1230 440 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 200 0 0 {name=QRC2
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1220 170 2 0 {name=l49 sig_type=std_logic lab=vb2}
C {lab_pin.sym} 1180 200 0 0 {name=l50 sig_type=std_logic lab=rcb2}
C {lab_pin.sym} 1220 230 2 0 {name=l51 sig_type=std_logic lab=rep2}
C {lab_pin.sym} 1220 200 2 0 {name=l52 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 200 0 0 {name=MF2
model=sg13_hv_pmos
spiceprefix=X
w=100u
l=0.45u
ng=10
m=1
}
C {lab_pin.sym} 1520 230 2 0 {name=l53 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1480 200 0 0 {name=l54 sig_type=std_logic lab=vb2}
C {lab_pin.sym} 1520 170 2 0 {name=l55 sig_type=std_logic lab=rcb2}
C {lab_pin.sym} 1520 200 2 0 {name=l56 sig_type=std_logic lab=rcb2}
T {holds the replica cascode base one |vgs| (0.5 to 0.6 V) above vb, so its base-collector junction stays off when hot} 1530 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 60 0 0 {name=RF2
w=1u
l=26.8u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1500 30 0 0 {name=l57 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1500 90 0 0 {name=l58 sig_type=std_logic lab=rcb2}
T {7 k, near vcc when cold where the follower turns off} 1530 100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1650 200 0 0 {name=CRC2
model=cap_cmim
w=20u
l=20u
m=1
spiceprefix=X
}
C {lab_pin.sym} 1650 170 0 0 {name=l59 sig_type=std_logic lab=rcb2}
C {lab_pin.sym} 1650 230 0 0 {name=l60 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 900 620 0 0 {name=RB2
w=1u
l=7.45u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 900 590 0 0 {name=l61 sig_type=std_logic lab=vb2}
C {lab_pin.sym} 900 650 0 0 {name=l62 sig_type=std_logic lab=b2}
T {Rb 2 k, 9 mV base drop at 4.7 uA} 930 660 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1050 620 0 0 {name=RBR2
w=1u
l=61.5u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1050 590 0 0 {name=l63 sig_type=std_logic lab=vb2}
C {lab_pin.sym} 1050 650 0 0 {name=l64 sig_type=std_logic lab=repb2}
T {8 Rb, same drop at 1/8 of the base current} 1080 660 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1200 620 0 0 {name=RE2
w=10u
l=3.335u
model=rsil
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1200 590 0 0 {name=l65 sig_type=std_logic lab=repe2}
C {lab_pin.sym} 1200 650 0 0 {name=l66 sig_type=std_logic lab=gnd}
T {8 x 0.40 ohm of emitter coil metal} 1230 660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1350 620 0 0 {name=CVB2
model=cap_cmim
w=40u
l=40u
m=3
spiceprefix=X
}
C {lab_pin.sym} 1350 590 0 0 {name=l67 sig_type=std_logic lab=vb2}
C {lab_pin.sym} 1350 650 0 0 {name=l68 sig_type=std_logic lab=gnd}
T {7.2 pF keeps the vb loop near 60 degrees} 1380 660 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1050 60 0 0 {name=RCAS2
w=1u
l=3.6u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1050 30 0 0 {name=l69 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1050 90 0 0 {name=l70 sig_type=std_logic lab=cas2}
T {1 k, 10 mV drop} 1080 100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1350 200 0 0 {name=CCAS2
model=cap_cmim
w=36.5u
l=36.5u
m=1
spiceprefix=X
}
C {lab_pin.sym} 1350 170 0 0 {name=l71 sig_type=std_logic lab=cas2}
C {lab_pin.sym} 1350 230 0 0 {name=l72 sig_type=std_logic lab=gnd}
T {2 pF, 2.5 ohm at 32 GHz} 1380 240 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1800 400 0 0 {name=Q5
model=npn13G2
spiceprefix=X
Nx=8
}
C {lab_pin.sym} 1820 370 2 0 {name=l73 sig_type=std_logic lab=mid3}
C {lab_pin.sym} 1780 400 0 0 {name=l74 sig_type=std_logic lab=b3}
C {lab_pin.sym} 1820 430 2 0 {name=l75 sig_type=std_logic lab=e3}
C {lab_pin.sym} 1820 400 2 0 {name=l76 sig_type=std_logic lab=gnd}
T {8 emitters at 0.5 mA each} 1830 440 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1800 200 0 0 {name=Q6
model=npn13G2
spiceprefix=X
Nx=8
}
C {lab_pin.sym} 1820 170 2 0 {name=l77 sig_type=std_logic lab=c3}
C {lab_pin.sym} 1780 200 0 0 {name=l78 sig_type=std_logic lab=cas3}
C {lab_pin.sym} 1820 230 2 0 {name=l79 sig_type=std_logic lab=mid3}
C {lab_pin.sym} 1820 200 2 0 {name=l80 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2100 400 0 0 {name=QR3
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 2120 370 2 0 {name=l81 sig_type=std_logic lab=rep3}
C {lab_pin.sym} 2080 400 0 0 {name=l82 sig_type=std_logic lab=repb3}
C {lab_pin.sym} 2120 430 2 0 {name=l83 sig_type=std_logic lab=repe3}
C {lab_pin.sym} 2120 400 2 0 {name=l84 sig_type=std_logic lab=gnd}
T {1/8 of the RF device} 2130 440 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2100 200 0 0 {name=QRC3
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 2120 170 2 0 {name=l85 sig_type=std_logic lab=vb3}
C {lab_pin.sym} 2080 200 0 0 {name=l86 sig_type=std_logic lab=rcb3}
C {lab_pin.sym} 2120 230 2 0 {name=l87 sig_type=std_logic lab=rep3}
C {lab_pin.sym} 2120 200 2 0 {name=l88 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 200 0 0 {name=MF3
model=sg13_hv_pmos
spiceprefix=X
w=100u
l=0.45u
ng=10
m=1
}
C {lab_pin.sym} 2420 230 2 0 {name=l89 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 2380 200 0 0 {name=l90 sig_type=std_logic lab=vb3}
C {lab_pin.sym} 2420 170 2 0 {name=l91 sig_type=std_logic lab=rcb3}
C {lab_pin.sym} 2420 200 2 0 {name=l92 sig_type=std_logic lab=rcb3}
T {holds the replica cascode base one |vgs| (0.5 to 0.6 V) above vb, so its base-collector junction stays off when hot} 2430 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 60 0 0 {name=RF3
w=1u
l=26.8u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2400 30 0 0 {name=l93 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 2400 90 0 0 {name=l94 sig_type=std_logic lab=rcb3}
T {7 k, near vcc when cold where the follower turns off} 2430 100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2550 200 0 0 {name=CRC3
model=cap_cmim
w=20u
l=20u
m=1
spiceprefix=X
}
C {lab_pin.sym} 2550 170 0 0 {name=l95 sig_type=std_logic lab=rcb3}
C {lab_pin.sym} 2550 230 0 0 {name=l96 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 1800 620 0 0 {name=RB3
w=1u
l=7.45u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1800 590 0 0 {name=l97 sig_type=std_logic lab=vb3}
C {lab_pin.sym} 1800 650 0 0 {name=l98 sig_type=std_logic lab=b3}
T {Rb 2 k, 9 mV base drop at 4.7 uA} 1830 660 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1950 620 0 0 {name=RBR3
w=1u
l=61.5u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1950 590 0 0 {name=l99 sig_type=std_logic lab=vb3}
C {lab_pin.sym} 1950 650 0 0 {name=l100 sig_type=std_logic lab=repb3}
T {8 Rb, same drop at 1/8 of the base current} 1980 660 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 2100 620 0 0 {name=RE3
w=10u
l=2.769u
model=rsil
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2100 590 0 0 {name=l101 sig_type=std_logic lab=repe3}
C {lab_pin.sym} 2100 650 0 0 {name=l102 sig_type=std_logic lab=gnd}
T {8 x 0.35 ohm of emitter coil metal} 2130 660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2250 620 0 0 {name=CVB3
model=cap_cmim
w=40u
l=40u
m=3
spiceprefix=X
}
C {lab_pin.sym} 2250 590 0 0 {name=l103 sig_type=std_logic lab=vb3}
C {lab_pin.sym} 2250 650 0 0 {name=l104 sig_type=std_logic lab=gnd}
T {7.2 pF keeps the vb loop near 60 degrees} 2280 660 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1950 60 0 0 {name=RCAS3
w=1u
l=3.6u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1950 30 0 0 {name=l105 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1950 90 0 0 {name=l106 sig_type=std_logic lab=cas3}
T {1 k, 10 mV drop} 1980 100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2250 200 0 0 {name=CCAS3
model=cap_cmim
w=36.5u
l=36.5u
m=1
spiceprefix=X
}
C {lab_pin.sym} 2250 170 0 0 {name=l107 sig_type=std_logic lab=cas3}
C {lab_pin.sym} 2250 230 0 0 {name=l108 sig_type=std_logic lab=gnd}
T {2 pF, 2.5 ohm at 32 GHz} 2280 240 0 0 0.2 0.2 {}
