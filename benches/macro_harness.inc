* Macro harness: input drivers, calibration logic and DOUT loads

* clock, reset and inputs through kit buffers with real edges
VCLK_SRC clk_src 0 pulse(0 {va} 20n 100p 100p 9.9n 20n)
VRST_SRC rst_src 0 pwl(0 0 50n 0 50.1n {va})
Xbuf_clk clk clk_src vbench 0 sg13g2_buf_4
Xbuf_rst rst_n rst_src vbench 0 sg13g2_buf_1
Xbuf_me me me_src vbench 0 sg13g2_buf_1
Xbuf_we we we_src vbench 0 sg13g2_buf_1
Xbuf_a0 addr0 addr0_src vbench 0 sg13g2_buf_1
Xbuf_a1 addr1 addr1_src vbench 0 sg13g2_buf_1
Xbuf_a2 addr2 addr2_src vbench 0 sg13g2_buf_1
Xbuf_a3 addr3 addr3_src vbench 0 sg13g2_buf_1
Xbuf_d0 din0 din0_src vbench 0 sg13g2_buf_1
Xbuf_d1 din1 din1_src vbench 0 sg13g2_buf_1
Xbuf_d2 din2 din2_src vbench 0 sg13g2_buf_1
Xbuf_d3 din3 din3_src vbench 0 sg13g2_buf_1
Xbuf_d4 din4 din4_src vbench 0 sg13g2_buf_1
Xbuf_d5 din5 din5_src vbench 0 sg13g2_buf_1
Xbuf_d6 din6 din6_src vbench 0 sg13g2_buf_1
Xbuf_d7 din7 din7_src vbench 0 sg13g2_buf_1
Xbuf_d8 din8 din8_src vbench 0 sg13g2_buf_1
Xbuf_d9 din9 din9_src vbench 0 sg13g2_buf_1
Xbuf_d10 din10 din10_src vbench 0 sg13g2_buf_1
Xbuf_d11 din11 din11_src vbench 0 sg13g2_buf_1
Xbuf_d12 din12 din12_src vbench 0 sg13g2_buf_1
Xbuf_d13 din13 din13_src vbench 0 sg13g2_buf_1
Xbuf_d14 din14 din14_src vbench 0 sg13g2_buf_1
Xbuf_d15 din15 din15_src vbench 0 sg13g2_buf_1

* macro with its calibration logic, bypass off
* The top views are included here so that the drawn column inside them is simulated.
VBYPASS cal_bypass 0 0
.include $ROOT/cells/sinew_boost.sp
.include $ROOT/cells/sinew_boost_macro.sp
Xmacro clk rst_n me we addr0 addr1 addr2 addr3
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ cal_bypass
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ ready cal_fail code0 code1 code2 va vaa vmax 0 sinew_boost_macro

* user registers on DOUT: a kit buffer input plus 5 fF each
Xload0 dout_q0 dout0 vbench 0 sg13g2_buf_1
Xload1 dout_q1 dout1 vbench 0 sg13g2_buf_1
Xload2 dout_q2 dout2 vbench 0 sg13g2_buf_1
Xload3 dout_q3 dout3 vbench 0 sg13g2_buf_1
Xload4 dout_q4 dout4 vbench 0 sg13g2_buf_1
Xload5 dout_q5 dout5 vbench 0 sg13g2_buf_1
Xload6 dout_q6 dout6 vbench 0 sg13g2_buf_1
Xload7 dout_q7 dout7 vbench 0 sg13g2_buf_1
Xload8 dout_q8 dout8 vbench 0 sg13g2_buf_1
Xload9 dout_q9 dout9 vbench 0 sg13g2_buf_1
Xload10 dout_q10 dout10 vbench 0 sg13g2_buf_1
Xload11 dout_q11 dout11 vbench 0 sg13g2_buf_1
Xload12 dout_q12 dout12 vbench 0 sg13g2_buf_1
Xload13 dout_q13 dout13 vbench 0 sg13g2_buf_1
Xload14 dout_q14 dout14 vbench 0 sg13g2_buf_1
Xload15 dout_q15 dout15 vbench 0 sg13g2_buf_1
Cdout0 dout0 0 5f
Cdout1 dout1 0 5f
Cdout2 dout2 0 5f
Cdout3 dout3 0 5f
Cdout4 dout4 0 5f
Cdout5 dout5 0 5f
Cdout6 dout6 0 5f
Cdout7 dout7 0 5f
Cdout8 dout8 0 5f
Cdout9 dout9 0 5f
Cdout10 dout10 0 5f
Cdout11 dout11 0 5f
Cdout12 dout12 0 5f
Cdout13 dout13 0 5f
Cdout14 dout14 0 5f
Cdout15 dout15 0 5f
