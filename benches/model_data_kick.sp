Model parameters: data bitline kick as RWL5 rises, drawn column

.include @HEADER@
.include @NETLIST@

* supplies
VVA va 0 {va}
VVAA vaa 0 {va}
VBENCH vbench 0 {va}
VVMAX vmax 0 {vdd}

* precharge off at 1 ns, RWL5 rising at 2 ns, write and SAE_D idle
VPRE_SRC pre_src 0 pwl(0 0 1n 0 1.1n {va})
Xbuf_pre pre_n pre_src vbench 0 sg13g2_buf_4
Xbuf_saed sae_d 0 vbench 0 sg13g2_buf_4
Xbuf_wr wr_en 0 vbench 0 sg13g2_buf_1
Xbuf_din din 0 vbench 0 sg13g2_buf_1
.include $ROOT/benches/model_rwl5.inc
Xcolumn 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 rwl5 0 0 0 0 0 0 0 0 0 0
+ pre_n sae_d wr_en din dout rbl wbl wblb va vaa 0 data_column
Xload dout_q dout vbench 0 sg13g2_buf_1
Cdout dout 0 5f

* row 5 holds 1, with the other columns' gates on RWL5
.include $ROOT/benches/read_row5.inc

* The discharge runs on to the sense trip, so the ramp after the peak can be timed.
.control
set num_threads=1
save rwl5 rbl
tran 2p 8n
let half = @vva[dc] / 2
set half = "$&half"
meas tran t_wordline when v(rwl5)=$half rise=1
meas tran v_start find v(rbl) at=1.95n
meas tran v_peak max v(rbl) from=1.95n to=7.5n
meas tran t_peak max_at v(rbl) from=1.95n to=7.5n
set wr_vecnames
set wr_singlescale
wrdata @WAVES@ v(rwl5) v(rbl)
.endc
.end
