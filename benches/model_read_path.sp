Model check: read access before and after calibration on the reduced deck

.include @HEADER@
.include @NETLIST@

* supplies, ramped together, with VBENCH for the bench's own drivers
VVMAX vmax 0 pwl(0 0 5n {vdd})
VVA va 0 pwl(0 0 5n {va})
VVAA vaa 0 pwl(0 0 5n {va})
VBENCH vbench 0 pwl(0 0 5n {va})

* clock, and CAL_BYPASS high for the first release only
VCLK_SRC clk_src 0 pulse(0 {va} 20n 100p 100p 9.9n 20n)
VBYPASS cal_bypass 0 pwl(0 {va} 170n {va} 170.1n 0)

* first release at 30 ns with code 4 at once, second reset from 175 to 190 ns
* The second release comes 10 ns before an edge, so READY follows by edge 21 (420 ns)
* for a first pass at code 6 or below.
VRST_SRC rst_src 0 pwl(0 0 30n 0 30.1n {va} 175n {va} 175.1n 0 190n 0 190.1n {va})

* operations, launched 0.2 ns after the source edge before them
* Edges 5 and 6 (100 and 120 ns) write 0 to row 4 and 1 to row 5, edges 7 and 8 read
* them back at code 4, and edges 22 and 23 (440 and 460 ns) read them at the kept code.
VME_SRC me_src 0 pwl(0 0 80.2n 0 80.3n {va} 160.2n {va} 160.3n 0 420.2n 0 420.3n {va} 460.2n {va} 460.3n 0)
VWE_SRC we_src 0 pwl(0 0 80.2n 0 80.3n {va} 120.2n {va} 120.3n 0)
VADDR0_SRC addr0_src 0 pwl(0 0 100.2n 0 100.3n {va} 120.2n {va} 120.3n 0 140.2n 0 140.3n {va}
+ 160.2n {va} 160.3n 0 440.2n 0 440.3n {va})
VADDR1_SRC addr1_src 0 0
VADDR2_SRC addr2_src 0 pwl(0 0 80.2n 0 80.3n {va})
VADDR3_SRC addr3_src 0 0
VDIN0_SRC din0_src 0 pwl(0 0 100.2n 0 100.3n {va})

.include $ROOT/benches/reduced_harness.inc

.control
set num_threads=1
save clk rst_n ready cal_fail rrd rq code0 code1 code2 dout0 rwl5 rrwl sae sae_d
* Cap the step at 0.5 ns as the macro bench does. At 1 ns the power-up ramp stopped
* with a timestep too small at ss_cold. With the cap alone the run stopped at tt, 372.6 ns
* into calibration, with a step of 6.25e-22 s and no node named (caps of 0.25, 0.4 and 1 ns
* ran through there). A 1 Tohm shunt from every node to ground, 0.9 pA a node at Va 0.9 V
* beside read currents of microamps, gives every node a DC path, and the run then ended.
option rshunt=1e12
tran 0.5n 479n
rusage time
set wr_vecnames
set wr_singlescale
wrdata read_path_waves.txt clk rst_n ready cal_fail rrd rq code0 code1 code2 dout0 rwl5 rrwl sae sae_d
.endc
.end
