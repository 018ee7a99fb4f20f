sinew-boost reset during a write: RST_N falling near and after a write's clock edge, reduced deck

* RST_N falls at each offset from the clock source edge of a write to row 5
* CLK comes through a heavier buffer than RST_N, so at the pins each fall lands about 0.1 ns
* earlier against CLK than these offsets say. The deck prints the offsets seen at the pins.
.param t_rst0 = -0.4n
.param t_rst1 = -0.2n
.param t_rst2 = 0
.param t_rst3 = 2n
.param t_rst4 = 5n
.param t_rst5 = 9n

* supplies, ramped together, with VBENCH for the bench's own drivers
VVMAX vmax 0 pwl(0 0 5n {vdd})
VVA va 0 pwl(0 0 5n {va})
VVAA vaa 0 pwl(0 0 5n {va})
VBENCH vbench 0 pwl(0 0 5n {va})

* clock, and CAL_BYPASS high so that READY follows three edges after each release
VCLK_SRC clk_src 0 pulse(0 {va} 20n 100p 100p 9.9n 20n)
VBYPASS cal_bypass 0 {va}

* first release at 30 ns, then one pulse per write of the sweep, released 15 ns after its edge
VRST_SRC rst_src 0 pwl(0 0 30n 0 30.1n {va}
+ {100n+t_rst0-50p} {va} {100n+t_rst0+50p} 0 115n 0 115.1n {va}
+ {180n+t_rst1-50p} {va} {180n+t_rst1+50p} 0 195n 0 195.1n {va}
+ {260n+t_rst2-50p} {va} {260n+t_rst2+50p} 0 275n 0 275.1n {va}
+ {340n+t_rst3-50p} {va} {340n+t_rst3+50p} 0 355n 0 355.1n {va}
+ {420n+t_rst4-50p} {va} {420n+t_rst4+50p} 0 435n 0 435.1n {va}
+ {500n+t_rst5-50p} {va} {500n+t_rst5+50p} 0 515n 0 515.1n {va})

* writes to row 5 at 100, 180, 260, 340, 420 and 500 ns with 1 and 0 in turn
* Inputs are launched 0.2 ns after the source edge before each write, and ME drops after it.
VME_SRC me_src 0 pwl(0 0 80.2n 0 80.3n {va} 100.2n {va} 100.3n 0
+ 160.2n 0 160.3n {va} 180.2n {va} 180.3n 0 240.2n 0 240.3n {va} 260.2n {va} 260.3n 0
+ 320.2n 0 320.3n {va} 340.2n {va} 340.3n 0 400.2n 0 400.3n {va} 420.2n {va} 420.3n 0
+ 480.2n 0 480.3n {va} 500.2n {va} 500.3n 0)
VWE_SRC we_src 0 pwl(0 0 80.2n 0 80.3n {va})
VADDR0_SRC addr0_src 0 pwl(0 0 80.2n 0 80.3n {va})
VADDR1_SRC addr1_src 0 0
VADDR2_SRC addr2_src 0 pwl(0 0 80.2n 0 80.3n {va})
VADDR3_SRC addr3_src 0 0
VDIN0_SRC din0_src 0 pwl(0 0 80.2n 0 80.3n {va} 160.2n {va} 160.3n 0
+ 240.2n 0 240.3n {va} 320.2n {va} 320.3n 0 400.2n 0 400.3n {va} 480.2n {va} 480.3n 0)

.include $ROOT/benches/reduced_harness.inc

.control
set num_threads=1
save clk rst_n ready acc_en code0 code1 code2 va vmax wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 wwl_done
save xcolumn.q0 xcolumn.q1 xcolumn.q2 xcolumn.q3 xcolumn.q4 xcolumn.q5 xcolumn.q6 xcolumn.q7
save xcolumn.q8 xcolumn.q9 xcolumn.q10 xcolumn.q11 xcolumn.q12 xcolumn.q13 xcolumn.q14 xcolumn.q15
save xcolumn.qb0 xcolumn.qb1 xcolumn.qb2 xcolumn.qb3 xcolumn.qb4 xcolumn.qb5 xcolumn.qb6 xcolumn.qb7
save xcolumn.qb8 xcolumn.qb9 xcolumn.qb10 xcolumn.qb11 xcolumn.qb12 xcolumn.qb13 xcolumn.qb14 xcolumn.qb15
* Cap the step at 0.5 ns as the macro bench does. At 1 ns the 5 ns power-up ramp
* stopped with a timestep too small at ss_cold once the capture flop was widened.
tran 0.5n 559n
rusage totiter traniter tranpoints time
write reset_write.raw

meas tran va_level find v(va) at=100n
meas tran vmax_level find v(vmax) at=100n
let half = va_level / 2
set half = "$&half"
let wwl_high = 0.9 * vmax_level
let wwl_low = 0.1 * vmax_level
set wwl_high_v = "$&wwl_high"

* count edges from the first release to READY, and read the bypass code
meas tran t_release when v(rst_n)=$half rise=1
meas tran t_ready when v(ready)=$half rise=1
set t_release = "$&t_release"
set t_ready = "$&t_ready"
let bypass_cycles = 0
let edge = 0
while edge lt 5
  let t_edge = 20e-9 * (edge + 1)
  set t_edge = "$&t_edge"
  meas tran t_clk when v(clk)=$half rise=1 from=$t_edge
  if (t_clk gt $t_release) & (t_clk lt $t_ready)
    let bypass_cycles = bypass_cycles + 1
  end
  let edge = edge + 1
end
meas tran bit0 find v(code0) at=95n
meas tran bit1 find v(code1) at=95n
meas tran bit2 find v(code2) at=95n
let bypass_code = (bit0 gt half) + 2 * (bit1 gt half) + 4 * (bit2 gt half)

* record the other rows just before the sweep
foreach row 0 1 2 3 4 6 7 8 9 10 11 12 13 14 15
  let split_wave = v(xcolumn.q$row) - v(xcolumn.qb$row)
  meas tran split find split_wave at=99n
  let ref$row = split gt 0
end

* judge each point of the sweep
let points_ok = 0
let cell_split = 10
let other_peak = 0
let wwl_high_min = 100
let point = 0
while point lt 6
  let edge = 100e-9 + 80e-9 * point
  let start = edge - 1e-9
  let stop = edge + 59e-9
  let lines_start = edge - 21e-9
  set start = "$&start"
  set stop = "$&stop"
  set lines_start = "$&lines_start"
  meas tran t_clk when v(clk)=$half rise=1 from=$start
  meas tran t_fall when v(rst_n)=$half fall=1 from=$start
  meas tran t_clk_fall when v(clk)=$half fall=1 from=$start
  meas tran wwl_peak max v(wwl5) from=$start to=$stop
  let split_wave = v(xcolumn.q5) - v(xcolumn.qb5)
  meas tran previous find split_wave at=$start
  meas tran written find split_wave at=$stop

  * the deck writes 1 first, then 0 and 1 in turn
  let new_bit = 1 - (point - 2 * floor(point / 2))
  let old_bit = previous gt 0
  let bit = written gt 0

  * a started write must hold WWL5 above 90% of Vmax until CLK falls
  let high_ns = 0
  let full = 0
  if wwl_peak ge wwl_high
    meas tran wwl_up when v(wwl5)=$wwl_high_v rise=1 from=$start
    meas tran wwl_down when v(wwl5)=$wwl_high_v fall=1 from=$start
    let high_ns = (wwl_down - wwl_up) * 1e9
    let full = wwl_down gt t_clk_fall
    if high_ns lt wwl_high_min
      let wwl_high_min = high_ns
    end
  end
  let complete = full & (bit eq new_bit)
  let untouched = (wwl_peak le wwl_low) & (bit eq old_bit)
  let good = complete | untouched

  * other rows hold, and their wordlines stay below Va/2
  let held = 0
  foreach row 0 1 2 3 4 6 7 8 9 10 11 12 13 14 15
    let split_wave = v(xcolumn.q$row) - v(xcolumn.qb$row)
    meas tran split find split_wave at=$stop
    meas tran high max v(wwl$row) from=$lines_start to=$stop
    meas tran low min v(wwl$row) from=$lines_start to=$stop
    let held = held + ((split gt 0) eq ref$row)
    if abs(high) gt other_peak
      let other_peak = abs(high)
    end
    if abs(low) gt other_peak
      let other_peak = abs(low)
    end
  end
  if held lt 15
    let good = 0
  end
  if other_peak ge half
    let good = 0
  end

  let points_ok = points_ok + good
  if abs(written) lt cell_split
    let cell_split = abs(written)
  end
  let offset_ns = (t_fall - t_clk) * 1e9
  let peak_v = wwl_peak
  echo "point $&point: RST_N falls $&offset_ns ns from CLK, WWL5 peak $&peak_v V, above 90% for $&high_ns ns, cell $&bit, other rows held $&held, good $&good"
  let point = point + 1
end

let cell_split_mv = cell_split * 1000
let wwl_other_mv = other_peak * 1000
echo "bypass_cycles = $&bypass_cycles"
echo "bypass_code = $&bypass_code"
echo "points_ok = $&points_ok"
echo "cell_split_mv = $&cell_split_mv"
echo "wwl_other_mv = $&wwl_other_mv"
echo "wwl_high_min_ns = $&wwl_high_min"
.endc
.end
