sinew-boost write-wordline timing bench: control, row decoder and level shifters, one write to row 0

* supplies; the bench's own drivers sit on VBENCH
VVMAX vmax 0 {vdd}
VVA va 0 {va}
VBENCH vbench 0 {va}

* clock and static inputs through kit buffers: a write of zeros to row 0, calibration done
VCLK_SRC clk_src 0 pulse(0 {va} 20n 100p 100p 9.9n 20n)
VHIGH_SRC high_src 0 {va}
Xbuf_clk clk clk_src vbench 0 sg13g2_buf_4
Xbuf_high high high_src vbench 0 sg13g2_buf_2
Xbuf_low low 0 vbench 0 sg13g2_buf_2

* control and decoder
Xcontrol clk high high low low low low low low low low low low low low low low low low low low low low high low low low low low wwl_done
+ pa0 pa1 pa2 pa3 pb0 pb1 pb2 pb3 rd_ph wr_ph rrd_l code_l0 code_l1 code_l2 pre_n wr_en sae_d din_l0 din_l1 din_l2 din_l3 din_l4 din_l5 din_l6 din_l7 din_l8 din_l9 din_l10 din_l11 din_l12 din_l13 din_l14 din_l15 va 0 control
Xdecoder pa0 pa1 pa2 pa3 pb0 pb1 pb2 pb3 rd_ph wr_ph rrd_l rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 rrwl wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 wwl_done va vmax 0 row_decoder

* row 0 with its 16 cells, and the gate and wire estimates of the other loads
.include $ROOT/benches/row_loads.inc

.control
set num_threads=1
save clk wwl0 wwl1 wwl_done wr_en
tran 0.1n 40n

* time the write wordline against the clock pin
let clock_half = @vva[dc] / 2
let wwl_high = 0.9 * @vvmax[dc]
let wwl_low = 0.1 * @vvmax[dc]
meas tran clk_to_wwl trig v(clk) val=$&clock_half rise=1 targ v(wwl0) val=$&wwl_high rise=1
meas tran wwl_fall trig v(clk) val=$&clock_half fall=1 td=25n targ v(wwl0) val=$&wwl_low fall=1
let clk_to_wwl_ns = clk_to_wwl * 1e9
let wwl_fall_ns = wwl_fall * 1e9
echo "clk_to_wwl_ns = $&clk_to_wwl_ns"
echo "wwl_fall_ns = $&wwl_fall_ns"
.endc
.end
