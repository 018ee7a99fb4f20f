* Sense enable delay line

.subckt delay_line_stage IN START FAST OUT VA VSS
* reset of the dynamic node while the wordline is low
* 0.20u is enough, because the output gate holds SAE low during the reset
XMPR X START VA VA sg13_lv_pmos w=0.20u l=0.13u
* evaluate, 1.0u to keep the unstarved stage fast
XMN X IN TAIL VSS sg13_lv_nmos w=1.00u l=0.13u
* bypass, on while the stage is not starved
XMF TAIL FAST VSS VSS sg13_lv_nmos w=1.00u l=0.13u
* starving device, its length sets the step
XMW TAIL VA VSS VSS sg13_lv_nmos w=0.15u l=0.80u
* high-skew inverter, only its rising edge is timed
XMP OUT X VA VA sg13_lv_pmos w=0.50u l=0.13u
XMNO OUT X VSS VSS sg13_lv_nmos w=0.15u l=0.13u
.ends

.subckt delay_line IN CODE0 CODE1 CODE2 OUT VA VSS
* code inverters, static, minimum size
XMP0 FAST0 CODE0 VA VA sg13_lv_pmos w=0.30u l=0.13u
XMN0 FAST0 CODE0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMP1 FAST1 CODE1 VA VA sg13_lv_pmos w=0.30u l=0.13u
XMN1 FAST1 CODE1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMP2 FAST2 CODE2 VA VA sg13_lv_pmos w=0.30u l=0.13u
XMN2 FAST2 CODE2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* seven stages, starved in groups of one, two and four
XS1 IN IN FAST0 N1 VA VSS delay_line_stage
XS2 N1 IN FAST1 N2 VA VSS delay_line_stage
XS3 N2 IN FAST1 N3 VA VSS delay_line_stage
XS4 N3 IN FAST2 N4 VA VSS delay_line_stage
XS5 N4 IN FAST2 N5 VA VSS delay_line_stage
XS6 N5 IN FAST2 N6 VA VSS delay_line_stage
XS7 N6 IN FAST2 N7 VA VSS delay_line_stage

* output gate
* SAE is the AND of the chain and IN, so it falls with IN and does not wait
* for the chain to reset. 0.80u devices keep that fall within 0.5 ns.
XMGA G N7 GM VSS sg13_lv_nmos w=0.80u l=0.13u
XMGB GM IN VSS VSS sg13_lv_nmos w=0.80u l=0.13u
XMGC G N7 VA VA sg13_lv_pmos w=0.80u l=0.13u
XMGD G IN VA VA sg13_lv_pmos w=0.80u l=0.13u
* SAE driver for about 10 fF
XMPB OUT G VA VA sg13_lv_pmos w=1.60u l=0.13u
XMNB OUT G VSS VSS sg13_lv_nmos w=0.60u l=0.13u
.ends
