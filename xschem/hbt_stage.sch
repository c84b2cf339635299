v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vcc}
C {iopin.sym} -300 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -300 80 0 0 {name=p3 lab=b}
C {iopin.sym} -300 120 0 0 {name=p4 lab=e}
C {iopin.sym} -300 160 0 0 {name=p5 lab=c}
C {iopin.sym} -300 200 0 0 {name=p6 lab=vb}
C {iopin.sym} -300 240 0 0 {name=p7 lab=vss_cas}
C {iopin.sym} -300 280 0 0 {name=p8 lab=vss_dec}
C {sg13g2_pr/npn13G2.sym} 0 400 0 0 {name=QCE
model=npn13G2
spiceprefix=X
Nx=8
}
C {lab_pin.sym} 20 370 2 0 {name=l1 sig_type=std_logic lab=mid}
C {lab_pin.sym} -20 400 0 0 {name=l2 sig_type=std_logic lab=b}
C {lab_pin.sym} 20 430 2 0 {name=l3 sig_type=std_logic lab=e}
C {lab_pin.sym} 20 400 2 0 {name=l4 sig_type=std_logic lab=vss}
T {8 emitters at 0.5 mA each} 30 440 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 200 0 0 {name=QCB
model=npn13G2
spiceprefix=X
Nx=8
}
C {lab_pin.sym} 20 170 2 0 {name=l5 sig_type=std_logic lab=c}
C {lab_pin.sym} -20 200 0 0 {name=l6 sig_type=std_logic lab=cas}
C {lab_pin.sym} 20 230 2 0 {name=l7 sig_type=std_logic lab=mid}
C {lab_pin.sym} 20 200 2 0 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 300 400 0 0 {name=QR
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 320 370 2 0 {name=l9 sig_type=std_logic lab=rep}
C {lab_pin.sym} 280 400 0 0 {name=l10 sig_type=std_logic lab=repb}
C {lab_pin.sym} 320 430 2 0 {name=l11 sig_type=std_logic lab=repe}
C {lab_pin.sym} 320 400 2 0 {name=l12 sig_type=std_logic lab=vss}
T {1/8 of the RF device} 330 440 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 200 0 0 {name=QRC
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 320 170 2 0 {name=l13 sig_type=std_logic lab=vb}
C {lab_pin.sym} 280 200 0 0 {name=l14 sig_type=std_logic lab=rcb}
C {lab_pin.sym} 320 230 2 0 {name=l15 sig_type=std_logic lab=rep}
C {lab_pin.sym} 320 200 2 0 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 400 0 0 {name=QF
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 620 370 2 0 {name=l17 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 580 400 0 0 {name=l18 sig_type=std_logic lab=vb}
C {lab_pin.sym} 620 430 2 0 {name=l19 sig_type=std_logic lab=sh}
C {lab_pin.sym} 620 400 2 0 {name=l20 sig_type=std_logic lab=vss}
T {follower pair: the dac node sits a vbe minus a vsg above the base line, which leaves the replica cascode its headroom} 630 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 620 0 0 {name=RSH
w=1u
l=30.87u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 600 590 0 0 {name=l21 sig_type=std_logic lab=sh}
C {lab_pin.sym} 600 650 0 0 {name=l22 sig_type=std_logic lab=vss}
T {8 k} 630 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 400 0 0 {name=MP
model=sg13_lv_pmos
spiceprefix=X
w=12u
l=0.13u
ng=2
m=1
}
C {lab_pin.sym} 770 430 2 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 730 400 0 0 {name=l24 sig_type=std_logic lab=sh}
C {lab_pin.sym} 770 370 2 0 {name=l25 sig_type=std_logic lab=base}
C {lab_pin.sym} 770 400 2 0 {name=l26 sig_type=std_logic lab=base}
T {low-threshold device, no terminal pair sees more than 1 V} 780 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 750 60 0 0 {name=RP
w=1u
l=38.65u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 750 30 0 0 {name=l27 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 750 90 0 0 {name=l28 sig_type=std_logic lab=base}
T {10 k} 780 100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 400 0 0 {name=CB
model=cap_cmim
w=14u
l=14u
m=1
spiceprefix=X
}
C {lab_pin.sym} 900 370 0 0 {name=l29 sig_type=std_logic lab=base}
C {lab_pin.sym} 900 430 0 0 {name=l30 sig_type=std_logic lab=vss}
T {0.3 pF, keeps the follower pole above the loop crossover} 930 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 200 0 0 {name=MF
model=sg13_hv_pmos
spiceprefix=X
w=200u
l=0.45u
ng=20
m=1
}
C {lab_pin.sym} 620 230 2 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 200 0 0 {name=l32 sig_type=std_logic lab=base}
C {lab_pin.sym} 620 170 2 0 {name=l33 sig_type=std_logic lab=rcb}
C {lab_pin.sym} 620 200 2 0 {name=l34 sig_type=std_logic lab=rcb}
T {holds the replica cascode base one vsg above the base line} 630 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 60 0 0 {name=RF
w=1u
l=54.2u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 600 30 0 0 {name=l35 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 600 90 0 0 {name=l36 sig_type=std_logic lab=rcb}
T {14 k, near vcc when cold where the follower turns off} 630 100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 200 0 0 {name=CRC
model=cap_cmim
w=20u
l=20u
m=1
spiceprefix=X
}
C {lab_pin.sym} 900 170 0 0 {name=l37 sig_type=std_logic lab=rcb}
C {lab_pin.sym} 900 230 0 0 {name=l38 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 0 620 0 0 {name=RB
w=1u
l=7.45u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 590 0 0 {name=l39 sig_type=std_logic lab=base}
C {lab_pin.sym} 0 650 0 0 {name=l40 sig_type=std_logic lab=b}
T {Rb 2 k} 30 660 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 150 620 0 0 {name=RBR
w=1u
l=61.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 150 590 0 0 {name=l41 sig_type=std_logic lab=base}
C {lab_pin.sym} 150 650 0 0 {name=l42 sig_type=std_logic lab=repb}
T {8 Rb, same drop at 1/8 of the base current} 180 660 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 300 620 0 0 {name=RE
w=5u
l="tcleval($replica_rsil_l)"
model=rsil
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 300 590 0 0 {name=l43 sig_type=std_logic lab=repe}
C {lab_pin.sym} 300 650 0 0 {name=l44 sig_type=std_logic lab=vss}
T {8 times the stage's emitter coil, lead and return, less 1.05 ohm; its length is set per stage when netlisted} 330 660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 450 620 0 0 {name=CVB
model=cap_cmim
w=40u
l=40u
m=3
spiceprefix=X
}
C {lab_pin.sym} 450 590 0 0 {name=l45 sig_type=std_logic lab=vb}
C {lab_pin.sym} 450 650 0 0 {name=l46 sig_type=std_logic lab=vss}
T {7.2 pF, dominant pole of the replica loop} 480 660 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 150 60 0 0 {name=RCAS
w=1u
l=3.6u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 150 30 0 0 {name=l47 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 150 90 0 0 {name=l48 sig_type=std_logic lab=cas}
T {1 k} 180 100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 450 200 0 0 {name=CCAS
model=cap_cmim
w=36.5u
l=36.5u
m=1
spiceprefix=X
}
C {lab_pin.sym} 450 170 0 0 {name=l49 sig_type=std_logic lab=cas}
C {lab_pin.sym} 450 230 0 0 {name=l50 sig_type=std_logic lab=damp}
T {2 pF, returned on its own pin so that the rf level carries the return's inductance} 480 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1050 620 0 0 {name=RD
w=30u
l=1u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1050 590 0 0 {name=l51 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1050 650 0 0 {name=l52 sig_type=std_logic lab=dec}
T {11 ohm damps the supply wire resonance} 1080 660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1050 800 0 0 {name=CD
model=cap_cmim
w=40u
l=40u
m=4
spiceprefix=X
}
C {lab_pin.sym} 1050 770 0 0 {name=l53 sig_type=std_logic lab=dec}
C {lab_pin.sym} 1050 830 0 0 {name=l54 sig_type=std_logic lab=vss_dec}
T {9.6 pF supply decoupling of the stage, returned on its own pin} 1080 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1050 200 0 0 {name=RCD
w="tcleval($cas_damp_w)"
l="tcleval($cas_damp_l)"
model=rsil
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1050 170 0 0 {name=l55 sig_type=std_logic lab=damp}
C {lab_pin.sym} 1050 230 0 0 {name=l56 sig_type=std_logic lab=vss_cas}
T {damps the cascode base against its strap above 100 GHz; 2 ohm in stage 1, 13 ohm in stages 2 and 3} 1080 240 0 0 0.2 0.2 {}
