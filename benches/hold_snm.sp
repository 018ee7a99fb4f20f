sinew-boost hold SNM bench: one cell, two forced DC sweeps

.param force_q=1

* supplies
VVMAX vmax 0 {vdd}
VVA va 0 {va}

* wordlines held low by a shifter and a kit inverter, bitlines at Va
Xwwl_driver 0 va wwl va vmax 0 level_shifter
Xrwl_driver rwl va va 0 sg13g2_inv_1
Xcell wwl rwl va va va q qb va 0 bitcell8t

* one sweep source; force_q picks the node it drives, the other path is open
VSWEEP sweep 0 0
RFORCE_Q q sweep {1m + (1 - force_q) * 1T}
RFORCE_QB qb sweep {1m + force_q * 1T}

.control
set num_threads=1
let supply = @vva[dc]

* sweep Q and record QB
dc vsweep 0 $&supply 2m
wrdata snm_force_q.txt v(qb)

* sweep QB and record Q, same mismatch draw
alterparam force_q=0
reset
dc vsweep 0 $&supply 2m
wrdata snm_force_qb.txt v(q)
.endc
.end
