* Calibration logic in Icarus through d_cosim

* bridges at Va with 10 ps edges, into kit buffers on the macro supply
* Set the d_cosim output delay to 100 ps for the logic's clock-to-output. Its default of 1 ns
* moves CODE, RRD and ACC_EN a nanosecond after their edge and hides a reset that lands near
* one. At 10 ps ngspice stopped with a time reversal in the Icarus shim at ss_cold.
.model cal_logic d_cosim simulation="ivlng" delay=100p sim_args=["$ROOT/build/rtl/cal_ctrl_cosim.vvp"]
.model to_logic adc_bridge in_low={va/2} in_high={va/2} rise_delay=10p fall_delay=10p
.model from_logic dac_bridge out_low=0 out_high={va} t_rise=10p t_fall=10p
Ato_logic [cal_bypass rq rst_n clk] [d_bypass d_rq d_rst_n d_clk] to_logic
Acal [d_bypass d_rq d_rst_n d_clk] [d_fail d_ready d_acc_en d_rrd d_code2 d_code1 d_code0] cal_logic
Afrom_logic [d_fail d_ready d_acc_en d_rrd d_code2 d_code1 d_code0] [l_fail l_ready l_acc_en l_rrd l_code2 l_code1 l_code0] from_logic
Xbuf_fail cal_fail l_fail va 0 sg13g2_buf_1
Xbuf_ready ready l_ready va 0 sg13g2_buf_1
Xbuf_acc acc_en l_acc_en va 0 sg13g2_buf_1
Xbuf_rrd rrd l_rrd va 0 sg13g2_buf_1
Xbuf_c2 code2 l_code2 va 0 sg13g2_buf_1
Xbuf_c1 code1 l_code1 va 0 sg13g2_buf_1
Xbuf_c0 code0 l_code0 va 0 sg13g2_buf_1
