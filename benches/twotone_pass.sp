luaten two tones at 32 GHz, 100 MHz apart, through the circuit with its codes frozen

.include header.spice
.include cells.spice
.include spice/lna_rf.spice
.include spice/luaten_analog.spice
.include codes.spice
.include benches/package.spice
.include benches/frozen_circuit.spice
.param package_scale=1

* the caller sets amplitude, the incident wave of each tone, the two tones tone_low and tone_high, and
* the settling time and the record that follows it (luaten/linearity.py)
.csparam settle={settle}
.csparam stop={settle + record}

* both tones available from 50 ohm, each port referenced at the ground pins beside it
vlow rf_src mid_src sin(0 {2*amplitude} {tone_low})
vhigh mid_src vss_in sin(0 {2*amplitude} {tone_high})
rin rf_src rf_in 50
rout rf_out vss_out 50

.control
save v(rf_src) v(vss_in) v(rf_out) v(vss_out)
tran 0.5p $&stop $&settle 0.5p
linearize v(rf_src) v(vss_in) v(rf_out) v(vss_out)
let source = v(rf_src) - v(vss_in)
let output = v(rf_out) - v(vss_out)
set wr_singlescale
set wr_vecnames
wrdata twotone.txt source output
.endc

.end
