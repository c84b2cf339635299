* whole circuit with the search logic, for the calibration and start-up passes

.param iptat_level={10u*(celsius + 273.15)/300.15}

* supplies settled from the operating point, or rising from zero with a time constant of a fifth
* of t_supply; a rise faster than about 1 us stalls the solver on a cold replica cascode at slow_cold
.param supply_start={t_supply > 0 ? 0 : 1}
vvcc vcc_src 0 exp({supply_start*vdd} {vdd} 0 {max(t_supply, 1n)/5} 1 1)
vvlogic vlogic_src 0 exp({supply_start*vlogic} {vlogic} 0 {max(t_supply, 1n)/5} 1 1)

* supply wires and ground bumps, with their inductances scaled by package_scale
xpackage vcc_src vcc vlogic_src vlogic vss vss_in vss1 vss2 vss3 vss_out package lscale={package_scale}
* iptat present from the operating point, or rising from zero at t_iptat over t_iptat_rise
.param iptat_start={t_supply > 0 || t_iptat > 0 ? 0 : iptat_level}
iptat_src 0 ptat_src pwl(0 {iptat_start} {max(t_iptat, 1p)} {iptat_start} {max(t_iptat, 1p) + t_iptat_rise} {iptat_level})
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
rin rf_in vss_in 50
rout rf_out vss_out 50

xana rf_in rf_out vcc vlogic vss vss_in vss1 vss2 vss3 vss_out iptat
+ code1_0 code1_1 code1_2 code1_3 code1_4 code1_5
+ code2_0 code2_1 code2_2 code2_3 code2_4 code2_5
+ code3_0 code3_1 code3_2 code3_3 code3_4 code3_5
+ cmp_clk cmp1 cmp2 cmp3 luaten_analog lscale={package_scale}

xsar clk rst_n enable cmp1 cmp2 cmp3
+ code1_0 code1_1 code1_2 code1_3 code1_4 code1_5
+ code2_0 code2_1 code2_2 code2_3 code2_4 code2_5
+ code3_0 code3_1 code3_2 code3_3 code3_4 code3_5
+ cmp_clk done cal_sar_digital
