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
l1=378.3p
l2=470.7p
k=0.658
}
C {lab_pin.sym} 0 40 0 0 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 -30 0 0 {name=l1 sig_type=std_logic lab=c}
C {lab_pin.sym} -20 30 0 0 {name=l2 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 20 -30 2 0 {name=l3 sig_type=std_logic lab=c}
C {lab_pin.sym} 20 30 2 0 {name=l4 sig_type=std_logic lab=series}
T {series branch 26.5 GHz, shunt branch 40.4 GHz uncoupled, Lp with the collector, Ls with C1 and the next base} 30 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -200 0 0 0 {name=RQ
w=4u
l=3.414u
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
l=46.2u
model=rsil
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} -200 120 0 0 {name=l32 sig_type=std_logic lab=q}
C {lab_pin.sym} -200 180 0 0 {name=l33 sig_type=std_logic lab=vcc}
T {241 ohm of rppd and 333 ohm of rsil across Lp. The rsil rises 24% at 105 C and falls 21% at -40 C, against the fT of the HBTs} -170 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 250 0 0 0 {name=C1
model=cap_cmim
w=42.17u
l=42.17u
m=1
spiceprefix=X
}
C {lab_pin.sym} 250 -30 0 0 {name=l7 sig_type=std_logic lab=series}
C {lab_pin.sym} 250 30 0 0 {name=l8 sig_type=std_logic lab=b}
C {sg13g2_pr/cap_cmim.sym} 450 0 0 0 {name=CF
model=cap_cmim
w=36.5u
l=36.5u
m=1
spiceprefix=X
}
C {lab_pin.sym} 450 -30 0 0 {name=l20 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 450 30 0 0 {name=l21 sig_type=std_logic lab=vss}
T {2 pF at the cold end of Lp} 480 40 0 0 0.2 0.2 {}
