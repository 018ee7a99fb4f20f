sinew-boost power-up in either supply order, then calibration, a write and a read, reduced deck

* order 0 raises Vmax 1 us before Va, order 1 raises Va 1 us before Vmax
.param order = 0
.param t_vmax = {order * 1u}
.param t_va = {(1 - order) * 1u}

* supplies with 200 ns ramps, VAA and VBENCH following Va
* A 20 ns Va ramp with Vmax already up stopped ngspice (timestep too small) while the
* seventeen shifters left their half-on state. 200 ns is still far faster than a regulator.
VVMAX vmax 0 pwl(0 0 {t_vmax} 0 {t_vmax + 200n} {vdd})
VVA va 0 pwl(0 0 {t_va} 0 {t_va + 200n} {va})
VVAA vaa 0 pwl(0 0 {t_va} 0 {t_va + 200n} {va})
VBENCH vbench 0 pwl(0 0 {t_va} 0 {t_va + 200n} {va})

* clock held low until both supplies are up, first edge at 1220 ns
* Until that edge cal_ctrl's flops are unknown, and its bridges drive mid-level into the
* buffers. No wordline may rise because of that.
VCLK_SRC clk_src 0 pulse(0 {va} 1220n 100p 100p 9.9n 20n)
VBYPASS cal_bypass 0 0

* reset released after the first edge
VRST_SRC rst_src 0 pwl(0 0 1250n 0 1250.1n {va})

* operations, launched 0.2 ns after the source edge before them
* The release comes 10 ns before edge 2 (1260 ns), so READY follows by edge 13 (1480 ns) for a
* first pass at code 6 or below. Edge 14 (1500 ns) writes 0 to row 10, edge 15 writes 1 to
* row 5, edge 16 reads row 10 and edge 17 reads row 5.
VME_SRC me_src 0 pwl(0 0 1480.2n 0 1480.3n {va} 1560.2n {va} 1560.3n 0)
VWE_SRC we_src 0 pwl(0 0 1480.2n 0 1480.3n {va} 1520.2n {va} 1520.3n 0)
VADDR0_SRC addr0_src 0 pwl(0 0 1500.2n 0 1500.3n {va} 1520.2n {va} 1520.3n 0 1540.2n 0 1540.3n {va})
VADDR1_SRC addr1_src 0 pwl(0 0 1480.2n 0 1480.3n {va} 1500.2n {va} 1500.3n 0 1520.2n 0 1520.3n {va} 1540.2n {va} 1540.3n 0)
VADDR2_SRC addr2_src 0 pwl(0 0 1500.2n 0 1500.3n {va} 1520.2n {va} 1520.3n 0 1540.2n 0 1540.3n {va})
VADDR3_SRC addr3_src 0 pwl(0 0 1480.2n 0 1480.3n {va} 1500.2n {va} 1500.3n 0 1520.2n 0 1520.3n {va} 1540.2n {va} 1540.3n 0)
VDIN0_SRC din0_src 0 pwl(0 0 1500.2n 0 1500.3n {va})

.include $ROOT/benches/reduced_harness.inc

.control
set num_threads=1
save clk rst_n ready cal_fail rrd rq code0 code1 code2 dout0 va vmax
save wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 wwl_done
tran 5n 1579n
rusage totiter traniter tranpoints time
write power_up.raw

meas tran va_level find v(va) at=1210n
meas tran vmax_level find v(vmax) at=1210n
let half = va_level / 2
set half = "$&half"

* largest wordline level from the supplies settling to the first write
let wwl_settled = 0
let wwl_ramp = 0
foreach line wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 wwl_done
  meas tran high max v($line) from=1210n to=1499n
  meas tran low min v($line) from=1210n to=1499n
  meas tran ramp_high max v($line) from=0 to=1210n
  if abs(high) gt wwl_settled
    let wwl_settled = abs(high)
  end
  if abs(low) gt wwl_settled
    let wwl_settled = abs(low)
  end
  if ramp_high gt wwl_ramp
    let wwl_ramp = ramp_high
  end
end
let wwl_settled_mv = wwl_settled * 1000
let wwl_ramp_mv = wwl_ramp * 1000

* find the first passing code
* A code that leaves at edge N is read in cycle N+1, and RQ is looked at before edge N+2.
let first_pass = -1
let edge = 2
while edge lt 16
  let issue = 1219e-9 + 20e-9 * edge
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

* kept code and flags before the first write
meas tran bit0 find v(code0) at=1499n
meas tran bit1 find v(code1) at=1499n
meas tran bit2 find v(code2) at=1499n
meas tran fail_level find v(cal_fail) at=1499n
meas tran ready_level find v(ready) at=1499n
let cal_code = (bit0 gt half) + 2 * (bit1 gt half) + 4 * (bit2 gt half)
let cal_ok = (first_pass ge 0) & (cal_code eq first_pass + 1) & (fail_level lt half) & (ready_level gt half)

* check both reads just before the next edge
let reads_correct = 0
meas tran dout_read find v(dout0) at=1559n
let reads_correct = reads_correct + (dout_read lt half)
meas tran dout_read find v(dout0) at=1579n
let reads_correct = reads_correct + (dout_read gt half)

echo "wwl_settled_mv = $&wwl_settled_mv"
echo "wwl_ramp_mv = $&wwl_ramp_mv"
echo "cal_first_pass = $&first_pass"
echo "cal_code = $&cal_code"
echo "cal_ok = $&cal_ok"
echo "reads_correct = $&reads_correct"
.endc
.end
