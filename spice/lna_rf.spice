* luaten rf path: input match, three cascode stages, interstages, output match

.subckt lna_rf rf_in rf_out vcc gnd vb1 vb2 vb3

* matching networks
xin rf_in b1 gnd match_in
xis1 c1 b2 vcc gnd interstage
xis2 c2 b3 vcc gnd interstage
xout c3 rf_out vcc gnd match_out

* rf devices, replicas and bias feeds
xcore vcc gnd b1 e1 c1 vb1 b2 e2 c2 vb2 b3 e3 c3 vb3 hbt_core

* emitter coils
* the replica emitter rsil in hbt_core is 8 times the metal resistance
* of these coils (2 ohm/nH), so it must follow any change of l here
xle1 e1 gnd coil l=99p
xle2 e2 gnd coil l=202p
xle3 e3 gnd coil l=177p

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
