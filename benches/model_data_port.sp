Model parameters: data sense trip point and cell read current, drawn column

.include @HEADER@
.include @NETLIST@

* supplies
VVA va 0 {va}
VVAA vaa 0 {va}
VBENCH vbench 0 {va}
VVMAX vmax 0 {vdd}

* precharge off, write and SAE_D idle, RWL5 rising at 2 ns as in the kick deck
VHI hi_src 0 {va}
Xbuf_pre pre_n hi_src vbench 0 sg13g2_buf_4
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

* bitline held by the bench
VBL rbl 0 {va}

.control
set num_threads=1
let supply = @vva[dc]
let half = supply / 2
set supply = "$&supply"
set half = "$&half"

* sweep the bitline for the trip point
dc vbl 0 $supply 1m
meas dc v_trip when v(xcolumn.sense)=$half cross=1

* hold the bitline half-way between its kicked start and the trip point, and read row 5
let v_mid = (supply + @KICK@ + v_trip) / 2
set v_mid = "$&v_mid"
alter vbl dc = $v_mid
tran 10p 8n
meas tran i_read avg i(vbl) from=7.5n to=8n
meas tran v_held avg v(rbl) from=7.5n to=8n
meas tran v_wordline find v(rwl5) at=8n
meas tran v_cell find v(xcolumn.q5) at=8n
set wr_vecnames
set wr_singlescale
wrdata @WAVES@ v(rwl5) i(vbl)
echo "v_mid = $v_mid"
.endc
.end
