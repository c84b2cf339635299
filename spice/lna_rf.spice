* luaten rf path: input match, three cascode stages, interstages, output match

.subckt lna_rf rf_in rf_out vcc vss_in vss1 vss2 vss3 vss_out vb1 vb2 vb3 lscale=1
xnet rf_in rf_out vcc vss_in vss1 vss2 vss3 vss_out vcc1 vcc2 vcc3 b1 e1 c1 b2 e2 c2 b3 e3 c3 lna_networks
+ lscale={lscale}
xstage1 vcc1 vss1 b1 e1 c1 vb1 hbt_stage1
xstage2 vcc2 vss2 b2 e2 c2 vb2 hbt_stage2
xstage3 vcc3 vss3 b3 e3 c3 vb3 hbt_stage3
.ends lna_rf

* everything of the rf path outside the drawn stages
.subckt lna_networks rf_in rf_out vcc vss_in vss1 vss2 vss3 vss_out vcc1 vcc2 vcc3
+ b1 e1 c1 b2 e2 c2 b3 e3 c3 lscale=1

* wiring that extraction leaves out, estimated from the drawing; lscale scales the plane
* and the vcc bus, so that a bench can judge stability with them larger
.param lbase=7p lcoll=3.5p
.param lvcc_side={lscale*29p} rvcc_side=0.05 lvcc_middle={lscale*5p} rvcc_middle=0.01
.param lplane_stage={lscale*49p} rplane_stage=0.08 lplane_pad={lscale*66p} rplane_pad=0.1

* matching networks, each returned to the plane where it sits
xin rf_in bn1 vss_in match_in
xis1 cn1 bn2 vcc1 vss1 interstage
xis2 cn2 bn3 vcc2 vss2 interstage2
xout cn3 rf_out vcc3 vss_out match_out

* base and collector straps of each stage, from its b and c pads to the network
lbase1 bn1 b1 {lbase}
lbase2 bn2 b2 {lbase}
lbase3 bn3 b3 {lbase}
lcoll1 c1 cn1 {lcoll}
lcoll2 c2 cn2 {lcoll}
lcoll3 c3 cn3 {lcoll}

* emitter path of the drawn core, which extraction leaves out (layout/hbt_stage.tcl):
* via2 to via4 fields of 20 x 20 cuts on the device's emitter strap, a topvia1 field
* of 8 x 8 cuts and a topmetal1 line of 10 um by 8 um, with the kit's typical via and
* sheet values. the device cell's own 64 via1 cuts are left out on purpose, because
* the replica's 8 cuts scale with them and the two cancel.
rpath1 e1 path1 0.144
lpath1 path1 coil1 15p
rpath2 e2 path2 0.144
lpath2 path2 coil2 15p
rpath3 e3 path3 0.144
lpath3 path3 coil3 15p

* emitter coils
* the replica emitter rsil of each stage is 8 times the metal resistance of its coil
* (2 ohm/nH) plus the path above, less the 0.7 ohm of drawn wiring between the
* replica and its rsil, so it must follow any change of l here
xle1 coil1 vss1 vss1 coil l=76p
xle2 coil2 vss2 vss2 coil l=181.4p
xle3 coil3 vss3 vss3 coil l=133.8p

* rppd across the coils of stages 2 and 3
* a low-resistance corner lowers their degeneration, against the loss it gives in the tanks
xrle2 coil2 vss2 vss2 rppd w=6.243u l=1u m=1 b=0
xrle3 coil3 vss3 vss3 rppd w=5.412u l=1u m=1 b=0

* shunt feedback of stages 2 and 3, collector to base
* the rsil part rises with temperature, which lowers the feedback where fT is low
xfbs2 cn2 fbm2 vss2 rsil w=1u l=69.73u m=1 b=0
xfbp2 fbm2 fbc2 vss2 rppd w=1u l=1.19u m=1 b=0
xfbc2 fbc2 bn2 cap_cmim w=20u l=20u m=1
xfbs3 cn3 fbm3 vss3 rsil w=1u l=107.655u m=1 b=0
xfbp3 fbm3 fbc3 vss3 rppd w=1u l=1.725u m=1 b=0
xfbc3 fbc3 bn3 cap_cmim w=20u l=20u m=1

* input pad estimate, which tunes the shunt branch of match_in
cw_pad rf_in vss_in 20f

* vcc bus on topmetal2 from the ip's vcc pin at stage 2 to each stage's pin
rvcc1 vcc vccw1 {rvcc_side}
lvcc1 vccw1 vcc1 {lvcc_side}
rvcc2 vcc vccw2 {rvcc_middle}
lvcc2 vccw2 vcc2 {lvcc_middle}
rvcc3 vcc vccw3 {rvcc_side}
lvcc3 vccw3 vcc3 {lvcc_side}

* ground plane between the pin groups, metal1 and metal2 in parallel
rplane_in vss_in pin1 {rplane_pad}
lplane_in pin1 vss1 {lplane_pad}
rplane12 vss1 p12 {rplane_stage}
lplane12 p12 vss2 {lplane_stage}
rplane23 vss2 p23 {rplane_stage}
lplane23 p23 vss3 {lplane_stage}
rplane_out vss3 pout {rplane_pad}
lplane_out pout vss_out {lplane_pad}
.ends lna_networks
