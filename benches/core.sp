rf path around the drawn hbt_core: S21 at 32 GHz with ptat replica feeds

* supply through its wire to the pad, 0.5 nH and 0.2 ohm
vcc vcc_src 0 {vdd}
rwire vcc_src vcc_wire 0.2
lwire vcc_wire vcc 0.5n

xcore vcc 0 b1 e1 c1 vb1 b2 e2 c2 vb2 b3 e3 c3 vb3 hbt_core

* the rest of the rf path, outside the core
xnet in out vcc 0 b1 e1 c1 b2 e2 c2 b3 e3 c3 lna_networks

* ptat replica feeds, 500 uA at 27 C
bfeed1 vcc vb1 i=500u*(temper+273.15)/300.15
bfeed2 vcc vb2 i=500u*(temper+273.15)/300.15
bfeed3 vcc vb3 i=500u*(temper+273.15)/300.15

* 50 ohm ports
vs1 src1 0 dc 0 ac 1
rs1 src1 in 50
rs2 out 0 50

.control
set noaskquit
op
let icc_ma = -1000*i(vcc)
print icc_ma
ac lin 17 24g 40g
let s21db = db(2*v(out))
meas ac s21_32g_db find s21db at=32g
meas ac s21_min_db min s21db
.endc
.end
