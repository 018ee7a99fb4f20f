* RWL5 as at the top level: the row decoder's own last two stages, the NAND of the read
* phase and PB1 and the NOR that drives RWL5, with the phase rising at 2 ns from a kit
* buffer. The NAND also drives the other three rows of its group, held low by PA_B.
VWL_SRC wl_src 0 pwl(0 0 2n 0 2.1n {va})
Xbuf_wl rd_ph wl_src vbench 0 sg13g2_buf_1
Xrow_group rd_ph va pbr_b va 0 row_decoder_nand2 wn=1.6u wp=1u
Xrwl5_drive pbr_b 0 rwl5 va 0 row_decoder_nor2 wn=0.4u wp=2.4u
Xrwl4_off pbr_b va rwl4_off va 0 row_decoder_nor2 wn=0.4u wp=2.4u
Xrwl6_off pbr_b va rwl6_off va 0 row_decoder_nor2 wn=0.4u wp=2.4u
Xrwl7_off pbr_b va rwl7_off va 0 row_decoder_nor2 wn=0.4u wp=2.4u
