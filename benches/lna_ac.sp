lna_rf small-signal testbench: s-parameters, stability and noise figure

.include header.spice
.include cells.spice

.include spice/lna_rf.spice
.include benches/package.spice

* supply through its wire to the pin, ground pins on their bumps; package_scale multiplies
* every inductance of both and of the plane and vcc bus of the rf path
.param package_scale=1
vcc vcc_src 0 {vdd}
xwire vcc_src vcc supply_wire lscale={package_scale}
xground vss_in vss1 vss2 vss3 vss_out rf_ground lscale={package_scale}
xlna in out vcc vss_in vss1 vss2 vss3 vss_out vb1 vb2 vb3 lna_rf lscale={package_scale}

* ptat replica feeds, 500 uA at 27 C
ib1 vcc vb1 {500u*(celsius+273.15)/300.15}
ib2 vcc vb2 {500u*(celsius+273.15)/300.15}
ib3 vcc vb3 {500u*(celsius+273.15)/300.15}

* 50 ohm ports, each referenced at the ground pins beside it
vs1 src1 vss_in dc 0 ac 1
rs1 src1 in 50 noisy=0
vs2 src2 vss_out dc 0 ac 0
rs2 src2 out 50 noisy=0

.options method=gear reltol=1e-4 sparse
.control
set noaskquit
op
let iq1 = @q.xlna.xstage1.xqce.qnpn13g2[ic]
let iq3 = @q.xlna.xstage2.xqce.qnpn13g2[ic]
let iq5 = @q.xlna.xstage3.xqce.qnpn13g2[ic]
let ratio1 = iq1/(8*@q.xlna.xstage1.xqr.qnpn13g2[ic])
let ratio2 = iq3/(8*@q.xlna.xstage2.xqr.qnpn13g2[ic])
let ratio3 = iq5/(8*@q.xlna.xstage3.xqr.qnpn13g2[ic])
let vce1 = v(xlna.xstage1.mid) - v(xlna.e1)
let vce2 = v(xlna.xstage2.mid) - v(xlna.e2)
let vce3 = v(xlna.xstage3.mid) - v(xlna.e3)
let icc = -i(vcc)
print iq1 iq3 iq5 ratio1 ratio2 ratio3 vce1 vce2 vce3 icc

* replicas and their cascodes
let vce_qrc1 = v(vb1) - v(xlna.xstage1.rep)
let vce_qrc2 = v(vb2) - v(xlna.xstage2.rep)
let vce_qrc3 = v(vb3) - v(xlna.xstage3.rep)
let vce_qr1 = v(xlna.xstage1.rep) - v(xlna.xstage1.repe)
let vce_qr2 = v(xlna.xstage2.rep) - v(xlna.xstage2.repe)
let vce_qr3 = v(xlna.xstage3.rep) - v(xlna.xstage3.repe)
let vbc_qrc1 = v(xlna.xstage1.rcb) - v(vb1)

print vce_qrc1 vce_qrc2 vce_qrc3 vce_qr1 vce_qr2 vce_qr3 vbc_qrc1

* port 1 driven
ac lin 60 1g 60g
* port 2 driven
alter @vs1[acmag] = 0
alter @vs2[acmag] = 1
ac lin 60 1g 60g
alter @vs1[acmag] = 1
alter @vs2[acmag] = 0

let s11 = 2*(ac1.v(in) - ac1.v(vss_in)) - 1
let s21 = 2*(ac1.v(out) - ac1.v(vss_out))
let s12 = 2*(ac2.v(in) - ac2.v(vss_in))
let s22 = 2*(ac2.v(out) - ac2.v(vss_out)) - 1
let delta = s11*s22 - s12*s21
let kroll = (1 - mag(s11)^2 - mag(s22)^2 + mag(delta)^2)/(2*mag(s12*s21))
let dmag = mag(delta)
let s21db = db(s21)
let s11db = db(s11)
let s22db = db(s22)
meas ac s21_min min s21db from=24g to=40g
meas ac s21_peak max s21db
meas ac s21_32g find s21db at=32g
meas ac s11_max max s11db from=24g to=40g
meas ac s22_max max s22db from=24g to=40g
meas ac k_min min kroll
meas ac delta_max max dmag

* noise figure against a 50 ohm source at 290 K, sparse solver (klu breaks .noise)
* the port resistors are noiseless, so inoise holds the amplifier alone
noise v(out, vss_out) vs1 lin 17 24g 40g
* the spectrum is the plot before the integrated one
setplot previous
let nf = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*50))
let nf_max = vecmax(nf)
let nf_32g = nf[8]
print nf_max nf_32g
print ac2.s21_min ac2.s21_32g ac2.s21_peak ac2.s11_max ac2.s22_max ac2.k_min ac2.delta_max
.endc
.end
