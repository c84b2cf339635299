v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vcc}
C {iopin.sym} -200 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 80 0 0 {name=p3 lab=vgn}
C {ipin.sym} -200 120 0 0 {name=p4 lab=d0}
C {ipin.sym} -200 160 0 0 {name=p5 lab=d1}
C {ipin.sym} -200 200 0 0 {name=p6 lab=d2}
C {ipin.sym} -200 240 0 0 {name=p7 lab=d3}
C {ipin.sym} -200 280 0 0 {name=p8 lab=d4}
C {ipin.sym} -200 320 0 0 {name=p9 lab=d5}
C {opin.sym} -200 360 0 0 {name=p10 lab=vb}
C {opin.sym} -200 400 0 0 {name=p11 lab=vs}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=Moffset
l=3.675u
w=84u
ng=42
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 0 0 0 {name=l1 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 220 -30 2 0 {name=l2 sig_type=std_logic lab=sum}
C {lab_pin.sym} 220 30 2 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 0 2 0 {name=l4 sig_type=std_logic lab=vss}
T {42 units of 4 lsb, sources on gnd like the diode and the target sink} 180 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=Moffset_a
l=3.675u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 580 0 0 0 {name=l5 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 620 -30 2 0 {name=l6 sig_type=std_logic lab=sum}
C {lab_pin.sym} 620 30 2 0 {name=l7 sig_type=std_logic lab=offset_mid}
C {lab_pin.sym} 620 0 2 0 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 0 0 0 {name=Moffset_b
l=3.675u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 980 0 0 0 {name=l9 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 1020 -30 2 0 {name=l10 sig_type=std_logic lab=offset_mid}
C {lab_pin.sym} 1020 30 2 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 0 2 0 {name=l12 sig_type=std_logic lab=vss}
T {two units in series add the last 2 lsb} 980 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 300 0 0 {name=Mbit0_a
l=3.675u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 300 0 0 {name=l17 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 220 270 2 0 {name=l18 sig_type=std_logic lab=sum}
C {lab_pin.sym} 220 330 2 0 {name=l19 sig_type=std_logic lab=b0_1}
C {lab_pin.sym} 220 300 2 0 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 300 0 0 {name=Mbit0_b
l=3.675u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 580 300 0 0 {name=l21 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 620 270 2 0 {name=l22 sig_type=std_logic lab=b0_1}
C {lab_pin.sym} 620 330 2 0 {name=l23 sig_type=std_logic lab=b0_2}
C {lab_pin.sym} 620 300 2 0 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 300 0 0 {name=Mbit0_c
l=3.675u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 980 300 0 0 {name=l25 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 1020 270 2 0 {name=l26 sig_type=std_logic lab=b0_2}
C {lab_pin.sym} 1020 330 2 0 {name=l27 sig_type=std_logic lab=b0_3}
C {lab_pin.sym} 1020 300 2 0 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 300 0 0 {name=Mbit0_d
l=3.675u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1380 300 0 0 {name=l29 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 1420 270 2 0 {name=l30 sig_type=std_logic lab=b0_3}
C {lab_pin.sym} 1420 330 2 0 {name=l31 sig_type=std_logic lab=s0}
C {lab_pin.sym} 1420 300 2 0 {name=l32 sig_type=std_logic lab=vss}
T {4 units in series for 1 lsb} 1380 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 300 0 0 {name=Mswitch0
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1780 300 0 0 {name=l33 sig_type=std_logic lab=d0}
C {lab_pin.sym} 1820 270 2 0 {name=l34 sig_type=std_logic lab=s0}
C {lab_pin.sym} 1820 330 2 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 300 2 0 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 600 0 0 {name=Mbit1_a
l=3.675u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 600 0 0 {name=l37 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 220 570 2 0 {name=l38 sig_type=std_logic lab=sum}
C {lab_pin.sym} 220 630 2 0 {name=l39 sig_type=std_logic lab=b1_1}
C {lab_pin.sym} 220 600 2 0 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 600 0 0 {name=Mbit1_b
l=3.675u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 580 600 0 0 {name=l41 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 620 570 2 0 {name=l42 sig_type=std_logic lab=b1_1}
C {lab_pin.sym} 620 630 2 0 {name=l43 sig_type=std_logic lab=s1}
C {lab_pin.sym} 620 600 2 0 {name=l44 sig_type=std_logic lab=vss}
T {2 units in series for 2 lsb} 580 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 600 0 0 {name=Mswitch1
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1780 600 0 0 {name=l45 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1820 570 2 0 {name=l46 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1820 630 2 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 600 2 0 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 900 0 0 {name=Mbit2
l=3.675u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 900 0 0 {name=l49 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 220 870 2 0 {name=l50 sig_type=std_logic lab=sum}
C {lab_pin.sym} 220 930 2 0 {name=l51 sig_type=std_logic lab=s2}
C {lab_pin.sym} 220 900 2 0 {name=l52 sig_type=std_logic lab=vss}
T {unit W/L 2/3.675 sets 4 lsb} 180 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 900 0 0 {name=Mswitch2
l=0.45u
w=8u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1780 900 0 0 {name=l53 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1820 870 2 0 {name=l54 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1820 930 2 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 900 2 0 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1200 0 0 {name=Mbit3
l=3.675u
w=4u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 1200 0 0 {name=l57 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 220 1170 2 0 {name=l58 sig_type=std_logic lab=sum}
C {lab_pin.sym} 220 1230 2 0 {name=l59 sig_type=std_logic lab=s3}
C {lab_pin.sym} 220 1200 2 0 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1200 0 0 {name=Mswitch3
l=0.45u
w=16u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1780 1200 0 0 {name=l61 sig_type=std_logic lab=d3}
C {lab_pin.sym} 1820 1170 2 0 {name=l62 sig_type=std_logic lab=s3}
C {lab_pin.sym} 1820 1230 2 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 1200 2 0 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1500 0 0 {name=Mbit4
l=3.675u
w=8u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 1500 0 0 {name=l65 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 220 1470 2 0 {name=l66 sig_type=std_logic lab=sum}
C {lab_pin.sym} 220 1530 2 0 {name=l67 sig_type=std_logic lab=s4}
C {lab_pin.sym} 220 1500 2 0 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1500 0 0 {name=Mswitch4
l=0.45u
w=32u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1780 1500 0 0 {name=l69 sig_type=std_logic lab=d4}
C {lab_pin.sym} 1820 1470 2 0 {name=l70 sig_type=std_logic lab=s4}
C {lab_pin.sym} 1820 1530 2 0 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 1500 2 0 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1800 0 0 {name=Mbit5
l=3.675u
w=16u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 1800 0 0 {name=l73 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 220 1770 2 0 {name=l74 sig_type=std_logic lab=sum}
C {lab_pin.sym} 220 1830 2 0 {name=l75 sig_type=std_logic lab=s5}
C {lab_pin.sym} 220 1800 2 0 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1800 0 0 {name=Mswitch5
l=0.45u
w=64u
ng=16
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1780 1800 0 0 {name=l77 sig_type=std_logic lab=d5}
C {lab_pin.sym} 1820 1770 2 0 {name=l78 sig_type=std_logic lab=s5}
C {lab_pin.sym} 1820 1830 2 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 1800 2 0 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2200 300 0 0 {name=Ckick0
model=cap_cmim
w=1.15u
l=1.15u
m=6
spiceprefix=X
}
C {lab_pin.sym} 2200 270 3 0 {name=l81 sig_type=std_logic lab=d0}
C {lab_pin.sym} 2200 330 1 0 {name=l82 sig_type=std_logic lab=vgn}
C {sg13g2_pr/cap_cmim.sym} 2200 600 0 0 {name=Ckick1
model=cap_cmim
w=1.15u
l=1.15u
m=3
spiceprefix=X
}
C {lab_pin.sym} 2200 570 3 0 {name=l83 sig_type=std_logic lab=d1}
C {lab_pin.sym} 2200 630 1 0 {name=l84 sig_type=std_logic lab=vgn}
C {sg13g2_pr/cap_cmim.sym} 2200 900 0 0 {name=Ckick2
model=cap_cmim
w=1.15u
l=1.15u
m=2
spiceprefix=X
}
C {lab_pin.sym} 2200 870 3 0 {name=l85 sig_type=std_logic lab=d2}
C {lab_pin.sym} 2200 930 1 0 {name=l86 sig_type=std_logic lab=vgn}
T {2.2 fF unit} 2180 950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2200 1200 0 0 {name=Ckick3
model=cap_cmim
w=1.15u
l=1.15u
m=3
spiceprefix=X
}
C {lab_pin.sym} 2200 1170 3 0 {name=l87 sig_type=std_logic lab=d3}
C {lab_pin.sym} 2200 1230 1 0 {name=l88 sig_type=std_logic lab=vgn}
C {sg13g2_pr/cap_cmim.sym} 2200 1500 0 0 {name=Ckick4
model=cap_cmim
w=1.15u
l=1.15u
m=6
spiceprefix=X
}
C {lab_pin.sym} 2200 1470 3 0 {name=l89 sig_type=std_logic lab=d4}
C {lab_pin.sym} 2200 1530 1 0 {name=l90 sig_type=std_logic lab=vgn}
C {sg13g2_pr/cap_cmim.sym} 2200 1800 0 0 {name=Ckick5
model=cap_cmim
w=1.15u
l=1.15u
m=12
spiceprefix=X
}
C {lab_pin.sym} 2200 1770 3 0 {name=l91 sig_type=std_logic lab=d5}
C {lab_pin.sym} 2200 1830 1 0 {name=l92 sig_type=std_logic lab=vgn}
T {each dk couples the gate charge that its sinks take or give back into vgn with the opposite sign} 2200 2000 0 0 0.2 0.2 {}
T {because the 10 uA diode needs about 150 ns to recover a kick of a few mV} 2200 2030 0 0 0.2 0.2 {}
T {source switches scale with the bit, about 3 mV drop at vlogic} 1780 1900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 2200 0 0 {name=Mmaster
l=2u
w=304u
ng=38
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 180 2200 0 0 {name=l93 sig_type=std_logic lab=sum}
C {lab_pin.sym} 220 2170 2 0 {name=l94 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 220 2230 2 0 {name=l95 sig_type=std_logic lab=sum}
C {lab_pin.sym} 220 2200 2 0 {name=l96 sig_type=std_logic lab=vcc}
T {19 units of 16u, vsg under 1 V at slow_cold} 180 2250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 2200 0 0 {name=Mvb
l=2u
w=1218.5u
ng=152
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 580 2200 0 0 {name=l97 sig_type=std_logic lab=sum}
C {lab_pin.sym} 620 2170 2 0 {name=l98 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 620 2230 2 0 {name=l99 sig_type=std_logic lab=vb}
C {lab_pin.sym} 620 2200 2 0 {name=l100 sig_type=std_logic lab=vcc}
T {76 units, 4x at vb near 0.86 V} 580 2250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 2200 0 0 {name=Msense
l=2u
w=479u
ng=60
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 980 2200 0 0 {name=l101 sig_type=std_logic lab=sum}
C {lab_pin.sym} 1020 2170 2 0 {name=l102 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1020 2230 2 0 {name=l103 sig_type=std_logic lab=vs}
C {lab_pin.sym} 1020 2200 2 0 {name=l104 sig_type=std_logic lab=vcc}
T {60 fingers, as each vt mirror} 980 2250 0 0 0.2 0.2 {}
T {bias_ref repeats master and sense for each target, so their ratio drops out of the comparison} 200 2330 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1400 2500 0 0 {name=Rsense
w=1u
l=215u
model=rsil
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1400 2470 3 0 {name=l105 sig_type=std_logic lab=vs}
C {lab_pin.sym} 1400 2530 1 0 {name=l106 sig_type=std_logic lab=vss}
T {matched to the vt resistors} 1380 2550 0 0 0.2 0.2 {}
