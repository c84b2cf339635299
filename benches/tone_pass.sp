luaten 32 GHz tone through the circuit with its codes frozen

.include header.spice
.include cells.spice
.include spice/lna_rf.spice
.include spice/luaten_analog.spice
.include codes.spice
.include benches/package.spice
.include benches/frozen_circuit.spice
.param package_scale=1

.param tone=32g
.csparam tone={tone}

* tone available from 50 ohm, each port referenced at the ground pins beside it
vrf rf_src vss_in sin(0 {2*amplitude} {tone})
rin rf_src rf_in 50
rout rf_out vss_out 50

.control
op
let replica1_op = @q.xana.xlna.xstage1.xqr.qnpn13g2[ic]
let replica2_op = @q.xana.xlna.xstage2.xqr.qnpn13g2[ic]
let replica3_op = @q.xana.xlna.xstage3.xqr.qnpn13g2[ic]
let rf1_op = @q.xana.xlna.xstage1.xqce.qnpn13g2[ic]
let rf2_op = @q.xana.xlna.xstage2.xqce.qnpn13g2[ic]
let rf3_op = @q.xana.xlna.xstage3.xqce.qnpn13g2[ic]
let replica_cascode1_vce = v(xana.vb1) - v(xana.xlna.xstage1.rep)
let replica_cascode2_vce = v(xana.vb2) - v(xana.xlna.xstage2.rep)
let replica_cascode3_vce = v(xana.vb3) - v(xana.xlna.xstage3.rep)
let replica1_vce = v(xana.xlna.xstage1.rep) - v(xana.xlna.xstage1.repe)
let replica2_vce = v(xana.xlna.xstage2.rep) - v(xana.xlna.xstage2.repe)
let replica3_vce = v(xana.xlna.xstage3.rep) - v(xana.xlna.xstage3.repe)

save v(rf_src) v(vss_in) v(rf_out) v(vss_out) v(xana.xlna.c3) v(xana.xlna.xstage3.cas)
tran 0.5p 2n 0 0.5p
linearize v(rf_src) v(vss_in) v(rf_out) v(vss_out) v(xana.xlna.c3) v(xana.xlna.xstage3.cas)
let source = v(rf_src) - v(vss_in)
let output = v(rf_out) - v(vss_out)
* collector-base of the output cascode device, positive when reverse-biased
let output_cb_vcb = v(xana.xlna.c3) - v(xana.xlna.xstage3.cas)
set wr_singlescale
set wr_vecnames
wrdata tone.txt source output output_cb_vcb

* operating points printed last, so that no solver note from the transient
* lands inside a buffered line of the log
setplot op1
print replica1_op replica2_op replica3_op rf1_op rf2_op rf3_op
print replica_cascode1_vce replica_cascode2_vce replica_cascode3_vce
print replica1_vce replica2_vce replica3_vce
.endc

.end
