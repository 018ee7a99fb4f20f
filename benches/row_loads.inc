* Row-decoder loads shared by the level_shifter and input_timing benches: row 0
* carries the access gates of its 16 cells; other loads are gate and wire estimates,
* the wordline wires as long as a row of 16 drawn columns
.include $ROOT/benches/wire_loads.inc
Xcell0 wwl0 0 va va va q0 qb0 va 0 bitcell8t
Xcell1 wwl0 0 va va va q1 qb1 va 0 bitcell8t
Xcell2 wwl0 0 va va va q2 qb2 va 0 bitcell8t
Xcell3 wwl0 0 va va va q3 qb3 va 0 bitcell8t
Xcell4 wwl0 0 va va va q4 qb4 va 0 bitcell8t
Xcell5 wwl0 0 va va va q5 qb5 va 0 bitcell8t
Xcell6 wwl0 0 va va va q6 qb6 va 0 bitcell8t
Xcell7 wwl0 0 va va va q7 qb7 va 0 bitcell8t
Xcell8 wwl0 0 va va va q8 qb8 va 0 bitcell8t
Xcell9 wwl0 0 va va va q9 qb9 va 0 bitcell8t
Xcell10 wwl0 0 va va va q10 qb10 va 0 bitcell8t
Xcell11 wwl0 0 va va va q11 qb11 va 0 bitcell8t
Xcell12 wwl0 0 va va va q12 qb12 va 0 bitcell8t
Xcell13 wwl0 0 va va va q13 qb13 va 0 bitcell8t
Xcell14 wwl0 0 va va va q14 qb14 va 0 bitcell8t
Xcell15 wwl0 0 va va va q15 qb15 va 0 bitcell8t
Cwwl0 wwl0 0 {c_wwl}
Crwl0 rwl0 0 {c_rwl}
Cwwl1 wwl1 0 {c_wwl}
Crwl1 rwl1 0 {c_rwl}
Cwwl2 wwl2 0 {c_wwl}
Crwl2 rwl2 0 {c_rwl}
Cwwl3 wwl3 0 {c_wwl}
Crwl3 rwl3 0 {c_rwl}
Cwwl4 wwl4 0 {c_wwl}
Crwl4 rwl4 0 {c_rwl}
Cwwl5 wwl5 0 {c_wwl}
Crwl5 rwl5 0 {c_rwl}
Cwwl6 wwl6 0 {c_wwl}
Crwl6 rwl6 0 {c_rwl}
Cwwl7 wwl7 0 {c_wwl}
Crwl7 rwl7 0 {c_rwl}
Cwwl8 wwl8 0 {c_wwl}
Crwl8 rwl8 0 {c_rwl}
Cwwl9 wwl9 0 {c_wwl}
Crwl9 rwl9 0 {c_rwl}
Cwwl10 wwl10 0 {c_wwl}
Crwl10 rwl10 0 {c_rwl}
Cwwl11 wwl11 0 {c_wwl}
Crwl11 rwl11 0 {c_rwl}
Cwwl12 wwl12 0 {c_wwl}
Crwl12 rwl12 0 {c_rwl}
Cwwl13 wwl13 0 {c_wwl}
Crwl13 rwl13 0 {c_rwl}
Cwwl14 wwl14 0 {c_wwl}
Crwl14 rwl14 0 {c_rwl}
Cwwl15 wwl15 0 {c_wwl}
Crwl15 rwl15 0 {c_rwl}
Crrwl rrwl 0 {c_rrwl}
Cwwl_done wwl_done 0 {c_wwl}
Cpre_n pre_n 0 25f
Cwr_en wr_en 0 20f
Csae_d sae_d 0 20f
Cdin_l0 din_l0 0 2f
Cdin_l1 din_l1 0 2f
Cdin_l2 din_l2 0 2f
Cdin_l3 din_l3 0 2f
Cdin_l4 din_l4 0 2f
Cdin_l5 din_l5 0 2f
Cdin_l6 din_l6 0 2f
Cdin_l7 din_l7 0 2f
Cdin_l8 din_l8 0 2f
Cdin_l9 din_l9 0 2f
Cdin_l10 din_l10 0 2f
Cdin_l11 din_l11 0 2f
Cdin_l12 din_l12 0 2f
Cdin_l13 din_l13 0 2f
Cdin_l14 din_l14 0 2f
Cdin_l15 din_l15 0 2f
