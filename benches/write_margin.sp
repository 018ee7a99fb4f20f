sinew-boost write-wordline margin bench: one cell, its write driver and a level shifter on a bisected rail

.param target=1
.param vtrial=1.2

* supplies; VVMAX only marks the full rail that the trial rail starts from
VVMAX vmax 0 {vdd}
VVA va 0 {va}
VTRIAL vtrial 0 {vtrial}

* write data and enable through kit buffers; WR_EN ends 1.5 ns after the wordline input, as WWL_DONE would end it
VDIN_SRC din_src 0 {target * va}
VEN_SRC en_src 0 pwl(0 0 1n 0 1.1n {va} 13.5n {va} 13.6n 0)
VIN_SRC in_src 0 pwl(0 0 2n 0 2.1n {va} 12n {va} 12.1n 0)
Xbuf_din din din_src va 0 sg13g2_buf_1
Xbuf_en wr_en en_src va 0 sg13g2_buf_1
Xbuf_in wwl_in in_src va 0 sg13g2_buf_2
Xinv_in wwl_in_b in_src va 0 sg13g2_inv_2

* cell on the trial rail with its wordline load, the column's write driver and wire estimates
Xshifter wwl_in wwl_in_b wwl0 va vtrial 0 level_shifter
Xcell wwl0 0 wbl wblb va q qb va 0 bitcell8t
Xdriver din wr_en wbl wblb va va 0 data_column_write_driver
Cwwl0 wwl0 0 10f
Cwbl wbl 0 6f
Cwblb wblb 0 6f

* the 15 other cells of the row load the wordline with their 30 access gates, lumped
XMWWL_LOAD 0 wwl0 0 0 sg13_lv_nmos w=6.00u l=0.13u

* the 15 other rows load each write bitline with their access devices, checkerboard behind them
XMWBL_LOAD_LOW wbl 0 0 0 sg13_lv_nmos w=1.60u l=0.13u
XMWBL_LOAD_HIGH wbl 0 va 0 sg13_lv_nmos w=1.40u l=0.13u
XMWBLB_LOAD_LOW wblb 0 0 0 sg13_lv_nmos w=1.40u l=0.13u
XMWBLB_LOAD_HIGH wblb 0 va 0 sg13_lv_nmos w=1.60u l=0.13u

* the cell starts at the value opposite to the one written
.ic v(q)={(1 - target) * va} v(qb)={target * va}

.control
set num_threads=1
let full = @vvmax[dc]
let supply = @vva[dc]
set full = "$&full"
set supply = "$&supply"
set lowest = 0
set proven = 1

* loop state lives in shell variables, because each tran starts a new plot
foreach value 1 0
  alterparam target = $value

  * prove the write at the full rail
  alterparam vtrial = $full
  reset
  tran 200p 17n
  meas tran wwl_peak max v(wwl0) from=2n to=12n
  meas tran q_end find v(q) at=16n
  let held = (q_end gt 0.9 * $supply) * $value + (q_end lt 0.1 * $supply) * (1 - $value)
  if (wwl_peak lt 0.95 * $full) | (held lt 0.5)
    set proven = 0
  end

  * bisect the rail down to 5 mV
  set low = 0.3
  set high = $full
  let gap = $high - $low
  while gap gt 0.005
    let middle = ($high + $low) / 2
    set middle = "$&middle"
    alterparam vtrial = $middle
    reset
    tran 200p 17n
    meas tran wwl_peak max v(wwl0) from=2n to=12n
    meas tran q_end find v(q) at=16n
    let held = (q_end gt 0.9 * $supply) * $value + (q_end lt 0.1 * $supply) * (1 - $value)
    if (wwl_peak ge 0.95 * $middle) & (held gt 0.5)
      set high = $middle
    else
      set low = $middle
    end
    let gap = $high - $low
  end
  echo "lowest_wwl_writing_$value = $high"
  let higher = $high gt $lowest
  if higher
    set lowest = $high
  end
end

let margin_mv = ($full - $lowest) * 1000 * $proven
echo "full_rail_write = $proven"
echo "margin_mv = $&margin_mv"
.endc
.end
