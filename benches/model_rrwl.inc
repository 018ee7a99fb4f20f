* RRWL as at the top level: the row decoder's own last two stages, the NOR of the read
* phase and RRD and the inverter that drives RRWL, with the phase rising at t_rrwl from a
* kit buffer (each deck sets t_rrwl), into the replica column, the delay line input and the wire. The NOR's
* 0.4u pull-down sets RRWL's edge, and with it the delay line's start.
VWL_SRC wl_src 0 pwl(0 0 {t_rrwl} 0 {t_rrwl + 0.1n} {va})
Xbuf_wl rd_ph wl_src vbench 0 sg13g2_buf_1
Xrrwl_gate rd_ph 0 rrwl_b va 0 row_decoder_nor2 wn=0.4u wp=1.2u
Xrrwl_drive rrwl_b rrwl va 0 row_decoder_inv wn=0.5u wp=1.2u
.include $ROOT/benches/wire_loads.inc
Crrwl rrwl 0 {c_rrwl}
