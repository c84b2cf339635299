luaten calibration pass, whole circuit with the search logic co-simulated

.include header.spice
.include cells.spice
.include spice/lna_rf.spice
.include spice/luaten_analog.spice
.include spice/cal_sar_cosim.spice

* the caller sets t_reset, t_enable, t_supply, t_iptat, t_iptat_rise and trace
.param tclk=20n
.param t_stop={t_enable + 121*tclk}
.csparam t_stop={t_stop}
.csparam tclk={tclk}
.csparam vdd_level={vdd}
.csparam vlogic_level={vlogic}
.csparam trace={trace}

.include benches/package.spice
.include benches/cal_circuit.spice
.param package_scale=1

.control
save v(done) v(enable) i(vvcc) i(vvlogic) i(vipt) v(xana.vb1) v(xana.vb2) v(xana.vb3)
+ @q.xana.xlna.xstage1.xqr.qnpn13g2[ic] @q.xana.xlna.xstage2.xqr.qnpn13g2[ic] @q.xana.xlna.xstage3.xqr.qnpn13g2[ic]
+ v(code1_0) v(code1_1) v(code1_2) v(code1_3) v(code1_4) v(code1_5)
+ v(code2_0) v(code2_1) v(code2_2) v(code2_3) v(code2_4) v(code2_5)
+ v(code3_0) v(code3_1) v(code3_2) v(code3_3) v(code3_4) v(code3_5)
+ v(xana.vs1) v(xana.vt1) v(cmp_clk)
tran 200p $&t_stop 0 1n

if trace
  set wr_singlescale
  set wr_vecnames
  wrdata trace.txt v(xana.vs1) v(xana.vt1) v(cmp_clk) v(enable) v(done) v(code1_0) v(code1_1) v(code1_2) v(code1_3) v(code1_4) v(code1_5)
end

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
meas tran replica1 avg @q.xana.xlna.xstage1.xqr.qnpn13g2[ic] from=$&t_window to=$&t_end
meas tran replica2 avg @q.xana.xlna.xstage2.xqr.qnpn13g2[ic] from=$&t_window to=$&t_end
meas tran replica3 avg @q.xana.xlna.xstage3.xqr.qnpn13g2[ic] from=$&t_window to=$&t_end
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
