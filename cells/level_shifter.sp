* Write wordline level shifter

.subckt level_shifter IN IN_B WWL VA VMAX VSS
* VA is not used inside. The inputs already swing to Va and the pin keeps every row's supply set alike.

* Pull down the shifter nodes
* Six times the load width, to overpower the loads with Va on the gate at sf, -20 C and Vmax 1.26 V
XMNSET XN IN VSS VSS sg13_lv_nmos w=2.4u l=0.13u
XMNRESET XP IN_B VSS VSS sg13_lv_nmos w=2.4u l=0.13u

* Hold the opposite node at Vmax
* Narrow so the pull-downs win the contention, yet wide enough to lift XN quickly when a write ends
XMPSET XN XP VMAX VMAX sg13_lv_pmos w=0.4u l=0.13u
XMPRESET XP XN VMAX VMAX sg13_lv_pmos w=0.4u l=0.13u

* Keep the write wordline low while Va is down
* With Vmax up and Va at 0 neither pull-down is on, and both shifter nodes float
* half-way, which leaves WWL near Vmax. A weak always-on pmos pulls XN up then.
XMPKEEP XN VSS VMAX VMAX sg13_lv_pmos w=0.15u l=2.0u

* Drive the write wordline
* The wider nmos lets WWL start to fall while XN is still rising through the narrow load.
* Together they take 32 write access gates and the 30 fF row wire from 10% to 90% of Vmax
* in about 0.2 ns at tt.
XMPDRIVE WWL XN VMAX VMAX sg13_lv_pmos w=1.6u l=0.13u
XMNDRIVE WWL XN VSS VSS sg13_lv_nmos w=2.4u l=0.13u
.ends
