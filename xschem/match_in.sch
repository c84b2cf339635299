v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=rf_in}
C {opin.sym} -300 40 0 0 {name=p2 lab=b1}
C {iopin.sym} -300 80 0 0 {name=p3 lab=vss}
C {xschem/xfmr.sym} 0 0 0 0 {name=T1
spiceprefix=X
l1=532.3p
l2=411.7p
k=0.339
}
C {lab_pin.sym} 0 40 0 0 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 -30 0 0 {name=l1 sig_type=std_logic lab=rf_in}
C {lab_pin.sym} -20 30 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -30 2 0 {name=l3 sig_type=std_logic lab=series}
C {lab_pin.sym} 20 30 2 0 {name=l4 sig_type=std_logic lab=rf_in}
T {series branch 27.0 GHz, shunt branch 35.0 GHz uncoupled, L1 with the pad, L2 with C1 and the stage 1 base} 30 40 0 0 0.2 0.2 {}
T {L2 is connected against L1 (p2 on the C1 side), so the mutual inductance raises the source resistance seen by Q1 toward its noise optimum} 30 80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 250 0 0 0 {name=C1
model=cap_cmim
w=57.55u
l=57.55u
m=4
spiceprefix=X
}
C {lab_pin.sym} 250 -30 0 0 {name=l5 sig_type=std_logic lab=series}
C {lab_pin.sym} 250 30 0 0 {name=l6 sig_type=std_logic lab=b1}
