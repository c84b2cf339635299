luaten calibration pass, whole circuit with the search logic co-simulated

.include header.spice
.include cells.spice
.include spice/lna_rf.spice
.include spice/luaten_analog.spice
.include spice/cal_sar_cosim.spice

.param tclk=20n t_reset=0.5u t_enable=2.5u
.param t_stop={t_enable + 121*tclk}
.csparam t_stop={t_stop}
.csparam tclk={tclk}
.csparam vdd_level={vdd}
.csparam vlogic_level={vlogic}

* supplies and reference
* supplies and iptat start settled from the operating point, because a supply ramp
* stalls the solver on the HBT self-heating node near zero current
vvcc vcc_src 0 {vdd}
vvlogic vlogic_src 0 {vlogic}

* supply wires to the pads, 0.5 nH and 0.2 ohm each
rwire_vcc vcc_src vcc_wire 0.2
lwire_vcc vcc_wire vcc 0.5n
rwire_vlogic vlogic_src vlogic_wire 0.2
lwire_vlogic vlogic_wire vlogic 0.5n
iptat_src 0 ptat_src {10u*(celsius + 273.15)/300.15}
rptat_leak ptat_src 0 10meg
vipt ptat_src iptat 0

* clock, reset and enable through 50 ohm
vclk clk_src 0 pulse(0 {vlogic} {tclk/2} 100p 100p {tclk/2 - 100p} {tclk})
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 {t_reset} 0 {t_reset + 1n} {vlogic})
rrst rst_src rst_n 50
ven enable_src 0 pwl(0 0 {t_enable} 0 {t_enable + 1n} {vlogic})
renable enable_src enable 50

* rf ports terminated
rin rf_in 0 50
rout rf_out 0 50

xana rf_in rf_out vcc vlogic 0 iptat
+ code1_0 code1_1 code1_2 code1_3 code1_4 code1_5
+ code2_0 code2_1 code2_2 code2_3 code2_4 code2_5
+ code3_0 code3_1 code3_2 code3_3 code3_4 code3_5
+ cmp_clk cmp1 cmp2 cmp3 luaten_analog

xsar clk rst_n enable cmp1 cmp2 cmp3
+ code1_0 code1_1 code1_2 code1_3 code1_4 code1_5
+ code2_0 code2_1 code2_2 code2_3 code2_4 code2_5
+ code3_0 code3_1 code3_2 code3_3 code3_4 code3_5
+ cmp_clk done cal_sar_digital

.control
save v(done) v(enable) i(vvcc) i(vvlogic) i(vipt) v(xana.vb1) v(xana.vb2) v(xana.vb3)
+ @q.xana.xlna.xcore.xqr1.qnpn13g2[ic] @q.xana.xlna.xcore.xqr2.qnpn13g2[ic] @q.xana.xlna.xcore.xqr3.qnpn13g2[ic]
+ v(code1_0) v(code1_1) v(code1_2) v(code1_3) v(code1_4) v(code1_5)
+ v(code2_0) v(code2_1) v(code2_2) v(code2_3) v(code2_4) v(code2_5)
+ v(code3_0) v(code3_1) v(code3_2) v(code3_3) v(code3_4) v(code3_5)
tran 200p $&t_stop 0 1n

let t_end = t_stop
let t_window = t_end - 2*tclk
let half = vlogic_level/2
let t_read = t_end - tclk/2
meas tran t_enable_edge when v(enable)=$&half rise=1
meas tran t_done when v(done)=$&half rise=1
let first_edge = tclk/2 + 50p
let cycles = floor((t_done - first_edge)/tclk) - floor((t_enable_edge - first_edge)/tclk)
print cycles

meas tran iptat_in avg i(vipt) from=$&t_window to=$&t_end
meas tran replica1 avg @q.xana.xlna.xcore.xqr1.qnpn13g2[ic] from=$&t_window to=$&t_end
meas tran replica2 avg @q.xana.xlna.xcore.xqr2.qnpn13g2[ic] from=$&t_window to=$&t_end
meas tran replica3 avg @q.xana.xlna.xcore.xqr3.qnpn13g2[ic] from=$&t_window to=$&t_end
meas tran supply_rf avg i(vvcc) from=$&t_window to=$&t_end
meas tran supply_logic avg i(vvlogic) from=$&t_window to=$&t_end
let power_mw = -1000*(supply_rf*vdd_level + supply_logic*vlogic_level)
print power_mw

meas tran bit1_0 find v(code1_0) at=$&t_read
meas tran bit1_1 find v(code1_1) at=$&t_read
meas tran bit1_2 find v(code1_2) at=$&t_read
meas tran bit1_3 find v(code1_3) at=$&t_read
meas tran bit1_4 find v(code1_4) at=$&t_read
meas tran bit1_5 find v(code1_5) at=$&t_read
meas tran bit2_0 find v(code2_0) at=$&t_read
meas tran bit2_1 find v(code2_1) at=$&t_read
meas tran bit2_2 find v(code2_2) at=$&t_read
meas tran bit2_3 find v(code2_3) at=$&t_read
meas tran bit2_4 find v(code2_4) at=$&t_read
meas tran bit2_5 find v(code2_5) at=$&t_read
meas tran bit3_0 find v(code3_0) at=$&t_read
meas tran bit3_1 find v(code3_1) at=$&t_read
meas tran bit3_2 find v(code3_2) at=$&t_read
meas tran bit3_3 find v(code3_3) at=$&t_read
meas tran bit3_4 find v(code3_4) at=$&t_read
meas tran bit3_5 find v(code3_5) at=$&t_read
.endc

.end
