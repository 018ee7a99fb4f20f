* sinew-boost macro with its calibration logic

.subckt sinew_boost_macro CLK RST_N ME WE ADDR0 ADDR1 ADDR2 ADDR3
+ DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15
+ CAL_BYPASS
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15
+ READY CAL_FAIL CODE0 CODE1 CODE2 VA VAA VMAX VSS

* calibration logic in Icarus through d_cosim, on VA
.include $ROOT/cells/cal_logic.inc

* transistor top
Xcore CLK ME WE ADDR0 ADDR1 ADDR2 ADDR3
+ DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15
+ ACC_EN RRD CODE0 CODE1 CODE2 RQ
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15
+ VA VAA VMAX VSS sinew_boost

.ends sinew_boost_macro
