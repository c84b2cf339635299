* cal_sar in icarus through d_cosim, with bridges at vlogic

.subckt cal_sar_digital clk rst_n enable cmp1 cmp2 cmp3
+ code1_0 code1_1 code1_2 code1_3 code1_4 code1_5
+ code2_0 code2_1 code2_2 code2_3 code2_4 code2_5
+ code3_0 code3_1 code3_2 code3_3 code3_4 code3_5
+ cmp_clk done

* inputs
ain [clk rst_n enable cmp3 cmp2 cmp1]
+ [d_clk d_rst_n d_enable d_cmp3 d_cmp2 d_cmp1] to_digital

* vectors go to ivlng msb first, in port declaration order
alogic [d_clk d_rst_n d_enable d_cmp3 d_cmp2 d_cmp1]
+ [d_code1_5 d_code1_4 d_code1_3 d_code1_2 d_code1_1 d_code1_0
+  d_code2_5 d_code2_4 d_code2_3 d_code2_2 d_code2_1 d_code2_0
+  d_code3_5 d_code3_4 d_code3_3 d_code3_2 d_code3_1 d_code3_0
+  d_cmp_clk d_done] cal_sar_vvp

* outputs
aout [d_code1_5 d_code1_4 d_code1_3 d_code1_2 d_code1_1 d_code1_0
+  d_code2_5 d_code2_4 d_code2_3 d_code2_2 d_code2_1 d_code2_0
+  d_code3_5 d_code3_4 d_code3_3 d_code3_2 d_code3_1 d_code3_0
+  d_cmp_clk d_done]
+ [code1_5 code1_4 code1_3 code1_2 code1_1 code1_0
+  code2_5 code2_4 code2_3 code2_2 code2_1 code2_0
+  code3_5 code3_4 code3_3 code3_2 code3_1 code3_0
+  cmp_clk done] to_analog

* ngspice lowercases sim_args, so the bench links build/cal_sar.vvp into its run folder under this name
.model cal_sar_vvp d_cosim simulation="ivlng" sim_args=["cal_sar.vvp"] delay=200p

.model to_digital adc_bridge in_low={vlogic/2} in_high={vlogic/2} rise_delay=10p fall_delay=10p
.model to_analog dac_bridge out_low=0 out_high={vlogic} out_undef={vlogic/2}
+ t_rise=100p t_fall=100p input_load=1f
.ends cal_sar_digital
