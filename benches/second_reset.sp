sinew-boost user reads after a second reset: DOUT held through the calibration reads, reduced deck

* supplies, ramped together, with VBENCH for the bench's own drivers
VVMAX vmax 0 pwl(0 0 5n {vdd})
VVA va 0 pwl(0 0 5n {va})
VVAA vaa 0 pwl(0 0 5n {va})
VBENCH vbench 0 pwl(0 0 5n {va})

* clock and calibration
VCLK_SRC clk_src 0 pulse(0 {va} 20n 100p 100p 9.9n 20n)
VBYPASS cal_bypass 0 0

* first release at 30 ns, second reset from 335 to 350 ns
* Each release comes 10 ns before an edge, so READY follows by the twelfth edge after it for a
* first pass at code 6 or below (edge 13 at 260 ns, edge 29 at 580 ns).
VRST_SRC rst_src 0 pwl(0 0 30n 0 30.1n {va} 335n {va} 335.1n 0 350n 0 350.1n {va})

* operations, launched 0.2 ns after the source edge before them
* Edge 14 (280 ns) writes 0 to row 4, edge 15 writes 1 to row 5 and edge 16 reads row 5.
* After the second calibration, edge 30 (600 ns) reads row 4.
VME_SRC me_src 0 pwl(0 0 260.2n 0 260.3n {va} 320.2n {va} 320.3n 0 580.2n 0 580.3n {va} 600.2n {va} 600.3n 0)
VWE_SRC we_src 0 pwl(0 0 260.2n 0 260.3n {va} 300.2n {va} 300.3n 0)
VADDR0_SRC addr0_src 0 pwl(0 0 280.2n 0 280.3n {va} 580.2n {va} 580.3n 0)
VADDR1_SRC addr1_src 0 0
VADDR2_SRC addr2_src 0 pwl(0 0 260.2n 0 260.3n {va})
VADDR3_SRC addr3_src 0 0
VDIN0_SRC din0_src 0 pwl(0 0 280.2n 0 280.3n {va})

.include $ROOT/benches/reduced_harness.inc

.control
set num_threads=1
save clk rst_n ready cal_fail rrd rq code0 code1 code2 dout0 va
* Cap the step at 0.5 ns as the macro bench does. At 1 ns the 5 ns power-up ramp
* stopped with a timestep too small at ss_cold once the capture flop was widened.
tran 0.5n 619n
rusage totiter traniter tranpoints time
write second_reset.raw

meas tran va_level find v(va) at=100n
let half = va_level / 2
set half = "$&half"

* check both user reads just before the next edge
let reads_correct = 0
meas tran dout_read find v(dout0) at=334n
let reads_correct = reads_correct + (dout_read gt half)
meas tran dout_read find v(dout0) at=619n
let reads_correct = reads_correct + (dout_read lt half)

* largest move of DOUT0 from the second reset to the user read
meas tran dout_before find v(dout0) at=334n
meas tran dout_high max v(dout0) from=335n to=599n
meas tran dout_low min v(dout0) from=335n to=599n
let dout_hold = abs(dout_high - dout_before)
if abs(dout_low - dout_before) gt dout_hold
  let dout_hold = abs(dout_low - dout_before)
end
let dout_hold_mv = dout_hold * 1000

* find the second calibration's first passing code
* A code that leaves at edge N is read in cycle N+1, and RQ is looked at before edge N+2.
let first_pass = -1
let edge = 17
while edge lt 29
  let issue = 19e-9 + 20e-9 * edge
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

* kept code and flags when the user read starts
meas tran bit0 find v(code0) at=599n
meas tran bit1 find v(code1) at=599n
meas tran bit2 find v(code2) at=599n
meas tran fail_level find v(cal_fail) at=599n
meas tran ready_level find v(ready) at=599n
let cal_code = (bit0 gt half) + 2 * (bit1 gt half) + 4 * (bit2 gt half)
let cal_ok = (first_pass ge 0) & (cal_code eq first_pass + 1) & (fail_level lt half) & (ready_level gt half)

echo "reads_correct = $&reads_correct"
echo "dout_hold_mv = $&dout_hold_mv"
echo "cal_first_pass = $&first_pass"
echo "cal_code = $&cal_code"
echo "cal_ok = $&cal_ok"
.endc
.end
