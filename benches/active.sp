sinew-boost active-current bench: calibration, then alternating writes and reads

* supplies, ramped together; the bench's own drivers and loads sit on VBENCH
VVMAX vmax 0 pwl(0 0 5n {vdd})
VVA va 0 pwl(0 0 5n {va})
VVAA vaa 0 pwl(0 0 5n {va})
VBENCH vbench 0 pwl(0 0 5n {va})

* reltol 2e-3 in place of the configuration's 1e-3, a later .option line overriding it.
* Active-bench runs of 2026-12-25 at tt and Va 1.2 V: reltol 1e-4 gave access 1.077 ns and
* 78.31 uA in 45,734 iterations, 1e-3 gave 1.077 ns and 78.26 uA in 23,067, and 2e-3 gave
* 1.069 ns and 78.23 uA in 18,811, within 0.8% and 0.1% of the tight run.
.option reltol=2e-3

* operations, drivers, logic and loads
.include $ROOT/benches/active_stimulus.inc
.include $ROOT/benches/macro_harness.inc

.control
set num_threads=1
save clk rst_n ready cal_fail xmacro.rrd xmacro.rq code0 code1 code2 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 i(vva) i(vvaa) i(vvmax)
tran 0.5n 660n
rusage totiter traniter tranpoints time

* name the calibration handshake inside the top view as the post script reads it
let rrd = v(xmacro.rrd)
let rq = v(xmacro.rq)
set wr_vecnames
set wr_singlescale
wrdata active_waves.txt clk rst_n ready cal_fail rrd rq code0 code1 code2 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 i(vva) i(vvaa) i(vvmax)
.endc
.end
