* whole circuit, codes frozen

* supplies and reference
vvcc vcc_src 0 {vdd}
vvlogic vlogic_src 0 {vlogic}

* supply wires and ground bumps; package_scale scales every inductance of the package and of the rf
* level, and each group's scale those of its group
.param bump_scale=1 wire_scale=1 plane_scale=1 bus_scale=1 return_scale=1 emitter_scale=1 strap_scale=1
xpackage vcc_src vcc vlogic_src vlogic vss vss_in vss1 vss2 vss3 vss_out package lscale={package_scale}
+ bump_scale={bump_scale} wire_scale={wire_scale}
iptat_src 0 ptat_src {10u*(celsius + 273.15)/300.15}
rptat_leak ptat_src 0 10meg
vipt ptat_src iptat 0

* frozen codes and a stopped strobe
vcode1_0 code1_0 0 {vlogic*c1_0}
vcode1_1 code1_1 0 {vlogic*c1_1}
vcode1_2 code1_2 0 {vlogic*c1_2}
vcode1_3 code1_3 0 {vlogic*c1_3}
vcode1_4 code1_4 0 {vlogic*c1_4}
vcode1_5 code1_5 0 {vlogic*c1_5}
vcode2_0 code2_0 0 {vlogic*c2_0}
vcode2_1 code2_1 0 {vlogic*c2_1}
vcode2_2 code2_2 0 {vlogic*c2_2}
vcode2_3 code2_3 0 {vlogic*c2_3}
vcode2_4 code2_4 0 {vlogic*c2_4}
vcode2_5 code2_5 0 {vlogic*c2_5}
vcode3_0 code3_0 0 {vlogic*c3_0}
vcode3_1 code3_1 0 {vlogic*c3_1}
vcode3_2 code3_2 0 {vlogic*c3_2}
vcode3_3 code3_3 0 {vlogic*c3_3}
vcode3_4 code3_4 0 {vlogic*c3_4}
vcode3_5 code3_5 0 {vlogic*c3_5}
vstrobe cmp_clk 0 0

xana rf_in rf_out vcc vlogic vss vss_in vss1 vss2 vss3 vss_out iptat
+ code1_0 code1_1 code1_2 code1_3 code1_4 code1_5
+ code2_0 code2_1 code2_2 code2_3 code2_4 code2_5
+ code3_0 code3_1 code3_2 code3_3 code3_4 code3_5
+ cmp_clk cmp1 cmp2 cmp3 luaten_analog lscale={package_scale}
+ plane_scale={plane_scale} bus_scale={bus_scale} return_scale={return_scale}
+ emitter_scale={emitter_scale} strap_scale={strap_scale}
