bias chain dc, code sweep of one trim dac into a replica load

.include header.spice
.include cells.spice
.options method=gear reltol=1e-4

.csparam vlogic_level={vlogic}

* supplies and ptat reference
vvcc vcc 0 {vdd}
iptat_src 0 ptat_src {10u*(celsius + 273.15)/300.15}
vipt ptat_src iptat 0

* an ideal current into the diode can throw newton off at fast_cold
.nodeset v(iptat)=1 v(vgn)=1

xref vcc 0 iptat vgn vt1 vt2 vt3 bias_ref
xdac vcc 0 vgn d0 d1 d2 d3 d4 d5 vb vs bias_dac

* code as a swept voltage, split into ideal bit levels
vcode code 0 0
bd0 d0 0 v = {vlogic}*(floor(v(code)/1 + 0.01) - 2*floor(v(code)/2 + 0.005))
bd1 d1 0 v = {vlogic}*(floor(v(code)/2 + 0.005) - 2*floor(v(code)/4 + 0.0025))
bd2 d2 0 v = {vlogic}*(floor(v(code)/4 + 0.0025) - 2*floor(v(code)/8 + 0.00125))
bd3 d3 0 v = {vlogic}*(floor(v(code)/8 + 0.00125) - 2*floor(v(code)/16 + 0.000625))
bd4 d4 0 v = {vlogic}*(floor(v(code)/16 + 0.000625) - 2*floor(v(code)/32 + 0.0003125))
bd5 d5 0 v = {vlogic}*floor(v(code)/32 + 0.0003125)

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

.save v(vs) v(vt1) v(vb) v(vgn) i(vrep) i(vipt) i(vvcc)
.save @n.xdac.xmmaster.nsg13_hv_pmos[ids] @n.xdac.xmsense.nsg13_hv_pmos[ids] @n.xdac.xmvb.nsg13_hv_pmos[ids]
.save @n.xref.xmtarget.nsg13_hv_nmos[ids] @n.xref.xmvt1.nsg13_hv_pmos[ids]
.save @n.xdac.xmvb.nsg13_hv_pmos[vds] @n.xdac.xmvb.nsg13_hv_pmos[vdss]
.save @n.xdac.xmsense.nsg13_hv_pmos[vds] @n.xdac.xmsense.nsg13_hv_pmos[vdss]
.save @n.xdac.xmoffset.nsg13_hv_nmos[vds] @n.xdac.xmoffset.nsg13_hv_nmos[vdss]
.save @n.xdac.xmbit5.nsg13_hv_nmos[vds] @n.xdac.xmbit5.nsg13_hv_nmos[vdss]
.save @n.xdac.xmbit0_a.nsg13_hv_nmos[vds] @n.xdac.xmbit0_a.nsg13_hv_nmos[vdss]
.save @n.xref.xmtarget.nsg13_hv_nmos[vds] @n.xref.xmtarget.nsg13_hv_nmos[vdss]

.control
dc vcode 0 63 1

let iptat = i(vipt)
let irep = i(vrep)
let diff = v(vs) - v(vt1)
let margin_vb = abs(@n.xdac.xmvb.nsg13_hv_pmos[vds]) - abs(@n.xdac.xmvb.nsg13_hv_pmos[vdss])
let margin_sense = abs(@n.xdac.xmsense.nsg13_hv_pmos[vds]) - abs(@n.xdac.xmsense.nsg13_hv_pmos[vdss])
let margin_offset = @n.xdac.xmoffset.nsg13_hv_nmos[vds] - @n.xdac.xmoffset.nsg13_hv_nmos[vdss]
let margin_bit5 = @n.xdac.xmbit5.nsg13_hv_nmos[vds] - @n.xdac.xmbit5.nsg13_hv_nmos[vdss]
let margin_bit0 = @n.xdac.xmbit0_a.nsg13_hv_nmos[vds] - @n.xdac.xmbit0_a.nsg13_hv_nmos[vdss]
let margin_target = @n.xref.xmtarget.nsg13_hv_nmos[vds] - @n.xref.xmtarget.nsg13_hv_nmos[vdss]
let idac = @n.xdac.xmmaster.nsg13_hv_pmos[ids]
let isense = @n.xdac.xmsense.nsg13_hv_pmos[ids]
let ivb = @n.xdac.xmvb.nsg13_hv_pmos[ids]

* codes 0, 32 and 63
meas dc irep_code0 find irep at=0
meas dc irep_code32 find irep at=32
meas dc irep_code63 find irep at=63
meas dc iptat_ua find iptat at=32
meas dc vs_code32 find v(vs) at=32
meas dc vt_code32 find v(vt1) at=32
meas dc vb_code32 find v(vb) at=32
meas dc vgn_v find v(vgn) at=32
meas dc idac_code32 find idac at=32
meas dc isense_code32 find isense at=32
meas dc ivb_code32 find ivb at=32
meas dc itarget find @n.xref.xmtarget.nsg13_hv_nmos[ids] at=32
meas dc ivt find @n.xref.xmvt1.nsg13_hv_pmos[ids] at=32
let target_ua = itarget*1e6
let vt_ua = ivt*1e6

* crossing, the search keeps the last code with vs below vt
meas dc code_cross when diff=0 cross=1
let code_found = floor(code_cross)
meas dc irep_found find irep at=$&code_found
meas dc iptat_found find iptat at=$&code_found
let replica_error_pct = 100*(irep_found/(50*iptat_found) - 1)

* headroom at codes 32 and 63
meas dc margin_vb_code32 find margin_vb at=32
meas dc margin_vb_code63 find margin_vb at=63
meas dc margin_sense_code63 find margin_sense at=63
meas dc margin_offset_code63 find margin_offset at=63
meas dc margin_bit5_code63 find margin_bit5 at=63
meas dc margin_bit0_code63 find margin_bit0 at=63
meas dc margin_target find margin_target at=32
meas dc vb_code63 find v(vb) at=63

let irep_code0_ua = irep_code0*1e6
let irep_code32_ua = irep_code32*1e6
let irep_code63_ua = irep_code63*1e6
let idac_code32_ua = idac_code32*1e6
let sense_ratio = isense_code32/idac_code32
let vb_ratio = ivb_code32/idac_code32
print irep_code0_ua irep_code32_ua irep_code63_ua vs_code32 vt_code32 code_cross code_found replica_error_pct
print sense_ratio vb_ratio idac_code32_ua target_ua vt_ua vgn_v vb_code32 vb_code63
print margin_vb_code32 margin_vb_code63 margin_sense_code63 margin_offset_code63 margin_bit5_code63 margin_bit0_code63 margin_target
.endc

.end
