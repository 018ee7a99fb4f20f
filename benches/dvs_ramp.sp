sinew-boost Va ramp under dynamic voltage scaling with the clock stopped, then recalibration and reads, reduced deck

* Va and VAA (joined outside the macro) ramp from the run's va down to 0.9 V and back at 0.3 V/us
.param va_low = 0.9
.param slope = 0.3e6
.param t_down = 220n
.param t_low = {t_down + (va - va_low) / slope}
.param t_up = {t_low + (va - va_low) / slope}

* supplies, with the bench's own drivers on the scaled supply like the user's logic
VVMAX vmax 0 pwl(0 0 5n {vdd})
VVA va 0 pwl(0 0 5n {va} {t_down} {va} {t_low} {va_low} {t_up} {va})
VVAA vaa 0 pwl(0 0 5n {va} {t_down} {va} {t_low} {va_low} {t_up} {va})
VBENCH vbench 0 pwl(0 0 5n {va} {t_down} {va} {t_low} {va_low} {t_up} {va})

* clock with eight edges from 20 ns, stopped low through the ramp and running again from 2660 ns
VCLK_RUN clk_run 0 pulse(0 {va} 20n 100p 100p 9.9n 20n 8)
VCLK_SRC clk_src clk_run pulse(0 {va} 2660n 100p 100p 9.9n 20n)

* CAL_BYPASS high for the first release to save cycles, low before the reset that follows the ramp
VBYPASS cal_bypass 0 pwl(0 {va} 200n {va} 200.1n 0)

* reset released at 30 ns, and pulsed after the ramp to recalibrate
* The second release comes 10 ns before the edge at 2700 ns, so READY follows by the edge at
* 2920 ns for a first pass at code 6 or below.
VRST_SRC rst_src 0 pwl(0 0 30n 0 30.1n {va} 2640n {va} 2640.1n 0 2690n 0 2690.1n {va})

* operations, launched 0.2 ns after the source edge before them
* Edges at 100 to 160 ns write 1, 0, 1, 0 to rows 4 to 7. After recalibration, the edge at
* 2940 ns reads row 5 and the edge at 2960 ns reads row 4.
VME_SRC me_src 0 pwl(0 0 80.2n 0 80.3n {va} 160.2n {va} 160.3n 0 2920.2n 0 2920.3n {va})
VWE_SRC we_src 0 pwl(0 0 80.2n 0 80.3n {va} 160.2n {va} 160.3n 0)
VADDR0_SRC addr0_src 0 pwl(0 0 100.2n 0 100.3n {va} 120.2n {va} 120.3n 0 140.2n 0 140.3n {va}
+ 160.2n {va} 160.3n 0 2920.2n 0 2920.3n {va} 2940.2n {va} 2940.3n 0)
VADDR1_SRC addr1_src 0 pwl(0 0 120.2n 0 120.3n {va} 160.2n {va} 160.3n 0)
VADDR2_SRC addr2_src 0 pwl(0 0 80.2n 0 80.3n {va})
VADDR3_SRC addr3_src 0 0
VDIN0_SRC din0_src 0 pwl(0 0 80.2n 0 80.3n {va} 100.2n {va} 100.3n 0 120.2n 0 120.3n {va}
+ 140.2n {va} 140.3n 0)

.include $ROOT/benches/reduced_harness.inc

.control
set num_threads=1
save clk rst_n ready cal_fail rrd rq code0 code1 code2 dout0 va
save wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 wwl_done
save xcolumn.q0 xcolumn.q1 xcolumn.q2 xcolumn.q3 xcolumn.q4 xcolumn.q5 xcolumn.q6 xcolumn.q7
save xcolumn.q8 xcolumn.q9 xcolumn.q10 xcolumn.q11 xcolumn.q12 xcolumn.q13 xcolumn.q14 xcolumn.q15
save xcolumn.qb0 xcolumn.qb1 xcolumn.qb2 xcolumn.qb3 xcolumn.qb4 xcolumn.qb5 xcolumn.qb6 xcolumn.qb7
save xcolumn.qb8 xcolumn.qb9 xcolumn.qb10 xcolumn.qb11 xcolumn.qb12 xcolumn.qb13 xcolumn.qb14 xcolumn.qb15
tran 5n 2979n
rusage totiter traniter tranpoints time
write dvs_ramp.raw

meas tran va_top find v(va) at=190n
meas tran va_bottom min v(va) from=190n to=2650n
let half = va_top / 2
set half = "$&half"

* window from the last write to the restart of the clock
let window = (time ge 190e-9) & (time le 2650e-9)

* wordlines against Va/2 through the ramp
let headroom = 10
foreach line wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 wwl_done
  let gap = vecmin(v(va) / 2 - v($line) + 10 * (1 - window))
  if gap lt headroom
    let headroom = gap
  end
end
let wwl_headroom_mv = headroom * 1000

* every cell of the column against its state before the ramp
let bits_held = 0
let split_min = 10
foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let split_wave = v(xcolumn.q$row) - v(xcolumn.qb$row)
  meas tran before find split_wave at=190n
  meas tran after find split_wave at=2650n
  let split = vecmin(abs(split_wave) + 10 * (1 - window))
  let bits_held = bits_held + ((before gt 0) eq (after gt 0))
  if split lt split_min
    let split_min = split
  end
end
let cell_split_mv = split_min * 1000

* find the first passing code after the second release
* A code that leaves at edge N is read in cycle N+1, and RQ is looked at before edge N+2.
let first_pass = -1
let edge = 2
while edge lt 15
  let issue = 2659e-9 + 20e-9 * edge
  let check = issue + 20e-9
  set issue = "$&issue"
  set check = "$&check"
  meas tran rrd_level find v(rrd) at=$issue
  meas tran bit0 find v(code0) at=$issue
  meas tran bit1 find v(code1) at=$issue
  meas tran bit2 find v(code2) at=$issue
  meas tran rq_level find v(rq) at=$check
  let code = (bit0 gt half) + 2 * (bit1 gt half) + 4 * (bit2 gt half)
  if (first_pass lt 0) & (rrd_level gt half) & (rq_level gt half)
    let first_pass = code
  end
  let edge = edge + 1
end
meas tran bit0 find v(code0) at=2939n
meas tran bit1 find v(code1) at=2939n
meas tran bit2 find v(code2) at=2939n
meas tran fail_level find v(cal_fail) at=2939n
meas tran ready_level find v(ready) at=2939n
let cal_code = (bit0 gt half) + 2 * (bit1 gt half) + 4 * (bit2 gt half)
let cal_ok = (first_pass ge 0) & (cal_code eq first_pass + 1) & (fail_level lt half) & (ready_level gt half)

* both reads just before the next edge
let reads_correct = 0
meas tran dout_read find v(dout0) at=2959n
let reads_correct = reads_correct + (dout_read lt half)
meas tran dout_read find v(dout0) at=2979n
let reads_correct = reads_correct + (dout_read gt half)

let va_bottom_v = va_bottom
echo "va_bottom_v = $&va_bottom_v"
echo "wwl_headroom_mv = $&wwl_headroom_mv"
echo "bits_held = $&bits_held"
echo "cell_split_mv = $&cell_split_mv"
echo "cal_first_pass = $&first_pass"
echo "cal_code = $&cal_code"
echo "cal_ok = $&cal_ok"
echo "reads_correct = $&reads_correct"
.endc
.end
