* Data column

.subckt data_column WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ PRE_N SAE_D WR_EN DIN DOUT RBL WBL WBLB VA VAA VSS

* cell array
XCELL0 WWL0 RWL0 WBL WBLB RBL Q0 QB0 VAA VSS bitcell8t
XCELL1 WWL1 RWL1 WBL WBLB RBL Q1 QB1 VAA VSS bitcell8t
XCELL2 WWL2 RWL2 WBL WBLB RBL Q2 QB2 VAA VSS bitcell8t
XCELL3 WWL3 RWL3 WBL WBLB RBL Q3 QB3 VAA VSS bitcell8t
XCELL4 WWL4 RWL4 WBL WBLB RBL Q4 QB4 VAA VSS bitcell8t
XCELL5 WWL5 RWL5 WBL WBLB RBL Q5 QB5 VAA VSS bitcell8t
XCELL6 WWL6 RWL6 WBL WBLB RBL Q6 QB6 VAA VSS bitcell8t
XCELL7 WWL7 RWL7 WBL WBLB RBL Q7 QB7 VAA VSS bitcell8t
XCELL8 WWL8 RWL8 WBL WBLB RBL Q8 QB8 VAA VSS bitcell8t
XCELL9 WWL9 RWL9 WBL WBLB RBL Q9 QB9 VAA VSS bitcell8t
XCELL10 WWL10 RWL10 WBL WBLB RBL Q10 QB10 VAA VSS bitcell8t
XCELL11 WWL11 RWL11 WBL WBLB RBL Q11 QB11 VAA VSS bitcell8t
XCELL12 WWL12 RWL12 WBL WBLB RBL Q12 QB12 VAA VSS bitcell8t
XCELL13 WWL13 RWL13 WBL WBLB RBL Q13 QB13 VAA VSS bitcell8t
XCELL14 WWL14 RWL14 WBL WBLB RBL Q14 QB14 VAA VSS bitcell8t
XCELL15 WWL15 RWL15 WBL WBLB RBL Q15 QB15 VAA VSS bitcell8t

* read bitline precharge, small to keep RBL light
XMPRE RBL PRE_N VAA VAA sg13_lv_pmos w=0.30u l=0.13u

* skewed sense inverter
* A stacked minimum NMOS against a wide PMOS puts the trip near Va less the
* PMOS threshold. A longer NMOS would not help because on this kit its
* threshold drops with length.
XMSP SENSE RBL VA VA sg13_lv_pmos w=0.60u l=0.13u
XMSN1 SENSE RBL SENSE_N VSS sg13_lv_nmos w=0.15u l=0.13u
XMSN2 SENSE_N RBL VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* capture flop on the rising edge of SAE_D
XFLOP SENSE SAE_D DOUT VA VSS data_column_flop

* write driver
XWRITE DIN WR_EN WBL WBLB VA VAA VSS data_column_write_driver

.ends data_column

.subckt data_column_flop D CLK Q VDD VSS

* local clock phases, sized for about 15 fF of drawn wire on each
XMC1P CLK_B CLK VDD VDD sg13_lv_pmos w=0.80u l=0.13u
XMC1N CLK_B CLK VSS VSS sg13_lv_nmos w=0.60u l=0.13u
XMC2P CLK_D CLK_B VDD VDD sg13_lv_pmos w=1.00u l=0.13u
XMC2N CLK_D CLK_B VSS VSS sg13_lv_nmos w=0.50u l=0.13u

* master, open while CLK is low
* The input gate is small to load the sense output lightly, and the
* feedback inverter and gate are minimum keepers. The forward inverter
* drives the slave's drawn wire through its transfer gate.
XMT1N D CLK_B MASTER VSS sg13_lv_nmos w=0.20u l=0.13u
XMT1P D CLK_D MASTER VDD sg13_lv_pmos w=0.20u l=0.13u
XMM1P MASTER_B MASTER VDD VDD sg13_lv_pmos w=1.00u l=0.13u
XMM1N MASTER_B MASTER VSS VSS sg13_lv_nmos w=1.00u l=0.13u
XMM2P MASTER_F MASTER_B VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XMM2N MASTER_F MASTER_B VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMT2N MASTER_F CLK_D MASTER VSS sg13_lv_nmos w=0.15u l=0.13u
XMT2P MASTER_F CLK_B MASTER VDD sg13_lv_pmos w=0.15u l=0.13u

* slave, open while CLK is high
* The transfer gate is wider than the keeper so it overrides it quickly,
* and wide enough to pass either value onto the drawn SLAVE wire and the
* output inverter within about 0.3 ns at ss_cold.
XMT3N MASTER_B CLK_D SLAVE VSS sg13_lv_nmos w=1.00u l=0.13u
XMT3P MASTER_B CLK_B SLAVE VDD sg13_lv_pmos w=1.00u l=0.13u
XMS1P SLAVE_B SLAVE VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XMS1N SLAVE_B SLAVE VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMS2P SLAVE_F SLAVE_B VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XMS2N SLAVE_F SLAVE_B VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMT4N SLAVE_F CLK_B SLAVE VSS sg13_lv_nmos w=0.15u l=0.13u
XMT4P SLAVE_F CLK_D SLAVE VDD sg13_lv_pmos w=0.15u l=0.13u

* output buffer, sized for a standard-cell input and its routing
* The NMOS is as wide as the PMOS because a falling DOUT set the worst access.
XMOP Q SLAVE VDD VDD sg13_lv_pmos w=1.00u l=0.13u
XMON Q SLAVE VSS VSS sg13_lv_nmos w=1.00u l=0.13u

.ends data_column_flop

.subckt data_column_write_driver DIN WR_EN WBL WBLB VA VAA VSS

* write data inverter, light load
XMDP DIN_B DIN VA VA sg13_lv_pmos w=0.30u l=0.13u
XMDN DIN_B DIN VSS VSS sg13_lv_nmos w=0.20u l=0.13u

* WBL driver, pulled low to write 0, held at Va otherwise
* WR_EN gates two devices of each stack, so in standby every pull-down has
* two off devices in series and leaks far less from VAA. The stack is wide
* enough to hold WBL near ground while the boosted cell flips, and the
* pull-ups restore the bitline well within the low phase.
XMWP1 WBL WR_EN VAA VAA sg13_lv_pmos w=0.50u l=0.13u
XMWP2 WBL DIN_B VAA VAA sg13_lv_pmos w=0.50u l=0.13u
XMWN1 WBL WR_EN WBL_N1 VSS sg13_lv_nmos w=0.80u l=0.13u
XMWN2 WBL_N1 WR_EN WBL_N2 VSS sg13_lv_nmos w=0.80u l=0.13u
XMWN3 WBL_N2 DIN_B VSS VSS sg13_lv_nmos w=0.80u l=0.13u

* WBLB driver, pulled low to write 1
XMWBP1 WBLB WR_EN VAA VAA sg13_lv_pmos w=0.50u l=0.13u
XMWBP2 WBLB DIN VAA VAA sg13_lv_pmos w=0.50u l=0.13u
XMWBN1 WBLB WR_EN WBLB_N1 VSS sg13_lv_nmos w=0.80u l=0.13u
XMWBN2 WBLB_N1 WR_EN WBLB_N2 VSS sg13_lv_nmos w=0.80u l=0.13u
XMWBN3 WBLB_N2 DIN VSS VSS sg13_lv_nmos w=0.80u l=0.13u

.ends data_column_write_driver
