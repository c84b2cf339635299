* luaten rf path: input match, three cascode stages, interstages, output match

.subckt lna_rf rf_in rf_out vcc gnd vb1 vb2 vb3

* matching networks
xin rf_in b1 gnd match_in
xis1 c1 b2 vcc gnd interstage
xis2 c2 b3 vcc gnd interstage2
xout c3 rf_out vcc gnd match_out

* rf devices, replicas and bias feeds
xcore vcc gnd b1 e1 c1 vb1 b2 e2 c2 vb2 b3 e3 c3 vb3 hbt_core

* emitter path of the drawn core, which capacitance-only extraction leaves out:
* a metal1 strap on the emitter fingers, via1 to via4 fields of 20 x 20 cuts
* (9 ohm a cut in the kit's typical interconnect data), a topvia1 field of
* 8 x 8 cuts (2.2 ohm a cut) and a topmetal1 line of 10 um by 8 um to the port
rpath1 e1 path1 0.147
lpath1 path1 coil1 15p
rpath2 e2 path2 0.147
lpath2 path2 coil2 15p
rpath3 e3 path3 0.147
lpath3 path3 coil3 15p

* emitter coils
* the replica emitter rsil in hbt_core is 8 times the metal resistance
* of these coils (2 ohm/nH) plus the path above, so it must follow any change of l here
xle1 coil1 gnd coil l=76p
xle2 coil2 gnd coil l=181.4p
xle3 coil3 gnd coil l=133.8p

* rppd across the coils of stages 2 and 3
* a low-resistance corner lowers their degeneration, against the loss it gives in the tanks
xrle2 coil2 gnd gnd rppd w=6.243u l=1u m=1 b=0
xrle3 coil3 gnd gnd rppd w=5.412u l=1u m=1 b=0

* shunt feedback of stages 2 and 3, collector to base
* the rsil part rises with temperature, which lowers the feedback where fT is low
xfbs2 c2 fbm2 gnd rsil w=1u l=87.16u m=1 b=0
xfbp2 fbm2 fbc2 gnd rppd w=1u l=0.7205u m=1 b=0
xfbc2 fbc2 b2 cap_cmim w=20u l=20u m=1
xfbs3 c3 fbm3 gnd rsil w=1u l=134.57u m=1 b=0
xfbp3 fbm3 fbc3 gnd rppd w=1u l=1u m=1 b=0
xfbc3 fbc3 b3 cap_cmim w=20u l=20u m=1

* pad and wire loads
* the shunt branch of match_in is tuned with this pad estimate
cw_pad rf_in gnd 20f
cw_b1 b1 gnd 5f
cw_c1 c1 gnd 5f
cw_b2 b2 gnd 5f
cw_c2 c2 gnd 5f
cw_b3 b3 gnd 5f
cw_c3 c3 gnd 5f
cw_e1 e1 gnd 2f
cw_e2 e2 gnd 2f
cw_e3 e3 gnd 2f
.ends lna_rf
