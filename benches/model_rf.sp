luaten rf path and bias chain at several frozen code sets, for the real-number model

.include header.spice
.include cells.spice
.include spice/lna_rf.spice
.include spice/luaten_analog.spice
.include codes.spice
.include benches/package.spice
.include benches/frozen_circuit.spice
.param package_scale=1

* the noise analysis is wrong under KLU
.options sparse

.csparam vlogic_level={vlogic}

* ports of 50 ohm; their resistors are noiseless so that the noise figure counts the amplifier alone
vp1 src1 vss_in dc 0 ac 2
rp1 src1 rf_in 50 noisy=0
vp2 src2 vss_out dc 0 ac 0
rp2 src2 rf_out 50 noisy=0

.include model_control.spice

.end
