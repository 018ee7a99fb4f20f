# Simulation time

The whole CI is held to 200 CPU-minutes, so that it ends within about 35 minutes on eight cores and 100 minutes on two. Its floor is a path rather than a sum: set-up, then the longest whole-macro run, then the planted faults' reruns. Both sign-off configurations therefore run at the same time, every planted fault reruns a short bench, and the mode-change cases use a reduced deck instead of another whole-macro run. A whole-macro run is held to 30 minutes on one thread; where it ran over, the events per cycle were cut first, then the devices outside the array, then the `.tran` settings, each step checked against a tighter run.

## Pilot timing of the first full netlist

The top netlist holds 3,592 MOS devices: 2,168 in the 271 cells (256 data, 15 replica) and 1,424 in the periphery. The macro bench runs 81 cycles at 50 MHz: power-up, reset, calibration, 32 writes and 32 reads. Both runs below used one ngspice thread each, from `signoff sim signoff/sinew_boost.toml macro --corner ss_cold,ff_hot -j 2` on 2026-12-24, on an 8-core machine with two to four other runs beside them, with the Sparse solver, gear and reltol 1e-3:

| Corner | Newton iterations | Time points | Analysis time |
|---|---|---|---|
| ss_cold | 77,052 | 19,716 | 48.4 min |
| ff_hot | 65,809 | 17,835 | 37.1 min |

That is 34 to 38 ms an iteration, about 10 us per device per iteration, twice the 4.7 us that a lone sg13_lv device costs.

## Steps taken

1. Events per cycle: one operation a cycle and one calibration read a code. The 81 cycles hold nothing that the rows do not read. A shorter pattern would drop a write or a read of the checkerboard and its inverse.
2. Devices outside the array: the DOUT loads are kit buffer inputs rather than flip-flops, the standby deck holds the array alone, and the typical rows at Va 1.2 V and 0.8 V run the 33-cycle active bench. What is left of the periphery is what the function rows exercise.
3. `.tran` settings: gear with reltol 1e-3 in place of 1e-4. On the active bench (the same netlist, 33 cycles) at tt and Va 1.2 V, runs of 2026-12-24: reltol 1e-4 gives access 1.203 ns and 49.22 uA in 51,831 iterations, and reltol 1e-3 gives 1.214 ns and 49.23 uA in 25,324 iterations. The iterations halve and access moves by 0.9%.
4. Matrix solver: KLU in place of Sparse 1.3. Macro runs of 2026-12-24 with KLU: ss_cold 77,070 iterations in 34.6 min (48.4 min with Sparse), tt 72,310 iterations in 32.4 min. Reads, access (3.631 and 2.504 ns), ready cycles and the calibrated code are the same as with Sparse. The other benches, run with KLU at one corner each, gave the figures of the Sparse runs to within 0.02%: write margin (four samples at sf_cold), hold SNM (four samples at tt), standby, delay line, level shifter, read path and input timing.

After all four, a macro run took 29 to 35 minutes, and at ss_cold still more than 30.

## Whole CI

| Run of 2026-12-24 or 25 | Macro runs | Wall time on 8 cores | CPU-minutes |
|---|---|---|---|
| `signoff run signoff/sinew_boost.toml -j 8`, Sparse | 10 | 89 min | 488 |
| Clean-clone `.ci/run`, KLU, empty HOME | 10 | 63.5 min | 378 |
| Clean-clone `.ci/run`, KLU, empty HOME, shared row-decoder loads | 10 | 60.6 min | 374 |
| Clean-clone `.ci/run` at commit 5fc4bdf, extracted data column, both configurations at once | 5 | 58.8 min | 446 |
| Clean-clone `.ci/run` at commit e54f6ae, the same design | 5 | 55.6 min | 425 |
| Clean-clone `.ci/run` at commit 3773ecf, with the model, logic, reset and flow benches | 5 | 56.2 min | 334 |
| Clean-clone `.ci/run` at commit 1c979de, capture flop regrouped | 5 | 44.8 min | 309 |
| Clean-clone `.ci/run` at commit a289171, wider flop gates, failed | 5 | 47.7 min | 331 |
| Clean-clone `.ci/run` at commit 1c7cdc2, the design of 1c979de | 5 | 41.1 min | 269 |
| Clean-clone `.ci/run` at commit 90082bc, wider flop gates with the reduced decks' step cap | 5 | 44.1 min | 282 |
| Clean-clone `.ci/run` at commit c844609, the design of 90082bc | 5 | 44.4 min | 291 |
| Clean-clone `.ci/run` at commit 4ca10e7, wider replica read driver | 5 | 39.2 min | 254 |
| Clean-clone `.ci/run` at commit eb16c96, drawn read path, stopped after 47 minutes with two model points past their 20-minute limit | 5 | stopped | not counted |
| CI of the submission at commit 37b31a8, failed at its planted replica fault | 5 | 90 min | 557 |
| Clean-clone `.ci/run` at commit 0fb1bcd, the bisection deck with a failing read first | 5 | 94 min | 564 |
| Clean-clone `.ci/run` at commit 8e9aa70, the same design, with a single-thread model point beside it for most of its run | 5 | 92.6 min | 539 |

In these three runs the macro bench ran ten times rather than five, because rows `access` and `access_fast` named `va = 0.9`, a corner's own value, and signoff ran that as a separate point. Its ten runs took 29.0 (ff_hot) to 34.2 minutes (ss_cold) each and 320 CPU-minutes together, with eight runs sharing the machine, and the two active runs took 11 to 12 minutes each. The locked rows no longer carry that `at`, so the macro bench runs once a corner.

## Extracted data column

With the data column drawn, every whole-macro run simulates sixteen extracted columns, each with 673 capacitors, 568 of them between two signal nets. In the clean-clone `.ci/run` of 2026-12-24 at commit 5fc4bdf, the five macro runs took 50.7 (ff_hot) to 57.8 minutes (ss_cold) of ngspice analysis time each, 271 CPU-minutes together, against 29 to 34 minutes on the schematic. The whole CI took 58.8 minutes on 8 cores and 446 CPU-minutes (the shell's `time`), so about 175 CPU-minutes went outside the five macro runs. Of those, the two active runs took 39 minutes of analysis time, and the reduced-deck benches (reset_write, second_reset, power_up and dvs_ramp, nine runs) 36 minutes. The other benches print no analysis time, so their share of the remaining 100 CPU-minutes, set-up and the data column's own configuration included, was not split further.

The second clean-clone run, at commit e54f6ae, gave the same worst figures in 55.6 minutes and 425 CPU-minutes (424 of them counted by `times` in `.ci/run`), with macro runs of 48.5 to 54.4 minutes. The whole CI is therefore over both its 200 CPU-minutes and its 35 minutes, and `ci_cpu` in `signoff/pending` says so. The path is now set by one macro run on the extracted column. The next steps are a periphery drawn with fewer long tracks, which would also drop most of the coupling capacitors, and the real-number model for the long records.

The model bench, the logic and reset tests and the flow joined CI at commit 3773ecf. The model bench runs at seven points, and its reduced read path took 1.9 to 3.7 minutes of CPU at each. In that run the macro runs took 41.9 (ff_hot) to 46.9 minutes (ss_cold) of analysis time. With the capture flop regrouped (commit 1c979de), the clock tracks and their coupling shrank, and the macro runs took 33.2 to 36.9 minutes, so the whole CI fell to 44.8 minutes and 309 CPU-minutes. The run at commit a289171 failed (`doc/failures.md`) and its design was withdrawn for a time. The run at commit 1c7cdc2 had three other ngspice runs beside it, at nice 10 for its first 20 minutes and at nice 0 for its last 5, and the run at commit 90082bc had the four-point `make model-sweep` beside it, at nice 5 for its first 20 minutes, so their wall times are somewhat high. At commit 90082bc the macro runs took 32.4 (ff_hot) to 36.1 minutes (ss_cold) of analysis time and the model bench's read path 2.4 to 2.7 minutes a point. The run at commit c844609 had other single-thread read_path runs beside it, one at nice 19 from its 2nd minute and then up to seven at nice 10 from its 12th minute, and its macro runs took 30.6 (ff_hot) to 35.3 minutes (ss_cold). The run at commit 4ca10e7 had the four-point `make model-sweep` beside it at nice 5 for its first 20 minutes; its macro runs took 28.8 (ff_hot) to 33.0 minutes (ss_cold) and the model bench's read path 1.8 to 2.4 minutes a point. With the calibration one code lower at most corners, each read ends a step earlier, which may account for part of the shorter macro runs; that was not separated from the load of the machine. The CPU-minutes are the user and system time that `times` prints in `.ci/run`.

## The drawn read path

With the replica and the delay line drawn, a macro netlist holds 4,376 MOS devices on the schematic and 4,381 on the extractions (the delay line's wider devices are drawn as two fingers): 16 data columns of 166, the replica's 958 (seven bitlines of sixteen cells, their periphery and twelve dummy gates), the delay line's 34 or 39, and the row decoder and the control, 364 each. The extractions add 12,013 capacitors: 638 a data column, 1,727 in the replica and 78 in the delay line. The replica is now the largest block after the array, 896 of its devices in cells that only load RRBL.

### Schematic and extraction side by side

`signoff sim signoff/sinew_boost.toml macro --corner ss_cold -j 1`, once with `--schematic` and once without, were started together on 2026-12-25 at 16:25 on the 8-core machine with nothing else running, one ngspice thread each (KLU, gear, reltol 1e-3):

| Netlist | MOS devices | Extracted capacitors | Newton iterations | Time points | Analysis time | Access at ss_cold |
|---|---|---|---|---|---|---|
| Schematic blocks | 4,376 | 0 | 72,238 | 18,744 | 46.2 min | 2.875 ns |
| Extracted data columns, replica and delay line | 4,381 | 12,013 | 71,060 | 18,694 | 47.5 min | 3.502 ns |

Both runs take about 38 to 40 ms an iteration, so the extraction's capacitors cost about 3% of a macro run, and the iterations are set by the circuit's events, not by its parasitics. The devices set the cost: the 3,592-device netlist of 2026-12-24 took 77,052 iterations in 34.6 minutes with KLU on a shared machine (about 27 ms an iteration), so an iteration now costs about 45% more; the 804 devices that the drawn replica adds (22% more devices, 896 of its 958 in cells) account for part of that, and the rest was not separated. A macro run at ss_cold now takes about 47 minutes on an idle core, so CI cannot end within 35 minutes while the five corners' macro runs stay on its path.

### Levers measured on the active bench

Each lever was run on the active bench (33 cycles, the whole macro netlist with the extracted blocks) at tt and Va 1.2 V, one ngspice thread each, on 2026-12-25 with other simulations on the machine, and compared with a tight run of the same deck at reltol 1e-4. The iteration and time-point counts do not depend on the machine's load; the analysis times do.

| `.option` set | Access (ns) | Current (uA) | Newton iterations | Time points | Analysis time (s) |
|---|---|---|---|---|---|
| reltol 1e-4 (tight) | 1.077 | 78.31 | 45,734 | 13,535 | 2,030 |
| reltol 1e-3, the configuration's | 1.077 | 78.26 | 23,067 | 6,521 | 1,090 |
| reltol 1e-3, trtol 14 | 1.077 | 78.26 | 23,067 | 6,521 | 1,039 |
| reltol 2e-3 | 1.069 | 78.23 | 18,811 | 5,337 | 819 |

trtol changed nothing, to the iteration: the time step of these decks is not set by the truncation-error estimate that trtol scales. reltol 2e-3 keeps access within 0.8% and current within 0.1% of the tight run with 18% fewer iterations, so the active bench now sets it (benches/active.sp). The macro bench keeps reltol 1e-3: its own tight run at ss_cold (about 80 minutes) was not made, and its access row is the binding one.

### Levers left

- reltol 2e-3 on the macro bench, worth about 18% of its iterations if it behaves as the active bench does, once a tight macro run at ss_cold shows its access within 1%.
- Events per cycle: the macro bench's 81 cycles hold nothing that its rows do not read (see above); none were cut.
- Devices outside the array: the replica's six hold-0 bitlines (672 devices) are pure load on RRBL. A replica whose extra load is drawn as the same junctions and wire without the cells' cross-coupled cores would save most of them, at the cost of a layout that no longer uses the data cell; not tried.
- The model bench: its block decks now simulate the extracted replica, so a point took 13 to 15 minutes on a loaded machine on 2026-12-25 (wordline, delay-line and kick decks about 100 to 135 s each, and 12 to 13 bisection decks of about 20 s), against 2 to 3 minutes for its read path.

### Whole CI on the drawn read path

The clean-clone `.ci/run` of 2026-12-25 at commit 0fb1bcd, with an empty HOME, took 94 minutes on the 8-core machine and 564 CPU-minutes (the shell's `time`: 562 user, 2 system). One single-thread active run at nice 19 shared the machine with it from its 3rd to its 77th minute. Its five macro runs took 47.3 (ff_hot) to 53.3 minutes (ss_cold) of analysis time, 251 CPU-minutes together; the two active runs 26 minutes, the reduced-deck benches (power_up, second_reset, reset_write and dvs_ramp, nine runs) 39 minutes, and the seven model points 14.3 to 19.9 minutes each, about 125 CPU-minutes together. The work is spread over the cores for its first hour, so the wall time follows the CPU-minutes more than any one run: the two Va = Vmax model points started only in its 63rd minute and ended in its 79th, and the planted faults then took 15.7 minutes, most of it the replica slip's model point.

The model bench's bisection deck now makes a failing read before each trial, which adds 2 ns to each of its twelve trials; a point took 14.3 to 19.9 minutes in this run, against 15 to 19 in the partial run at commit 17632dd. CI stays inside the 120 minutes in which a run must end to land on this machine, by about 26 minutes; on two cores it would not.

