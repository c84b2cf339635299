rf path around the three drawn stages: S21 at 32 GHz with ptat replica feeds

.include benches/package.spice

* supply through its wire to the pin, ground pins on their bumps
vcc vcc_src 0 {vdd}
xwire vcc_src vcc supply_wire
xground vss_in vss1 vss2 vss3 vss_out rf_ground

* the three drawn stages and the rest of the rf path
xstage1 vcc1 vss1 b1 e1 c1 vb1 rcas1 rdec1 hbt_stage1
xstage2 vcc2 vss2 b2 e2 c2 vb2 rcas2 rdec2 hbt_stage2
xstage3 vcc3 vss3 b3 e3 c3 vb3 rcas3 rdec3 hbt_stage3
xnet in out vcc vss_in vss1 vss2 vss3 vss_out vcc1 vcc2 vcc3 b1 e1 c1 b2 e2 c2 b3 e3 c3
+ rcas1 rdec1 rcas2 rdec2 rcas3 rdec3 lna_networks

* ptat replica feeds, 500 uA at 27 C
bfeed1 vcc vb1 i=500u*(temper+273.15)/300.15
bfeed2 vcc vb2 i=500u*(temper+273.15)/300.15
bfeed3 vcc vb3 i=500u*(temper+273.15)/300.15

* 50 ohm ports, each referenced at the ground pins beside it
vs1 src1 vss_in dc 0 ac 1
rs1 src1 in 50
rs2 out vss_out 50

.control
set noaskquit
op
let icc_ma = -1000*i(vcc)
print icc_ma
ac lin 17 24g 40g
let s21db = db(2*(v(out) - v(vss_out)))
meas ac s21_32g_db find s21db at=32g
meas ac s21_min_db min s21db
.endc
.end
