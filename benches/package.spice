* the package around luaten: flip-chip bumps on the ground pins and wires to the supply pins
*
* every ground pin sits on its own bump of 20 pH and 0.02 ohm to the board ground, node 0:
* two pins beside rf_in (vss_in), two on each stage's plane (vss1 to vss3), two beside rf_out
* (vss_out) and one under the bias and logic blocks (vss). the rf ports of a bench take their
* reference at vss_in and vss_out, the pins beside them, and not at node 0.
* each supply reaches its pin through a bond wire of 0.5 nH and 0.2 ohm.
* lscale multiplies every inductance here, and bump_scale and wire_scale those of the bumps and
* of the supply wires, so that a bench can judge stability with them moved either way.

.subckt bump pin lscale=1
lbump pin mid {lscale*20p}
rbump mid 0 0.02
.ends bump

* a signal bump, from the board's trace to an rf pin
.subckt signal_bump board pin lscale=1
lbump board mid {lscale*20p}
rbump mid pin 0.02
.ends signal_bump

.subckt supply_wire source pin lscale=1
rwire source mid 0.2
lwire mid pin {lscale*0.5n}
.ends supply_wire

* the ten ground pins of the rf path
.subckt rf_ground vss_in vss1 vss2 vss3 vss_out lscale=1
xin_a vss_in bump lscale={lscale}
xin_b vss_in bump lscale={lscale}
x1_a vss1 bump lscale={lscale}
x1_b vss1 bump lscale={lscale}
x2_a vss2 bump lscale={lscale}
x2_b vss2 bump lscale={lscale}
x3_a vss3 bump lscale={lscale}
x3_b vss3 bump lscale={lscale}
xout_a vss_out bump lscale={lscale}
xout_b vss_out bump lscale={lscale}
.ends rf_ground

* the whole ip: rf ground pins, the bias and logic ground pin and both supplies
.subckt package vcc_src vcc vlogic_src vlogic vss vss_in vss1 vss2 vss3 vss_out
+ lscale=1 bump_scale=1 wire_scale=1
xrf vss_in vss1 vss2 vss3 vss_out rf_ground lscale={lscale*bump_scale}
xbias vss bump lscale={lscale*bump_scale}
xvcc vcc_src vcc supply_wire lscale={lscale*wire_scale}
xvlogic vlogic_src vlogic supply_wire lscale={lscale*wire_scale}
.ends package
