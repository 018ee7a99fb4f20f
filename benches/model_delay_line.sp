Model parameters: delay line, RRWL to SAE at every code

.include @HEADER@
.include @NETLIST@

.param code=0

* supplies
VVA va 0 {va}
VBENCH vbench 0 {va}
VVMAX vmax 0 {vdd}

* precharge off at 1 ns
VPRE_SRC pre_src 0 pwl(0 0 1n 0 1.1n {va})
Xbuf_pre pre_n pre_src vbench 0 sg13g2_buf_4
.param t_rrwl=2n
.include $ROOT/benches/model_rrwl.inc

* the code under trial, bit by bit
VCODE0_SRC code0_src 0 {va * (code - 2 * floor(code / 2))}
VCODE1_SRC code1_src 0 {va * (floor(code / 2) - 2 * floor(code / 4))}
VCODE2_SRC code2_src 0 {va * floor(code / 4)}
Xbuf_c0 code0 code0_src vbench 0 sg13g2_buf_1
Xbuf_c1 code1 code1_src vbench 0 sg13g2_buf_1
Xbuf_c2 code2 code2_src vbench 0 sg13g2_buf_1

* SAE into the replica's flop and control's inputs
Xdelay rrwl code0 code1 code2 sae va 0 delay_line
Xreplica rrwl pre_n sae rrbl rq va 0 replica_column
Csae sae 0 10f

.control
set num_threads=1
save rrwl sae
let half = @vva[dc] / 2
set half = "$&half"
foreach trial 0 1 2 3 4 5 6 7
  alterparam code = $trial
  reset
  tran 20p 6n
  meas tran delay trig v(rrwl) val=$half rise=1 targ v(sae) val=$half rise=1
  echo "delay_code$trial = $&delay"
end
.endc
.end
