* 8T bitcell

.subckt bitcell8t WWL RWL WBL WBLB RBL Q QB VCELL VSS

* pull-ups, long and narrow
* The boosted access device must win the write even at Va = Vmax, and the
* long PMOS also leaks a third of a minimum one at ff_hot.
XMPQ Q QB VCELL VCELL sg13_lv_pmos w=0.15u l=0.40u
XMPQB QB Q VCELL VCELL sg13_lv_pmos w=0.15u l=0.40u

* pull-downs, sized for hold SNM and leakage only
* On this kit an off NMOS leaks least at 0.20u/0.13u. Both narrower and longer
* devices leak more.
XMNQ Q QB VSS VSS sg13_lv_nmos w=0.20u l=0.13u
XMNQB QB Q VSS VSS sg13_lv_nmos w=0.20u l=0.13u

* write access, width set for write margin
XMAQ WBL WWL Q VSS sg13_lv_nmos w=0.20u l=0.13u
XMAQB WBLB WWL QB VSS sg13_lv_nmos w=0.20u l=0.13u

* read port, width set by the RBL fall time at ss_cold
* 0.40u keeps RWL to the sense output of the drawn column under 0.9 ns there.
XMRD RNODE Q VSS VSS sg13_lv_nmos w=0.40u l=0.13u
XMRW RBL RWL RNODE VSS sg13_lv_nmos w=0.40u l=0.13u

.ends bitcell8t
