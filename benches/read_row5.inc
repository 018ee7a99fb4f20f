* Read of row 5 in one data column, shared by the read_path and column_read benches:
* the other 15 columns' read gates and wire on RWL5, row 5 holding 1 and every other row 0
.include $ROOT/benches/wire_loads.inc
Crwl rwl5 0 {c_rwl_others}
XMRWL_LOAD0 0 rwl5 0 0 sg13_lv_nmos w=0.40u l=0.13u
XMRWL_LOAD1 0 rwl5 0 0 sg13_lv_nmos w=0.40u l=0.13u
XMRWL_LOAD2 0 rwl5 0 0 sg13_lv_nmos w=0.40u l=0.13u
XMRWL_LOAD3 0 rwl5 0 0 sg13_lv_nmos w=0.40u l=0.13u
XMRWL_LOAD4 0 rwl5 0 0 sg13_lv_nmos w=0.40u l=0.13u
XMRWL_LOAD5 0 rwl5 0 0 sg13_lv_nmos w=0.40u l=0.13u
XMRWL_LOAD6 0 rwl5 0 0 sg13_lv_nmos w=0.40u l=0.13u
XMRWL_LOAD7 0 rwl5 0 0 sg13_lv_nmos w=0.40u l=0.13u
XMRWL_LOAD8 0 rwl5 0 0 sg13_lv_nmos w=0.40u l=0.13u
XMRWL_LOAD9 0 rwl5 0 0 sg13_lv_nmos w=0.40u l=0.13u
XMRWL_LOAD10 0 rwl5 0 0 sg13_lv_nmos w=0.40u l=0.13u
XMRWL_LOAD11 0 rwl5 0 0 sg13_lv_nmos w=0.40u l=0.13u
XMRWL_LOAD12 0 rwl5 0 0 sg13_lv_nmos w=0.40u l=0.13u
XMRWL_LOAD13 0 rwl5 0 0 sg13_lv_nmos w=0.40u l=0.13u
XMRWL_LOAD14 0 rwl5 0 0 sg13_lv_nmos w=0.40u l=0.13u
.ic v(xcolumn.q0)=0 v(xcolumn.qb0)={va} v(xcolumn.q1)=0 v(xcolumn.qb1)={va}
.ic v(xcolumn.q2)=0 v(xcolumn.qb2)={va} v(xcolumn.q3)=0 v(xcolumn.qb3)={va}
.ic v(xcolumn.q4)=0 v(xcolumn.qb4)={va} v(xcolumn.q5)={va} v(xcolumn.qb5)=0
.ic v(xcolumn.q6)=0 v(xcolumn.qb6)={va} v(xcolumn.q7)=0 v(xcolumn.qb7)={va}
.ic v(xcolumn.q8)=0 v(xcolumn.qb8)={va} v(xcolumn.q9)=0 v(xcolumn.qb9)={va}
.ic v(xcolumn.q10)=0 v(xcolumn.qb10)={va} v(xcolumn.q11)=0 v(xcolumn.qb11)={va}
.ic v(xcolumn.q12)=0 v(xcolumn.qb12)={va} v(xcolumn.q13)=0 v(xcolumn.qb13)={va}
.ic v(xcolumn.q14)=0 v(xcolumn.qb14)={va} v(xcolumn.q15)=0 v(xcolumn.qb15)={va}
