Model parameters: delay line, RRWL to SAE at every code

.include @HEADER@
.include @NETLIST@

* supplies
VVA va 0 {va}
VBENCH vbench 0 {va}
VVMAX vmax 0 {vdd}

* read wordline edge
VIN in_src 0 pulse(0 {va} 1n 100p 100p 9.9n 20n)
XB1 in_mid in_src vbench 0 sg13g2_buf_1
XB2 rrwl in_mid vbench 0 sg13g2_buf_4

* static code levels
VHI hi_src 0 {va}
XBHI hi hi_src vbench 0 sg13g2_buf_1
XBLO lo 0 vbench 0 sg13g2_buf_1

* one line per code, each loaded as SAE is
XD0 rrwl lo lo lo sae0 va 0 delay_line
XD1 rrwl hi lo lo sae1 va 0 delay_line
XD2 rrwl lo hi lo sae2 va 0 delay_line
XD3 rrwl hi hi lo sae3 va 0 delay_line
XD4 rrwl lo lo hi sae4 va 0 delay_line
XD5 rrwl hi lo hi sae5 va 0 delay_line
XD6 rrwl lo hi hi sae6 va 0 delay_line
XD7 rrwl hi hi hi sae7 va 0 delay_line
C0 sae0 0 10f
C1 sae1 0 10f
C2 sae2 0 10f
C3 sae3 0 10f
C4 sae4 0 10f
C5 sae5 0 10f
C6 sae6 0 10f
C7 sae7 0 10f

.control
set num_threads=1
save rrwl sae0 sae1 sae2 sae3 sae4 sae5 sae6 sae7
tran 20p 8n
let half = @vva[dc] / 2
set half = "$&half"
meas tran delay_code0 trig v(rrwl) val=$half rise=1 targ v(sae0) val=$half rise=1
meas tran delay_code1 trig v(rrwl) val=$half rise=1 targ v(sae1) val=$half rise=1
meas tran delay_code2 trig v(rrwl) val=$half rise=1 targ v(sae2) val=$half rise=1
meas tran delay_code3 trig v(rrwl) val=$half rise=1 targ v(sae3) val=$half rise=1
meas tran delay_code4 trig v(rrwl) val=$half rise=1 targ v(sae4) val=$half rise=1
meas tran delay_code5 trig v(rrwl) val=$half rise=1 targ v(sae5) val=$half rise=1
meas tran delay_code6 trig v(rrwl) val=$half rise=1 targ v(sae6) val=$half rise=1
meas tran delay_code7 trig v(rrwl) val=$half rise=1 targ v(sae7) val=$half rise=1
.endc
.end
