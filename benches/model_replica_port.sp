Model parameters: replica sense trip point and reference cell read current

.include @HEADER@
.include @NETLIST@

* supplies
VVA va 0 {va}
VBENCH vbench 0 {va}
VVMAX vmax 0 {vdd}

* precharge off, SAE low, RRWL rising at 1 ns
VHI hi_src 0 {va}
VWL_SRC wl_src 0 pwl(0 0 1n 0 1.1n {va})
Xbuf_pre pre_n hi_src vbench 0 sg13g2_buf_4
Xbuf_sae sae 0 vbench 0 sg13g2_buf_4
Xbuf_rrwl rrwl wl_src vbench 0 sg13g2_buf_8
Xreplica rrwl pre_n sae rrbl rq va 0 replica_column
.include $ROOT/benches/wire_loads.inc
Crrwl rrwl 0 {c_rrwl}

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
tran 10p 3n
meas tran i_read avg i(vbl) from=2.5n to=3n
meas tran v_held avg v(rrbl) from=2.5n to=3n
meas tran v_wordline find v(rrwl) at=3n
echo "v_mid = $v_mid"
.endc
.end
