* Macro control

.subckt control_latch D OPEN HOLD Q VA VSS
* slow input inverter
* The 0.30u length delays new data by about one gate, which keeps the hold
* margin at the clock pin positive at the fast corner.
XMPI DB D VA VA sg13_lv_pmos w=0.30u l=0.30u
XMNI DB D VSS VSS sg13_lv_nmos w=0.15u l=0.30u
* transmission gate, open while the clock and WWL_DONE are low
XMNT X OPEN DB VSS sg13_lv_nmos w=0.30u l=0.13u
XMPT X HOLD DB VA sg13_lv_pmos w=0.30u l=0.13u
* output inverter for one gate load and wire
XMPO Q X VA VA sg13_lv_pmos w=0.60u l=0.13u
XMNO Q X VSS VSS sg13_lv_nmos w=0.30u l=0.13u
* clocked feedback, minimum size
XMPF1 F1 Q VA VA sg13_lv_pmos w=0.15u l=0.13u
XMPF2 X OPEN F1 VA sg13_lv_pmos w=0.15u l=0.13u
XMNF2 X HOLD F2 VSS sg13_lv_nmos w=0.15u l=0.13u
XMNF1 F2 Q VSS VSS sg13_lv_nmos w=0.15u l=0.13u
.ends

.subckt control_nand2 A B Y VA VSS
* A is the late input, next to the output
XMNA Y A M VSS sg13_lv_nmos w=1.00u l=0.13u
XMNB M B VSS VSS sg13_lv_nmos w=1.00u l=0.13u
XMPA Y A VA VA sg13_lv_pmos w=0.60u l=0.13u
XMPB Y B VA VA sg13_lv_pmos w=0.60u l=0.13u
.ends

.subckt control_nand3 A B C Y VA VSS
* A is the clock, next to the output
XMNA Y A M1 VSS sg13_lv_nmos w=1.50u l=0.13u
XMNB M1 B M2 VSS sg13_lv_nmos w=1.50u l=0.13u
XMNC M2 C VSS VSS sg13_lv_nmos w=1.50u l=0.13u
XMPA Y A VA VA sg13_lv_pmos w=0.60u l=0.13u
XMPB Y B VA VA sg13_lv_pmos w=0.60u l=0.13u
XMPC Y C VA VA sg13_lv_pmos w=0.60u l=0.13u
.ends

.subckt control_nor2 A B Y VA VSS
* only the falling output is timed, through the parallel devices
XMNA Y A VSS VSS sg13_lv_nmos w=1.00u l=0.13u
XMNB Y B VSS VSS sg13_lv_nmos w=1.00u l=0.13u
XMPB M B VA VA sg13_lv_pmos w=1.00u l=0.13u
XMPA Y A M VA sg13_lv_pmos w=1.00u l=0.13u
.ends

.subckt control_predecode A1 A0 Y VA VSS
* static while the clock is high, so minimum pull-down and a 1u stack
XMN1 Y A1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XMN0 Y A0 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XMP1 M A1 VA VA sg13_lv_pmos w=1.00u l=0.13u
XMP0 Y A0 M VA sg13_lv_pmos w=1.00u l=0.13u
.ends

.subckt control_sense_gate A B Y VA VSS
* 3u pull-down stack for the 0.2 ns SAE to SAE_D budget, A is SAE
XMNA Y A M VSS sg13_lv_nmos w=3.00u l=0.13u
XMNB M B VSS VSS sg13_lv_nmos w=3.00u l=0.13u
XMPA Y A VA VA sg13_lv_pmos w=0.60u l=0.13u
XMPB Y B VA VA sg13_lv_pmos w=0.60u l=0.13u
.ends

.subckt control_sense_driver A Y VA VSS
* for 16 capture flop clocks, about 60 fF with wire
XMP Y A VA VA sg13_lv_pmos w=8.00u l=0.13u
XMN Y A VSS VSS sg13_lv_nmos w=2.00u l=0.13u
.ends

.subckt control_inv A Y VA VSS
XMP Y A VA VA sg13_lv_pmos w=0.30u l=0.13u
XMN Y A VSS VSS sg13_lv_nmos w=0.15u l=0.13u
.ends

.subckt control_driver A Y VA VSS
* for 40 to 60 fF of gates and wire
XMP Y A VA VA sg13_lv_pmos w=4.00u l=0.13u
XMN Y A VSS VSS sg13_lv_nmos w=2.00u l=0.13u
.ends

.subckt control_buffer A Y VA VSS
* for one gate input and wire
XMP Y A VA VA sg13_lv_pmos w=1.00u l=0.13u
XMN Y A VSS VSS sg13_lv_nmos w=0.50u l=0.13u
.ends

.subckt control CLK ME WE ADDR0 ADDR1 ADDR2 ADDR3
+ DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15
+ ACC_EN RRD CODE0 CODE1 CODE2 SAE WWL_DONE PA0 PA1 PA2 PA3 PB0 PB1 PB2 PB3
+ RD_PH WR_PH RRD_L CODE_L0 CODE_L1 CODE_L2 PRE_N WR_EN SAE_D
+ DIN_L0 DIN_L1 DIN_L2 DIN_L3 DIN_L4 DIN_L5 DIN_L6 DIN_L7
+ DIN_L8 DIN_L9 DIN_L10 DIN_L11 DIN_L12 DIN_L13 DIN_L14 DIN_L15 VA VSS

* latch enable
* WWL_DONE swings to Vmax and reaches gates only. It keeps the latches
* closed after a write until the dummy wordline is down.
XMNO1 OPEN CLK VSS VSS sg13_lv_nmos w=2.00u l=0.13u
XMNO2 OPEN WWL_DONE VSS VSS sg13_lv_nmos w=1.00u l=0.13u
XMPO2 OPEN_M WWL_DONE VA VA sg13_lv_pmos w=2.00u l=0.13u
XMPO1 OPEN CLK OPEN_M VA sg13_lv_pmos w=2.00u l=0.13u
XHOLD OPEN HOLD VA VSS control_driver

* input latches
XLME ME OPEN HOLD ME_L VA VSS control_latch
XLWE WE OPEN HOLD WE_L VA VSS control_latch
XLACC ACC_EN OPEN HOLD ACC_L VA VSS control_latch
XLRRD RRD OPEN HOLD RRD_Q VA VSS control_latch
XLA0 ADDR0 OPEN HOLD A0 VA VSS control_latch
XLA1 ADDR1 OPEN HOLD A1 VA VSS control_latch
XLA2 ADDR2 OPEN HOLD A2 VA VSS control_latch
XLA3 ADDR3 OPEN HOLD A3 VA VSS control_latch
XLC0 CODE0 OPEN HOLD CODE_L0 VA VSS control_latch
XLC1 CODE1 OPEN HOLD CODE_L1 VA VSS control_latch
XLC2 CODE2 OPEN HOLD CODE_L2 VA VSS control_latch
XLD0 DIN0 OPEN HOLD DIN_L0 VA VSS control_latch
XLD1 DIN1 OPEN HOLD DIN_L1 VA VSS control_latch
XLD2 DIN2 OPEN HOLD DIN_L2 VA VSS control_latch
XLD3 DIN3 OPEN HOLD DIN_L3 VA VSS control_latch
XLD4 DIN4 OPEN HOLD DIN_L4 VA VSS control_latch
XLD5 DIN5 OPEN HOLD DIN_L5 VA VSS control_latch
XLD6 DIN6 OPEN HOLD DIN_L6 VA VSS control_latch
XLD7 DIN7 OPEN HOLD DIN_L7 VA VSS control_latch
XLD8 DIN8 OPEN HOLD DIN_L8 VA VSS control_latch
XLD9 DIN9 OPEN HOLD DIN_L9 VA VSS control_latch
XLD10 DIN10 OPEN HOLD DIN_L10 VA VSS control_latch
XLD11 DIN11 OPEN HOLD DIN_L11 VA VSS control_latch
XLD12 DIN12 OPEN HOLD DIN_L12 VA VSS control_latch
XLD13 DIN13 OPEN HOLD DIN_L13 VA VSS control_latch
XLD14 DIN14 OPEN HOLD DIN_L14 VA VSS control_latch
XLD15 DIN15 OPEN HOLD DIN_L15 VA VSS control_latch

* address predecode
XIA0 A0 A0_B VA VSS control_inv
XIA1 A1 A1_B VA VSS control_inv
XIA2 A2 A2_B VA VSS control_inv
XIA3 A3 A3_B VA VSS control_inv
XPA0 A1 A0 PA0 VA VSS control_predecode
XPA1 A1 A0_B PA1 VA VSS control_predecode
XPA2 A1_B A0 PA2 VA VSS control_predecode
XPA3 A1_B A0_B PA3 VA VSS control_predecode
XPB0 A3 A2 PB0 VA VSS control_predecode
XPB1 A3 A2_B PB1 VA VSS control_predecode
XPB2 A3_B A2 PB2 VA VSS control_predecode
XPB3 A3_B A2_B PB3 VA VSS control_predecode

* user access, ME gated by the access enable
XUSER ME_L ACC_L USER_B VA VSS control_nand2
XIUSER USER_B USER VA VSS control_inv
XIWE WE_L WE_B VA VSS control_inv

* read and write phases
XRDN CLK USER WE_B RD_PH_B VA VSS control_nand3
XRDD RD_PH_B RD_PH VA VSS control_driver
XWRN CLK USER WE_L WR_PH_B VA VSS control_nand3
XWRD WR_PH_B WR_PH VA VSS control_driver

* calibration read request
XRRN CLK RRD_Q RRD_L_B VA VSS control_nand2
XRRD RRD_L_B RRD_L VA VSS control_buffer

* precharge release
XPREN CLK SAE PRE_N_B VA VSS control_nor2
XPRED PRE_N_B PRE_N VA VSS control_driver

* sense enable to the data columns
* Gate SAE with RD_PH rather than the latched read alone. The latches reopen
* when the clock falls, before SAE has fallen, and a user read latched then
* would otherwise pass the end of a calibration read on as a false SAE_D edge.
XSAN SAE RD_PH SAE_D_B VA VSS control_sense_gate
XSAD SAE_D_B SAE_D VA VSS control_sense_driver

* write enable, held until the dummy wordline is down
XWEN WR_PH WWL_DONE WR_EN_B VA VSS control_nor2
XWED WR_EN_B WR_EN VA VSS control_driver
.ends
