Model parameters: replica sense trip point and reference cell read current

.include @HEADER@
.include @NETLIST@

* supplies
VVA va 0 {va}
VBENCH vbench 0 {va}
VVMAX vmax 0 {vdd}

* precharge off, SAE low, RRWL rising at 2 ns as in the kick deck
VHI hi_src 0 {va}
Xbuf_pre pre_n hi_src vbench 0 sg13g2_buf_4
Xbuf_sae sae 0 vbench 0 sg13g2_buf_4
Xreplica rrwl pre_n sae rrbl rq va 0 replica_column
.param t_rrwl=2n
.include $ROOT/benches/model_rrwl.inc

* the delay line's input on RRWL
Xdelay rrwl 0 0 0 sae_line va 0 delay_line
Csae_line sae_line 0 10f

* bitline held by the bench
VBL rrbl 0 {va}

.control
set num_threads=1
let supply = @vva[dc]
let half = supply / 2
set supply = "$&supply"
set half = "$&half"

* sweep the bitline for the trip point
dc vbl 0 $supply 1m
meas dc v_trip when v(xreplica.sense)=$half cross=1

* hold the bitline half-way between its kicked start and the trip point, and read
let v_mid = (supply + @KICK@ + v_trip) / 2
set v_mid = "$&v_mid"
alter vbl dc = $v_mid
tran 10p 8n
meas tran i_read avg i(vbl) from=7.5n to=8n
meas tran v_held avg v(rrbl) from=7.5n to=8n
meas tran v_wordline find v(rrwl) at=8n
set wr_vecnames
set wr_singlescale
wrdata @WAVES@ v(rrwl) i(vbl)
echo "v_mid = $v_mid"
.endc
.end
