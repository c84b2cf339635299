luaten 32 GHz tone through the circuit with its codes frozen

.include header.spice
.include cells.spice
.include spice/lna_rf.spice
.include spice/luaten_analog.spice
.include codes.spice
.include benches/frozen_circuit.spice

.param tone=32g
.csparam tone={tone}

* tone available from 50 ohm
vrf rf_src 0 sin(0 {2*amplitude} {tone})
rin rf_src rf_in 50
rout rf_out 0 50

.control
op
let replica1_op = @q.xana.xlna.xcore.xqr1.qnpn13g2[ic]
let replica2_op = @q.xana.xlna.xcore.xqr2.qnpn13g2[ic]
let replica3_op = @q.xana.xlna.xcore.xqr3.qnpn13g2[ic]
let rf1_op = @q.xana.xlna.xcore.xq1.qnpn13g2[ic]
let rf2_op = @q.xana.xlna.xcore.xq3.qnpn13g2[ic]
let rf3_op = @q.xana.xlna.xcore.xq5.qnpn13g2[ic]
let replica_cascode1_vce = v(xana.vb1) - v(xana.xlna.xcore.rep1)
let replica_cascode2_vce = v(xana.vb2) - v(xana.xlna.xcore.rep2)
let replica_cascode3_vce = v(xana.vb3) - v(xana.xlna.xcore.rep3)
let replica1_vce = v(xana.xlna.xcore.rep1) - v(xana.xlna.xcore.repe1)
let replica2_vce = v(xana.xlna.xcore.rep2) - v(xana.xlna.xcore.repe2)
let replica3_vce = v(xana.xlna.xcore.rep3) - v(xana.xlna.xcore.repe3)

save v(rf_src) v(rf_out)
tran 0.5p 2n 0 0.5p
linearize v(rf_src) v(rf_out)
set wr_singlescale
set wr_vecnames
wrdata tone.txt v(rf_src) v(rf_out)

* operating points printed last, so that no solver note from the transient
* lands inside a buffered line of the log
setplot op1
print replica1_op replica2_op replica3_op rf1_op rf2_op rf3_op
print replica_cascode1_vce replica_cascode2_vce replica_cascode3_vce
print replica1_vce replica2_vce replica3_vce
.endc

.end
