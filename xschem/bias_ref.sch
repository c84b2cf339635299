v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vcc}
C {iopin.sym} -200 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 80 0 0 {name=p3 lab=iptat}
C {opin.sym} -200 120 0 0 {name=p4 lab=vgn}
C {opin.sym} -200 160 0 0 {name=p5 lab=vt1}
C {opin.sym} -200 200 0 0 {name=p6 lab=vt2}
C {opin.sym} -200 240 0 0 {name=p7 lab=vt3}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=Mdiode
l=3.675u
w=8u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 0 0 0 {name=l1 sig_type=std_logic lab=iptat}
C {lab_pin.sym} 220 -30 2 0 {name=l2 sig_type=std_logic lab=iptat}
C {lab_pin.sym} 220 30 2 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 0 2 0 {name=l4 sig_type=std_logic lab=vss}
T {4 dac units, 2u/3.675u each, 2.5 uA a unit} 180 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 200 -300 0 0 {name=Rvgn
w=1u
l=28u
model=rsil
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 200 -330 3 0 {name=l5 sig_type=std_logic lab=iptat}
C {lab_pin.sym} 200 -270 1 0 {name=l6 sig_type=std_logic lab=vgn}
T {200 ohm joins iptat to the vgn line, no dc flows in it} 180 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=Mtarget1
l=3.675u
w=102u
ng=51
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 580 0 0 0 {name=l7 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 620 -30 2 0 {name=l8 sig_type=std_logic lab=tgate1}
C {lab_pin.sym} 620 30 2 0 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 0 2 0 {name=l10 sig_type=std_logic lab=vss}
T {51 dac units, one above 12.5 x iptat for the diode's higher vds and the vb mirror's lower vds} 580 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 300 0 0 {name=Mmaster1
l=2u
w=304u
ng=38
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 580 300 0 0 {name=l11 sig_type=std_logic lab=tgate1}
C {lab_pin.sym} 620 270 2 0 {name=l12 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 620 330 2 0 {name=l13 sig_type=std_logic lab=tgate1}
C {lab_pin.sym} 620 300 2 0 {name=l14 sig_type=std_logic lab=vcc}
T {same as the dac master} 580 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 600 0 0 {name=Mvt1
l=2u
w=479u
ng=60
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 580 600 0 0 {name=l15 sig_type=std_logic lab=tgate1}
C {lab_pin.sym} 620 570 2 0 {name=l16 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 620 630 2 0 {name=l17 sig_type=std_logic lab=vt1}
C {lab_pin.sym} 620 600 2 0 {name=l18 sig_type=std_logic lab=vcc}
T {same as the dac sense mirror, so the search compares the dac with 50 units} 580 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 900 0 0 {name=Mload1
l=2u
w=816u
ng=102
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 580 900 0 0 {name=l19 sig_type=std_logic lab=tgate1}
C {lab_pin.sym} 620 870 2 0 {name=l20 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 620 930 2 0 {name=l21 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 620 900 2 0 {name=l22 sig_type=std_logic lab=vcc}
T {gate area of the dac's 4x vb mirror, so a strobe kick moves tgate as much as the dac's sum} 580 950 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 600 1200 0 0 {name=Rvt1
w=1u
l=215u
model=rsil
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 600 1170 3 0 {name=l23 sig_type=std_logic lab=vt1}
C {lab_pin.sym} 600 1230 1 0 {name=l24 sig_type=std_logic lab=vss}
T {1.5 kohm, same shape as the dac sense resistor} 580 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 0 0 0 {name=Mtarget2
l=3.675u
w=102u
ng=51
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1380 0 0 0 {name=l25 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 1420 -30 2 0 {name=l26 sig_type=std_logic lab=tgate2}
C {lab_pin.sym} 1420 30 2 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 0 2 0 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 300 0 0 {name=Mmaster2
l=2u
w=304u
ng=38
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1380 300 0 0 {name=l29 sig_type=std_logic lab=tgate2}
C {lab_pin.sym} 1420 270 2 0 {name=l30 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1420 330 2 0 {name=l31 sig_type=std_logic lab=tgate2}
C {lab_pin.sym} 1420 300 2 0 {name=l32 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 600 0 0 {name=Mvt2
l=2u
w=479u
ng=60
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1380 600 0 0 {name=l33 sig_type=std_logic lab=tgate2}
C {lab_pin.sym} 1420 570 2 0 {name=l34 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1420 630 2 0 {name=l35 sig_type=std_logic lab=vt2}
C {lab_pin.sym} 1420 600 2 0 {name=l36 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 900 0 0 {name=Mload2
l=2u
w=816u
ng=102
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1380 900 0 0 {name=l37 sig_type=std_logic lab=tgate2}
C {lab_pin.sym} 1420 870 2 0 {name=l38 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1420 930 2 0 {name=l39 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1420 900 2 0 {name=l40 sig_type=std_logic lab=vcc}
C {sg13g2_pr/rsil.sym} 1400 1200 0 0 {name=Rvt2
w=1u
l=215u
model=rsil
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1400 1170 3 0 {name=l41 sig_type=std_logic lab=vt2}
C {lab_pin.sym} 1400 1230 1 0 {name=l42 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 0 0 0 {name=Mtarget3
l=3.675u
w=102u
ng=51
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2180 0 0 0 {name=l43 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 2220 -30 2 0 {name=l44 sig_type=std_logic lab=tgate3}
C {lab_pin.sym} 2220 30 2 0 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 0 2 0 {name=l46 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 300 0 0 {name=Mmaster3
l=2u
w=304u
ng=38
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2180 300 0 0 {name=l47 sig_type=std_logic lab=tgate3}
C {lab_pin.sym} 2220 270 2 0 {name=l48 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 2220 330 2 0 {name=l49 sig_type=std_logic lab=tgate3}
C {lab_pin.sym} 2220 300 2 0 {name=l50 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 600 0 0 {name=Mvt3
l=2u
w=479u
ng=60
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2180 600 0 0 {name=l51 sig_type=std_logic lab=tgate3}
C {lab_pin.sym} 2220 570 2 0 {name=l52 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 2220 630 2 0 {name=l53 sig_type=std_logic lab=vt3}
C {lab_pin.sym} 2220 600 2 0 {name=l54 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 900 0 0 {name=Mload3
l=2u
w=816u
ng=102
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2180 900 0 0 {name=l55 sig_type=std_logic lab=tgate3}
C {lab_pin.sym} 2220 870 2 0 {name=l56 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 2220 930 2 0 {name=l57 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 2220 900 2 0 {name=l58 sig_type=std_logic lab=vcc}
C {sg13g2_pr/rsil.sym} 2200 1200 0 0 {name=Rvt3
w=1u
l=215u
model=rsil
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2200 1170 3 0 {name=l59 sig_type=std_logic lab=vt3}
C {lab_pin.sym} 2200 1230 1 0 {name=l60 sig_type=std_logic lab=vss}
T {one target path a stage, so the three comparators do not kick each other's target} 600 1400 0 0 0.2 0.2 {}
