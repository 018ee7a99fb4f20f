Model parameters: replica bitline kick as RRWL rises

.include @HEADER@
.include @NETLIST@

* supplies
VVA va 0 {va}
VBENCH vbench 0 {va}
VVMAX vmax 0 {vdd}

* precharge off at 1 ns, RRWL rising at 2 ns, SAE low
VPRE_SRC pre_src 0 pwl(0 0 1n 0 1.1n {va})
VWL_SRC wl_src 0 pwl(0 0 2n 0 2.1n {va})
Xbuf_pre pre_n pre_src vbench 0 sg13g2_buf_4
Xbuf_sae sae 0 vbench 0 sg13g2_buf_4
Xbuf_rrwl rrwl wl_src vbench 0 sg13g2_buf_8
Xreplica rrwl pre_n sae rrbl rq va 0 replica_column
.include $ROOT/benches/wire_loads.inc
Crrbl rrbl 0 {c_rrbl}
Crrwl rrwl 0 {c_rrwl}

* The peak is taken while the reference cell already pulls, so it is the start of the
* discharge as the model sees it, a little under the kick of a bitline left floating.
.control
set num_threads=1
save rrwl rrbl
tran 10p 4n
meas tran v_start find v(rrbl) at=1.95n
meas tran v_peak max v(rrbl) from=1.95n to=3.5n
.endc
.end
