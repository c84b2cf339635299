* luaten analog top: rf path, references, trim dacs, comparators and logic buffers

.subckt luaten_analog rf_in rf_out vcc vlogic vss vss_in vss1 vss2 vss3 vss_out iptat
+ code1_0 code1_1 code1_2 code1_3 code1_4 code1_5
+ code2_0 code2_1 code2_2 code2_3 code2_4 code2_5
+ code3_0 code3_1 code3_2 code3_3 code3_4 code3_5
+ cmp_clk cmp1 cmp2 cmp3
+ lscale=1 plane_scale=1 bus_scale=1 return_scale=1 emitter_scale=1 strap_scale=1

* the rf path has ground pins of its own: beside rf_in, two a stage, and beside rf_out
xlna rf_in rf_out vcc vss_in vss1 vss2 vss3 vss_out vb1 vb2 vb3 lna_rf lscale={lscale}
+ plane_scale={plane_scale} bus_scale={bus_scale} return_scale={return_scale}
+ emitter_scale={emitter_scale} strap_scale={strap_scale}
xref vcc vss iptat vgn vt1 vt2 vt3 bias_ref

* stage 1 trim
xdac1 vcc vss vgn d1_0 d1_1 d1_2 d1_3 d1_4 d1_5 vb1 vs1 bias_dac
xcmp1 vlogic vss sclk1 vs1 vt1 cmp1 strongarm
xbuf1_0 d1_0 code1_0 vlogic vss sg13g2_buf_1
xbuf1_1 d1_1 code1_1 vlogic vss sg13g2_buf_1
xbuf1_2 d1_2 code1_2 vlogic vss sg13g2_buf_1
xbuf1_3 d1_3 code1_3 vlogic vss sg13g2_buf_1
xbuf1_4 d1_4 code1_4 vlogic vss sg13g2_buf_1
xbuf1_5 d1_5 code1_5 vlogic vss sg13g2_buf_1
xclk1 sclk1 cmp_clk vlogic vss sg13g2_buf_2

* stage 2 trim
xdac2 vcc vss vgn d2_0 d2_1 d2_2 d2_3 d2_4 d2_5 vb2 vs2 bias_dac
xcmp2 vlogic vss sclk2 vs2 vt2 cmp2 strongarm
xbuf2_0 d2_0 code2_0 vlogic vss sg13g2_buf_1
xbuf2_1 d2_1 code2_1 vlogic vss sg13g2_buf_1
xbuf2_2 d2_2 code2_2 vlogic vss sg13g2_buf_1
xbuf2_3 d2_3 code2_3 vlogic vss sg13g2_buf_1
xbuf2_4 d2_4 code2_4 vlogic vss sg13g2_buf_1
xbuf2_5 d2_5 code2_5 vlogic vss sg13g2_buf_1
xclk2 sclk2 cmp_clk vlogic vss sg13g2_buf_2

* stage 3 trim
xdac3 vcc vss vgn d3_0 d3_1 d3_2 d3_3 d3_4 d3_5 vb3 vs3 bias_dac
xcmp3 vlogic vss sclk3 vs3 vt3 cmp3 strongarm
xbuf3_0 d3_0 code3_0 vlogic vss sg13g2_buf_1
xbuf3_1 d3_1 code3_1 vlogic vss sg13g2_buf_1
xbuf3_2 d3_2 code3_2 vlogic vss sg13g2_buf_1
xbuf3_3 d3_3 code3_3 vlogic vss sg13g2_buf_1
xbuf3_4 d3_4 code3_4 vlogic vss sg13g2_buf_1
xbuf3_5 d3_5 code3_5 vlogic vss sg13g2_buf_1
xclk3 sclk3 cmp_clk vlogic vss sg13g2_buf_2

* wire loads of the long runs between the trim blocks and the core
cw_vgn vgn vss 20f
cw_vb1 vb1 vss 10f
cw_vb2 vb2 vss 10f
cw_vb3 vb3 vss 10f
cw_vt1 vt1 vss 10f
cw_vt2 vt2 vss 10f
cw_vt3 vt3 vss 10f
.ends luaten_analog
