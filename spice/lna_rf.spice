* luaten rf path: input match, three cascode stages, interstages, output match

.subckt lna_rf rf_in rf_out vcc vss_in vss1 vss2 vss3 vss_out vb1 vb2 vb3 lscale=1
xnet rf_in rf_out vcc vss_in vss1 vss2 vss3 vss_out vcc1 vcc2 vcc3 b1 e1 c1 b2 e2 c2 b3 e3 c3
+ rcas1 rdec1 rcas2 rdec2 rcas3 rdec3 lna_networks lscale={lscale}
xstage1 vcc1 vss1 b1 e1 c1 vb1 rcas1 rdec1 hbt_stage1
xstage2 vcc2 vss2 b2 e2 c2 vb2 rcas2 rdec2 hbt_stage2
xstage3 vcc3 vss3 b3 e3 c3 vb3 rcas3 rdec3 hbt_stage3
.ends lna_rf

* everything of the rf path outside the drawn stages
.subckt lna_networks rf_in rf_out vcc vss_in vss1 vss2 vss3 vss_out vcc1 vcc2 vcc3
+ b1 e1 c1 b2 e2 c2 b3 e3 c3 rcas1 rdec1 rcas2 rdec2 rcas3 rdec3 lscale=1

* wiring that the extraction leaves out, estimated from layout/hbt_stage.tcl and the assembly
* of the three stages at a pitch of 172 um. inductances are partial self-inductances of a
* straight bar, l = 0.2 pH/um * len * (ln(2 len / (w + t)) + 0.5 + 0.2235 (w + t) / len), or for a
* line over the plane that of a microstrip; resistances are counted in squares and cuts with
* the kit's typical values (metal1 0.110, metal2 to metal5 0.088, topmetal1 0.018 and
* topmetal2 0.011 ohm a square; via1 to via4 9, topvia1 2.2 and topvia2 1.1 ohm a cut).
* lscale scales the plane and the vcc bus, so that a bench can judge stability with them larger.
*
* base: magic ties the device's base to the b label, so the 1.12 um metal1 base strip along the
* eight emitters (13 um, a third of it seen by the spread current) and the 6.4 x 5.4 um stack to
* topmetal2 (143 cuts a level to via4, 35 topvia1, 6 topvia2, about 11 um high) are in no netlist
.param lbase=5p rbase=0.5
* collector: the 7 x 10.2 um stack from the collector strip to the c pad right above qcb
* (105 via1, 156 via2, 294 via3 and via4, 77 topvia1, 15 topvia2, about 11 um high)
.param lcoll=3p rcoll=0.34
* vcc bus: topmetal2 20 um wide and 152 um long from the ip's vcc pin on the stage 2 pad to the
* pads of stages 1 and 3, about 9.5 um over the metal2 plane (a microstrip of about 42 ohm and
* 0.25 nH/mm); stage 2 takes the pin itself
.param lvcc_side={lscale*38p} rvcc_side=0.07
* ground plane, drawn in the assembly under the three stage cells: metal1 and metal2 meshes of
* 3 um lines on an 8.6 um pitch (0.14 ohm a square together), 198 um wide across the 172 um
* between two stages' ground pins, and an estimated
* 200 um by 200 um between the pins beside rf_in or rf_out and the nearest stage, where the
* floorplan puts match_in and match_out
.param lplane_stage={lscale*45p} rplane_stage=0.12 lplane_pad={lscale*57p} rplane_pad=0.14
* returns of the cascode-base bypass and the supply decoupling, from the metal2 landings of
* their via stacks (which the extraction holds) along the plane to the stage's first ground pin:
* 3.2 um from the cas landing, and 44 um up three mesh columns from the dec landing
.param lret_cas={lscale*2p} rret_cas=0.01 lret_dec={lscale*18p} rret_dec=0.15

* matching networks, each returned to the plane where it sits
xin rf_in bn1 vss_in match_in
xis1 cn1 bn2 vcc1 vss1 interstage
xis2 cn2 bn3 vcc2 vss2 interstage2
xout cn3 rf_out vcc3 vss_out match_out

* base and collector straps of each stage, from its b and c pads to the network
lbase1 bn1 bs1 {lbase}
rbase1 bs1 b1 {rbase}
lbase2 bn2 bs2 {lbase}
rbase2 bs2 b2 {rbase}
lbase3 bn3 bs3 {lbase}
rbase3 bs3 b3 {rbase}
rcoll1 c1 cs1 {rcoll}
lcoll1 cs1 cn1 {lcoll}
rcoll2 c2 cs2 {rcoll}
lcoll2 cs2 cn2 {lcoll}
rcoll3 c3 cs3 {rcoll}
lcoll3 cs3 cn3 {lcoll}

* bypass returns of each stage
rret_cas1 rcas1 retc1 {rret_cas}
lret_cas1 retc1 vss1 {lret_cas}
rret_dec1 rdec1 retd1 {rret_dec}
lret_dec1 retd1 vss1 {lret_dec}
rret_cas2 rcas2 retc2 {rret_cas}
lret_cas2 retc2 vss2 {lret_cas}
rret_dec2 rdec2 retd2 {rret_dec}
lret_dec2 retd2 vss2 {lret_dec}
rret_cas3 rcas3 retc3 {rret_cas}
lret_cas3 retc3 vss3 {lret_cas}
rret_dec3 rdec3 retd3 {rret_dec}
lret_dec3 retd3 vss3 {lret_dec}

* emitter path, which the extraction leaves out because magic ties the emitter to the e label:
* the device cell's 64 via1 cuts (0.141 ohm), via2 to via4 fields of 20 x 20 cuts on the emitter
* strap (0.068 ohm), the spread through metal2 to metal5 (0.02 ohm), a topvia1 field of 8 x 8
* cuts (0.034 ohm) and a topmetal1 line of 10 um by 8 um (0.023 ohm)
rpath1 e1 path1 0.285
lpath1 path1 coil1 15p
rpath2 e2 path2 0.285
lpath2 path2 coil2 15p
rpath3 e3 path3 0.285
lpath3 path3 coil3 15p

* emitter coils
* each stage's replica emitter rsil was sized to 8 times the metal resistance of its coil
* (2 ohm/nH) plus the emitter path, less 0.7 ohm counted for the replica's wiring, so it
* must follow any change of l here
xle1 coil1 vss1 vss1 coil l=76p
xle2 coil2 vss2 vss2 coil l=181.4p
xle3 coil3 vss3 vss3 coil l=133.8p

* rppd across the coils of stages 2 and 3
* a low-resistance corner lowers their degeneration, against the loss it gives in the tanks
xrle2 coil2 vss2 vss2 rppd w=9.758u l=1u m=1 b=0
xrle3 coil3 vss3 vss3 rppd w=8.459u l=1u m=1 b=0

* shunt feedback of stages 2 and 3, collector to base
* the rsil part rises with temperature, which lowers the feedback where fT is low
xfbs2 cn2 fbm2 vss2 rsil w=1u l=61.41u m=1 b=0
xfbp2 fbm2 fbc2 vss2 rppd w=1u l=1.088u m=1 b=0
xfbc2 fbc2 bn2 cap_cmim w=20u l=20u m=1
xfbs3 cn3 fbm3 vss3 rsil w=1u l=94.81u m=1 b=0
xfbp3 fbm3 fbc3 vss3 rppd w=1u l=1.58u m=1 b=0
xfbc3 fbc3 bn3 cap_cmim w=20u l=20u m=1

* input pad estimate, which tunes the shunt branch of match_in
cw_pad rf_in vss_in 20f

* vcc bus on topmetal2 from the ip's vcc pin at stage 2 to each stage's pin
rvcc1 vcc vccw1 {rvcc_side}
lvcc1 vccw1 vcc1 {lvcc_side}
rvcc2 vcc vcc2 1m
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
