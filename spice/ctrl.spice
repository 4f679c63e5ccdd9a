.subckt ctrl clk rst_n en pd cmp code0 code1 code2 code3 code4 code5 code6 code7
+ rst_int chop strobe pd_analog done cal_err vdd vss

.include sg13g2_stdcell.spice

* input bridges
ain [clk rst_n en pd cmp] [dclk drst_n den dpd dcmp] ctrl_in

* controller
actrl [dclk drst_n den dpd dcmp]
+ [dcode7 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0
+  drst_int dchop dstrobe dpd_analog ddone dcal_err] ctrl_logic

* output bridges
aout [dcode0 dcode1 dcode2 dcode3 dcode4 dcode5 dcode6 dcode7
+     drst_int dchop dstrobe dpd_analog ddone dcal_err]
+    [bcode0 bcode1 bcode2 bcode3 bcode4 bcode5 bcode6 bcode7
+     brst_int bchop bstrobe bpd_analog bdone bcal_err] ctrl_out

* kit buffers into the analog
xbuf_code0 code0 bcode0 vdd vss sg13g2_buf_2
xbuf_code1 code1 bcode1 vdd vss sg13g2_buf_2
xbuf_code2 code2 bcode2 vdd vss sg13g2_buf_2
xbuf_code3 code3 bcode3 vdd vss sg13g2_buf_2
xbuf_code4 code4 bcode4 vdd vss sg13g2_buf_2
xbuf_code5 code5 bcode5 vdd vss sg13g2_buf_2
xbuf_code6 code6 bcode6 vdd vss sg13g2_buf_2
xbuf_code7 code7 bcode7 vdd vss sg13g2_buf_2
xbuf_rst_int rst_int brst_int vdd vss sg13g2_buf_4
xbuf_chop chop bchop vdd vss sg13g2_buf_4
xbuf_strobe strobe bstrobe vdd vss sg13g2_buf_4
xbuf_pd_analog pd_analog bpd_analog vdd vss sg13g2_buf_4
xbuf_done done bdone vdd vss sg13g2_buf_2
xbuf_cal_err cal_err bcal_err vdd vss sg13g2_buf_2

.model ctrl_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model ctrl_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=100p t_fall=100p input_load=1f
.model ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/ctrl/cal_ctrl.vvp"]

.ends
