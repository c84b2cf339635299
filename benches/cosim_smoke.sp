cal_sar co-simulation smoke test with behavioural comparators

.include spice/cal_sar_cosim.spice

.param vlogic=1.2 tclk=20n
.param t_reset=200n t_enable=500n t_abort={t_enable + 80*tclk} t_restart={t_enable + 90*tclk}
.param t_stop={t_restart + 110*tclk}
.param lsb=5m vs_zero=150m
.csparam vlogic_level={vlogic}
.csparam tclk={tclk}
.csparam t_abort={t_abort}
.csparam t_stop={t_stop}

.options method=gear reltol=1e-4

vvlogic vlogic 0 {vlogic}

* clock through 50 ohm, reset and enable
vclk clk_src 0 pulse(0 {vlogic} {tclk/2} 100p 100p {tclk/2 - 100p} {tclk})
rclk clk_src clk 50
vrst rst_n 0 pwl(0 0 {t_reset} 0 {t_reset + 1n} {vlogic})
ven enable 0 pwl(0 0 {t_enable} 0 {t_enable + 1n} {vlogic} {t_abort} {vlogic} {t_abort + 1n} 0
+ {t_restart} 0 {t_restart + 1n} {vlogic})

* sense voltages rise by one lsb per code step
.func bits(b0, b1, b2, b3, b4, b5) {(b0 + 2*b1 + 4*b2 + 8*b3 + 16*b4 + 32*b5)/vlogic}
bvs1 vs1 0 v={vs_zero + lsb*bits(v(code1_0), v(code1_1), v(code1_2), v(code1_3), v(code1_4), v(code1_5))}
bvs2 vs2 0 v={vs_zero + lsb*bits(v(code2_0), v(code2_1), v(code2_2), v(code2_3), v(code2_4), v(code2_5))}
bvs3 vs3 0 v={vs_zero + lsb*bits(v(code3_0), v(code3_1), v(code3_2), v(code3_3), v(code3_4), v(code3_5))}

* targets half an lsb above codes 23, 50 and 7
vvt1 vt1 0 {vs_zero + 23.5*lsb}
vvt2 vt2 0 {vs_zero + 50.5*lsb}
vvt3 vt3 0 {vs_zero + 7.5*lsb}

* comparators decide on the rising strobe and hold, like the strongarm and its latch
bdiff1 diff1 0 v={v(vs1) > v(vt1) ? vlogic : 0}
bdiff2 diff2 0 v={v(vs2) > v(vt2) ? vlogic : 0}
bdiff3 diff3 0 v={v(vs3) > v(vt3) ? vlogic : 0}
astrobe [cmp_clk diff1 diff2 diff3] [d_strobe d_diff1 d_diff2 d_diff3] bench_in
aflop1 d_diff1 d_strobe null null d_cmp1 null bench_flop
aflop2 d_diff2 d_strobe null null d_cmp2 null bench_flop
aflop3 d_diff3 d_strobe null null d_cmp3 null bench_flop
aback [d_cmp1 d_cmp2 d_cmp3] [cmp1 cmp2 cmp3] bench_out
.model bench_in adc_bridge in_low={vlogic/2} in_high={vlogic/2} rise_delay=10p fall_delay=10p
.model bench_flop d_dff clk_delay=2n set_delay=1n reset_delay=1n ic=0
.model bench_out dac_bridge out_low=0 out_high={vlogic} t_rise=100p t_fall=100p

xsar clk rst_n enable cmp1 cmp2 cmp3
+ code1_0 code1_1 code1_2 code1_3 code1_4 code1_5
+ code2_0 code2_1 code2_2 code2_3 code2_4 code2_5
+ code3_0 code3_1 code3_2 code3_3 code3_4 code3_5
+ cmp_clk done cal_sar_digital

.control
save clk enable done cmp_clk cmp1 cmp2 cmp3 vs1 vs2 vs3
+ code1_0 code1_1 code1_2 code1_3 code1_4 code1_5
+ code2_0 code2_1 code2_2 code2_3 code2_4 code2_5
+ code3_0 code3_1 code3_2 code3_3 code3_4 code3_5
tran 100p $&t_stop 0 500p

let half = vlogic_level/2
let first_edge = tclk/2 + 50p

* cycles from the restart to done
meas tran t_restart_edge when v(enable)=$&half rise=2
meas tran t_done when v(done)=$&half rise=1
let cycles = floor((t_done - first_edge)/tclk) - floor((t_restart_edge - first_edge)/tclk)
print cycles

* codes read back from the sense voltages
let t_before_abort = t_abort - tclk/4
let t_after_abort = t_abort + 4*tclk
let t_end = t_stop - tclk/4
meas tran vs1_before find v(vs1) at=$&t_before_abort
meas tran vs1_after find v(vs1) at=$&t_after_abort
meas tran vs2_after find v(vs2) at=$&t_after_abort
meas tran vs3_after find v(vs3) at=$&t_after_abort
meas tran vs1_end find v(vs1) at=$&t_end
meas tran vs2_end find v(vs2) at=$&t_end
meas tran vs3_end find v(vs3) at=$&t_end
let code1_before_abort = (vs1_before - 150m)/5m
let code1_after_abort = (vs1_after - 150m)/5m
let code2_after_abort = (vs2_after - 150m)/5m
let code3_after_abort = (vs3_after - 150m)/5m
let code1_found = (vs1_end - 150m)/5m
let code2_found = (vs2_end - 150m)/5m
let code3_found = (vs3_end - 150m)/5m
print code1_before_abort code1_after_abort code2_after_abort code3_after_abort
print code1_found code2_found code3_found
.endc

.end
