Model parameters: clock to read wordlines and sense enable to DOUT, reads of rows 4 and 5

.include @HEADER@
.include @NETLIST@

* supplies
VVMAX vmax 0 {vdd}
VVA va 0 {va}
VVAA vaa 0 {va}
VBENCH vbench 0 {va}

* clock, a read of row 4 holding 0 at 2 ns and of row 5 holding 1 at 22 ns
* Both read at code 7, so each sense output has settled long before SAE. The first read
* sets DOUT low, which an initial condition on the flop output alone does not do.
VCLK_SRC clk_src 0 pulse(0 {va} 2n 100p 100p 9.9n 20n)
VHI hi_src 0 {va}
VA0_SRC addr0_src 0 pwl(0 0 2.2n 0 2.3n {va})
Xbuf_clk clk clk_src vbench 0 sg13g2_buf_4
Xbuf_me me hi_src vbench 0 sg13g2_buf_1
Xbuf_we we 0 vbench 0 sg13g2_buf_1
Xbuf_a0 addr0 addr0_src vbench 0 sg13g2_buf_1
Xbuf_a1 addr1 0 vbench 0 sg13g2_buf_1
Xbuf_a2 addr2 hi_src vbench 0 sg13g2_buf_1
Xbuf_a3 addr3 0 vbench 0 sg13g2_buf_1
Xbuf_d0 din0 0 vbench 0 sg13g2_buf_1
Xbuf_drest din_rest 0 vbench 0 sg13g2_buf_2

* calibration outputs held as after calibration
Xbuf_acc acc_en hi_src va 0 sg13g2_buf_1
Xbuf_rrd rrd 0 va 0 sg13g2_buf_1
Xbuf_c2 code2 hi_src va 0 sg13g2_buf_1
Xbuf_c1 code1 hi_src va 0 sg13g2_buf_1
Xbuf_c0 code0 hi_src va 0 sg13g2_buf_1

* control and row decoder, with the blocks they drive in a read
Xcontrol clk me we addr0 addr1 addr2 addr3
+ din0 din_rest din_rest din_rest din_rest din_rest din_rest din_rest din_rest din_rest din_rest din_rest din_rest din_rest din_rest din_rest
+ acc_en rrd code0 code1 code2 sae wwl_done
+ pa0 pa1 pa2 pa3 pb0 pb1 pb2 pb3 rd_ph wr_ph rrd_l code_l0 code_l1 code_l2 pre_n wr_en sae_d
+ din_l0 din_l1 din_l2 din_l3 din_l4 din_l5 din_l6 din_l7 din_l8 din_l9 din_l10 din_l11 din_l12 din_l13 din_l14 din_l15 va 0 control
Xdecoder pa0 pa1 pa2 pa3 pb0 pb1 pb2 pb3 rd_ph wr_ph rrd_l
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 rrwl
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 wwl_done va vmax 0 row_decoder
Xdelay rrwl code_l0 code_l1 code_l2 sae va 0 delay_line
Xreplica rrwl pre_n sae rrbl rq va 0 replica_column
Xcolumn wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ pre_n sae_d wr_en din_l0 dout rbl wbl wblb va vaa 0 data_column

* user register on DOUT
Xload dout_q dout vbench 0 sg13g2_buf_1
Cdout dout 0 5f

* row 5 loads and data, RRWL and the dummy row as at the top level
.include $ROOT/benches/read_row5.inc
Crrwl rrwl 0 {c_rrwl}
Cwwl_done wwl_done 0 {c_wwl}

* the other fifteen columns on the shared control nets
XMPRE_N_P va pre_n va va sg13_lv_pmos w=4.50u l=0.13u ng=15
XMSAE_D_N 0 sae_d 0 0 sg13_lv_nmos w=9.00u l=0.13u ng=15
XMSAE_D_P va sae_d va va sg13_lv_pmos w=12.0u l=0.13u ng=15
XMWR_EN_N 0 wr_en 0 0 sg13_lv_nmos w=48.0u l=0.13u ng=60
XMWR_EN_P va wr_en va va sg13_lv_pmos w=15.0u l=0.13u ng=30

.control
set num_threads=1
save clk rwl5 rrwl sae sae_d dout
tran 20p 31.5n
let half = @vva[dc] / 2
set half = "$&half"
meas tran dout_first find v(dout) at=21n
meas tran t_wl trig v(clk) val=$half rise=2 targ v(rwl5) val=$half rise=1
meas tran t_rrwl trig v(clk) val=$half rise=2 targ v(rrwl) val=$half rise=2
meas tran t_out trig v(sae) val=$half rise=2 targ v(dout) val=$half rise=1 td=21n
meas tran t_sae_d trig v(sae) val=$half rise=2 targ v(sae_d) val=$half rise=2
.endc
.end
