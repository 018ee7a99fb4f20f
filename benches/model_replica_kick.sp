Model parameters: replica bitline kick as RRWL rises

.include @HEADER@
.include @NETLIST@

* supplies
VVA va 0 {va}
VBENCH vbench 0 {va}
VVMAX vmax 0 {vdd}

* precharge off at 1 ns, SAE low
VPRE_SRC pre_src 0 pwl(0 0 1n 0 1.1n {va})
Xbuf_pre pre_n pre_src vbench 0 sg13g2_buf_4
Xbuf_sae sae 0 vbench 0 sg13g2_buf_4
Xreplica rrwl pre_n sae rrbl rq va 0 replica_column
.param t_rrwl=2n
.include $ROOT/benches/model_rrwl.inc

* the delay line's input on RRWL, its output loaded as SAE is
Xdelay rrwl 0 0 0 sae_line va 0 delay_line
Csae_line sae_line 0 10f

* The discharge runs on to the sense trip, so the ramp after the peak can be timed.
.control
set num_threads=1
save rrwl rrbl
tran 2p 8n
let half = @vva[dc] / 2
set half = "$&half"
meas tran t_wordline when v(rrwl)=$half rise=1
meas tran v_start find v(rrbl) at=1.95n
meas tran v_peak max v(rrbl) from=1.95n to=7.5n
meas tran t_peak max_at v(rrbl) from=1.95n to=7.5n
set wr_vecnames
set wr_singlescale
wrdata @WAVES@ v(rrwl) v(rrbl)
.endc
.end
