bias chain dc, code sweep of the trim dacs into the rf path and its replicas

.include header.spice
.include cells.spice
.include spice/lna_rf.spice
.include spice/luaten_analog.spice
.include benches/package.spice
.options method=gear reltol=1e-4

.csparam vlogic_level={vlogic}

* supplies through their wires, ground pins on their bumps, ptat reference
vvcc vcc_src 0 {vdd}
vvlogic vlogic_src 0 {vlogic}
xpackage vcc_src vcc vlogic_src vlogic vss vss_in vss1 vss2 vss3 vss_out package
iptat_src 0 ptat_src {10u*(celsius + 273.15)/300.15}
vipt ptat_src iptat 0

* an ideal current into the diode can throw newton off at fast_cold
.nodeset v(iptat)=1 v(xana.vgn)=1

* the same code on every stage, as a swept voltage split into bit levels
vcode code 0 0
bd0 d0 0 v = {vlogic}*(floor(v(code)/1 + 0.01) - 2*floor(v(code)/2 + 0.005))
bd1 d1 0 v = {vlogic}*(floor(v(code)/2 + 0.005) - 2*floor(v(code)/4 + 0.0025))
bd2 d2 0 v = {vlogic}*(floor(v(code)/4 + 0.0025) - 2*floor(v(code)/8 + 0.00125))
bd3 d3 0 v = {vlogic}*(floor(v(code)/8 + 0.00125) - 2*floor(v(code)/16 + 0.000625))
bd4 d4 0 v = {vlogic}*(floor(v(code)/16 + 0.000625) - 2*floor(v(code)/32 + 0.0003125))
bd5 d5 0 v = {vlogic}*floor(v(code)/32 + 0.0003125)
vstrobe cmp_clk 0 0

rin rf_in vss_in 50
rout rf_out vss_out 50

xana rf_in rf_out vcc vlogic vss vss_in vss1 vss2 vss3 vss_out iptat
+ d0 d1 d2 d3 d4 d5 d0 d1 d2 d3 d4 d5 d0 d1 d2 d3 d4 d5
+ cmp_clk cmp1 cmp2 cmp3 luaten_analog

.save v(code) v(xana.vs1) v(xana.vt1) v(xana.vb1) v(xana.vgn) v(xana.xdac1.sum) v(xana.xref.tgate1) i(vipt)
.save @q.xana.xlna.xstage1.xqr.qnpn13g2[ic] @q.xana.xlna.xstage2.xqr.qnpn13g2[ic] @q.xana.xlna.xstage3.xqr.qnpn13g2[ic]
.save @n.xana.xdac1.xmmaster.nsg13_hv_pmos[ids] @n.xana.xdac1.xmsense.nsg13_hv_pmos[ids] @n.xana.xdac1.xmvb.nsg13_hv_pmos[ids]
.save @n.xana.xref.xmtarget1.nsg13_hv_nmos[ids] @n.xana.xref.xmvt1.nsg13_hv_pmos[ids]
.save @n.xana.xdac1.xmvb.nsg13_hv_pmos[vds] @n.xana.xdac1.xmvb.nsg13_hv_pmos[vdss]
.save @n.xana.xdac1.xmsense.nsg13_hv_pmos[vds] @n.xana.xdac1.xmsense.nsg13_hv_pmos[vdss]
.save @n.xana.xdac1.xmoffset.nsg13_hv_nmos[vds] @n.xana.xdac1.xmoffset.nsg13_hv_nmos[vdss]
.save @n.xana.xdac1.xmoffset_a.nsg13_hv_nmos[vds] @n.xana.xdac1.xmoffset_a.nsg13_hv_nmos[vdss]
.save @n.xana.xdac1.xmbit0_a.nsg13_hv_nmos[vds] @n.xana.xdac1.xmbit0_a.nsg13_hv_nmos[vdss]
.save @n.xana.xdac1.xmbit1_a.nsg13_hv_nmos[vds] @n.xana.xdac1.xmbit1_a.nsg13_hv_nmos[vdss]
.save @n.xana.xdac1.xmbit2.nsg13_hv_nmos[vds] @n.xana.xdac1.xmbit2.nsg13_hv_nmos[vdss]
.save @n.xana.xdac1.xmbit3.nsg13_hv_nmos[vds] @n.xana.xdac1.xmbit3.nsg13_hv_nmos[vdss]
.save @n.xana.xdac1.xmbit4.nsg13_hv_nmos[vds] @n.xana.xdac1.xmbit4.nsg13_hv_nmos[vdss]
.save @n.xana.xdac1.xmbit5.nsg13_hv_nmos[vds] @n.xana.xdac1.xmbit5.nsg13_hv_nmos[vdss]
.save @n.xana.xref.xmtarget1.nsg13_hv_nmos[vds] @n.xana.xref.xmtarget1.nsg13_hv_nmos[vdss]
.save @n.xana.xref.xmvt1.nsg13_hv_pmos[vds] @n.xana.xref.xmvt1.nsg13_hv_pmos[vdss]

.control
dc vcode 0 63 1

let code = v(code)
let iptat = i(vipt)
let irep = @q.xana.xlna.xstage1.xqr.qnpn13g2[ic]
let diff = v(xana.vs1) - v(xana.vt1)
let idac = @n.xana.xdac1.xmmaster.nsg13_hv_pmos[ids]
let isense = @n.xana.xdac1.xmsense.nsg13_hv_pmos[ids]
let ivb = @n.xana.xdac1.xmvb.nsg13_hv_pmos[ids]
let ivt = @n.xana.xref.xmvt1.nsg13_hv_pmos[ids]

* saturation margin of every current source, counted only while its bit is on
let bit0 = floor(code/1 + 0.01) - 2*floor(code/2 + 0.005)
let bit1 = floor(code/2 + 0.005) - 2*floor(code/4 + 0.0025)
let bit2 = floor(code/4 + 0.0025) - 2*floor(code/8 + 0.00125)
let bit3 = floor(code/8 + 0.00125) - 2*floor(code/16 + 0.000625)
let bit4 = floor(code/16 + 0.000625) - 2*floor(code/32 + 0.0003125)
let bit5 = floor(code/32 + 0.0003125)
let margin_bit0 = @n.xana.xdac1.xmbit0_a.nsg13_hv_nmos[vds] - @n.xana.xdac1.xmbit0_a.nsg13_hv_nmos[vdss] + 10*(1 - bit0)
let margin_bit1 = @n.xana.xdac1.xmbit1_a.nsg13_hv_nmos[vds] - @n.xana.xdac1.xmbit1_a.nsg13_hv_nmos[vdss] + 10*(1 - bit1)
let margin_bit2 = @n.xana.xdac1.xmbit2.nsg13_hv_nmos[vds] - @n.xana.xdac1.xmbit2.nsg13_hv_nmos[vdss] + 10*(1 - bit2)
let margin_bit3 = @n.xana.xdac1.xmbit3.nsg13_hv_nmos[vds] - @n.xana.xdac1.xmbit3.nsg13_hv_nmos[vdss] + 10*(1 - bit3)
let margin_bit4 = @n.xana.xdac1.xmbit4.nsg13_hv_nmos[vds] - @n.xana.xdac1.xmbit4.nsg13_hv_nmos[vdss] + 10*(1 - bit4)
let margin_bit5 = @n.xana.xdac1.xmbit5.nsg13_hv_nmos[vds] - @n.xana.xdac1.xmbit5.nsg13_hv_nmos[vdss] + 10*(1 - bit5)
let margin_offset = @n.xana.xdac1.xmoffset.nsg13_hv_nmos[vds] - @n.xana.xdac1.xmoffset.nsg13_hv_nmos[vdss]
let margin_offset_stack = @n.xana.xdac1.xmoffset_a.nsg13_hv_nmos[vds] - @n.xana.xdac1.xmoffset_a.nsg13_hv_nmos[vdss]
let margin_vb = abs(@n.xana.xdac1.xmvb.nsg13_hv_pmos[vds]) - abs(@n.xana.xdac1.xmvb.nsg13_hv_pmos[vdss])
let margin_sense = abs(@n.xana.xdac1.xmsense.nsg13_hv_pmos[vds]) - abs(@n.xana.xdac1.xmsense.nsg13_hv_pmos[vdss])
let margin_target = @n.xana.xref.xmtarget1.nsg13_hv_nmos[vds] - @n.xana.xref.xmtarget1.nsg13_hv_nmos[vdss]
let margin_vt = abs(@n.xana.xref.xmvt1.nsg13_hv_pmos[vds]) - abs(@n.xana.xref.xmvt1.nsg13_hv_pmos[vdss])

let sinks = vector(8)
let sinks[0] = vecmin(margin_bit0)
let sinks[1] = vecmin(margin_bit1)
let sinks[2] = vecmin(margin_bit2)
let sinks[3] = vecmin(margin_bit3)
let sinks[4] = vecmin(margin_bit4)
let sinks[5] = vecmin(margin_bit5)
let sinks[6] = vecmin(margin_offset)
let sinks[7] = vecmin(margin_offset_stack)
let margin_bit0_min = sinks[0]
let margin_bit1_min = sinks[1]
let margin_bit5_min = sinks[5]
let margin_offset_stack_min = sinks[7]
let margin_sinks_min = vecmin(sinks)
let mirrors = vector(2)
let mirrors[0] = vecmin(margin_vb)
let mirrors[1] = vecmin(margin_sense)
let margin_mirrors_min = vecmin(mirrors)
let chain = vector(2)
let chain[0] = vecmin(margin_target)
let chain[1] = vecmin(margin_vt)
let margin_target_min = vecmin(chain)
let both = vector(2)
let both[0] = margin_sinks_min
let both[1] = margin_mirrors_min
let margin_dac_min = vecmin(both)
print margin_bit0_min margin_bit1_min margin_bit5_min margin_offset_stack_min
print margin_sinks_min margin_mirrors_min margin_dac_min margin_target_min

* codes 0, 32 and 63
meas dc irep_code0 find irep at=0
meas dc irep_code32 find irep at=32
meas dc irep_code63 find irep at=63
meas dc iptat_code32 find iptat at=32
meas dc vs_code32 find v(xana.vs1) at=32
meas dc vt_code32 find v(xana.vt1) at=32
meas dc vb_code32 find v(xana.vb1) at=32
meas dc vgn_v find v(xana.vgn) at=32
meas dc vsum_code32 find v(xana.xdac1.sum) at=32
meas dc vtgate find v(xana.xref.tgate1) at=32
meas dc idac_code32 find idac at=32
meas dc itarget find @n.xana.xref.xmtarget1.nsg13_hv_nmos[ids] at=32

* the search keeps the last code whose sense voltage is below its target
meas dc code_cross when diff=0 cross=1
let code_found = floor(code_cross)
meas dc irep_found find irep at=$&code_found
meas dc irep2_found find @q.xana.xlna.xstage2.xqr.qnpn13g2[ic] at=$&code_found
meas dc irep3_found find @q.xana.xlna.xstage3.xqr.qnpn13g2[ic] at=$&code_found
meas dc iptat_found find iptat at=$&code_found
meas dc idac_found find idac at=$&code_found
meas dc isense_found find isense at=$&code_found
meas dc ivb_found find ivb at=$&code_found
meas dc ivt_found find ivt at=$&code_found
meas dc diff_found find diff at=$&code_found
let replica_error_pct = 100*(irep_found/(50*iptat_found) - 1)

* the replica error at the found code as a product of the chain's ratios:
* target sink against 12.5 iptat, sense mirror against the vt mirror, search, vb mirror, base currents
meas dc itarget_found find @n.xana.xref.xmtarget1.nsg13_hv_nmos[ids] at=$&code_found
let target_pct = 100*(itarget_found/(12.5*iptat_found) - 1)
let mirror_pct = 100*(itarget_found*isense_found/(idac_found*ivt_found) - 1)
let search_pct = 100*(isense_found/ivt_found - 1)
let vb_pct = 100*(ivb_found/(4*idac_found) - 1)
let base_pct = 100*(irep_found/ivb_found - 1)
let sense_to_replica = isense_found/irep_found
print code_cross code_found replica_error_pct target_pct mirror_pct search_pct vb_pct base_pct sense_to_replica

let irep_code0_ua = irep_code0*1e6
let irep_code32_ua = irep_code32*1e6
let irep_code63_ua = irep_code63*1e6
let idac_code32_ua = idac_code32*1e6
let target_ua = itarget*1e6
let dac_per_iptat = idac_code32/iptat_code32
let target_per_iptat = itarget/iptat_code32
let replica_found_ua = irep_found*1e6
let replica2_found_ua = irep2_found*1e6
let replica3_found_ua = irep3_found*1e6
print irep_code0_ua irep_code32_ua irep_code63_ua replica_found_ua replica2_found_ua replica3_found_ua
print idac_code32_ua target_ua dac_per_iptat target_per_iptat vs_code32 vt_code32 vgn_v vsum_code32 vtgate vb_code32

* replica at every code, for the frozen codes over temperature
let replica_per_target = irep/(50*iptat)
wrdata replica_codes.txt replica_per_target
.endc

.end
