* luaten rf path: input match, three cascode stages, interstages, output match

.subckt lna_rf rf_in rf_out vcc vss_in vss1 vss2 vss3 vss_out vb1 vb2 vb3
+ lscale=1 plane_scale=1 bus_scale=1 return_scale=1 emitter_scale=1 strap_scale=1
xnet rf_in rf_out vcc vss_in vss1 vss2 vss3 vss_out vcc1 vcc2 vcc3 b1 e1 c1 b2 e2 c2 b3 e3 c3
+ rcas1 rdec1 rcas2 rdec2 rcas3 rdec3 lna_networks lscale={lscale} plane_scale={plane_scale}
+ bus_scale={bus_scale} return_scale={return_scale} emitter_scale={emitter_scale} strap_scale={strap_scale}
xstage1 vcc1 vss1 b1 e1 c1 vb1 rcas1 rdec1 hbt_stage1
xstage2 vcc2 vss2 b2 e2 c2 vb2 rcas2 rdec2 hbt_stage2
xstage3 vcc3 vss3 b3 e3 c3 vb3 rcas3 rdec3 hbt_stage3
.ends lna_rf

* a lead over the ground plane: its capacitance split between the ends
.subckt lead a b vss l=10p r=0.1 c=1f
ca a vss {c/2}
llead a mid {l}
rlead mid b {r}
cb b vss {c/2}
.ends lead

* everything of the rf path outside the drawn stages
.subckt lna_networks rf_in rf_out vcc vss_in vss1 vss2 vss3 vss_out vcc1 vcc2 vcc3
+ b1 e1 c1 b2 e2 c2 b3 e3 c3 rcas1 rdec1 rcas2 rdec2 rcas3 rdec3
+ lscale=1 plane_scale=1 bus_scale=1 return_scale=1 emitter_scale=1 strap_scale=1

* wiring that the extraction leaves out, estimated from the stage cells of layout/hbt_stage.tcl,
* their assembly at a pitch of 172 um and the floorplan of the rf path (design notes, section
* Floorplan). a bar has the partial self-inductance
*   l = 0.2 pH/um * len * (ln(2 len / (w + t)) + 0.5 + 0.2235 (w + t) / len)
* and a line at height h over the metal1 and metal2 plane, with u = w / h, that of a microstrip
* (hammerstad and jensen, zero thickness)
*   l = 0.2 pH/um * len * ln(8/u + u/4) for u <= 1, else 1.2566 pH/um * len / (u + 1.393 + 0.667 ln(u + 1.444))
*   c = len * eeff / (z0air * c0), eeff for the oxide's 4.1
* with h about 9 um for topmetal2 and 4.2 um for topmetal1. resistances count squares and cuts at
* the kit's typical values (metal1 0.110, metal2 to metal5 0.088, topmetal1 0.018, topmetal2 0.011
* ohm a square; via1 to via4 9, topvia1 2.2, topvia2 1.1 ohm a cut).
* every inductance is scaled by lscale and by the scale of its group, so that a bench can judge
* stability with each group moved both ways: plane, bus (the vcc bus and the feed leads), return
* (bypass, decoupling and network returns), emitter (emitter path, lead and coil return) and strap
* (base, collector and cascode-base straps and the signal leads)

* base: magic ties the device's base to the b label, so the 1.12 um metal1 base strip along the
* eight emitters (13 um, a third of it seen by the spread current) and the 6.4 x 5.4 um stack to
* topmetal2 (143 cuts a level to via4, 35 topvia1, 6 topvia2, about 11 um high) are in no netlist
.param lbase={lscale*strap_scale*5p} rbase=0.5
* collector: the 7 x 10.2 um stack from the collector strip to the c pad right above qcb
* (105 via1, 156 via2, 294 via3 and via4, 77 topvia1, 15 topvia2, about 11 um high)
.param lcoll={lscale*strap_scale*3p} rcoll=0.34
* cascode base: the metal1 strip from qcb's base (a third of 14.8 um at 1.12 um, and 4 um more,
* 5.4 pH), the stack to topmetal1 (6 um, 1.1 pH) and 8.8 um of topmetal1 7 um wide to the bypass
* (2.5 pH); the extraction holds their resistance
.param lcas={lscale*strap_scale*9p}
* signal leads on topmetal2 over the plane: 40 um 7 um wide from each c pad north to its network,
* 67 um 6 um wide from each interstage's block capacitor down to the next b pad, 62 um 6 um wide
* from match_in's block capacitor east to b1
.param lcollead={lscale*strap_scale*18.8p} rcollead=0.063 ccollead=2.8f
.param lbaselead={lscale*strap_scale*33.5p} rbaselead=0.123 cbaselead=4.3f
.param linlead={lscale*strap_scale*31p} rinlead=0.114 cinlead=4f

* vcc bus: topmetal2 20 um wide and 152 um long from the ip's vcc pin on the stage 2 pad to the
* pads of stages 1 and 3 (microstrip, 0.25 nH/mm); stage 2 takes the pin itself
.param lvcc_side={lscale*bus_scale*38p} rvcc_side=0.07
* feed leads: topmetal2 10 um wide and 195 um long from each network's feed resistor, north of the
* core, down the tile to its stage's vcc pad (microstrip, 0.40 nH/mm)
.param lfeed={lscale*bus_scale*78p} rfeed=0.21 cfeed=16f

* ground plane, drawn in the assembly under the three stage cells: metal1 and metal2 meshes of
* 3 um lines on an 8.6 um pitch (0.14 ohm a square together), 198 um wide across the 172 um
* between two stages' ground pins (bar), and about 200 um by 200 um between the pins beside rf_in
* or rf_out and the nearest stage, under match_in and match_out
.param lplane_stage={lscale*plane_scale*45p} rplane_stage=0.12 lplane_pad={lscale*plane_scale*57p} rplane_pad=0.14

* returns of the cascode-base bypass and the supply decoupling to the stage's first ground pin.
* the bypass returns from its metal5 plate down a stack, through the damping rsil and along a
* metal1 and metal2 strip to the mesh (the extraction holds their resistance): 12 um at 10 um wide
* in stage 1 (bar, 4 pH) and 19 um at 5 um wide in stages 2 and 3 (9 pH), then 1.3 um of mesh.
* the decoupling returns 44 um up three mesh columns from its landing. each interstage sits north
* of the core on the plane's extension, 60 um of plane 80 um wide from its ground pins (its
* decoupling and the coils' substrate) to the stage's second ground pin
.param lret_cas1={lscale*return_scale*5p} lret_cas23={lscale*return_scale*10p} rret_cas=0.01
.param lret_dec={lscale*return_scale*18p} rret_dec=0.15
.param lret_net={lscale*return_scale*14p} rret_net=0.1

* emitter path, which the extraction leaves out because magic ties the emitter to the e label:
* the device cell's 64 via1 cuts (0.141 ohm), via2 to via4 fields of 20 x 20 cuts on the emitter
* strap (0.068 ohm), the spread through metal2 to metal5 (0.02 ohm), a topvia1 field of 8 x 8
* cuts (0.034 ohm) and a topmetal1 line of 10 um by 8 um (0.023 ohm)
.param lpath={lscale*emitter_scale*15p} rpath=0.285
* emitter lead, south from the e pin to the coil below the tile: 110 um of topmetal2 20 um wide
* over the decoupling rows, then 30 um of topmetal1 under the vcc bus (31 and 5 pH, 14 and 7 fF),
* with a topvia2 field of 12 x 12 cuts at each change of level
.param lelead={lscale*emitter_scale*36p} relead=0.1 celead=20f
* coil return: a stack from the coil's far end to the plane (10 um, topvia2 12 x 12, topvia1
* 8 x 8, via4 to via1 20 x 20 cuts) and the plane back under the lead, 140 um across the tile
.param lcoilret={lscale*emitter_scale*2p} rcoilret=0.25

* matching networks, each on the plane where it sits: match_in and match_out on the pins beside
* their ports, each interstage north of the core between the stage that drives it and the next
xin rf_in bn1 vss_in match_in
xis1 cn1 bn2 feed1 gnet1 interstage
xis2 cn2 bn3 feed2 gnet2 interstage2
xout cn3 rf_out feed3 vss_out match_out

* network grounds to the stage planes
rret_net1 gnet1 retn1 {rret_net}
lret_net1 retn1 vss1 {lret_net}
rret_net2 gnet2 retn2 {rret_net}
lret_net2 retn2 vss2 {lret_net}

* feed leads from each network's feed resistor to the vcc pad of the stage it feeds
xfeed1 feed1 vcc1 vss1 lead l={lfeed} r={rfeed} c={cfeed}
xfeed2 feed2 vcc2 vss2 lead l={lfeed} r={rfeed} c={cfeed}
xfeed3 feed3 vcc3 vss3 lead l={lfeed} r={rfeed} c={cfeed}

* base straps and leads, from each network to the b pad
xinlead bn1 bl1 vss1 lead l={linlead} r={rinlead} c={cinlead}
lbase1 bl1 bs1 {lbase}
rbase1 bs1 b1 {rbase}
xbaselead2 bn2 bl2 vss2 lead l={lbaselead} r={rbaselead} c={cbaselead}
lbase2 bl2 bs2 {lbase}
rbase2 bs2 b2 {rbase}
xbaselead3 bn3 bl3 vss3 lead l={lbaselead} r={rbaselead} c={cbaselead}
lbase3 bl3 bs3 {lbase}
rbase3 bs3 b3 {rbase}

* collector straps and leads, from each c pad to its network
rcoll1 c1 cs1 {rcoll}
lcoll1 cs1 cl1 {lcoll}
xcollead1 cl1 cn1 vss1 lead l={lcollead} r={rcollead} c={ccollead}
rcoll2 c2 cs2 {rcoll}
lcoll2 cs2 cl2 {lcoll}
xcollead2 cl2 cn2 vss2 lead l={lcollead} r={rcollead} c={ccollead}
rcoll3 c3 cs3 {rcoll}
lcoll3 cs3 cl3 {lcoll}
xcollead3 cl3 cn3 vss3 lead l={lcollead} r={rcollead} c={ccollead}

* bypass returns of each stage; the cascode-base strap sits in series with its return, since
* nothing else joins the bypass between them
lcas1 rcas1 casr1 {lcas}
rret_cas1 casr1 retc1 {rret_cas}
lret_cas1 retc1 vss1 {lret_cas1}
rret_dec1 rdec1 retd1 {rret_dec}
lret_dec1 retd1 vss1 {lret_dec}
lcas2 rcas2 casr2 {lcas}
rret_cas2 casr2 retc2 {rret_cas}
lret_cas2 retc2 vss2 {lret_cas23}
rret_dec2 rdec2 retd2 {rret_dec}
lret_dec2 retd2 vss2 {lret_dec}
lcas3 rcas3 casr3 {lcas}
rret_cas3 casr3 retc3 {rret_cas}
lret_cas3 retc3 vss3 {lret_cas23}
rret_dec3 rdec3 retd3 {rret_dec}
lret_dec3 retd3 vss3 {lret_dec}

* emitter paths and leads
rpath1 e1 path1 {rpath}
lpath1 path1 el1 {lpath}
xelead1 el1 coil1 vss1 lead l={lelead} r={relead} c={celead}
rpath2 e2 path2 {rpath}
lpath2 path2 el2 {lpath}
xelead2 el2 coil2 vss2 lead l={lelead} r={relead} c={celead}
rpath3 e3 path3 {rpath}
lpath3 path3 el3 {lpath}
xelead3 el3 coil3 vss3 lead l={lelead} r={relead} c={celead}

* emitter coils and their returns; a stage's degeneration is its path, lead, coil and return
* together (134, 376 and 186 pH). each stage's replica emitter rsil is sized to 8 times the metal
* resistance of its coil (2 ohm/nH), lead and return, less 1.05 ohm, so it must follow any change
* of l here
xle1 coil1 ce1 vss1 coil l=81p
rcoilret1 ce1 cr1 {rcoilret}
lcoilret1 cr1 vss1 {lcoilret}
xle2 coil2 ce2 vss2 coil l=322.9p
rcoilret2 ce2 cr2 {rcoilret}
lcoilret2 cr2 vss2 {lcoilret}
xle3 coil3 ce3 vss3 coil l=132.7p
rcoilret3 ce3 cr3 {rcoilret}
lcoilret3 cr3 vss3 {lcoilret}

* rppd across the coils of stages 2 and 3
* a low-resistance corner lowers their degeneration, against the loss it gives in the tanks
xrle2 coil2 ce2 vss2 rppd w=10.461u l=1u m=1 b=0
xrle3 coil3 ce3 vss3 rppd w=10.172u l=1u m=1 b=0

* shunt feedback of stages 2 and 3, collector to base
* the rsil part rises with temperature, which lowers the feedback where fT is low
xfbs2 cn2 fbm2 vss2 rsil w=1u l=35.41u m=1 b=0
xfbp2 fbm2 fbc2 vss2 rppd w=1u l=1.641u m=1 b=0
xfbc2 fbc2 bn2 cap_cmim w=20u l=20u m=1
xfbs3 cn3 fbm3 vss3 rsil w=1u l=75.35u m=1 b=0
xfbp3 fbm3 fbc3 vss3 rppd w=1u l=2.798u m=1 b=0
xfbc3 fbc3 bn3 cap_cmim w=20u l=20u m=1

* pad estimates; the one at rf_in tunes the shunt branch of match_in
cw_pad rf_in vss_in 20f
cw_pad_out rf_out vss_out 20f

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
