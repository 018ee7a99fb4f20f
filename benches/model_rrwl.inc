* RRWL as at the top level: the row decoder's own last stage, rising at 2 ns, into the
* replica column, the delay line input and the wire
VWL_SRC wl_src 0 pwl(0 {va} 2n {va} 2.1n 0)
Xbuf_wl rrwl_b wl_src vbench 0 sg13g2_buf_1
Xrrwl_drive rrwl_b rrwl va 0 row_decoder_inv wn=0.5u wp=1.2u
.include $ROOT/benches/wire_loads.inc
Crrbl rrbl 0 {c_rrbl}
Crrwl rrwl 0 {c_rrwl}
