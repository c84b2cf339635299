luaten replica currents and ptat input with the codes frozen, at the far end of the temperature range

.include header.spice
.include cells.spice
.include spice/lna_rf.spice
.include spice/luaten_analog.spice
.include codes.spice
.include benches/frozen_circuit.spice

* ports terminated as in the frozen passes
rin rf_in 0 50
rout rf_out 0 50

.control
op
let replica1_op = @q.xana.xlna.xcore.xqr1.qnpn13g2[ic]
let replica2_op = @q.xana.xlna.xcore.xqr2.qnpn13g2[ic]
let replica3_op = @q.xana.xlna.xcore.xqr3.qnpn13g2[ic]
let iptat_op = i(vipt)
print replica1_op replica2_op replica3_op iptat_op
.endc

.end
