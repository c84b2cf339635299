v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=c}
C {opin.sym} -300 40 0 0 {name=p2 lab=rf_out}
C {iopin.sym} -300 80 0 0 {name=p3 lab=vcc}
C {iopin.sym} -300 120 0 0 {name=p4 lab=vss}
C {xschem/coil.sym} 0 0 0 0 {name=L1
spiceprefix=X
l=471.4p
}
C {lab_pin.sym} -20 0 0 0 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=c}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=vcc}
T {shunt feed} 30 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -200 0 0 0 {name=RD
w=4u
l=1.538u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} -200 -30 0 0 {name=l30 sig_type=std_logic lab=c}
C {lab_pin.sym} -200 30 0 0 {name=l31 sig_type=std_logic lab=q}
C {sg13g2_pr/rsil.sym} -200 150 0 0 {name=RDS
w=2u
l=23.335u
model=rsil
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} -200 120 0 0 {name=l32 sig_type=std_logic lab=q}
C {lab_pin.sym} -200 180 0 0 {name=l33 sig_type=std_logic lab=vcc}
T {damping, 121 ohm of rppd and 87 ohm of rsil, sets the output level near 50 ohm} -170 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 250 0 0 0 {name=C1
model=cap_cmim
w=36.72u
l=36.72u
m=1
spiceprefix=X
}
C {lab_pin.sym} 250 -30 0 0 {name=l5 sig_type=std_logic lab=c}
C {lab_pin.sym} 250 30 0 0 {name=l6 sig_type=std_logic lab=rf_out}
C {sg13g2_pr/cap_cmim.sym} 450 0 0 0 {name=CF
model=cap_cmim
w=36.5u
l=36.5u
m=1
spiceprefix=X
}
C {lab_pin.sym} 450 -30 0 0 {name=l20 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 450 30 0 0 {name=l21 sig_type=std_logic lab=vss}
T {2 pF at the cold end of the feed coil} 480 40 0 0 0.2 0.2 {}
