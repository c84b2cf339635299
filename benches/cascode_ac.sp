bare cascode stage: transfer admittance and ft at 32 GHz

.include header.spice
.include cells.spice

vcc vcc 0 {vdd}
vcas cas 0 {vdd}

* ptat emitter current, 4 mA at 27 C, emitter grounded for ac
ie e 0 dc {4m*(celsius+273.15)/300.15}
ce e 0 1
vbb bdc 0 0.95
lb bdc b 1

* ac drive into the base, collector shorted for ac
vin bin 0 dc 0 ac 1
cin bin b 1
xq1 mid b e 0 npn13G2 Nx=8
xq2 c cas mid 0 npn13G2 Nx=8
lc vcc c 1
vout c cx dc 0
cx cx 0 1

.options method=gear reltol=1e-4
.control
set noaskquit
op
let vce_ce = v(mid) - v(e)
let ic = i(vout)
print vce_ce v(b) v(e)

ac lin 60 1g 60g
let y21 = i(vout)
let y11 = -i(vin)
let y21mag = mag(y21)
let y21db = db(y21)
let cin_f = imag(y11)/(2*pi*frequency)
let ft = mag(y21/y11)*frequency
meas ac y21_32g find y21mag at=32g
meas ac y21db_32g find y21db at=32g
meas ac ft_32g find ft at=32g
meas ac cin_32g find cin_f at=32g
print y21_32g y21db_32g ft_32g cin_32g
.endc
.end
