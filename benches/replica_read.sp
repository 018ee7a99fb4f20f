sinew-boost replica read, RRWL to the replica's sense output

* set the supplies
VVA va 0 {va}
VBENCH vbench 0 {va}

* release precharge at 1 ns and raise RRWL at 2 ns, both through kit drivers
VPRE_SRC pre_src 0 pwl(0 0 1n 0 1.1n {va})
VWL_SRC wl_src 0 pwl(0 0 2n 0 2.1n {va})
Xbuf_pre pre_n pre_src vbench 0 sg13g2_buf_4
Xbuf_rrwl rrwl wl_src vbench 0 sg13g2_buf_8

* hold SAE low, so the replica flop's master follows the sense output
Xbuf_sae sae 0 vbench 0 sg13g2_buf_1

Xreplica rrwl pre_n sae rrbl rq va 0 replica_column

* load RQ as the control logic's input
Xload rq_q rq vbench 0 sg13g2_buf_1

* add the RRWL wire across the data columns
* No initial condition is needed, because the write wordlines hold every cell's value.
.include $ROOT/benches/wire_loads.inc
Crrwl rrwl 0 {c_rrwl}

.control
set num_threads=1
save rrwl rrbl xreplica.sense
tran 20p 6n
let half = @vva[dc] / 2
meas tran t_rrwl when v(rrwl)=half rise=1
meas tran t_sense when v(xreplica.sense)=half rise=1
let delay = (t_sense - t_rrwl) * 1e9
echo "rrwl_to_sense_ns = $&delay"
.endc
.end
