luaten s-parameters and noise with the codes frozen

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

* ports of 50 ohm, each referenced at the ground pins beside it; their resistors are noiseless
* so that the noise figure counts the amplifier alone
vp1 src1 vss_in dc 0 ac 2
rp1 src1 rf_in 50 noisy=0
vp2 src2 vss_out dc 0 ac 0
rp2 src2 rf_out 50 noisy=0

.control
set wr_singlescale
set wr_vecnames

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
let rf1_vce = v(xana.xlna.xstage1.mid) - v(xana.xlna.e1)
let rf2_vce = v(xana.xlna.xstage2.mid) - v(xana.xlna.e2)
let rf3_vce = v(xana.xlna.xstage3.mid) - v(xana.xlna.e3)
* collector-base of each common-emitter and common-base device, positive when reverse-biased
let rf1_vcb = v(xana.xlna.xstage1.mid) - v(xana.xlna.b1)
let rf2_vcb = v(xana.xlna.xstage2.mid) - v(xana.xlna.b2)
let rf3_vcb = v(xana.xlna.xstage3.mid) - v(xana.xlna.b3)
let cascode1_vce = v(xana.xlna.c1) - v(xana.xlna.xstage1.mid)
let cascode2_vce = v(xana.xlna.c2) - v(xana.xlna.xstage2.mid)
let cascode3_vce = v(xana.xlna.c3) - v(xana.xlna.xstage3.mid)
let cascode1_vcb = v(xana.xlna.c1) - v(xana.xlna.xstage1.cas)
let cascode2_vcb = v(xana.xlna.c2) - v(xana.xlna.xstage2.cas)
let cascode3_vcb = v(xana.xlna.c3) - v(xana.xlna.xstage3.cas)
let cascode1_ic = @q.xana.xlna.xstage1.xqcb.qnpn13g2[ic]
let cascode2_ic = @q.xana.xlna.xstage2.xqcb.qnpn13g2[ic]
let cascode3_ic = @q.xana.xlna.xstage3.xqcb.qnpn13g2[ic]

* port 1 driven, then port 2
ac lin 119 1g 60g
let v1_re = real(v(rf_in) - v(vss_in))
let v1_im = imag(v(rf_in) - v(vss_in))
let v2_re = real(v(rf_out) - v(vss_out))
let v2_im = imag(v(rf_out) - v(vss_out))
wrdata forward.txt v1_re v1_im v2_re v2_im

alter vp1 acmag=0
alter vp2 acmag=2
ac lin 119 1g 60g
let v1_re = real(v(rf_in) - v(vss_in))
let v1_im = imag(v(rf_in) - v(vss_in))
let v2_re = real(v(rf_out) - v(vss_out))
let v2_im = imag(v(rf_out) - v(vss_out))
wrdata reverse.txt v1_re v1_im v2_re v2_im

alter vp1 acmag=2
alter vp2 acmag=0
noise v(rf_out, vss_out) vp1 lin 33 24g 40g
setplot previous
wrdata noise.txt inoise_spectrum

* operating points printed last, so that no solver note from a later analysis
* lands inside a buffered line of the log
setplot op1
print replica1_op replica2_op replica3_op rf1_op rf2_op rf3_op
print replica_cascode1_vce replica_cascode2_vce replica_cascode3_vce
print replica1_vce replica2_vce replica3_vce rf1_vce rf2_vce rf3_vce
print rf1_vcb rf2_vcb rf3_vcb cascode1_vce cascode2_vce cascode3_vce
print cascode1_vcb cascode2_vcb cascode3_vcb cascode1_ic cascode2_ic cascode3_ic
.endc

.end
