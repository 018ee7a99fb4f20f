* Sense enable delay line

.subckt delay_line IN CODE0 CODE1 CODE2 OUT VA VSS
* code inverters for the plate gates, static, minimum size
XMPC0 CODEB0 CODE0 VA VA sg13_lv_pmos w=0.30u l=0.13u
XMNC0 CODEB0 CODE0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMPC1 CODEB1 CODE1 VA VA sg13_lv_pmos w=0.30u l=0.13u
XMNC1 CODEB1 CODE1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMPC2 CODEB2 CODE2 VA VA sg13_lv_pmos w=0.30u l=0.13u
XMNC2 CODEB2 CODE2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* timing node X, reset while IN is low
* 1.60u, so that at code 7 and ss_cold a reset of 3 ns costs under a sixth
* of a step
XMPR X IN VA VA sg13_lv_pmos w=1.60u l=0.13u
* Starving device, gate on VA. Its current sets t0 and the step together.
XMS X VA M VSS sg13_lv_nmos w=0.90u l=0.60u
* 1.50u grounds M well before X has moved
XMN M IN VSS VSS sg13_lv_nmos w=1.50u l=0.13u

* plate units on X, one for CODE0, two for CODE1, four for CODE2
* The step is the charge of one unit over the starving current, so the steps
* stay equal only because every unit is the same pmos, its well, source and
* drain on X and its gate the plate. With XMS, 2.40/0.90 gives a step of
* 0.21 ns at ss_cold and 0.15 ns at ff_hot. A smaller step costs more read
* slack than it saves in spread, because the guard step shrinks with it.
* A grounded plate inverts the channel and loads X. A plate tied to X through
* the transmission gate keeps no voltage across the unit, so it carries no
* charge. A floating plate would fall with X until its junctions clamp it, and
* then load X at the hot corners.
XMC1 X P0 X X sg13_lv_pmos w=2.40u l=0.90u
XMC2 X P1 X X sg13_lv_pmos w=2.40u l=0.90u
XMC3 X P1 X X sg13_lv_pmos w=2.40u l=0.90u
XMC4 X P2 X X sg13_lv_pmos w=2.40u l=0.90u
XMC5 X P2 X X sg13_lv_pmos w=2.40u l=0.90u
XMC6 X P2 X X sg13_lv_pmos w=2.40u l=0.90u
XMC7 X P2 X X sg13_lv_pmos w=2.40u l=0.90u

* fixed unit, plate on VSS
* It moves t0 one step later, to about 0.88 ns at ss_cold, so that the replica's
* capture lands near code 2 and three codes stay free below CAL_FAIL.
XMC8 X VSS X X sg13_lv_pmos w=2.40u l=0.90u

* plate switches, 0.50u for each unit they ground, so every plate settles alike
XMT0 P0 CODE0 VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XMT1 P1 CODE1 VSS VSS sg13_lv_nmos w=1.00u l=0.13u
XMT2 P2 CODE2 VSS VSS sg13_lv_nmos w=2.00u l=0.13u
* plate ties, minimum size, they only carry the plate's own wiring
XMBN0 X CODEB0 P0 VSS sg13_lv_nmos w=0.15u l=0.13u
XMBP0 X CODE0 P0 VA sg13_lv_pmos w=0.15u l=0.13u
XMBN1 X CODEB1 P1 VSS sg13_lv_nmos w=0.15u l=0.13u
XMBP1 X CODE1 P1 VA sg13_lv_pmos w=0.15u l=0.13u
XMBN2 X CODEB2 P2 VSS sg13_lv_nmos w=0.15u l=0.13u
XMBP2 X CODE2 P2 VA sg13_lv_pmos w=0.15u l=0.13u

* detector, high-skew, only its rising edge is timed
XMP N X VA VA sg13_lv_pmos w=1.50u l=0.13u
XMNO N X VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* output gate
* SAE is the AND of N and IN, so it falls with IN and does not wait for X to
* recharge. 0.80u devices keep that fall within 0.5 ns.
XMGA G N GM VSS sg13_lv_nmos w=0.80u l=0.13u
XMGB GM IN VSS VSS sg13_lv_nmos w=0.80u l=0.13u
XMGC G N VA VA sg13_lv_pmos w=0.80u l=0.13u
XMGD G IN VA VA sg13_lv_pmos w=0.80u l=0.13u
* SAE driver for about 10 fF
XMPB OUT G VA VA sg13_lv_pmos w=1.60u l=0.13u
XMNB OUT G VSS VSS sg13_lv_nmos w=0.60u l=0.13u
.ends
