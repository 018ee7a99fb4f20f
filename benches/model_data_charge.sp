Model parameters: data bitline capacitance from a constant-current ramp, drawn column

.include @HEADER@
.include @NETLIST@

* supplies
VVA va 0 {va}
VVAA vaa 0 {va}
VBENCH vbench 0 {va}
VVMAX vmax 0 {vdd}

* precharge off at 1 ns, every wordline, write and SAE_D idle
VPRE_SRC pre_src 0 pwl(0 0 1n 0 1.1n {va})
Xbuf_pre pre_n pre_src vbench 0 sg13g2_buf_4
Xbuf_saed sae_d 0 vbench 0 sg13g2_buf_4
Xbuf_wr wr_en 0 vbench 0 sg13g2_buf_1
Xbuf_din din 0 vbench 0 sg13g2_buf_1
Xbuf_rwl rwl5 0 vbench 0 sg13g2_buf_8
Xcolumn 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 rwl5 0 0 0 0 0 0 0 0 0 0
+ pre_n sae_d wr_en din dout rbl wbl wblb va vaa 0 data_column
Xload dout_q dout vbench 0 sg13g2_buf_1
Cdout dout 0 5f

* row 5 holds 1, with the other columns' gates on RWL5
.include $ROOT/benches/read_row5.inc

* test current at the read current, from 2 ns
* The source is a measuring instrument on the bitline alone, not part of the read path.
ITEST rbl 0 pwl(0 0 2n 0 2.02n @CURRENT@)

.control
set num_threads=1
tran 10p 8n
meas tran v_start find v(rbl) at=1.95n
let v_upper = v_start - 0.02
set v_upper = "$&v_upper"
meas tran t_upper when v(rbl)=$v_upper fall=1
meas tran t_trip when v(rbl)=@VTRIP@ fall=1
meas tran v_cell find v(xcolumn.q5) at=1.95n
echo "v_upper = $v_upper"
.endc
.end
