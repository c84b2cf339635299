rf path around the drawn hbt_core: S21 at 32 GHz with ptat replica feeds

* supply through its wire to the pad, 0.5 nH and 0.2 ohm
vcc vcc_src 0 {vdd}
rwire vcc_src vcc_wire 0.2
lwire vcc_wire vcc 0.5n

xcore vcc 0 b1 e1 c1 vb1 b2 e2 c2 vb2 b3 e3 c3 vb3 hbt_core

* the rest of the rf path as in spice/lna_rf.spice (networks, coils, shunt feedback),
* less the core wire loads that extraction replaces; sign-off must see hbt_core
* instanced in this deck
xin in b1 0 match_in
xis1 c1 b2 vcc 0 interstage
xis2 c2 b3 vcc 0 interstage
xout c3 out vcc 0 match_out
xle1 coil1 0 coil l=82.3p
xle2 coil2 0 coil l=172.1p
xle3 coil3 0 coil l=140.6p
xfbs2 c2 fbm2 0 rsil w=1u l=100.61u m=1 b=0
xfbp2 fbm2 fbc2 0 rppd w=1u l=0.825u m=1 b=0
xfbc2 fbc2 b2 cap_cmim w=20u l=20u m=1
xfbs3 c3 fbm3 0 rsil w=1u l=116.73u m=1 b=0
xfbp3 fbm3 fbc3 0 rppd w=1u l=0.825u m=1 b=0
xfbc3 fbc3 b3 cap_cmim w=20u l=20u m=1
cw_pad in 0 20f

* emitter path as drawn, which extraction leaves out: 64 Via1 cuts of the npn13G2 cell,
* 20 x 20 cuts of each of Via2 to Via4 on the emitter strap and the spread through them,
* 8 x 8 TopVia1 cuts and 10 um of TopMetal1 8 um wide
* (0.141 + 0.068 + 0.02 + 0.034 + 0.023 ohm)
rpath1 e1 path1 0.285
lpath1 path1 coil1 15p
rpath2 e2 path2 0.285
lpath2 path2 coil2 15p
rpath3 e3 path3 0.285
lpath3 path3 coil3 15p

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
