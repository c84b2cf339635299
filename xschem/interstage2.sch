v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=c}
C {opin.sym} -300 40 0 0 {name=p2 lab=b}
C {iopin.sym} -300 80 0 0 {name=p3 lab=vcc}
C {iopin.sym} -300 120 0 0 {name=p4 lab=vss}
C {xschem/xfmr.sym} 0 0 0 0 {name=T1
spiceprefix=X
l1=478.2p
l2=422p
k=0.6182
}
C {lab_pin.sym} 0 40 0 0 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 -30 0 0 {name=l1 sig_type=std_logic lab=c}
C {lab_pin.sym} -20 30 0 0 {name=l2 sig_type=std_logic lab=cold}
C {lab_pin.sym} 20 -30 2 0 {name=l3 sig_type=std_logic lab=c}
C {lab_pin.sym} 20 30 2 0 {name=l4 sig_type=std_logic lab=series}
T {series branch 26.7 GHz, shunt branch 35.5 GHz uncoupled, Lp with the collector, Ls with C1 and the next base} 30 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -200 0 0 0 {name=RQ
w=4u
l=8.237u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} -200 -30 0 0 {name=l30 sig_type=std_logic lab=c}
C {lab_pin.sym} -200 30 0 0 {name=l31 sig_type=std_logic lab=q}
C {sg13g2_pr/rsil.sym} -200 150 0 0 {name=RQS
w=1u
l=83.12u
model=rsil
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} -200 120 0 0 {name=l32 sig_type=std_logic lab=q}
C {lab_pin.sym} -200 180 0 0 {name=l33 sig_type=std_logic lab=cold}
T {551 ohm of rppd and 579 ohm of rsil across Lp. The rsil rises 24% at 105 C and falls 21% at -40 C, against the fT of the HBTs} -170 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 250 0 0 0 {name=C1
model=cap_cmim
w=61.53u
l=61.53u
m=1
spiceprefix=X
}
C {lab_pin.sym} 250 -30 0 0 {name=l7 sig_type=std_logic lab=series}
C {lab_pin.sym} 250 30 0 0 {name=l8 sig_type=std_logic lab=b}
C {sg13g2_pr/cap_cmim.sym} 450 0 0 0 {name=CF
model=cap_cmim
w=40.8u
l=40.8u
m=4
spiceprefix=X
}
C {lab_pin.sym} 450 -30 0 0 {name=l20 sig_type=std_logic lab=cold}
C {lab_pin.sym} 450 30 0 0 {name=l21 sig_type=std_logic lab=damp}
T {10 pF holds the cold end at ground from 24 GHz up, returned on the network's own plane} 480 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 450 120 0 0 {name=RCF
w=20u
l=1.6u
model=rsil
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 450 90 0 0 {name=l22 sig_type=std_logic lab=damp}
C {lab_pin.sym} 450 150 0 0 {name=l23 sig_type=std_logic lab=vss}
T {1 ohm damps CF against its return near 13 GHz} 480 160 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 650 0 0 0 {name=RFEED
w=10u
l=3u
model=rsil
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 650 -30 0 0 {name=l24 sig_type=std_logic lab=cold}
C {lab_pin.sym} 650 30 0 0 {name=l25 sig_type=std_logic lab=vcc}
T {3 ohm isolates the cold end from the feed lead and the shared vcc bus, 15 mV at 5 mA} 680 40 0 0 0.2 0.2 {}
