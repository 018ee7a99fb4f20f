* Replica read column

.subckt replica_column RRWL PRE_N SAE RRBL RQ VA VSS

* dummy cells tied to the non-discharging value
* Each storage node and its write bitline are tied to the same rail, so the
* access devices see no drain-source voltage.
XDUMMY0 VSS RRWL VSS VA RRBL VSS VA VA VSS bitcell8t
XDUMMY1 VSS RRWL VSS VA RRBL VSS VA VA VSS bitcell8t
XDUMMY2 VSS RRWL VSS VA RRBL VSS VA VA VSS bitcell8t
XDUMMY3 VSS RRWL VSS VA RRBL VSS VA VA VSS bitcell8t
XDUMMY4 VSS RRWL VSS VA RRBL VSS VA VA VSS bitcell8t
XDUMMY5 VSS RRWL VSS VA RRBL VSS VA VA VSS bitcell8t
XDUMMY6 VSS RRWL VSS VA RRBL VSS VA VA VSS bitcell8t
XDUMMY7 VSS RRWL VSS VA RRBL VSS VA VA VSS bitcell8t
XDUMMY8 VSS RRWL VSS VA RRBL VSS VA VA VSS bitcell8t
XDUMMY9 VSS RRWL VSS VA RRBL VSS VA VA VSS bitcell8t
XDUMMY10 VSS RRWL VSS VA RRBL VSS VA VA VSS bitcell8t
XDUMMY11 VSS RRWL VSS VA RRBL VSS VA VA VSS bitcell8t
XDUMMY12 VSS RRWL VSS VA RRBL VSS VA VA VSS bitcell8t
XDUMMY13 VSS RRWL VSS VA RRBL VSS VA VA VSS bitcell8t
XDUMMY14 VSS RRWL VSS VA RRBL VSS VA VA VSS bitcell8t

* reference cell, tied to discharge RRBL
XREFERENCE VSS RRWL VA VSS RRBL VA VSS VA VSS replica_column_reference

* read bitline precharge, as in the data column
XMPRE RRBL PRE_N VA VA sg13_lv_pmos w=0.30u l=0.13u

* skewed sense inverter, as in the data column
XMSP SENSE RRBL VA VA sg13_lv_pmos w=0.60u l=0.13u
XMSN1 SENSE RRBL SENSE_N VSS sg13_lv_nmos w=0.15u l=0.13u
XMSN2 SENSE_N RRBL VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* capture flop on the rising edge of SAE
XFLOP SENSE SAE RQ VA VSS replica_column_flop

.ends replica_column

.subckt replica_column_reference WWL RWL WBL WBLB RBL Q QB VCELL VSS

* 6T core, sizes as in bitcell8t
XMPQ Q QB VCELL VCELL sg13_lv_pmos w=0.15u l=0.40u
XMPQB QB Q VCELL VCELL sg13_lv_pmos w=0.15u l=0.40u
XMNQ Q QB VSS VSS sg13_lv_nmos w=0.20u l=0.13u
XMNQB QB Q VSS VSS sg13_lv_nmos w=0.20u l=0.13u
XMAQ WBL WWL Q VSS sg13_lv_nmos w=0.20u l=0.13u
XMAQB WBLB WWL QB VSS sg13_lv_nmos w=0.20u l=0.13u

* read driver drawn longer than in bitcell8t, so RRBL lags every data RBL
* l=1.6u keeps the replica's sense output behind the delay line's code 0
* (1.30 ns at ss_cold), so the calibration acts there. The length is larger
* than a square law suggests because the threshold of this kit's NMOS drops
* with length. w=0.40u rather than 0.30u brings the first pass down by one to
* two codes: at 0.30u the read_path mismatch samples at ss_cold first passed at
* code 4 to 6, one step below CAL_FAIL; at 0.40u they pass at 2 to 4 (3 at
* the nominal corner), and the read slack stays above 0.5 ns at Va 0.9 V.
XMRD RNODE Q VSS VSS sg13_lv_nmos w=0.40u l=1.60u
XMRW RBL RWL RNODE VSS sg13_lv_nmos w=0.30u l=0.13u

.ends replica_column_reference

.subckt replica_column_flop D CLK Q VDD VSS

* local clock phases, sized for clock to output
XMC1P CLK_B CLK VDD VDD sg13_lv_pmos w=0.50u l=0.13u
XMC1N CLK_B CLK VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XMC2P CLK_D CLK_B VDD VDD sg13_lv_pmos w=0.50u l=0.13u
XMC2N CLK_D CLK_B VSS VSS sg13_lv_nmos w=0.30u l=0.13u

* master, open while CLK is low
* The input gate is small to load the sense output lightly, and the
* feedback inverter and gate are minimum keepers.
XMT1N D CLK_B MASTER VSS sg13_lv_nmos w=0.20u l=0.13u
XMT1P D CLK_D MASTER VDD sg13_lv_pmos w=0.20u l=0.13u
XMM1P MASTER_B MASTER VDD VDD sg13_lv_pmos w=0.40u l=0.13u
XMM1N MASTER_B MASTER VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XMM2P MASTER_F MASTER_B VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XMM2N MASTER_F MASTER_B VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMT2N MASTER_F CLK_D MASTER VSS sg13_lv_nmos w=0.15u l=0.13u
XMT2P MASTER_F CLK_B MASTER VDD sg13_lv_pmos w=0.15u l=0.13u

* slave, open while CLK is high
* The transfer gate is wider than the keeper so it overrides it quickly.
XMT3N MASTER_B CLK_D SLAVE VSS sg13_lv_nmos w=0.30u l=0.13u
XMT3P MASTER_B CLK_B SLAVE VDD sg13_lv_pmos w=0.30u l=0.13u
XMS1P SLAVE_B SLAVE VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XMS1N SLAVE_B SLAVE VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMS2P SLAVE_F SLAVE_B VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XMS2N SLAVE_F SLAVE_B VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMT4N SLAVE_F CLK_B SLAVE VSS sg13_lv_nmos w=0.15u l=0.13u
XMT4P SLAVE_F CLK_D SLAVE VDD sg13_lv_pmos w=0.15u l=0.13u

* output buffer, sized for a standard-cell input and its routing
XMOP Q SLAVE VDD VDD sg13_lv_pmos w=1.00u l=0.13u
XMON Q SLAVE VSS VSS sg13_lv_nmos w=0.60u l=0.13u

.ends replica_column_flop
