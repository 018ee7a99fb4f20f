Model parameters: replica bitline capacitance from a constant-current ramp

.include @HEADER@
.include @NETLIST@

* supplies
VVA va 0 {va}
VBENCH vbench 0 {va}
VVMAX vmax 0 {vdd}

* precharge off at 1 ns, RRWL and SAE low
VPRE_SRC pre_src 0 pwl(0 0 1n 0 1.1n {va})
Xbuf_pre pre_n pre_src vbench 0 sg13g2_buf_4
Xbuf_sae sae 0 vbench 0 sg13g2_buf_4
Xbuf_rrwl rrwl 0 vbench 0 sg13g2_buf_8
Xreplica rrwl pre_n sae rrbl rq va 0 replica_column
.include $ROOT/benches/wire_loads.inc
Crrwl rrwl 0 {c_rrwl}

* test current at the read current, from 2 ns
* The source is a measuring instrument on the bitline alone, not part of the read path.
ITEST rrbl 0 pwl(0 0 2n 0 2.02n @CURRENT@)

.control
set num_threads=1
tran 10p 8n
meas tran v_start find v(rrbl) at=1.95n
let v_upper = v_start - 0.02
set v_upper = "$&v_upper"
meas tran t_upper when v(rrbl)=$v_upper fall=1
meas tran t_trip when v(rrbl)=@VTRIP@ fall=1
echo "v_upper = $v_upper"
.endc
.end
