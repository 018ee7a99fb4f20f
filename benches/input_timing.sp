sinew-boost input timing bench: setup and hold of the address latch against CLK, in a write

* The write is the costly case: an address captured late or lost opens a
* second write wordline and corrupts another word. ADDR0 toggles between rows
* 0 and 1 in both directions while its launch time tl (from the clock source
* edge) is bisected over -1 to 0.6 ns in six steps, to 25 ps. Setup passes
* when the new row's WWL reaches 90% of Vmax and the old row's stays under
* 10%; hold passes the other way round. Only ADDR0 is swept; ME, WE, DIN,
* CODE and RRD use the same latch cell and clock path and are not swept here.

.param tl = -1n
.param dir = 1

* supplies; the bench's own drivers sit on VBENCH
VVMAX vmax 0 {vdd}
VVA va 0 {va}
VBENCH vbench 0 {va}

* clock and static inputs through kit buffers: a write, calibration done
VCLK_SRC clk_src 0 pulse(0 {va} 3n 100p 100p 9.9n 20n)
VHIGH_SRC high_src 0 {va}
Xbuf_clk clk clk_src vbench 0 sg13g2_buf_4
Xbuf_high high high_src vbench 0 sg13g2_buf_2
Xbuf_low low 0 vbench 0 sg13g2_buf_2

* ADDR0 from 1-dir to dir, 100 ps edge centred on 3n + tl, through the same kit buffer as the macro bench
VA0_SRC a0_src 0 pwl(0 {va*(1-dir)} {3n+tl-50p} {va*(1-dir)} {3n+tl+50p} {va*dir})
Xbuf_a0 addr0 a0_src vbench 0 sg13g2_buf_1

* control and decoder
Xcontrol clk high high addr0 low low low low low low low low low low low low low low low low low low low high low low low low low wwl_done
+ pa0 pa1 pa2 pa3 pb0 pb1 pb2 pb3 rd_ph wr_ph rrd_l code_l0 code_l1 code_l2 pre_n wr_en sae_d din_l0 din_l1 din_l2 din_l3 din_l4 din_l5 din_l6 din_l7 din_l8 din_l9 din_l10 din_l11 din_l12 din_l13 din_l14 din_l15 va 0 control
Xdecoder pa0 pa1 pa2 pa3 pb0 pb1 pb2 pb3 rd_ph wr_ph rrd_l rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 rrwl wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 wwl_done va vmax 0 row_decoder

* row 0 and the other loads as in the level_shifter bench; row 1 also carries its 16 cells
.include $ROOT/benches/row_loads.inc
Xcellb0 wwl1 0 va va va r0 rb0 va 0 bitcell8t
Xcellb1 wwl1 0 va va va r1 rb1 va 0 bitcell8t
Xcellb2 wwl1 0 va va va r2 rb2 va 0 bitcell8t
Xcellb3 wwl1 0 va va va r3 rb3 va 0 bitcell8t
Xcellb4 wwl1 0 va va va r4 rb4 va 0 bitcell8t
Xcellb5 wwl1 0 va va va r5 rb5 va 0 bitcell8t
Xcellb6 wwl1 0 va va va r6 rb6 va 0 bitcell8t
Xcellb7 wwl1 0 va va va r7 rb7 va 0 bitcell8t
Xcellb8 wwl1 0 va va va r8 rb8 va 0 bitcell8t
Xcellb9 wwl1 0 va va va r9 rb9 va 0 bitcell8t
Xcellb10 wwl1 0 va va va r10 rb10 va 0 bitcell8t
Xcellb11 wwl1 0 va va va r11 rb11 va 0 bitcell8t
Xcellb12 wwl1 0 va va va r12 rb12 va 0 bitcell8t
Xcellb13 wwl1 0 va va va r13 rb13 va 0 bitcell8t
Xcellb14 wwl1 0 va va va r14 rb14 va 0 bitcell8t
Xcellb15 wwl1 0 va va va r15 rb15 va 0 bitcell8t

.control
set num_threads=1
let half = @vva[dc] / 2
let wwl_high = 0.9 * @vvmax[dc]
let wwl_low = 0.1 * @vvmax[dc]
set half = "$&half"
set wwl_high = "$&wwl_high"
set wwl_low = "$&wwl_low"
set setup_worst = -1
set hold_worst = -1
set failed = 0

foreach d 1 0
  * rows before and after the change: ADDR0 goes from 1-d to d
  if $d = 1
    set old_row = wwl0
    set new_row = wwl1
  else
    set old_row = wwl1
    set new_row = wwl0
  end
  alterparam dir = $d

  * the ends of the search must bracket both boundaries
  * early launch: setup holds, hold fails; late launch: hold holds, setup fails
  set s_lo = -1e-9
  set s_hi = 0.6e-9
  set h_lo = -1e-9
  set h_hi = 0.6e-9
  foreach probe -1e-9 0.6e-9
    alterparam tl = $probe
    reset
    tran 50p 10n
    meas tran pk_old max v($old_row) from=2n to=10n
    meas tran pk_new max v($new_row) from=2n to=10n
    meas tran t_clk when v(clk)=$half rise=1
    meas tran t_dat when v(addr0)=$half cross=1 from=1n
    let setup_ok = (pk_new ge $wwl_high) & (pk_old le $wwl_low)
    let hold_ok = (pk_old ge $wwl_high) & (pk_new le $wwl_low)
    let early = $probe lt 0
    if early
      if setup_ok = 0
        set failed = 1
      end
      if hold_ok = 1
        set failed = 1
      end
      let s_time = t_clk - t_dat
      set s_time = "$&s_time"
    else
      if setup_ok = 1
        set failed = 1
      end
      if hold_ok = 0
        set failed = 1
      end
      let h_time = t_dat - t_clk
      set h_time = "$&h_time"
    end
    destroy all
  end

  * setup boundary: the latest launch that still writes the new row alone
  repeat 6
    let mid = ($s_lo + $s_hi) / 2
    set mid = "$&mid"
    alterparam tl = $mid
    reset
    tran 50p 10n
    meas tran pk_old max v($old_row) from=2n to=10n
    meas tran pk_new max v($new_row) from=2n to=10n
    meas tran t_clk when v(clk)=$half rise=1
    meas tran t_dat when v(addr0)=$half cross=1 from=1n
    let setup_ok = (pk_new ge $wwl_high) & (pk_old le $wwl_low)
    if setup_ok
      set s_lo = $mid
      let s_time = t_clk - t_dat
      set s_time = "$&s_time"
    else
      set s_hi = $mid
    end
    destroy all
  end

  * hold boundary: the earliest launch that still writes the old row alone
  repeat 6
    let mid = ($h_lo + $h_hi) / 2
    set mid = "$&mid"
    alterparam tl = $mid
    reset
    tran 50p 10n
    meas tran pk_old max v($old_row) from=2n to=10n
    meas tran pk_new max v($new_row) from=2n to=10n
    meas tran t_clk when v(clk)=$half rise=1
    meas tran t_dat when v(addr0)=$half cross=1 from=1n
    let hold_ok = (pk_old ge $wwl_high) & (pk_new le $wwl_low)
    if hold_ok
      set h_hi = $mid
      let h_time = t_dat - t_clk
      set h_time = "$&h_time"
    else
      set h_lo = $mid
    end
    destroy all
  end

  * required setup and hold at the pins, the worse of the two directions
  let sw = $s_time * 1e9
  let hw = $h_time * 1e9
  if sw gt $setup_worst
    set setup_worst = "$&sw"
  end
  if hw gt $hold_worst
    set hold_worst = "$&hw"
  end
end

* a search whose ends did not bracket its boundary prints no figure, so the row fails
if $failed = 0
  let setup_ns = $setup_worst
  let hold_ns = $hold_worst
  * slack against the port table's stated setup of 1.0 ns and hold of 0.2 ns
  let setup_slack_ns = 1.0 - setup_ns
  let hold_slack_ns = 0.2 - hold_ns
  echo "setup_ns = $&setup_ns"
  echo "hold_ns = $&hold_ns"
  echo "setup_slack_ns = $&setup_slack_ns"
  echo "hold_slack_ns = $&hold_slack_ns"
else
  echo "input timing search: the ends of the launch range did not bracket a boundary"
end
.endc
.end
