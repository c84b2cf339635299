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
C {sg13g2_pr/npn13G2.sym} 600 400 0 0 {name=QF1
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 620 370 2 0 {name=l17 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 580 400 0 0 {name=l18 sig_type=std_logic lab=vb1}
C {lab_pin.sym} 620 430 2 0 {name=l19 sig_type=std_logic lab=sh1}
C {lab_pin.sym} 620 400 2 0 {name=l20 sig_type=std_logic lab=gnd}
T {follower pair: the dac node sits a vbe minus a vsg above the base line, which leaves the replica cascode its headroom} 630 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 620 0 0 {name=RSH1
w=1u
l=30.87u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 600 590 0 0 {name=l21 sig_type=std_logic lab=sh1}
C {lab_pin.sym} 600 650 0 0 {name=l22 sig_type=std_logic lab=gnd}
T {8 k} 630 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 400 0 0 {name=MP1
model=sg13_lv_pmos
spiceprefix=X
w=12u
l=0.13u
ng=2
m=1
}
C {lab_pin.sym} 770 430 2 0 {name=l23 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 730 400 0 0 {name=l24 sig_type=std_logic lab=sh1}
C {lab_pin.sym} 770 370 2 0 {name=l25 sig_type=std_logic lab=base1}
C {lab_pin.sym} 770 400 2 0 {name=l26 sig_type=std_logic lab=base1}
T {low-threshold device, no terminal pair sees more than 1 V} 780 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 750 60 0 0 {name=RP1
w=1u
l=38.65u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 750 30 0 0 {name=l27 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 750 90 0 0 {name=l28 sig_type=std_logic lab=base1}
T {10 k} 780 100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 400 0 0 {name=CB1
model=cap_cmim
w=14u
l=14u
m=1
spiceprefix=X
}
C {lab_pin.sym} 900 370 0 0 {name=l29 sig_type=std_logic lab=base1}
C {lab_pin.sym} 900 430 0 0 {name=l30 sig_type=std_logic lab=gnd}
T {0.3 pF, keeps the follower pole above the loop crossover} 930 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 200 0 0 {name=MF1
model=sg13_hv_pmos
spiceprefix=X
w=200u
l=0.45u
ng=20
m=1
}
C {lab_pin.sym} 620 230 2 0 {name=l31 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 580 200 0 0 {name=l32 sig_type=std_logic lab=base1}
C {lab_pin.sym} 620 170 2 0 {name=l33 sig_type=std_logic lab=rcb1}
C {lab_pin.sym} 620 200 2 0 {name=l34 sig_type=std_logic lab=rcb1}
T {holds the replica cascode base one vsg above the base line} 630 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 60 0 0 {name=RF1
w=1u
l=54.2u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 600 30 0 0 {name=l35 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 600 90 0 0 {name=l36 sig_type=std_logic lab=rcb1}
T {14 k, near vcc when cold where the follower turns off} 630 100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 200 0 0 {name=CRC1
model=cap_cmim
w=20u
l=20u
m=1
spiceprefix=X
}
C {lab_pin.sym} 900 170 0 0 {name=l37 sig_type=std_logic lab=rcb1}
C {lab_pin.sym} 900 230 0 0 {name=l38 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 0 620 0 0 {name=RB1
w=1u
l=7.45u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 590 0 0 {name=l39 sig_type=std_logic lab=base1}
C {lab_pin.sym} 0 650 0 0 {name=l40 sig_type=std_logic lab=b1}
T {Rb 2 k} 30 660 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 150 620 0 0 {name=RBR1
w=1u
l=61.5u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 150 590 0 0 {name=l41 sig_type=std_logic lab=base1}
C {lab_pin.sym} 150 650 0 0 {name=l42 sig_type=std_logic lab=repb1}
T {8 Rb, same drop at 1/8 of the base current} 180 660 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 300 620 0 0 {name=RE1
w=10u
l=1.1u
model=rsil
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 300 590 0 0 {name=l43 sig_type=std_logic lab=repe1}
C {lab_pin.sym} 300 650 0 0 {name=l44 sig_type=std_logic lab=gnd}
T {8 x 0.296 ohm of coil and path, less 0.7 ohm of drawn wiring} 330 660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 450 620 0 0 {name=CVB1
model=cap_cmim
w=40u
l=40u
m=3
spiceprefix=X
}
C {lab_pin.sym} 450 590 0 0 {name=l45 sig_type=std_logic lab=vb1}
C {lab_pin.sym} 450 650 0 0 {name=l46 sig_type=std_logic lab=gnd}
T {7.2 pF, dominant pole of the replica loop} 480 660 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 150 60 0 0 {name=RCAS1
w=1u
l=3.6u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 150 30 0 0 {name=l47 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 150 90 0 0 {name=l48 sig_type=std_logic lab=cas1}
T {1 k} 180 100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 450 200 0 0 {name=CCAS1
model=cap_cmim
w=36.5u
l=36.5u
m=1
spiceprefix=X
}
C {lab_pin.sym} 450 170 0 0 {name=l49 sig_type=std_logic lab=cas1}
C {lab_pin.sym} 450 230 0 0 {name=l50 sig_type=std_logic lab=gnd}
T {2 pF} 480 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1050 620 0 0 {name=RD1
w=30u
l=1u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1050 590 0 0 {name=l51 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1050 650 0 0 {name=l52 sig_type=std_logic lab=dec1}
T {11 ohm damps the supply wire resonance} 1080 660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1050 800 0 0 {name=CD1
model=cap_cmim
w=40u
l=40u
m=4
spiceprefix=X
}
C {lab_pin.sym} 1050 770 0 0 {name=l53 sig_type=std_logic lab=dec1}
C {lab_pin.sym} 1050 830 0 0 {name=l54 sig_type=std_logic lab=gnd}
T {9.6 pF supply decoupling of the stage} 1080 840 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 400 0 0 {name=Q3
model=npn13G2
spiceprefix=X
Nx=8
}
C {lab_pin.sym} 1220 370 2 0 {name=l55 sig_type=std_logic lab=mid2}
C {lab_pin.sym} 1180 400 0 0 {name=l56 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1220 430 2 0 {name=l57 sig_type=std_logic lab=e2}
C {lab_pin.sym} 1220 400 2 0 {name=l58 sig_type=std_logic lab=gnd}
T {8 emitters at 0.5 mA each} 1230 440 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 200 0 0 {name=Q4
model=npn13G2
spiceprefix=X
Nx=8
}
C {lab_pin.sym} 1220 170 2 0 {name=l59 sig_type=std_logic lab=c2}
C {lab_pin.sym} 1180 200 0 0 {name=l60 sig_type=std_logic lab=cas2}
C {lab_pin.sym} 1220 230 2 0 {name=l61 sig_type=std_logic lab=mid2}
C {lab_pin.sym} 1220 200 2 0 {name=l62 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1500 400 0 0 {name=QR2
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1520 370 2 0 {name=l63 sig_type=std_logic lab=rep2}
C {lab_pin.sym} 1480 400 0 0 {name=l64 sig_type=std_logic lab=repb2}
C {lab_pin.sym} 1520 430 2 0 {name=l65 sig_type=std_logic lab=repe2}
C {lab_pin.sym} 1520 400 2 0 {name=l66 sig_type=std_logic lab=gnd}
T {1/8 of the RF device} 1530 440 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1500 200 0 0 {name=QRC2
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1520 170 2 0 {name=l67 sig_type=std_logic lab=vb2}
C {lab_pin.sym} 1480 200 0 0 {name=l68 sig_type=std_logic lab=rcb2}
C {lab_pin.sym} 1520 230 2 0 {name=l69 sig_type=std_logic lab=rep2}
C {lab_pin.sym} 1520 200 2 0 {name=l70 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1800 400 0 0 {name=QF2
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1820 370 2 0 {name=l71 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1780 400 0 0 {name=l72 sig_type=std_logic lab=vb2}
C {lab_pin.sym} 1820 430 2 0 {name=l73 sig_type=std_logic lab=sh2}
C {lab_pin.sym} 1820 400 2 0 {name=l74 sig_type=std_logic lab=gnd}
T {follower pair: the dac node sits a vbe minus a vsg above the base line, which leaves the replica cascode its headroom} 1830 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 620 0 0 {name=RSH2
w=1u
l=30.87u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1800 590 0 0 {name=l75 sig_type=std_logic lab=sh2}
C {lab_pin.sym} 1800 650 0 0 {name=l76 sig_type=std_logic lab=gnd}
T {8 k} 1830 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1950 400 0 0 {name=MP2
model=sg13_lv_pmos
spiceprefix=X
w=12u
l=0.13u
ng=2
m=1
}
C {lab_pin.sym} 1970 430 2 0 {name=l77 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1930 400 0 0 {name=l78 sig_type=std_logic lab=sh2}
C {lab_pin.sym} 1970 370 2 0 {name=l79 sig_type=std_logic lab=base2}
C {lab_pin.sym} 1970 400 2 0 {name=l80 sig_type=std_logic lab=base2}
T {low-threshold device, no terminal pair sees more than 1 V} 1980 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1950 60 0 0 {name=RP2
w=1u
l=38.65u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1950 30 0 0 {name=l81 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1950 90 0 0 {name=l82 sig_type=std_logic lab=base2}
T {10 k} 1980 100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 400 0 0 {name=CB2
model=cap_cmim
w=14u
l=14u
m=1
spiceprefix=X
}
C {lab_pin.sym} 2100 370 0 0 {name=l83 sig_type=std_logic lab=base2}
C {lab_pin.sym} 2100 430 0 0 {name=l84 sig_type=std_logic lab=gnd}
T {0.3 pF, keeps the follower pole above the loop crossover} 2130 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 200 0 0 {name=MF2
model=sg13_hv_pmos
spiceprefix=X
w=200u
l=0.45u
ng=20
m=1
}
C {lab_pin.sym} 1820 230 2 0 {name=l85 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1780 200 0 0 {name=l86 sig_type=std_logic lab=base2}
C {lab_pin.sym} 1820 170 2 0 {name=l87 sig_type=std_logic lab=rcb2}
C {lab_pin.sym} 1820 200 2 0 {name=l88 sig_type=std_logic lab=rcb2}
T {holds the replica cascode base one vsg above the base line} 1830 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 60 0 0 {name=RF2
w=1u
l=54.2u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1800 30 0 0 {name=l89 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1800 90 0 0 {name=l90 sig_type=std_logic lab=rcb2}
T {14 k, near vcc when cold where the follower turns off} 1830 100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 200 0 0 {name=CRC2
model=cap_cmim
w=20u
l=20u
m=1
spiceprefix=X
}
C {lab_pin.sym} 2100 170 0 0 {name=l91 sig_type=std_logic lab=rcb2}
C {lab_pin.sym} 2100 230 0 0 {name=l92 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 1200 620 0 0 {name=RB2
w=1u
l=7.45u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1200 590 0 0 {name=l93 sig_type=std_logic lab=base2}
C {lab_pin.sym} 1200 650 0 0 {name=l94 sig_type=std_logic lab=b2}
T {Rb 2 k} 1230 660 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1350 620 0 0 {name=RBR2
w=1u
l=61.5u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1350 590 0 0 {name=l95 sig_type=std_logic lab=base2}
C {lab_pin.sym} 1350 650 0 0 {name=l96 sig_type=std_logic lab=repb2}
T {8 Rb, same drop at 1/8 of the base current} 1380 660 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1500 620 0 0 {name=RE2
w=10u
l=3.51u
model=rsil
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1500 590 0 0 {name=l97 sig_type=std_logic lab=repe2}
C {lab_pin.sym} 1500 650 0 0 {name=l98 sig_type=std_logic lab=gnd}
T {8 x 0.507 ohm of coil and path, less 0.7 ohm of drawn wiring} 1530 660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1650 620 0 0 {name=CVB2
model=cap_cmim
w=40u
l=40u
m=3
spiceprefix=X
}
C {lab_pin.sym} 1650 590 0 0 {name=l99 sig_type=std_logic lab=vb2}
C {lab_pin.sym} 1650 650 0 0 {name=l100 sig_type=std_logic lab=gnd}
T {7.2 pF, dominant pole of the replica loop} 1680 660 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1350 60 0 0 {name=RCAS2
w=1u
l=3.6u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1350 30 0 0 {name=l101 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1350 90 0 0 {name=l102 sig_type=std_logic lab=cas2}
T {1 k} 1380 100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1650 200 0 0 {name=CCAS2
model=cap_cmim
w=36.5u
l=36.5u
m=1
spiceprefix=X
}
C {lab_pin.sym} 1650 170 0 0 {name=l103 sig_type=std_logic lab=cas2}
C {lab_pin.sym} 1650 230 0 0 {name=l104 sig_type=std_logic lab=gnd}
T {2 pF} 1680 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2250 620 0 0 {name=RD2
w=30u
l=1u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2250 590 0 0 {name=l105 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 2250 650 0 0 {name=l106 sig_type=std_logic lab=dec2}
T {11 ohm damps the supply wire resonance} 2280 660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2250 800 0 0 {name=CD2
model=cap_cmim
w=40u
l=40u
m=4
spiceprefix=X
}
C {lab_pin.sym} 2250 770 0 0 {name=l107 sig_type=std_logic lab=dec2}
C {lab_pin.sym} 2250 830 0 0 {name=l108 sig_type=std_logic lab=gnd}
T {9.6 pF supply decoupling of the stage} 2280 840 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2400 400 0 0 {name=Q5
model=npn13G2
spiceprefix=X
Nx=8
}
C {lab_pin.sym} 2420 370 2 0 {name=l109 sig_type=std_logic lab=mid3}
C {lab_pin.sym} 2380 400 0 0 {name=l110 sig_type=std_logic lab=b3}
C {lab_pin.sym} 2420 430 2 0 {name=l111 sig_type=std_logic lab=e3}
C {lab_pin.sym} 2420 400 2 0 {name=l112 sig_type=std_logic lab=gnd}
T {8 emitters at 0.5 mA each} 2430 440 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2400 200 0 0 {name=Q6
model=npn13G2
spiceprefix=X
Nx=8
}
C {lab_pin.sym} 2420 170 2 0 {name=l113 sig_type=std_logic lab=c3}
C {lab_pin.sym} 2380 200 0 0 {name=l114 sig_type=std_logic lab=cas3}
C {lab_pin.sym} 2420 230 2 0 {name=l115 sig_type=std_logic lab=mid3}
C {lab_pin.sym} 2420 200 2 0 {name=l116 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2700 400 0 0 {name=QR3
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 2720 370 2 0 {name=l117 sig_type=std_logic lab=rep3}
C {lab_pin.sym} 2680 400 0 0 {name=l118 sig_type=std_logic lab=repb3}
C {lab_pin.sym} 2720 430 2 0 {name=l119 sig_type=std_logic lab=repe3}
C {lab_pin.sym} 2720 400 2 0 {name=l120 sig_type=std_logic lab=gnd}
T {1/8 of the RF device} 2730 440 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2700 200 0 0 {name=QRC3
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 2720 170 2 0 {name=l121 sig_type=std_logic lab=vb3}
C {lab_pin.sym} 2680 200 0 0 {name=l122 sig_type=std_logic lab=rcb3}
C {lab_pin.sym} 2720 230 2 0 {name=l123 sig_type=std_logic lab=rep3}
C {lab_pin.sym} 2720 200 2 0 {name=l124 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 3000 400 0 0 {name=QF3
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 3020 370 2 0 {name=l125 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 2980 400 0 0 {name=l126 sig_type=std_logic lab=vb3}
C {lab_pin.sym} 3020 430 2 0 {name=l127 sig_type=std_logic lab=sh3}
C {lab_pin.sym} 3020 400 2 0 {name=l128 sig_type=std_logic lab=gnd}
T {follower pair: the dac node sits a vbe minus a vsg above the base line, which leaves the replica cascode its headroom} 3030 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3000 620 0 0 {name=RSH3
w=1u
l=30.87u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 3000 590 0 0 {name=l129 sig_type=std_logic lab=sh3}
C {lab_pin.sym} 3000 650 0 0 {name=l130 sig_type=std_logic lab=gnd}
T {8 k} 3030 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3150 400 0 0 {name=MP3
model=sg13_lv_pmos
spiceprefix=X
w=12u
l=0.13u
ng=2
m=1
}
C {lab_pin.sym} 3170 430 2 0 {name=l131 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 3130 400 0 0 {name=l132 sig_type=std_logic lab=sh3}
C {lab_pin.sym} 3170 370 2 0 {name=l133 sig_type=std_logic lab=base3}
C {lab_pin.sym} 3170 400 2 0 {name=l134 sig_type=std_logic lab=base3}
T {low-threshold device, no terminal pair sees more than 1 V} 3180 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3150 60 0 0 {name=RP3
w=1u
l=38.65u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 3150 30 0 0 {name=l135 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 3150 90 0 0 {name=l136 sig_type=std_logic lab=base3}
T {10 k} 3180 100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3300 400 0 0 {name=CB3
model=cap_cmim
w=14u
l=14u
m=1
spiceprefix=X
}
C {lab_pin.sym} 3300 370 0 0 {name=l137 sig_type=std_logic lab=base3}
C {lab_pin.sym} 3300 430 0 0 {name=l138 sig_type=std_logic lab=gnd}
T {0.3 pF, keeps the follower pole above the loop crossover} 3330 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 200 0 0 {name=MF3
model=sg13_hv_pmos
spiceprefix=X
w=200u
l=0.45u
ng=20
m=1
}
C {lab_pin.sym} 3020 230 2 0 {name=l139 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 2980 200 0 0 {name=l140 sig_type=std_logic lab=base3}
C {lab_pin.sym} 3020 170 2 0 {name=l141 sig_type=std_logic lab=rcb3}
C {lab_pin.sym} 3020 200 2 0 {name=l142 sig_type=std_logic lab=rcb3}
T {holds the replica cascode base one vsg above the base line} 3030 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3000 60 0 0 {name=RF3
w=1u
l=54.2u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 3000 30 0 0 {name=l143 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 3000 90 0 0 {name=l144 sig_type=std_logic lab=rcb3}
T {14 k, near vcc when cold where the follower turns off} 3030 100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3300 200 0 0 {name=CRC3
model=cap_cmim
w=20u
l=20u
m=1
spiceprefix=X
}
C {lab_pin.sym} 3300 170 0 0 {name=l145 sig_type=std_logic lab=rcb3}
C {lab_pin.sym} 3300 230 0 0 {name=l146 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 2400 620 0 0 {name=RB3
w=1u
l=7.45u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2400 590 0 0 {name=l147 sig_type=std_logic lab=base3}
C {lab_pin.sym} 2400 650 0 0 {name=l148 sig_type=std_logic lab=b3}
T {Rb 2 k} 2430 660 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2550 620 0 0 {name=RBR3
w=1u
l=61.5u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2550 590 0 0 {name=l149 sig_type=std_logic lab=base3}
C {lab_pin.sym} 2550 650 0 0 {name=l150 sig_type=std_logic lab=repb3}
T {8 Rb, same drop at 1/8 of the base current} 2580 660 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 2700 620 0 0 {name=RE3
w=10u
l=2.425u
model=rsil
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2700 590 0 0 {name=l151 sig_type=std_logic lab=repe3}
C {lab_pin.sym} 2700 650 0 0 {name=l152 sig_type=std_logic lab=gnd}
T {8 x 0.412 ohm of coil and path, less 0.7 ohm of drawn wiring} 2730 660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2850 620 0 0 {name=CVB3
model=cap_cmim
w=40u
l=40u
m=3
spiceprefix=X
}
C {lab_pin.sym} 2850 590 0 0 {name=l153 sig_type=std_logic lab=vb3}
C {lab_pin.sym} 2850 650 0 0 {name=l154 sig_type=std_logic lab=gnd}
T {7.2 pF, dominant pole of the replica loop} 2880 660 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2550 60 0 0 {name=RCAS3
w=1u
l=3.6u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2550 30 0 0 {name=l155 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 2550 90 0 0 {name=l156 sig_type=std_logic lab=cas3}
T {1 k} 2580 100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2850 200 0 0 {name=CCAS3
model=cap_cmim
w=36.5u
l=36.5u
m=1
spiceprefix=X
}
C {lab_pin.sym} 2850 170 0 0 {name=l157 sig_type=std_logic lab=cas3}
C {lab_pin.sym} 2850 230 0 0 {name=l158 sig_type=std_logic lab=gnd}
T {2 pF} 2880 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3450 620 0 0 {name=RD3
w=30u
l=1u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 3450 590 0 0 {name=l159 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 3450 650 0 0 {name=l160 sig_type=std_logic lab=dec3}
T {11 ohm damps the supply wire resonance} 3480 660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3450 800 0 0 {name=CD3
model=cap_cmim
w=40u
l=40u
m=4
spiceprefix=X
}
C {lab_pin.sym} 3450 770 0 0 {name=l161 sig_type=std_logic lab=dec3}
C {lab_pin.sym} 3450 830 0 0 {name=l162 sig_type=std_logic lab=gnd}
T {9.6 pF supply decoupling of the stage} 3480 840 0 0 0.2 0.2 {}
