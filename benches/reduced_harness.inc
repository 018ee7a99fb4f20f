* Reduced macro harness

* clock, reset and inputs through kit buffers with real edges
* Each bench drives va, vaa, vmax, vbench, the *_src sources and cal_bypass itself, so that it
* can ramp the supplies and stop the clock.
Xbuf_clk clk clk_src vbench 0 sg13g2_buf_4
Xbuf_rst rst_n rst_src vbench 0 sg13g2_buf_1
Xbuf_me me me_src vbench 0 sg13g2_buf_1
Xbuf_we we we_src vbench 0 sg13g2_buf_1
Xbuf_a0 addr0 addr0_src vbench 0 sg13g2_buf_1
Xbuf_a1 addr1 addr1_src vbench 0 sg13g2_buf_1
Xbuf_a2 addr2 addr2_src vbench 0 sg13g2_buf_1
Xbuf_a3 addr3 addr3_src vbench 0 sg13g2_buf_1
Xbuf_d0 din0 din0_src vbench 0 sg13g2_buf_1

* hold the other fifteen data inputs low
Xbuf_drest din_rest 0 vbench 0 sg13g2_buf_2

* calibration logic in Icarus through d_cosim
.include $ROOT/cells/cal_logic.inc

* control, row decoder and sense timing as in the top level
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

* data column 0, the only one simulated
Xcolumn wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ pre_n sae_d wr_en din_l0 dout0 rbl0 wbl0 wblb0 va vaa 0 data_column

* user register on DOUT0, a kit buffer input plus 5 fF
Xload0 dout_q0 dout0 vbench 0 sg13g2_buf_1
Cdout0 dout0 0 5f

* wire loads: RRWL and the dummy row as at the top level, and the
* wordline wire of the other fifteen columns; column 0 holds its own lines
.include $ROOT/benches/wire_loads.inc
Crrwl rrwl 0 {c_rrwl}
Cwwl_done wwl_done 0 {c_wwl}
Crwl0 rwl0 0 {c_rwl_others}
Cwwl0 wwl0 0 {c_wwl_others}
Crwl1 rwl1 0 {c_rwl_others}
Cwwl1 wwl1 0 {c_wwl_others}
Crwl2 rwl2 0 {c_rwl_others}
Cwwl2 wwl2 0 {c_wwl_others}
Crwl3 rwl3 0 {c_rwl_others}
Cwwl3 wwl3 0 {c_wwl_others}
Crwl4 rwl4 0 {c_rwl_others}
Cwwl4 wwl4 0 {c_wwl_others}
Crwl5 rwl5 0 {c_rwl_others}
Cwwl5 wwl5 0 {c_wwl_others}
Crwl6 rwl6 0 {c_rwl_others}
Cwwl6 wwl6 0 {c_wwl_others}
Crwl7 rwl7 0 {c_rwl_others}
Cwwl7 wwl7 0 {c_wwl_others}
Crwl8 rwl8 0 {c_rwl_others}
Cwwl8 wwl8 0 {c_wwl_others}
Crwl9 rwl9 0 {c_rwl_others}
Cwwl9 wwl9 0 {c_wwl_others}
Crwl10 rwl10 0 {c_rwl_others}
Cwwl10 wwl10 0 {c_wwl_others}
Crwl11 rwl11 0 {c_rwl_others}
Cwwl11 wwl11 0 {c_wwl_others}
Crwl12 rwl12 0 {c_rwl_others}
Cwwl12 wwl12 0 {c_wwl_others}
Crwl13 rwl13 0 {c_rwl_others}
Cwwl13 wwl13 0 {c_wwl_others}
Crwl14 rwl14 0 {c_rwl_others}
Cwwl14 wwl14 0 {c_wwl_others}
Crwl15 rwl15 0 {c_rwl_others}
Cwwl15 wwl15 0 {c_wwl_others}

* the other fifteen columns on the addressed rows 5 and 10
* Rows 5 and 10 carry the 30 write access gates and 15 read gates as separate devices,
* because one multi-finger device loads a line about 5% lighter, and the benches time
* writes and reads on these rows. Elsewhere one multi-finger device per line stands in,
* which lets a disturbed wordline rise a little more, not less.
XMWWL5_0 0 wwl5 0 0 sg13_lv_nmos w=0.20u l=0.13u
XMWWL5_1 0 wwl5 0 0 sg13_lv_nmos w=0.20u l=0.13u
XMWWL5_2 0 wwl5 0 0 sg13_lv_nmos w=0.20u l=0.13u
XMWWL5_3 0 wwl5 0 0 sg13_lv_nmos w=0.20u l=0.13u
XMWWL5_4 0 wwl5 0 0 sg13_lv_nmos w=0.20u l=0.13u
XMWWL5_5 0 wwl5 0 0 sg13_lv_nmos w=0.20u l=0.13u
XMWWL5_6 0 wwl5 0 0 sg13_lv_nmos w=0.20u l=0.13u
XMWWL5_7 0 wwl5 0 0 sg13_lv_nmos w=0.20u l=0.13u
XMWWL5_8 0 wwl5 0 0 sg13_lv_nmos w=0.20u l=0.13u
XMWWL5_9 0 wwl5 0 0 sg13_lv_nmos w=0.20u l=0.13u
XMWWL5_10 0 wwl5 0 0 sg13_lv_nmos w=0.20u l=0.13u
XMWWL5_11 0 wwl5 0 0 sg13_lv_nmos w=0.20u l=0.13u
XMWWL5_12 0 wwl5 0 0 sg13_lv_nmos w=0.20u l=0.13u
XMWWL5_13 0 wwl5 0 0 sg13_lv_nmos w=0.20u l=0.13u
XMWWL5_14 0 wwl5 0 0 sg13_lv_nmos w=0.20u l=0.13u
XMWWL5_15 0 wwl5 0 0 sg13_lv_nmos w=0.20u l=0.13u
XMWWL5_16 0 wwl5 0 0 sg13_lv_nmos w=0.20u l=0.13u
XMWWL5_17 0 wwl5 0 0 sg13_lv_nmos w=0.20u l=0.13u
XMWWL5_18 0 wwl5 0 0 sg13_lv_nmos w=0.20u l=0.13u
XMWWL5_19 0 wwl5 0 0 sg13_lv_nmos w=0.20u l=0.13u
XMWWL5_20 0 wwl5 0 0 sg13_lv_nmos w=0.20u l=0.13u
XMWWL5_21 0 wwl5 0 0 sg13_lv_nmos w=0.20u l=0.13u
XMWWL5_22 0 wwl5 0 0 sg13_lv_nmos w=0.20u l=0.13u
XMWWL5_23 0 wwl5 0 0 sg13_lv_nmos w=0.20u l=0.13u
XMWWL5_24 0 wwl5 0 0 sg13_lv_nmos w=0.20u l=0.13u
XMWWL5_25 0 wwl5 0 0 sg13_lv_nmos w=0.20u l=0.13u
XMWWL5_26 0 wwl5 0 0 sg13_lv_nmos w=0.20u l=0.13u
XMWWL5_27 0 wwl5 0 0 sg13_lv_nmos w=0.20u l=0.13u
XMWWL5_28 0 wwl5 0 0 sg13_lv_nmos w=0.20u l=0.13u
XMWWL5_29 0 wwl5 0 0 sg13_lv_nmos w=0.20u l=0.13u
XMRWL5_0 0 rwl5 0 0 sg13_lv_nmos w=0.40u l=0.13u
XMRWL5_1 0 rwl5 0 0 sg13_lv_nmos w=0.40u l=0.13u
XMRWL5_2 0 rwl5 0 0 sg13_lv_nmos w=0.40u l=0.13u
XMRWL5_3 0 rwl5 0 0 sg13_lv_nmos w=0.40u l=0.13u
XMRWL5_4 0 rwl5 0 0 sg13_lv_nmos w=0.40u l=0.13u
XMRWL5_5 0 rwl5 0 0 sg13_lv_nmos w=0.40u l=0.13u
XMRWL5_6 0 rwl5 0 0 sg13_lv_nmos w=0.40u l=0.13u
XMRWL5_7 0 rwl5 0 0 sg13_lv_nmos w=0.40u l=0.13u
XMRWL5_8 0 rwl5 0 0 sg13_lv_nmos w=0.40u l=0.13u
XMRWL5_9 0 rwl5 0 0 sg13_lv_nmos w=0.40u l=0.13u
XMRWL5_10 0 rwl5 0 0 sg13_lv_nmos w=0.40u l=0.13u
XMRWL5_11 0 rwl5 0 0 sg13_lv_nmos w=0.40u l=0.13u
XMRWL5_12 0 rwl5 0 0 sg13_lv_nmos w=0.40u l=0.13u
XMRWL5_13 0 rwl5 0 0 sg13_lv_nmos w=0.40u l=0.13u
XMRWL5_14 0 rwl5 0 0 sg13_lv_nmos w=0.40u l=0.13u
XMWWL10_0 0 wwl10 0 0 sg13_lv_nmos w=0.20u l=0.13u
XMWWL10_1 0 wwl10 0 0 sg13_lv_nmos w=0.20u l=0.13u
XMWWL10_2 0 wwl10 0 0 sg13_lv_nmos w=0.20u l=0.13u
XMWWL10_3 0 wwl10 0 0 sg13_lv_nmos w=0.20u l=0.13u
XMWWL10_4 0 wwl10 0 0 sg13_lv_nmos w=0.20u l=0.13u
XMWWL10_5 0 wwl10 0 0 sg13_lv_nmos w=0.20u l=0.13u
XMWWL10_6 0 wwl10 0 0 sg13_lv_nmos w=0.20u l=0.13u
XMWWL10_7 0 wwl10 0 0 sg13_lv_nmos w=0.20u l=0.13u
XMWWL10_8 0 wwl10 0 0 sg13_lv_nmos w=0.20u l=0.13u
XMWWL10_9 0 wwl10 0 0 sg13_lv_nmos w=0.20u l=0.13u
XMWWL10_10 0 wwl10 0 0 sg13_lv_nmos w=0.20u l=0.13u
XMWWL10_11 0 wwl10 0 0 sg13_lv_nmos w=0.20u l=0.13u
XMWWL10_12 0 wwl10 0 0 sg13_lv_nmos w=0.20u l=0.13u
XMWWL10_13 0 wwl10 0 0 sg13_lv_nmos w=0.20u l=0.13u
XMWWL10_14 0 wwl10 0 0 sg13_lv_nmos w=0.20u l=0.13u
XMWWL10_15 0 wwl10 0 0 sg13_lv_nmos w=0.20u l=0.13u
XMWWL10_16 0 wwl10 0 0 sg13_lv_nmos w=0.20u l=0.13u
XMWWL10_17 0 wwl10 0 0 sg13_lv_nmos w=0.20u l=0.13u
XMWWL10_18 0 wwl10 0 0 sg13_lv_nmos w=0.20u l=0.13u
XMWWL10_19 0 wwl10 0 0 sg13_lv_nmos w=0.20u l=0.13u
XMWWL10_20 0 wwl10 0 0 sg13_lv_nmos w=0.20u l=0.13u
XMWWL10_21 0 wwl10 0 0 sg13_lv_nmos w=0.20u l=0.13u
XMWWL10_22 0 wwl10 0 0 sg13_lv_nmos w=0.20u l=0.13u
XMWWL10_23 0 wwl10 0 0 sg13_lv_nmos w=0.20u l=0.13u
XMWWL10_24 0 wwl10 0 0 sg13_lv_nmos w=0.20u l=0.13u
XMWWL10_25 0 wwl10 0 0 sg13_lv_nmos w=0.20u l=0.13u
XMWWL10_26 0 wwl10 0 0 sg13_lv_nmos w=0.20u l=0.13u
XMWWL10_27 0 wwl10 0 0 sg13_lv_nmos w=0.20u l=0.13u
XMWWL10_28 0 wwl10 0 0 sg13_lv_nmos w=0.20u l=0.13u
XMWWL10_29 0 wwl10 0 0 sg13_lv_nmos w=0.20u l=0.13u
XMRWL10_0 0 rwl10 0 0 sg13_lv_nmos w=0.40u l=0.13u
XMRWL10_1 0 rwl10 0 0 sg13_lv_nmos w=0.40u l=0.13u
XMRWL10_2 0 rwl10 0 0 sg13_lv_nmos w=0.40u l=0.13u
XMRWL10_3 0 rwl10 0 0 sg13_lv_nmos w=0.40u l=0.13u
XMRWL10_4 0 rwl10 0 0 sg13_lv_nmos w=0.40u l=0.13u
XMRWL10_5 0 rwl10 0 0 sg13_lv_nmos w=0.40u l=0.13u
XMRWL10_6 0 rwl10 0 0 sg13_lv_nmos w=0.40u l=0.13u
XMRWL10_7 0 rwl10 0 0 sg13_lv_nmos w=0.40u l=0.13u
XMRWL10_8 0 rwl10 0 0 sg13_lv_nmos w=0.40u l=0.13u
XMRWL10_9 0 rwl10 0 0 sg13_lv_nmos w=0.40u l=0.13u
XMRWL10_10 0 rwl10 0 0 sg13_lv_nmos w=0.40u l=0.13u
XMRWL10_11 0 rwl10 0 0 sg13_lv_nmos w=0.40u l=0.13u
XMRWL10_12 0 rwl10 0 0 sg13_lv_nmos w=0.40u l=0.13u
XMRWL10_13 0 rwl10 0 0 sg13_lv_nmos w=0.40u l=0.13u
XMRWL10_14 0 rwl10 0 0 sg13_lv_nmos w=0.40u l=0.13u

* the other fifteen columns on the remaining rows
XMWWL0 0 wwl0 0 0 sg13_lv_nmos w=6.00u l=0.13u ng=30
XMRWL0 0 rwl0 0 0 sg13_lv_nmos w=6.00u l=0.13u ng=15
XMWWL1 0 wwl1 0 0 sg13_lv_nmos w=6.00u l=0.13u ng=30
XMRWL1 0 rwl1 0 0 sg13_lv_nmos w=6.00u l=0.13u ng=15
XMWWL2 0 wwl2 0 0 sg13_lv_nmos w=6.00u l=0.13u ng=30
XMRWL2 0 rwl2 0 0 sg13_lv_nmos w=6.00u l=0.13u ng=15
XMWWL3 0 wwl3 0 0 sg13_lv_nmos w=6.00u l=0.13u ng=30
XMRWL3 0 rwl3 0 0 sg13_lv_nmos w=6.00u l=0.13u ng=15
XMWWL4 0 wwl4 0 0 sg13_lv_nmos w=6.00u l=0.13u ng=30
XMRWL4 0 rwl4 0 0 sg13_lv_nmos w=6.00u l=0.13u ng=15
XMWWL6 0 wwl6 0 0 sg13_lv_nmos w=6.00u l=0.13u ng=30
XMRWL6 0 rwl6 0 0 sg13_lv_nmos w=6.00u l=0.13u ng=15
XMWWL7 0 wwl7 0 0 sg13_lv_nmos w=6.00u l=0.13u ng=30
XMRWL7 0 rwl7 0 0 sg13_lv_nmos w=6.00u l=0.13u ng=15
XMWWL8 0 wwl8 0 0 sg13_lv_nmos w=6.00u l=0.13u ng=30
XMRWL8 0 rwl8 0 0 sg13_lv_nmos w=6.00u l=0.13u ng=15
XMWWL9 0 wwl9 0 0 sg13_lv_nmos w=6.00u l=0.13u ng=30
XMRWL9 0 rwl9 0 0 sg13_lv_nmos w=6.00u l=0.13u ng=15
XMWWL11 0 wwl11 0 0 sg13_lv_nmos w=6.00u l=0.13u ng=30
XMRWL11 0 rwl11 0 0 sg13_lv_nmos w=6.00u l=0.13u ng=15
XMWWL12 0 wwl12 0 0 sg13_lv_nmos w=6.00u l=0.13u ng=30
XMRWL12 0 rwl12 0 0 sg13_lv_nmos w=6.00u l=0.13u ng=15
XMWWL13 0 wwl13 0 0 sg13_lv_nmos w=6.00u l=0.13u ng=30
XMRWL13 0 rwl13 0 0 sg13_lv_nmos w=6.00u l=0.13u ng=15
XMWWL14 0 wwl14 0 0 sg13_lv_nmos w=6.00u l=0.13u ng=30
XMRWL14 0 rwl14 0 0 sg13_lv_nmos w=6.00u l=0.13u ng=15
XMWWL15 0 wwl15 0 0 sg13_lv_nmos w=6.00u l=0.13u ng=30
XMRWL15 0 rwl15 0 0 sg13_lv_nmos w=6.00u l=0.13u ng=15

* the other fifteen columns on the shared control nets
* Each column adds its write driver's two pmos and four nmos gates on WR_EN, its
* precharge device on PRE_N and its capture flop's clock inverter on SAE_D.
XMWR_EN_N 0 wr_en 0 0 sg13_lv_nmos w=48.0u l=0.13u ng=60
XMWR_EN_P va wr_en va va sg13_lv_pmos w=15.0u l=0.13u ng=30
XMPRE_N_P va pre_n va va sg13_lv_pmos w=4.50u l=0.13u ng=15
XMSAE_D_N 0 sae_d 0 0 sg13_lv_nmos w=9.00u l=0.13u ng=15
XMSAE_D_P va sae_d va va sg13_lv_pmos w=12.0u l=0.13u ng=15
