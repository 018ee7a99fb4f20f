Model check: replica read with SAE at a set delay after RRWL

.include @HEADER@
.include @NETLIST@

* supplies
VVA va 0 {va}
VBENCH vbench 0 {va}
VVMAX vmax 0 {vdd}

* precharge off at 1 ns
VPRE_SRC pre_src 0 pwl(0 0 1n 0 1.1n {va})
Xbuf_pre pre_n pre_src vbench 0 sg13g2_buf_4
Xreplica rrwl pre_n sae rrbl rq va 0 replica_column

* RRWL after a first read that fails, at the bench's time
.param t_rrwl=@WORDLINE@
.include $ROOT/benches/model_rrwl.inc

* SAE from a delay line at code 0 whose input comes after the trial delay
* SAE then has the edge and the load that the calibration's SAE has, while a second
* line on RRWL loads it as the real one does.
* A first SAE pulse, 1.5 ns wide, captures the precharged RRBL before RRWL rises, so
* the flop holds the 0 of a failed read when the trial's edge comes, as a calibration
* read that follows a failed one does. The .ic on RQ alone does not hold the slave.
VSTART_SRC start_src 0 pwl(0 0 0.2n 0 0.3n {va} 1.7n {va} 1.8n 0 @SAE_AT@ 0 @SAE_TOP@ {va})
Xbuf_start start start_src vbench 0 sg13g2_buf_4
Xdelay start 0 0 0 sae va 0 delay_line
Xdelay_load rrwl 0 0 0 sae_line va 0 delay_line
Csae_line sae_line 0 10f

* control's inputs on SAE
Csae sae 0 10f

.ic v(rq)=0

.control
set num_threads=1
save rrwl rrbl sae rq
tran 10p @STOP@
let half = @vva[dc] / 2
set half = "$&half"
meas tran t_wordline when v(rrwl)=$half rise=1
meas tran v_loaded find v(rq) at=@LOADED@
meas tran t_enable when v(sae)=$half rise=2
meas tran t_trip when v(rrbl)=@VTRIP@ fall=1
meas tran v_captured find v(rq) at=@CHECK@
meas tran v_peak max v(rrbl) from=@PEAK_FROM@ to=@CHECK@
.endc
.end
