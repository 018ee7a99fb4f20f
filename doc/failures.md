# Design failures

Each entry is a failure met while the first cut was built, with its cause and the fix.

## Delay line code 0 too slow for the replica

The first delay line gave t0 = 1.30 ns at ss_cold, against the 0.45 ns that was assumed, while the replica's sense output rose 1.05 ns after RRWL. Code 0 would then pass at ss_cold and the calibration would never act there. The cause is structural: seven identical non-inverting stages need at least 14 inversions plus the output gate, and an sg13_lv gate at Va 0.9 V and ss_cold takes about 80 ps at fanout one. Static, skewed and PMOS-starved stages all gave 1.16 to 1.38 ns. The fix moved the replica instead: the reference cell's read driver went from 0.30/0.55 um to 0.30/1.60 um, so the replica's sense output rises 1.60 ns after RRWL at ss_cold and 1.06 ns at tt, behind code 0 by about one step. The read-path bench at ss_cold then passes first at code 3 and keeps code 4.

## SAE_D raised by a calibration read

SAE_D was first gated with the latched user read. The input latches reopen when CLK falls, before SAE falls, so a user read latched right after a calibration read raised SAE_D from the calibration read's SAE and overwrote DOUT. SAE_D is now SAE gated with RD_PH, which is high only during the high phase of a user read.

## Standby current read too high in an early window

Averaged over 80 to 100 ns after the cells were set, I(VAA) read 1.36 nA per bit at ff_hot. The nodes between stacked off devices in the write drivers and read ports take hundreds of nanoseconds to settle. The standby bench now runs 1 us and averages the last quarter, which reads 1.16 nA per bit.

## Dummy wordline load lighter than a real row

The dummy row's load was first one device with 32 fingers. It came out about 5% lighter than 32 separate access gates, so WWL_DONE would fall before the real wordlines. The load is now 32 separate 0.20/0.13 um gates.

## Skewed sense trip capped below the target

A longer NMOS in the sense inverter lowered its trip point instead of raising it, because the threshold of this kit's NMOS drops with length. The trip is capped near Va less the PMOS threshold (0.46 to 0.53 V across corners). The sense now uses two stacked minimum NMOS under a 0.60 um PMOS.

## Delay step below its row with Va at Vmax

At the crossings with Va = Vmax (doc/crossings.md), the smallest step of the delay line is 0.075 ns at ff_hot and 1.26 V, 0.073 ns at sf_cold and 1.26 V, and 0.087 ns at tt and 1.2 V, under the 0.1 ns that row delay_step_min holds at Va 0.9 V. A step is one starved stage's gate delay, which moves 3.5 times over the operating range, while the step rows allow a window of 3 times. No sizing holds both ends, so nothing was changed. The data read speeds up with Va by about as much, so calibration still keeps code 5 or 6 there and the read slack stays 0.51 to 0.86 ns. Row read_slack_high_va keeps the case in CI at sf_cold and ff_hot.

## Read slack printed when no code was kept

The read_path bench started its slack at zero, so a calibration that kept no code (first pass at 7, or none) printed a slack of 0 and met rows read_slack and read_slack_mismatch. No run failed this way. The bench now prints no slack unless a code was kept, and a missing figure fails its row.

## Calibration outputs a nanosecond late

d_cosim delays every output of the logic by 1 ns unless told otherwise, and the harness set only the bridge delays. CODE, RRD and ACC_EN therefore reached the input latches about 1.1 ns after CLK, which hid a reset that lands near an edge. Both harnesses now share benches/cal_logic.inc, which sets the d_cosim delay to 100 ps. A 10 ps delay stopped ngspice with a time reversal in the Icarus shim at ss_cold, where RST_N fell within picoseconds of a clock event.

## Asynchronous clear of the latched controls

cal_ctrl cleared CODE, ACC_EN and RRD as soon as RST_N fell. On the reduced deck at ss_cold, with the old logic, RST_N falling 0.53 ns before a write's edge brought ACC_EN down 0.29 ns before the edge, inside the latch's setup time. The write phase lasted 1.13 ns instead of 10.1 ns, and WWL5 stayed above 90% of Vmax for only 0.96 ns, with the cell flipping 0.29 ns after WWL5 reached 90%. Those three outputs now clear at the next rising edge, and READY and CAL_FAIL still clear at once. Rows reset_write, reset_write_cell and reset_write_wordline hold the sweep at ss_cold and ff_hot.

## Write wordlines near Vmax while Va is off

With Vmax up and Va at 0, neither pull-down of a level shifter is driven, so both shifter nodes float half-way and every WWL and WWL_DONE sits at 0.9 to 1.24 V (1,108 mV at sf_cold, 1,233 mV at ff_hot, power_up bench). They cleared once Va passed about 0.5 V and stayed below 2.1 mV after settling, so row power_up_wordlines was met, but every access device was on while VAA rose. Each level shifter now has a weak always-on pmos (0.15/2.0 um) that pulls its inner node up to Vmax, so WWL stays low without Va. At sf_cold with Vmax first, the highest wordline during the ramp fell to 34.8 mV, and CLK to WWL moved from 0.887 to 0.893 ns. Row power_up_ramp_wordlines now holds the ramp.

## Power-up ramp too fast for the solver

A 20 ns Va ramp with Vmax already up stopped ngspice with "timestep too small" at sf_cold, where the 17 shifters leave their half-way state. The power_up bench ramps each supply in 200 ns.

## Reset of a d_cosim run

A second `tran` after `reset` in one ngspice run reports "mismatched XSPICE/co-simulator input counts: 4/0", and READY never rises, because Icarus is not restarted. A sweep with alterparam and reset can't be used with cal_ctrl, so the reset sweep runs inside one transient.

## Slower read and larger current on the drawn column

The first whole-macro runs on the extracted column (clean-clone CI of 2026-12-24) gave an access of 6.04 ns at ss_cold, against 3.63 ns on the schematic, and 108.6 uA at tt and Va 1.2 V, against 49.2 uA. The periphery is drawn one device a row over 70 um, with each net on a vertical track, so the capture flop's internal clock lines carry about 20 fF each and the write bitlines 34 to 38 fF. Calibration also keeps code 5 at ss_cold, one above the schematic. The binding rows are still met (8 ns and 120 uA), but the 5 ns stretch is missed.

Most of the loss was in the capture flop. On the model bench's reduced deck at ss_cold and Va 0.9 V, SAE to DOUT took 2.35 ns, of which 1.19 ns went in the two clock inverters (SAE_D to CLK_B 0.41 ns, CLK_B to CLK_D 0.78 ns), and the slow CLK_D edge slowed the slave and the output stage too. Three changes were made in turn and each was measured with `signoff sim signoff/sinew_boost.toml model --corner ss_cold` on 2026-12-24, with the data column's sign-off (DRC, LVS, extraction) passing after each:

| Attempt | Change | SAE to DOUT (ns) | Access, reduced deck (ns) |
|---|---|---|---|
| none | | 2.35 | 5.87 |
| 1 | The clock inverters are placed among the eight transfer gates they drive, so the CLK_B and CLK_D tracks shrink from 28 and 38 um to 22 and 19 um, and from 18.6 and 21.7 fF to 16.0 and 12.9 fF | 1.99 | 5.51 |
| 2 | The clock inverters are sized for the drawn wire, 0.80/0.60 um for CLK_B and 1.00/0.50 um for CLK_D in place of 0.50/0.30 um | 1.47 | 4.99 |
| 3 | The slave transfer gate goes to 0.50 um on both sides and the master's forward inverter to 0.60/0.50 um, for the 7 fF of drawn wire on SLAVE | 1.27 | 4.77 |
| 4 | The slave transfer gate and the master's forward inverter go to 1.00 um on both sides, and the output NMOS from 0.60 to 1.00 um | 1.14 | 4.66 |

Calibration kept code 5 and all four reads were correct in every run. The active current at tt and Va 1.2 V fell to 102.7 uA on the active bench, because the shorter clock tracks save more charge than the wider devices add. The stand-in for the other fifteen columns' flop clocks on SAE_D in the reduced decks was widened to match.

After the third change the clean-clone CI at commit 1c979de measured 5.075 ns at ss_cold on the whole macro, and the worst read was a falling DOUT (4.978 ns for a rising one). The reduced deck times only reads of 1, so it had hidden this. A short deck reading 1 and then 0 at ss_cold showed SAE to DOUT at 1.27 ns rising and 1.40 ns falling, with 0.47 ns from CLK_B to SLAVE rising, because the 0.50 um transfer gate passed the 1 onto SLAVE against the keeper, and 0.48 ns from SLAVE to DOUT through the 0.60 um output NMOS. The fourth change brought these to 1.14 and 1.07 ns on the drawn column, and the reduced deck's reads to 4.66 ns rising and 4.55 ns falling. A wider SAE_D driver in control (12 um in place of 8 um) was tried with it on the reduced deck and dropped, because its gate slowed SAE to SAE_D by 10 ps.

With the fourth change, the reduced deck's read path stopped with a timestep too small during the 5 ns power-up ramp at ss_cold, 3.09 ns into the run, and ran to its end with the step capped at 0.5 ns as in the macro bench. The clean-clone CI at commit a289171, with that cap in the model bench only, measured 4.853 ns at ss_cold on the whole macro, so `access_fast` was met there. The same run stopped with a timestep too small in reset_write and second_reset at ss_cold (3.09 ns, in the power-up ramp) and in the model bench's read path at tt (372 ns, with the cap), so those rows gave no value and the run failed, and the fourth change was withdrawn for a time.

On 2026-12-25 the fourth change was put back with two bench settings, each run with `signoff sim signoff/sinew_boost.toml BENCH --corner CORNER`. With the step capped at 0.5 ns, reset_write and second_reset ran to their ends at ss_cold and ff_hot with every row met. The model bench's read path at tt still stopped at 372.6 ns with a step of 6.25e-22 s and no node named, during calibration with nothing switching. Run alone at tt, the same deck ran to its end with caps of 0.25, 0.4 and 1 ns, with reltol 1e-4, and with `rshunt=1e12`, which points to the numerics of that one step setting rather than to the circuit. The bench now sets `rshunt=1e12` (0.9 pA a node at Va 0.9 V) with the 0.5 ns cap, and the whole model bench then ran to its end at ss_cold, at Va 0.9, 1.14 and 1.26 V (at Va 0.9 V: agreement 0.46%, replica time 8.32% short, first pass 4, model access 4.636 ns). The other corners were left to the clean-clone CI. The clean-clone CI at commit 90082bc then ran every row: `access_fast` was met at 4.853 ns at ss_cold, now on a rising DOUT (4.755 ns falling, from that run's macro waveforms), the active current at tt and Va 1.2 V was 105.3 uA, the column's sign-off passed with the column 1.85 um taller (4.40 x 120.79 um), and reset_write, second_reset and the model bench gave values at every corner. The row left `signoff/pending`.

## Calibration near the top code at ss_cold

With the replica lines loaded like the drawn column's (RRBL 10.6 fF, RRWL 28.8 fF), the read_path mismatch samples at ss_cold of the clean-clone CI of 2026-12-24 kept code 6 in 18 of 30 samples and code 7 in one (first pass at 6). The nominal macro keeps code 5 there. One more step of spread would leave no guard step and raise CAL_FAIL.

The replica was the slower of the two paths by far more than it needs to be: its discharge ratio over a data bitline was 2.53 to 3.93 in the model bench, against the 1.35 that covers six sigma of the read path, and the read slack at ss_cold was 1.26 to 1.98 ns. The fix widened the reference cell's read driver at the same length, which moves every corner's first pass down without touching the delay line or the data column. `signoff sim signoff/sinew_boost.toml read_path` runs of 2026-12-25, 30 fixed-seed samples a corner:

| Read driver (l = 1.6 um) | First pass at ss_cold over the samples (count) | Nominal first pass, ss_cold | Least read slack, Va 0.9 V | Least read slack, sf_cold, Va 1.26 V |
|---|---|---|---|---|
| w = 0.30 um, at commit c844609 | 4 (14), 5 (15), 6 (1) | 4 | 1.26 ns at ss_cold (ss_cold alone run) | 0.504 ns, nominal, from the clean-clone CI at commit 90082bc |
| w = 0.40 um | 2 (7), 3 (17), 4 (6) | 3 | 0.512 ns at sf_cold | 0.289 ns over 22 samples, 0.425 ns nominal |
| w = 0.50 um | 1 (3), 2 (22), 3 (5) | 2 | 0.373 ns at sf_cold | 0.214 ns over 12 samples, 0.304 ns nominal |

At 0.40 um the highest first pass over 150 samples at the five corners is 4, so three codes are left before CAL_FAIL, and the nominal first pass is 3 at ss_cold and 4 at ff_hot with Va 1.26 V, where the delay step is smallest. 0.50 um would leave more codes at the top but takes the read slack at sf_cold down to 0.37 ns, and the first pass to 1 in some samples, so 0.40 um was taken. The planted short-driver fault now shortens a 0.40 um driver. The runs at 0.40 and 0.50 um were stopped before all their Va 1.26 V samples had run.

The clean-clone CI of 2026-12-25 at commit 4ca10e7, with the 0.40 um driver, gave first passes of 2 to 4 over the mismatch samples at ss_cold and sf_cold, a least read slack of 0.512 ns over them, 0.425 ns at Va 1.26 V, and access 4.607 ns at ss_cold, against 4.853 ns. The model's replica time there came 9.98% short of the transistors', against 8.32% before, within the 10% of its row by 0.02%.

## Model replica time short of the transistors'

The model bench compares the model's replica time (bitline trip plus capture setup) with the SAE delay at which the transistors' RQ flips, bisected, and the model's first passing code with the transistors'. Five versions of the bitline equation's inputs and block decks were tried on 2026-12-24 with `signoff sim signoff/sinew_boost.toml model`. The first ran at all seven points (the five corners at Va 0.9 V, ss_cold at 1.14 V and ff_hot at 1.26 V), the second at tt only, the third at tt, ss_cold, fs_hot and ff_hot at Va 1.26 V, and the fourth and fifth at all seven points:

| Attempt | Change | Replica time error | First passing code, model less transistors |
|---|---|---|---|
| 1 | C (Va - V_trip) / I, with I read half-way from Va to the trip point and the setup timed on a ramp at that current | 15.7 to 25.8% short | -1 to -2 at six of seven points |
| 2 | The discharge starts at Va plus the kick that the rising wordline couples through the sixteen read-access devices (108 to 147 mV on RRBL), and I is read half-way from there | 7.5% short at tt, from that run's parameters by hand (the run was stopped before its read path, and the other corners were not run) | not run |
| 3 | The setup is timed on a ramp at the current the cell gives at the trip point | 6.9% (tt), 12.4% (ss_cold), 9.96% (fs_hot), 2.4% (ff_hot at 1.26 V) short | 0 at tt, -1 at ss_cold, fs_hot and ff_hot at 1.26 V |
| 4 | The block decks drive RRWL through the row decoder's own last stage with the delay line's input on it, as the top level does, in place of a kit buffer; the setup is timed on the reference cell's own discharge from 50 mV above the trip point | 5.5 to 15.4% short (15.4% at ss_cold) | 0 at tt, ff_hot, sf_cold and ss_cold at 1.14 V; -1 at ss_cold, fs_hot and ff_hot at 1.26 V |
| 5 | The discharge starts at the bitline's peak, which the kick deck times after the wordline's mid-point (-4 ps at ff_hot at 1.26 V to 176 ps at ss_cold on RRWL) | 4.6 to 8.3% short (8.3% at ss_cold) | 0 at tt, ss_cold, ff_hot and fs_hot; +1 at sf_cold and ss_cold at 1.14 V; -1 at ff_hot at 1.26 V |

The access agreement, the locked row, was met in every attempt (10.7% at worst in the first, 6.5% in the third, 6.0% in the fifth, 5.6% at sf_cold in the clean-clone CI of 2026-12-25 at commit 1c979de, 5.9% at sf_cold in the one at commit 90082bc, and 7.3% at sf_cold in the one at commit 4ca10e7). The fourth attempt showed that the kit buffer of the earlier block decks had hidden the wordline's own edge: on the decoder's slower edge the read stack only wins over the coupling 0.09 ns (tt) to 0.18 ns (ss_cold) after RRWL's mid-point, as the fifth attempt's kick deck measures, and the fifth starts the equation there. The capture setup is now timed on the reference cell's own discharge below the trip point, so the replica row checks the bitline equation from the wordline to the trip point and not the capture.

The fifth attempt meets `model_replica` at all seven points, 4.6 to 8.3% short. The code rows stay out of reach, for a reason in the transistor decks themselves. Against the code delays of the delay-line deck, the transistors' bisected replica time gives a first pass one code above the one cal_ctrl finds on the reduced read-path deck at five of the seven points (tt, ss_cold, ff_hot, sf_cold and ss_cold at 1.14 V), and the same one at fs_hot and ff_hot at 1.26 V. No model can land on both. The fifth model lands on cal_ctrl's code at tt, ss_cold, ff_hot and fs_hot, on the bisection's at sf_cold and ss_cold at 1.14 V (+1 against cal_ctrl), and on neither at ff_hot at 1.26 V, where its replica time of 0.657 ns falls 8 ps under code 4's delay of 0.665 ns while the transistors' is 0.698 ns (-1). One delay step is 0.086 to 0.25 ns. The next thing to try is in the transistors: the bisection deck drives SAE from a kit buffer with 10 fF, while the read path drives it from the delay line into control and the replica flop, and the two have not been run side by side.

With the replica's wider read driver (clean-clone CI of 2026-12-25 at commit 4ca10e7), the same comparison gives a first pass one code above cal_ctrl's at sf_cold, fs_hot and ss_cold at 1.14 V, and the same one at tt, ss_cold, ff_hot and ff_hot at 1.26 V. The fifth model lands on cal_ctrl's code at six of the seven points and misses at sf_cold alone (+1, on the bisection's code), and its replica time is 6.0 to 9.98% short (9.98% at ss_cold).

### The missing term, and a sixth attempt

The bias of 6.0 to 9.98% came from the wordline, not the bitline. RRWL is driven by the row decoder's last stage into sixteen read gates and its wire, and it is still rising for much of the discharge. The model read the reference current from a port deck with the wordline settled, so its current overstated the mean current over the discharge by about 4 to 5%, and it started the discharge at the bitline's peak, while the read stack keeps accelerating as the wordline rises. Two smaller parts went with it: the sixteen open read ports on RRWL coupled a 108 to 147 mV kick onto RRBL and slowed its start (the drawn replica keeps twelve of those gates on grounded dummies, so its kick is 12 to 17 mV), and the capture setup depends on the bitline's slope at the trip point.

The sixth attempt, made on the drawn 7/4 replica, takes each bitline's current as the mean current over its own discharge, integrated from the held-bitline current of the port deck until C x dV is carried, starts the discharge where the steady ramp through the 30% and 80% crossings of the kick deck meets the peak, and takes the capture setup from the same replica_sense bisection as the replica time. The bisection's decks drive SAE from a delay line at code 0 whose input edge is moved, so SAE has the edge and the load of the calibration's SAE, and the block decks drive RRWL and RWL5 through the row decoder's own last two stages. `signoff sim signoff/sinew_boost.toml model` of 2026-12-25 at the seven points gave:

| Point | Replica time, transistors (ns) | Error of the model | Ratio | First pass: model, bisection, cal_ctrl |
|---|---|---|---|---|
| tt | 0.8300 | 2.1% | 1.560 | 1, 1, 1 |
| ss_cold | 1.3469 | 2.2% | 1.592 | 2, 2, 2 |
| ff_hot | 0.5208 | 1.5% | 1.556 | 0, 0, 0 |
| sf_cold | 0.9363 | 1.8% | 1.626 | 1, 1, 2 |
| fs_hot | 0.7467 | 2.2% | 1.513 | 0, 0, 1 |
| ss_cold, Va 1.14 V | 0.5255 | 2.4% | 1.531 | 0, 0, 1 |
| ff_hot, Va 1.26 V | 0.2388 | 0.6% | 1.518 | 0, 0, 0 |

The bisection column is the first code whose delay in the model bench's delay-line deck exceeds the transistors' bisected replica time. The model's replica time is 0.6 to 2.4% short, against 6.0 to 9.98% before, and the model lands on the bisection's code at all seven points.

On the way, two differences between the bisection and cal_ctrl's calibration were found. First, the bisection judged each capture 1.4 ns after SAE, where the flop near the edge still sat half-way: at ss_cold two trials that read 0.455 and 0.566 V then fell back to 0 V by 11.5 ns. It now judges 5 ns after SAE, which moved the bisected replica time at ss_cold from 1.270 to 1.347 ns and its first pass from 1 to 2, cal_ctrl's code. Second, the bisection deck's flop starts with RQ high (its `.ic` on RQ alone does not hold the slave), while a calibration read follows a failed one with RQ low. Near the edge the master is only half-flipped when its clock closes, which keeps a 1 but does not overturn a 0: at sf_cold the bisection passes with SAE 0.938 ns after RRWL, while on the reduced deck a calibration read with SAE 0.991 ns after RRWL failed, with the sense output crossing mid-rail 1.14 ns after RRWL in both. A first SAE pulse before RRWL to load 0 was tried: at ss_cold a pulse with SAE high for about 0.8 ns did not load 0, and one long enough to do so (1.1 ns) ran into the earliest trials' SAE before the wordline at 2 ns, so it was taken out. cal_ctrl on the reduced read path therefore still passes one code higher at sf_cold, fs_hot and ss_cold with Va 1.14 V, and `model_code` stays pending. The next attempt is to move the bisection deck's wordline later, so that a whole failing read comes first.

The seventh attempt did that. The bisection deck's RRWL now rises at 4 ns rather than 2 ns, and a first SAE pulse, 1.5 ns wide through the same delay line, captures the precharged RRBL before it, so the flop holds the 0 of a failed read when the trial's edge comes; each trial checks that RQ is below mid-rail just before RRWL. Runs of 2026-12-25 (`signoff sim signoff/sinew_boost.toml model` at the seven points, and `make model-sweep` for tt):

| Point | Replica time, transistors (ns) | Error of the model | Ratio | First pass: model, cal_ctrl |
|---|---|---|---|---|
| tt | 0.8921 | 2.0% | 1.560 | 1, 1 |
| ss_cold | 1.4206 | 2.1% | 1.592 | 2, 2 |
| ff_hot | 0.5708 | 1.4% | 1.556 | 0, 0 |
| sf_cold | 1.0374 | 1.6% | 1.626 | 2, 2 |
| fs_hot | 0.7850 | 2.1% | 1.513 | 0, 1 |
| ss_cold, Va 1.14 V | 0.5641 | 2.2% | 1.531 | 1, 1 |
| ff_hot, Va 1.26 V | 0.2579 | 0.4% | 1.518 | 0, 0 |

The bisected replica time moved later by 5 to 11% at every point (at ss_cold from 1.347 to 1.421 ns), and the model now lands on cal_ctrl's code at six of the seven points, and at tt with Va 1.0 V, where it had missed by -1 in the earlier sweep. At fs_hot the transistors' capture lies 17 ps above code 0's delay of 0.768 ns, and the model's replica time is 16 ps (2.1%) short of it, so it falls on the other side of the code edge; the model's linear delay fit also puts code 0 at 0.774 ns, 6 ps late. `model_code` stays pending for fs_hot alone.

A rerun of the reduced read-path deck at ss_cold with PRE_N and RRBL saved ruled out the precharge as the cause: PRE_N is at 90% of Va 0.51 to 0.70 ns before RRWL's mid-point in every read. The code delays of the reduced deck and of the delay-line deck differ by 19 ps at ss_cold (1.284 against 1.303 ns at code 1), less than the gap at sf_cold.

## Data capture flop samples late on the drawn column

While the model's setup time was measured, the drawn column's capture flop still took the sense output 0.56 ns after the SAE_D edge at tt, and at ss_cold it still captured with SAE_D 1 ns ahead of the bitline's trip, so no setup could be bracketed there. The flop's internal clock phases ride on the 20 fF clock lines of the drawn periphery and open the master late. The model's setup time is therefore measured on the replica's flop, which is a schematic. This is the same cause as the slower read above, whose three changes to the flop's clocking have since shortened SAE to DOUT from 2.35 to 1.27 ns at ss_cold. The setup was not measured again on the drawn column.

## Column read over its 0.9 ns with the compact periphery alone

The compact periphery (devices side by side in the 4.40 um pitch, shared diffusion, short tracks) took the drawn RBL's wiring from 10.09 to 9.02 fF and the flop's clock lines from 16.41 and 13.36 fF to 7.64 and 6.31 fF, but with the 0.30 um read port column_read still measured 0.936 ns at ss_cold, over the 0.9 ns that the drawn column's row now holds. Most of RBL's load is the sixteen read ports' junctions and the sense gates, which the periphery does not change. The read port of every cell (both its devices) went from 0.30 to 0.40 um, drawn with the read strip widened downward and the read driver's gate poly lengthened to match; column_read then measured 0.792 ns at ss_cold in `signoff run signoff/data_column.toml`. The cell's height did not change. The RWL gate loads of the benches that leave columns out were set to the new width.

## Vias of two nets merged by the extraction

In the compact write driver, the via stacks of WBL and VSS first stood 0.22 um apart. Magic's extraction joined the two vias into one contact area, so LVS found WBL shorted to VSS although the drawn shapes were apart. The stacks are now offset in height, which the layout script says where it draws them.

## Replica ratio too low at Va = Vmax with three cells on two bitlines

The first replica built from data cells had k = 2 reference cells and n = 3 bitlines (3/2). Its model ratio came out at 1.45 to 1.50 at ss_cold with the replica as a schematic, at the bottom of the 1.45 to 1.9 window, and below 1.45 at Va = Vmax. The ratio went to 5/3, and then to 7/4 (below).

## Read slack spread from a first pass on a code edge

With the 5/3 replica, the 30 mismatch samples of `signoff sim signoff/sinew_boost.toml read_path --corner ss_cold` split their first pass between codes 1 and 2, and the read slack had a mean of 0.547 ns and a standard deviation of 0.126 ns, so its mean less 4.5 sigma was -0.019 ns. The read slack jumps by a whole step (0.21 ns at ss_cold) with the kept code, so a replica whose capture sits near a code edge doubles the spread. Two changes were run side by side on 2026-12-25, each at ss_cold over the same 30 seeds: the five sense inverters on RRBL joined into one at their outputs, with the replica as a schematic and its extracted wire as one capacitor, gave a standard deviation of 0.115 against 0.109 ns for the same deck without the join over the first 14 to 16 samples, so the sense offset is not what spreads the slack, and the run was stopped. The drawn 7/4 and 9/5 replicas gave means of 0.628 and 0.612 ns and standard deviations of 0.090 and 0.097 ns (23 and 13 samples when stopped), with 20 of 23 samples on code 2 at 7/4. 7/4 was taken, the smaller of the two.

## Delay line step of 0.16 ns

With 1.80 um wide capacitor units the step fell to about 0.16 ns at ss_cold. The read-path mismatch samples then showed a larger spread of the read slack than with the 2.40 um units, because the kept code is the first pass plus one step, so the guard shrinks with the step while the replica's spread does not. The 2.40 um units were kept.

## Delay line with floating plates

In a first cut of the single-node delay line, a unit whose code bit was off left its plate floating. The plate followed X down until its junctions clamped it, and then loaded X at the hot corners, so the steps were no longer equal. Each plate is now tied to X through a transmission gate when its bit is off, so the unit carries no charge, and grounded by a switch when it is on.

## Delay line drawn one device a row

The first drawing of the rebuilt delay line placed one device a row, as the first data column did. Its long tracks on X put t0 at 1.43 ns at ss_cold on the extraction, above the replica's capture. The line was redrawn with the nmos and pmos on two baselines and the seven capacitor units side by side on one X bus, 18.85 by 8.04 um, with t0 of about 0.67 ns before the fixed unit and 0.88 ns with it.

## Delay line with three weighted stages

A rebuild with three starved stages whose delays weigh 1, 2 and 4 steps was tried first and not kept, and its figures were not recorded. With three stages in the path, each adds its own intrinsic delay to t0 and its own mismatch to the codes that use it. The line now has one starved node whose load the code switches in equal units, so the steps are equal by construction and one stage's delay stands in t0.

## Model bench points past their time limit in CI

In the clean-clone CI of 2026-12-25 at commit eb16c96, the model bench's points at tt and ss_cold were stopped by the bench's 20-minute limit during their read path, beside the five macro runs; those at ff_hot and fs_hot had ended in 17.9 minutes. Its block decks now simulate the drawn replica (958 devices), which took a point from a few minutes to 13 to 18. The CI was stopped after 47 minutes, the limit went to 45 minutes, and the CI was run again.

## A replica slip that the model's replica-time row did not catch

The first planted replica slip was a fifth reference cell (row 4 of the replica's first bitline on RRWL, one dummy gate fewer), aimed at row `model_replica_vmax_slow`. In the CI of 2026-12-25 on commit 37b31a8 the faults check failed on it: no item of that row went from pass to fail. Rerun on a patched copy (`signoff sim signoff/sinew_boost.toml model --corner ss_cold --at va=1.14`, 2026-12-25), the model's replica time came out 9.53% long against the transistors', inside the row's 10%, where the design gives 2.4%. At Va = Vmax the discharge lasts about 0.33 ns while RRWL takes about 0.4 ns to rise, so much of it happens on a wordline that is still coming up, where a fifth cell adds less than a quarter to the current; the model's ratio, which takes k = 4 as drawn, moved only from 1.531 to 1.549. The planted slip is now the seventh bitline left off RRBL, which changes the replica's capacitance that the model measures, so the ratio row sees it: 1.3505 on the patched copy against the row's least 1.45.
