* luaten rf path: input match, three cascode stages, interstages, output match

.subckt lna_rf rf_in rf_out vcc gnd vb1 vb2 vb3
xnet rf_in rf_out vcc gnd b1 e1 c1 b2 e2 c2 b3 e3 c3 lna_networks
xcore vcc gnd b1 e1 c1 vb1 b2 e2 c2 vb2 b3 e3 c3 vb3 hbt_core
.ends lna_rf

* everything of the rf path outside the drawn core
.subckt lna_networks rf_in rf_out vcc gnd b1 e1 c1 b2 e2 c2 b3 e3 c3

* matching networks
xin rf_in b1 gnd match_in
xis1 c1 b2 vcc gnd interstage
xis2 c2 b3 vcc gnd interstage2
xout c3 rf_out vcc gnd match_out

* emitter path of the drawn core, which capacitance-only extraction leaves out
* (layout/hbt_core.tcl): via2 to via4 fields of 20 x 20 cuts on the device's emitter
* strap, a topvia1 field of 8 x 8 cuts and a topmetal1 line of 10 um by 8 um, with
* the kit's typical via and sheet values. the device cell's own 64 via1 cuts are left
* out on purpose, because the replica's 8 cuts scale with them and the two cancel.
rpath1 e1 path1 0.144
lpath1 path1 coil1 15p
rpath2 e2 path2 0.144
lpath2 path2 coil2 15p
rpath3 e3 path3 0.144
lpath3 path3 coil3 15p

* emitter coils
* the replica emitter rsil in hbt_core is 8 times the metal resistance of these
* coils (2 ohm/nH) plus the path above, less the 0.7 ohm of drawn wiring between the
* replica and its rsil, so it must follow any change of l here
xle1 coil1 gnd coil l=76p
xle2 coil2 gnd coil l=181.4p
xle3 coil3 gnd coil l=133.8p

* rppd across the coils of stages 2 and 3
* a low-resistance corner lowers their degeneration, against the loss it gives in the tanks
xrle2 coil2 gnd gnd rppd w=6.243u l=1u m=1 b=0
xrle3 coil3 gnd gnd rppd w=5.412u l=1u m=1 b=0

* shunt feedback of stages 2 and 3, collector to base
* the rsil part rises with temperature, which lowers the feedback where fT is low
xfbs2 c2 fbm2 gnd rsil w=1u l=69.73u m=1 b=0
xfbp2 fbm2 fbc2 gnd rppd w=1u l=1.19u m=1 b=0
xfbc2 fbc2 b2 cap_cmim w=20u l=20u m=1
xfbs3 c3 fbm3 gnd rsil w=1u l=107.655u m=1 b=0
xfbp3 fbm3 fbc3 gnd rppd w=1u l=1.725u m=1 b=0
xfbc3 fbc3 b3 cap_cmim w=20u l=20u m=1

* input pad estimate, which tunes the shunt branch of match_in
* the b, c and e wiring of each stage is inside the drawn core and comes with its extraction
cw_pad rf_in gnd 20f
.ends lna_networks
