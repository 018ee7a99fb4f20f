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

* add the read gates and wire of the other 15 columns to RWL5
.include $ROOT/benches/wire_loads.inc
Crwl rwl5 0 {c_rwl_others}
XMRWL_LOAD0 0 rwl5 0 0 sg13_lv_nmos w=0.30u l=0.13u
XMRWL_LOAD1 0 rwl5 0 0 sg13_lv_nmos w=0.30u l=0.13u
XMRWL_LOAD2 0 rwl5 0 0 sg13_lv_nmos w=0.30u l=0.13u
XMRWL_LOAD3 0 rwl5 0 0 sg13_lv_nmos w=0.30u l=0.13u
XMRWL_LOAD4 0 rwl5 0 0 sg13_lv_nmos w=0.30u l=0.13u
XMRWL_LOAD5 0 rwl5 0 0 sg13_lv_nmos w=0.30u l=0.13u
XMRWL_LOAD6 0 rwl5 0 0 sg13_lv_nmos w=0.30u l=0.13u
XMRWL_LOAD7 0 rwl5 0 0 sg13_lv_nmos w=0.30u l=0.13u
XMRWL_LOAD8 0 rwl5 0 0 sg13_lv_nmos w=0.30u l=0.13u
XMRWL_LOAD9 0 rwl5 0 0 sg13_lv_nmos w=0.30u l=0.13u
XMRWL_LOAD10 0 rwl5 0 0 sg13_lv_nmos w=0.30u l=0.13u
XMRWL_LOAD11 0 rwl5 0 0 sg13_lv_nmos w=0.30u l=0.13u
XMRWL_LOAD12 0 rwl5 0 0 sg13_lv_nmos w=0.30u l=0.13u
XMRWL_LOAD13 0 rwl5 0 0 sg13_lv_nmos w=0.30u l=0.13u
XMRWL_LOAD14 0 rwl5 0 0 sg13_lv_nmos w=0.30u l=0.13u

* store 1 in row 5 and 0 in every other row
.ic v(xcolumn.q0)=0 v(xcolumn.qb0)={va} v(xcolumn.q1)=0 v(xcolumn.qb1)={va}
.ic v(xcolumn.q2)=0 v(xcolumn.qb2)={va} v(xcolumn.q3)=0 v(xcolumn.qb3)={va}
.ic v(xcolumn.q4)=0 v(xcolumn.qb4)={va} v(xcolumn.q5)={va} v(xcolumn.qb5)=0
.ic v(xcolumn.q6)=0 v(xcolumn.qb6)={va} v(xcolumn.q7)=0 v(xcolumn.qb7)={va}
.ic v(xcolumn.q8)=0 v(xcolumn.qb8)={va} v(xcolumn.q9)=0 v(xcolumn.qb9)={va}
.ic v(xcolumn.q10)=0 v(xcolumn.qb10)={va} v(xcolumn.q11)=0 v(xcolumn.qb11)={va}
.ic v(xcolumn.q12)=0 v(xcolumn.qb12)={va} v(xcolumn.q13)=0 v(xcolumn.qb13)={va}
.ic v(xcolumn.q14)=0 v(xcolumn.qb14)={va} v(xcolumn.q15)=0 v(xcolumn.qb15)={va}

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
