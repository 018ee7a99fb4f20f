* Replica read column

.subckt replica_column RRWL PRE_N SAE RRBL RQ VA VSS

* reference cells, rows 0 to 3 of the first bitline
* Every cell's write wordline is held on, so its write bitlines fix the stored
* value. The first bitline's cells all hold 1, so its four reference cells
* discharge RRBL; the other rows keep their read wordline low, as unselected
* data cells do.
XREFERENCE0 VA RRWL VA VSS RRBL Q0_0 QB0_0 VA VSS bitcell8t
XREFERENCE1 VA RRWL VA VSS RRBL Q0_1 QB0_1 VA VSS bitcell8t
XREFERENCE2 VA RRWL VA VSS RRBL Q0_2 QB0_2 VA VSS bitcell8t
XREFERENCE3 VA RRWL VA VSS RRBL Q0_3 QB0_3 VA VSS bitcell8t

* rows 4 to 15 of the first bitline, read wordline low
XCELL0_4 VA VSS VA VSS RRBL Q0_4 QB0_4 VA VSS bitcell8t
XCELL0_5 VA VSS VA VSS RRBL Q0_5 QB0_5 VA VSS bitcell8t
XCELL0_6 VA VSS VA VSS RRBL Q0_6 QB0_6 VA VSS bitcell8t
XCELL0_7 VA VSS VA VSS RRBL Q0_7 QB0_7 VA VSS bitcell8t
XCELL0_8 VA VSS VA VSS RRBL Q0_8 QB0_8 VA VSS bitcell8t
XCELL0_9 VA VSS VA VSS RRBL Q0_9 QB0_9 VA VSS bitcell8t
XCELL0_10 VA VSS VA VSS RRBL Q0_10 QB0_10 VA VSS bitcell8t
XCELL0_11 VA VSS VA VSS RRBL Q0_11 QB0_11 VA VSS bitcell8t
XCELL0_12 VA VSS VA VSS RRBL Q0_12 QB0_12 VA VSS bitcell8t
XCELL0_13 VA VSS VA VSS RRBL Q0_13 QB0_13 VA VSS bitcell8t
XCELL0_14 VA VSS VA VSS RRBL Q0_14 QB0_14 VA VSS bitcell8t
XCELL0_15 VA VSS VA VSS RRBL Q0_15 QB0_15 VA VSS bitcell8t

* bitline 1, all cells holding 0 as unselected data cells
XCELL1_0 VA VSS VSS VA RRBL Q1_0 QB1_0 VA VSS bitcell8t
XCELL1_1 VA VSS VSS VA RRBL Q1_1 QB1_1 VA VSS bitcell8t
XCELL1_2 VA VSS VSS VA RRBL Q1_2 QB1_2 VA VSS bitcell8t
XCELL1_3 VA VSS VSS VA RRBL Q1_3 QB1_3 VA VSS bitcell8t
XCELL1_4 VA VSS VSS VA RRBL Q1_4 QB1_4 VA VSS bitcell8t
XCELL1_5 VA VSS VSS VA RRBL Q1_5 QB1_5 VA VSS bitcell8t
XCELL1_6 VA VSS VSS VA RRBL Q1_6 QB1_6 VA VSS bitcell8t
XCELL1_7 VA VSS VSS VA RRBL Q1_7 QB1_7 VA VSS bitcell8t
XCELL1_8 VA VSS VSS VA RRBL Q1_8 QB1_8 VA VSS bitcell8t
XCELL1_9 VA VSS VSS VA RRBL Q1_9 QB1_9 VA VSS bitcell8t
XCELL1_10 VA VSS VSS VA RRBL Q1_10 QB1_10 VA VSS bitcell8t
XCELL1_11 VA VSS VSS VA RRBL Q1_11 QB1_11 VA VSS bitcell8t
XCELL1_12 VA VSS VSS VA RRBL Q1_12 QB1_12 VA VSS bitcell8t
XCELL1_13 VA VSS VSS VA RRBL Q1_13 QB1_13 VA VSS bitcell8t
XCELL1_14 VA VSS VSS VA RRBL Q1_14 QB1_14 VA VSS bitcell8t
XCELL1_15 VA VSS VSS VA RRBL Q1_15 QB1_15 VA VSS bitcell8t

* bitline 2, all cells holding 0 as unselected data cells
XCELL2_0 VA VSS VSS VA RRBL Q2_0 QB2_0 VA VSS bitcell8t
XCELL2_1 VA VSS VSS VA RRBL Q2_1 QB2_1 VA VSS bitcell8t
XCELL2_2 VA VSS VSS VA RRBL Q2_2 QB2_2 VA VSS bitcell8t
XCELL2_3 VA VSS VSS VA RRBL Q2_3 QB2_3 VA VSS bitcell8t
XCELL2_4 VA VSS VSS VA RRBL Q2_4 QB2_4 VA VSS bitcell8t
XCELL2_5 VA VSS VSS VA RRBL Q2_5 QB2_5 VA VSS bitcell8t
XCELL2_6 VA VSS VSS VA RRBL Q2_6 QB2_6 VA VSS bitcell8t
XCELL2_7 VA VSS VSS VA RRBL Q2_7 QB2_7 VA VSS bitcell8t
XCELL2_8 VA VSS VSS VA RRBL Q2_8 QB2_8 VA VSS bitcell8t
XCELL2_9 VA VSS VSS VA RRBL Q2_9 QB2_9 VA VSS bitcell8t
XCELL2_10 VA VSS VSS VA RRBL Q2_10 QB2_10 VA VSS bitcell8t
XCELL2_11 VA VSS VSS VA RRBL Q2_11 QB2_11 VA VSS bitcell8t
XCELL2_12 VA VSS VSS VA RRBL Q2_12 QB2_12 VA VSS bitcell8t
XCELL2_13 VA VSS VSS VA RRBL Q2_13 QB2_13 VA VSS bitcell8t
XCELL2_14 VA VSS VSS VA RRBL Q2_14 QB2_14 VA VSS bitcell8t
XCELL2_15 VA VSS VSS VA RRBL Q2_15 QB2_15 VA VSS bitcell8t

* bitline 3, all cells holding 0 as unselected data cells
XCELL3_0 VA VSS VSS VA RRBL Q3_0 QB3_0 VA VSS bitcell8t
XCELL3_1 VA VSS VSS VA RRBL Q3_1 QB3_1 VA VSS bitcell8t
XCELL3_2 VA VSS VSS VA RRBL Q3_2 QB3_2 VA VSS bitcell8t
XCELL3_3 VA VSS VSS VA RRBL Q3_3 QB3_3 VA VSS bitcell8t
XCELL3_4 VA VSS VSS VA RRBL Q3_4 QB3_4 VA VSS bitcell8t
XCELL3_5 VA VSS VSS VA RRBL Q3_5 QB3_5 VA VSS bitcell8t
XCELL3_6 VA VSS VSS VA RRBL Q3_6 QB3_6 VA VSS bitcell8t
XCELL3_7 VA VSS VSS VA RRBL Q3_7 QB3_7 VA VSS bitcell8t
XCELL3_8 VA VSS VSS VA RRBL Q3_8 QB3_8 VA VSS bitcell8t
XCELL3_9 VA VSS VSS VA RRBL Q3_9 QB3_9 VA VSS bitcell8t
XCELL3_10 VA VSS VSS VA RRBL Q3_10 QB3_10 VA VSS bitcell8t
XCELL3_11 VA VSS VSS VA RRBL Q3_11 QB3_11 VA VSS bitcell8t
XCELL3_12 VA VSS VSS VA RRBL Q3_12 QB3_12 VA VSS bitcell8t
XCELL3_13 VA VSS VSS VA RRBL Q3_13 QB3_13 VA VSS bitcell8t
XCELL3_14 VA VSS VSS VA RRBL Q3_14 QB3_14 VA VSS bitcell8t
XCELL3_15 VA VSS VSS VA RRBL Q3_15 QB3_15 VA VSS bitcell8t

* bitline 4, all cells holding 0 as unselected data cells
XCELL4_0 VA VSS VSS VA RRBL Q4_0 QB4_0 VA VSS bitcell8t
XCELL4_1 VA VSS VSS VA RRBL Q4_1 QB4_1 VA VSS bitcell8t
XCELL4_2 VA VSS VSS VA RRBL Q4_2 QB4_2 VA VSS bitcell8t
XCELL4_3 VA VSS VSS VA RRBL Q4_3 QB4_3 VA VSS bitcell8t
XCELL4_4 VA VSS VSS VA RRBL Q4_4 QB4_4 VA VSS bitcell8t
XCELL4_5 VA VSS VSS VA RRBL Q4_5 QB4_5 VA VSS bitcell8t
XCELL4_6 VA VSS VSS VA RRBL Q4_6 QB4_6 VA VSS bitcell8t
XCELL4_7 VA VSS VSS VA RRBL Q4_7 QB4_7 VA VSS bitcell8t
XCELL4_8 VA VSS VSS VA RRBL Q4_8 QB4_8 VA VSS bitcell8t
XCELL4_9 VA VSS VSS VA RRBL Q4_9 QB4_9 VA VSS bitcell8t
XCELL4_10 VA VSS VSS VA RRBL Q4_10 QB4_10 VA VSS bitcell8t
XCELL4_11 VA VSS VSS VA RRBL Q4_11 QB4_11 VA VSS bitcell8t
XCELL4_12 VA VSS VSS VA RRBL Q4_12 QB4_12 VA VSS bitcell8t
XCELL4_13 VA VSS VSS VA RRBL Q4_13 QB4_13 VA VSS bitcell8t
XCELL4_14 VA VSS VSS VA RRBL Q4_14 QB4_14 VA VSS bitcell8t
XCELL4_15 VA VSS VSS VA RRBL Q4_15 QB4_15 VA VSS bitcell8t

* bitline 5, all cells holding 0 as unselected data cells
XCELL5_0 VA VSS VSS VA RRBL Q5_0 QB5_0 VA VSS bitcell8t
XCELL5_1 VA VSS VSS VA RRBL Q5_1 QB5_1 VA VSS bitcell8t
XCELL5_2 VA VSS VSS VA RRBL Q5_2 QB5_2 VA VSS bitcell8t
XCELL5_3 VA VSS VSS VA RRBL Q5_3 QB5_3 VA VSS bitcell8t
XCELL5_4 VA VSS VSS VA RRBL Q5_4 QB5_4 VA VSS bitcell8t
XCELL5_5 VA VSS VSS VA RRBL Q5_5 QB5_5 VA VSS bitcell8t
XCELL5_6 VA VSS VSS VA RRBL Q5_6 QB5_6 VA VSS bitcell8t
XCELL5_7 VA VSS VSS VA RRBL Q5_7 QB5_7 VA VSS bitcell8t
XCELL5_8 VA VSS VSS VA RRBL Q5_8 QB5_8 VA VSS bitcell8t
XCELL5_9 VA VSS VSS VA RRBL Q5_9 QB5_9 VA VSS bitcell8t
XCELL5_10 VA VSS VSS VA RRBL Q5_10 QB5_10 VA VSS bitcell8t
XCELL5_11 VA VSS VSS VA RRBL Q5_11 QB5_11 VA VSS bitcell8t
XCELL5_12 VA VSS VSS VA RRBL Q5_12 QB5_12 VA VSS bitcell8t
XCELL5_13 VA VSS VSS VA RRBL Q5_13 QB5_13 VA VSS bitcell8t
XCELL5_14 VA VSS VSS VA RRBL Q5_14 QB5_14 VA VSS bitcell8t
XCELL5_15 VA VSS VSS VA RRBL Q5_15 QB5_15 VA VSS bitcell8t

* bitline 6, all cells holding 0 as unselected data cells
XCELL6_0 VA VSS VSS VA RRBL Q6_0 QB6_0 VA VSS bitcell8t
XCELL6_1 VA VSS VSS VA RRBL Q6_1 QB6_1 VA VSS bitcell8t
XCELL6_2 VA VSS VSS VA RRBL Q6_2 QB6_2 VA VSS bitcell8t
XCELL6_3 VA VSS VSS VA RRBL Q6_3 QB6_3 VA VSS bitcell8t
XCELL6_4 VA VSS VSS VA RRBL Q6_4 QB6_4 VA VSS bitcell8t
XCELL6_5 VA VSS VSS VA RRBL Q6_5 QB6_5 VA VSS bitcell8t
XCELL6_6 VA VSS VSS VA RRBL Q6_6 QB6_6 VA VSS bitcell8t
XCELL6_7 VA VSS VSS VA RRBL Q6_7 QB6_7 VA VSS bitcell8t
XCELL6_8 VA VSS VSS VA RRBL Q6_8 QB6_8 VA VSS bitcell8t
XCELL6_9 VA VSS VSS VA RRBL Q6_9 QB6_9 VA VSS bitcell8t
XCELL6_10 VA VSS VSS VA RRBL Q6_10 QB6_10 VA VSS bitcell8t
XCELL6_11 VA VSS VSS VA RRBL Q6_11 QB6_11 VA VSS bitcell8t
XCELL6_12 VA VSS VSS VA RRBL Q6_12 QB6_12 VA VSS bitcell8t
XCELL6_13 VA VSS VSS VA RRBL Q6_13 QB6_13 VA VSS bitcell8t
XCELL6_14 VA VSS VSS VA RRBL Q6_14 QB6_14 VA VSS bitcell8t
XCELL6_15 VA VSS VSS VA RRBL Q6_15 QB6_15 VA VSS bitcell8t

* bitline periphery as in the data column, once for each of the seven bitlines
* RRBL carries seven data bitlines' cells, wire, precharge and sense gates, and
* four cells discharge it, so it falls about 7/4 times slower than a data RBL.
* 7/4 rather than 5/3: with 5/3 the capture at ss_cold sat near a code edge, so
* the mismatch samples split between two first passes and the read slack's
* mean less 4.5 sigma was -0.02 ns; 7/4 keeps most samples on one code.
XMPRE RRBL PRE_N VA VA sg13_lv_pmos w=0.30u l=0.13u
XMSP SENSE RRBL VA VA sg13_lv_pmos w=0.60u l=0.13u
XMSN1 SENSE RRBL SENSE_N VSS sg13_lv_nmos w=0.15u l=0.13u
XMSN2 SENSE_N RRBL VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMPRE1 RRBL PRE_N VA VA sg13_lv_pmos w=0.30u l=0.13u
XMSP1 SENSE1 RRBL VA VA sg13_lv_pmos w=0.60u l=0.13u
XMSN11 SENSE1 RRBL SENSE_N1 VSS sg13_lv_nmos w=0.15u l=0.13u
XMSN21 SENSE_N1 RRBL VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMPRE2 RRBL PRE_N VA VA sg13_lv_pmos w=0.30u l=0.13u
XMSP2 SENSE2 RRBL VA VA sg13_lv_pmos w=0.60u l=0.13u
XMSN12 SENSE2 RRBL SENSE_N2 VSS sg13_lv_nmos w=0.15u l=0.13u
XMSN22 SENSE_N2 RRBL VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMPRE3 RRBL PRE_N VA VA sg13_lv_pmos w=0.30u l=0.13u
XMSP3 SENSE3 RRBL VA VA sg13_lv_pmos w=0.60u l=0.13u
XMSN13 SENSE3 RRBL SENSE_N3 VSS sg13_lv_nmos w=0.15u l=0.13u
XMSN23 SENSE_N3 RRBL VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMPRE4 RRBL PRE_N VA VA sg13_lv_pmos w=0.30u l=0.13u
XMSP4 SENSE4 RRBL VA VA sg13_lv_pmos w=0.60u l=0.13u
XMSN14 SENSE4 RRBL SENSE_N4 VSS sg13_lv_nmos w=0.15u l=0.13u
XMSN24 SENSE_N4 RRBL VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMPRE5 RRBL PRE_N VA VA sg13_lv_pmos w=0.30u l=0.13u
XMSP5 SENSE5 RRBL VA VA sg13_lv_pmos w=0.60u l=0.13u
XMSN15 SENSE5 RRBL SENSE_N5 VSS sg13_lv_nmos w=0.15u l=0.13u
XMSN25 SENSE_N5 RRBL VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMPRE6 RRBL PRE_N VA VA sg13_lv_pmos w=0.30u l=0.13u
XMSP6 SENSE6 RRBL VA VA sg13_lv_pmos w=0.60u l=0.13u
XMSN16 SENSE6 RRBL SENSE_N6 VSS sg13_lv_nmos w=0.15u l=0.13u
XMSN26 SENSE_N6 RRBL VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* RRWL gate load of a data row, twelve dummy read gates beside the four reference gates
XMRWL_LOAD0 VSS RRWL VSS VSS sg13_lv_nmos w=0.40u l=0.13u
XMRWL_LOAD1 VSS RRWL VSS VSS sg13_lv_nmos w=0.40u l=0.13u
XMRWL_LOAD2 VSS RRWL VSS VSS sg13_lv_nmos w=0.40u l=0.13u
XMRWL_LOAD3 VSS RRWL VSS VSS sg13_lv_nmos w=0.40u l=0.13u
XMRWL_LOAD4 VSS RRWL VSS VSS sg13_lv_nmos w=0.40u l=0.13u
XMRWL_LOAD5 VSS RRWL VSS VSS sg13_lv_nmos w=0.40u l=0.13u
XMRWL_LOAD6 VSS RRWL VSS VSS sg13_lv_nmos w=0.40u l=0.13u
XMRWL_LOAD7 VSS RRWL VSS VSS sg13_lv_nmos w=0.40u l=0.13u
XMRWL_LOAD8 VSS RRWL VSS VSS sg13_lv_nmos w=0.40u l=0.13u
XMRWL_LOAD9 VSS RRWL VSS VSS sg13_lv_nmos w=0.40u l=0.13u
XMRWL_LOAD10 VSS RRWL VSS VSS sg13_lv_nmos w=0.40u l=0.13u
XMRWL_LOAD11 VSS RRWL VSS VSS sg13_lv_nmos w=0.40u l=0.13u

* capture flop on the rising edge of SAE
XFLOP SENSE SAE RQ VA VSS replica_column_flop

.ends replica_column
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
