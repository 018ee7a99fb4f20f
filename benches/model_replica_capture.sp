Model parameters: replica sense and capture flop from the trip point, SAE at a set delay

.include @HEADER@
.include @NETLIST@

* supplies
VVA va 0 {va}
VBENCH vbench 0 {va}
VVMAX vmax 0 {vdd}

* precharge off, SAE after the trial delay
VSAE_SRC sae_src 0 pwl(0 0 @SAE_AT@ 0 @SAE_TOP@ {va})
Xbuf_pre pre_n vbench vbench 0 sg13g2_buf_4
Xbuf_sae sae sae_src vbench 0 sg13g2_buf_4
Xreplica rrwl pre_n sae rrbl rq va 0 replica_column
.include $ROOT/benches/model_rrwl.inc

* the delay line's input on RRWL, its output loaded as SAE is
Xdelay rrwl 0 0 0 sae_line va 0 delay_line
Csae_line sae_line 0 10f

* control's inputs on SAE
Csae sae 0 10f

* Start the bitline 50 mV above the trip point, so the capture is timed on the reference
* cell's own current below the trip point, while the fall from Va plus the kick, which the
* replica check compares with, is left to the model's equation.
.ic v(rrbl)=@VSTART@ v(rq)=0

.control
set num_threads=1
save rrwl rrbl sae rq
tran 10p @STOP@
let half = @vva[dc] / 2
set half = "$&half"
meas tran t_enable when v(sae)=$half rise=1
meas tran t_trip when v(rrbl)=@VTRIP@ fall=1
meas tran v_captured find v(rq) at=@CHECK@
.endc
.end
