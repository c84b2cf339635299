luaten replica currents and ptat input with the codes frozen, at the far end of the temperature range

.include header.spice
.include cells.spice
.include spice/lna_rf.spice
.include spice/luaten_analog.spice
.include codes.spice
.include benches/package.spice
.include benches/frozen_circuit.spice
.param package_scale=1

* ports terminated as in the frozen passes
rin rf_in vss_in 50
rout rf_out vss_out 50

.control
op
let replica1_op = @q.xana.xlna.xstage1.xqr.qnpn13g2[ic]
let replica2_op = @q.xana.xlna.xstage2.xqr.qnpn13g2[ic]
let replica3_op = @q.xana.xlna.xstage3.xqr.qnpn13g2[ic]
let iptat_op = i(vipt)
print replica1_op replica2_op replica3_op iptat_op
.endc

.end
