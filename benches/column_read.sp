sinew-boost data column read, RWL5 to the sense output

* set the supplies
VVMAX vmax 0 {vdd}
VVA va 0 {va}
VVAA vaa 0 {va}
VBENCH vbench 0 {va}

* release precharge at 1 ns and raise RWL5 at 2 ns, both through kit drivers
VPRE_SRC pre_src 0 pwl(0 0 1n 0 1.1n {va})
VWL_SRC wl_src 0 pwl(0 0 2n 0 2.1n {va})
Xbuf_pre pre_n pre_src vbench 0 sg13g2_buf_4
Xbuf_rwl rwl5 wl_src vbench 0 sg13g2_buf_8

* hold the write wordlines low from a Vmax driver, other inputs from Va drivers
Xbuf_wwl wwl_low 0 vmax 0 sg13g2_buf_4
Xbuf_rwl_low rwl_low 0 vbench 0 sg13g2_buf_4
Xbuf_ctl ctl_low 0 vbench 0 sg13g2_buf_1

Xcolumn wwl_low wwl_low wwl_low wwl_low wwl_low wwl_low wwl_low wwl_low
+ wwl_low wwl_low wwl_low wwl_low wwl_low wwl_low wwl_low wwl_low
+ rwl_low rwl_low rwl_low rwl_low rwl_low rwl5 rwl_low rwl_low
+ rwl_low rwl_low rwl_low rwl_low rwl_low rwl_low rwl_low rwl_low
+ pre_n ctl_low ctl_low ctl_low dout rbl wbl wblb va vaa 0 data_column

* load DOUT as the user's register
Xload dout_q dout vbench 0 sg13g2_buf_1
Cdout dout 0 5f

* add the read gates and wire of the other 15 columns to RWL5, and store 1 in row 5 only
.include $ROOT/benches/read_row5.inc

.control
set num_threads=1
save rwl5 rbl xcolumn.sense
tran 20p 6n
let half = @vva[dc] / 2
meas tran t_rwl when v(rwl5)=half rise=1
meas tran t_sense when v(xcolumn.sense)=half rise=1
let delay = (t_sense - t_rwl) * 1e9
echo "rwl_to_sense_ns = $&delay"
.endc
.end
