v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vlogic}
C {iopin.sym} -200 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 80 0 0 {name=p3 lab=clk}
C {ipin.sym} -200 120 0 0 {name=p4 lab=inp}
C {ipin.sym} -200 160 0 0 {name=p5 lab=inn}
C {opin.sym} -200 200 0 0 {name=p6 lab=out}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=Mclkp
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 180 0 0 0 {name=l1 sig_type=std_logic lab=clk}
C {lab_pin.sym} 220 -30 2 0 {name=l2 sig_type=std_logic lab=vlogic}
C {lab_pin.sym} 220 30 2 0 {name=l3 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 220 0 2 0 {name=l4 sig_type=std_logic lab=vlogic}
T {clock inverter for the tail and the resets} 180 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=Mclkn
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 580 0 0 0 {name=l5 sig_type=std_logic lab=clk}
C {lab_pin.sym} 620 -30 2 0 {name=l6 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 620 30 2 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 0 2 0 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=Mtail
l=1u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 980 0 0 0 {name=l9 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 1020 -30 2 0 {name=l10 sig_type=std_logic lab=vlogic}
C {lab_pin.sym} 1020 30 2 0 {name=l11 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1020 0 2 0 {name=l12 sig_type=std_logic lab=vlogic}
T {long tail limits the pair current at fast_cold, the width keeps slow_hot near 5.5 ns} 980 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=Minp
l=1u
w=120u
ng=24
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1380 0 0 0 {name=l13 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1420 -30 2 0 {name=l14 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1420 30 2 0 {name=l15 sig_type=std_logic lab=fa}
C {lab_pin.sym} 1420 0 2 0 {name=l16 sig_type=std_logic lab=tail}
T {input pair 120 um2 each for 0.2 mV of vt mismatch, l=1u because the 2 nm length draw does not scale with area} 1380 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=Minn
l=1u
w=120u
ng=24
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1780 0 0 0 {name=l17 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1820 -30 2 0 {name=l18 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1820 30 2 0 {name=l19 sig_type=std_logic lab=fb}
C {lab_pin.sym} 1820 0 2 0 {name=l20 sig_type=std_logic lab=tail}
T {bulk on tail for headroom at 0.55 V in} 1780 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=Mrfa
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 200 0 0 {name=l21 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 220 170 2 0 {name=l22 sig_type=std_logic lab=fa}
C {lab_pin.sym} 220 230 2 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 200 2 0 {name=l24 sig_type=std_logic lab=vss}
T {small resets to gnd, so fa and fb reach the latch threshold while the pair is still saturated at 0.16 V in} 180 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=Mrfb
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 580 200 0 0 {name=l25 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 620 170 2 0 {name=l26 sig_type=std_logic lab=fb}
C {lab_pin.sym} 620 230 2 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 200 2 0 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=Mna
l=1u
w=16u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 980 200 0 0 {name=l29 sig_type=std_logic lab=fa}
C {lab_pin.sym} 1020 170 2 0 {name=l30 sig_type=std_logic lab=ya}
C {lab_pin.sym} 1020 230 2 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 200 2 0 {name=l32 sig_type=std_logic lab=vss}
T {latch inputs 16 um2, their offset is divided by the preamp gain of about 4.5} 980 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 200 0 0 {name=Mnb
l=1u
w=16u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1380 200 0 0 {name=l33 sig_type=std_logic lab=fb}
C {lab_pin.sym} 1420 170 2 0 {name=l34 sig_type=std_logic lab=yb}
C {lab_pin.sym} 1420 230 2 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 200 2 0 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 200 0 0 {name=Mlna
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1780 200 0 0 {name=l37 sig_type=std_logic lab=outb}
C {lab_pin.sym} 1820 170 2 0 {name=l38 sig_type=std_logic lab=outa}
C {lab_pin.sym} 1820 230 2 0 {name=l39 sig_type=std_logic lab=ya}
C {lab_pin.sym} 1820 200 2 0 {name=l40 sig_type=std_logic lab=vss}
T {cross-coupled pair is divided by both gains, so it is sized for speed} 1780 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=Mlnb
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 400 0 0 {name=l41 sig_type=std_logic lab=outa}
C {lab_pin.sym} 220 370 2 0 {name=l42 sig_type=std_logic lab=outb}
C {lab_pin.sym} 220 430 2 0 {name=l43 sig_type=std_logic lab=yb}
C {lab_pin.sym} 220 400 2 0 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 400 0 0 {name=Mlpa
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 580 400 0 0 {name=l45 sig_type=std_logic lab=outb}
C {lab_pin.sym} 620 370 2 0 {name=l46 sig_type=std_logic lab=vlogic}
C {lab_pin.sym} 620 430 2 0 {name=l47 sig_type=std_logic lab=outa}
C {lab_pin.sym} 620 400 2 0 {name=l48 sig_type=std_logic lab=vlogic}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 400 0 0 {name=Mlpb
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 980 400 0 0 {name=l49 sig_type=std_logic lab=outa}
C {lab_pin.sym} 1020 370 2 0 {name=l50 sig_type=std_logic lab=vlogic}
C {lab_pin.sym} 1020 430 2 0 {name=l51 sig_type=std_logic lab=outb}
C {lab_pin.sym} 1020 400 2 0 {name=l52 sig_type=std_logic lab=vlogic}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 400 0 0 {name=Mpoa
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1380 400 0 0 {name=l53 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1420 370 2 0 {name=l54 sig_type=std_logic lab=vlogic}
C {lab_pin.sym} 1420 430 2 0 {name=l55 sig_type=std_logic lab=outa}
C {lab_pin.sym} 1420 400 2 0 {name=l56 sig_type=std_logic lab=vlogic}
T {precharge to vlogic while clk is low} 1380 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 400 0 0 {name=Mpob
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1780 400 0 0 {name=l57 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1820 370 2 0 {name=l58 sig_type=std_logic lab=vlogic}
C {lab_pin.sym} 1820 430 2 0 {name=l59 sig_type=std_logic lab=outb}
C {lab_pin.sym} 1820 400 2 0 {name=l60 sig_type=std_logic lab=vlogic}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 600 0 0 {name=Mpya
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 180 600 0 0 {name=l61 sig_type=std_logic lab=clk}
C {lab_pin.sym} 220 570 2 0 {name=l62 sig_type=std_logic lab=vlogic}
C {lab_pin.sym} 220 630 2 0 {name=l63 sig_type=std_logic lab=ya}
C {lab_pin.sym} 220 600 2 0 {name=l64 sig_type=std_logic lab=vlogic}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=Mpyb
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 580 600 0 0 {name=l65 sig_type=std_logic lab=clk}
C {lab_pin.sym} 620 570 2 0 {name=l66 sig_type=std_logic lab=vlogic}
C {lab_pin.sym} 620 630 2 0 {name=l67 sig_type=std_logic lab=yb}
C {lab_pin.sym} 620 600 2 0 {name=l68 sig_type=std_logic lab=vlogic}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 600 0 0 {name=Mbap
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 980 600 0 0 {name=l69 sig_type=std_logic lab=outa}
C {lab_pin.sym} 1020 570 2 0 {name=l70 sig_type=std_logic lab=vlogic}
C {lab_pin.sym} 1020 630 2 0 {name=l71 sig_type=std_logic lab=sa}
C {lab_pin.sym} 1020 600 2 0 {name=l72 sig_type=std_logic lab=vlogic}
T {minimum inverters, two a side, give outa and outb the same load whatever out holds, because a state-dependent load adds hysteresis} 980 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 600 0 0 {name=Mban
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1380 600 0 0 {name=l73 sig_type=std_logic lab=outa}
C {lab_pin.sym} 1420 570 2 0 {name=l74 sig_type=std_logic lab=sa}
C {lab_pin.sym} 1420 630 2 0 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 600 2 0 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 600 0 0 {name=Mbbp
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1780 600 0 0 {name=l77 sig_type=std_logic lab=outb}
C {lab_pin.sym} 1820 570 2 0 {name=l78 sig_type=std_logic lab=vlogic}
C {lab_pin.sym} 1820 630 2 0 {name=l79 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1820 600 2 0 {name=l80 sig_type=std_logic lab=vlogic}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 800 0 0 {name=Mbbn
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 800 0 0 {name=l81 sig_type=std_logic lab=outb}
C {lab_pin.sym} 220 770 2 0 {name=l82 sig_type=std_logic lab=sb}
C {lab_pin.sym} 220 830 2 0 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 800 2 0 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 800 0 0 {name=Mrsp
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 580 800 0 0 {name=l85 sig_type=std_logic lab=sa}
C {lab_pin.sym} 620 770 2 0 {name=l86 sig_type=std_logic lab=vlogic}
C {lab_pin.sym} 620 830 2 0 {name=l87 sig_type=std_logic lab=reset_n}
C {lab_pin.sym} 620 800 2 0 {name=l88 sig_type=std_logic lab=vlogic}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 800 0 0 {name=Mrsn
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 980 800 0 0 {name=l89 sig_type=std_logic lab=sa}
C {lab_pin.sym} 1020 770 2 0 {name=l90 sig_type=std_logic lab=reset_n}
C {lab_pin.sym} 1020 830 2 0 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 800 2 0 {name=l92 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 800 0 0 {name=Mssp
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1380 800 0 0 {name=l93 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1420 770 2 0 {name=l94 sig_type=std_logic lab=vlogic}
C {lab_pin.sym} 1420 830 2 0 {name=l95 sig_type=std_logic lab=set_n}
C {lab_pin.sym} 1420 800 2 0 {name=l96 sig_type=std_logic lab=vlogic}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 800 0 0 {name=Mssn
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1780 800 0 0 {name=l97 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1820 770 2 0 {name=l98 sig_type=std_logic lab=set_n}
C {lab_pin.sym} 1820 830 2 0 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 800 2 0 {name=l100 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1000 0 0 {name=Msp1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 180 1000 0 0 {name=l101 sig_type=std_logic lab=set_n}
C {lab_pin.sym} 220 970 2 0 {name=l102 sig_type=std_logic lab=vlogic}
C {lab_pin.sym} 220 1030 2 0 {name=l103 sig_type=std_logic lab=out}
C {lab_pin.sym} 220 1000 2 0 {name=l104 sig_type=std_logic lab=vlogic}
T {nand latch holds out between strobes} 180 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1000 0 0 {name=Msp2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 580 1000 0 0 {name=l105 sig_type=std_logic lab=outn}
C {lab_pin.sym} 620 970 2 0 {name=l106 sig_type=std_logic lab=vlogic}
C {lab_pin.sym} 620 1030 2 0 {name=l107 sig_type=std_logic lab=out}
C {lab_pin.sym} 620 1000 2 0 {name=l108 sig_type=std_logic lab=vlogic}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1000 0 0 {name=Msn1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 980 1000 0 0 {name=l109 sig_type=std_logic lab=set_n}
C {lab_pin.sym} 1020 970 2 0 {name=l110 sig_type=std_logic lab=out}
C {lab_pin.sym} 1020 1030 2 0 {name=l111 sig_type=std_logic lab=ns}
C {lab_pin.sym} 1020 1000 2 0 {name=l112 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1000 0 0 {name=Msn2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1380 1000 0 0 {name=l113 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1420 970 2 0 {name=l114 sig_type=std_logic lab=ns}
C {lab_pin.sym} 1420 1030 2 0 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 1000 2 0 {name=l116 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1000 0 0 {name=Mrp1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1780 1000 0 0 {name=l117 sig_type=std_logic lab=reset_n}
C {lab_pin.sym} 1820 970 2 0 {name=l118 sig_type=std_logic lab=vlogic}
C {lab_pin.sym} 1820 1030 2 0 {name=l119 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1820 1000 2 0 {name=l120 sig_type=std_logic lab=vlogic}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1200 0 0 {name=Mrp2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 180 1200 0 0 {name=l121 sig_type=std_logic lab=out}
C {lab_pin.sym} 220 1170 2 0 {name=l122 sig_type=std_logic lab=vlogic}
C {lab_pin.sym} 220 1230 2 0 {name=l123 sig_type=std_logic lab=outn}
C {lab_pin.sym} 220 1200 2 0 {name=l124 sig_type=std_logic lab=vlogic}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1200 0 0 {name=Mrn1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 580 1200 0 0 {name=l125 sig_type=std_logic lab=reset_n}
C {lab_pin.sym} 620 1170 2 0 {name=l126 sig_type=std_logic lab=outn}
C {lab_pin.sym} 620 1230 2 0 {name=l127 sig_type=std_logic lab=nr}
C {lab_pin.sym} 620 1200 2 0 {name=l128 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1200 0 0 {name=Mrn2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 980 1200 0 0 {name=l129 sig_type=std_logic lab=out}
C {lab_pin.sym} 1020 1170 2 0 {name=l130 sig_type=std_logic lab=nr}
C {lab_pin.sym} 1020 1230 2 0 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 1200 2 0 {name=l132 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 200 1600 0 0 {name=Cfp
model=cap_cmim
w=45u
l=45u
m=1
spiceprefix=X
}
C {lab_pin.sym} 200 1570 0 0 {name=l133 sig_type=std_logic lab=inp}
C {lab_pin.sym} 200 1630 0 0 {name=l134 sig_type=std_logic lab=vss}
T {3 pF on each input holds the kickback of the pair to about 0.7 mV of differential error at fast_cold, which comes from the unequal source impedances of vs and vt} 180 1660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 1600 0 0 {name=Cfn
model=cap_cmim
w=45u
l=45u
m=1
spiceprefix=X
}
C {lab_pin.sym} 600 1570 0 0 {name=l135 sig_type=std_logic lab=inn}
C {lab_pin.sym} 600 1630 0 0 {name=l136 sig_type=std_logic lab=vss}
