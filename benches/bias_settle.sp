bias chain settling, iptat start-up and one code step

.include header.spice
.include cells.spice
.options method=gear reltol=1e-4

.param t_iptat=0.2u t_step=4u t_stop=4.5u

* supplies, ptat reference switched on with a 50 ns edge
vvcc vcc 0 {vdd}
iptat_src 0 ptat_src pwl(0 0 {t_iptat} 0 {t_iptat + 50n} {10u*(celsius + 273.15)/300.15})
vipt ptat_src iptat 0

xref vcc 0 iptat vgn vt1 vt2 vt3 bias_ref
xdac vcc 0 vgn d0 d1 d2 d3 d4 d5 vb vs bias_dac

* code 32, then 48 at t_step
vd0 d0 0 0
vd1 d1 0 0
vd2 d2 0 0
vd3 d3 0 0
vd4 d4 0 pwl(0 0 {t_step} 0 {t_step + 100p} {vlogic})
vd5 d5 0 {vlogic}

* replica under its cascode
xqcas vb cas_base rep_top 0 npn13G2 Nx=1
vrep rep_top rep_col 0
xqrep rep_col rep_base rep_emit 0 npn13G2 Nx=1
xremit rep_emit 0 0 rsil w=10u l=1u m=1 b=0
vcas cas_src 0 {vdd - 0.05}
xrcas cas_src cas_base 0 rppd w=1u l=7.47u m=1 b=0
ccas cas_base 0 1p

* replica base feed, 8 x 2 kohm
xrb1 vb rb1 0 rppd w=1u l=7.47u m=1 b=0
xrb2 rb1 rb2 0 rppd w=1u l=7.47u m=1 b=0
xrb3 rb2 rb3 0 rppd w=1u l=7.47u m=1 b=0
xrb4 rb3 rb4 0 rppd w=1u l=7.47u m=1 b=0
xrb5 rb4 rb5 0 rppd w=1u l=7.47u m=1 b=0
xrb6 rb5 rb6 0 rppd w=1u l=7.47u m=1 b=0
xrb7 rb6 rb7 0 rppd w=1u l=7.47u m=1 b=0
xrb8 rb7 rep_base 0 rppd w=1u l=7.47u m=1 b=0

* rf device copying the replica vbe
xrrf vb rf_base 0 rppd w=1u l=7.47u m=1 b=0
xqrf vcc rf_base 0 0 npn13G2 Nx=8
cvb vb 0 6p

.save v(vgn) v(vs) v(vt1) v(vb) i(vrep)
.csparam t_iptat={t_iptat}
.csparam t_step={t_step}
.csparam t_stop={t_stop}

.control
tran 0.5n 4.5u 0 2n

* settling time is the last sample outside a 0.1% band
meas tran vgn_final find v(vgn) at=3.99u
let vgn_out = (abs(v(vgn)/vgn_final - 1) gt 1e-3) * (time lt 3.99u) * time
let vgn_settle_us = 1e6*(vecmax(vgn_out) - t_iptat)

meas tran vs_before find v(vs) at=3.99u
meas tran vs_final find v(vs) at=4.49u
let vs_out = (abs(v(vs)/vs_final - 1) gt 1e-3) * (time gt t_step) * time
let vs_settle_ns = 1e9*(vecmax(vs_out) - t_step)
meas tran irep_final find i(vrep) at=4.49u
meas tran vgn_min min v(vgn) from=4u to=4.1u
let vgn_dip_mv = 1e3*(vgn_min - vgn_final)

print vgn_final vgn_settle_us vgn_dip_mv vs_before vs_final vs_settle_ns irep_final
.endc

.end
