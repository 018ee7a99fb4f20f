# sinew-boost

sinew-boost is a 16-word by 16-bit 8T SRAM hard macro on IHP SG13G2 for a microcontroller whose core supply moves under dynamic voltage scaling. The array and its separate read port run on the scaled supply Va (0.9 V up to Vmax). Only the write wordlines are lifted to the fixed supply Vmax (1.14 to 1.26 V), through one cross-coupled level shifter per row, so the cell keeps its write margin at low Va while the 8T read port needs no read-stability sizing. Sense enable comes from a 3-bit current-starved delay line, whose code a start-up calibration in SystemVerilog sets against a replica read column after every reset.

Every block is a SPICE subcircuit on sg13_lv MOS in `cells/`, the calibration logic is `rtl/cal_ctrl.sv`, and the benches in `benches/` run the whole macro in ngspice with the logic in Icarus through d_cosim.

## Block diagram

```
          VMAX           VA (periphery, logic, replica)   VAA (data cells, bitline holders)
 CLK ─┐
 ME ──┤  ┌─────────┐ PA,PB ┌─────────────┐ WWL[15:0] @Vmax ┌──────────────────────┐
 WE ──┼─►│ control ├──────►│ row_decoder ├────────────────►│ 16 x data_column     ├─► DOUT[15:0]
 ADDR─┤  │ latches,│ phases│ 4-16 decode ├─ RWL[15:0] @Va ►│ 16 bitcell8t, RBL    │
 DIN ─┘  │ phases, ├──┐    │ 17 shifters ├─ RRWL ──┐       │ precharge, skewed    │
         │ write   │  │    │ dummy WWL   │         │       │ sense, capture flop, │
         │ end     │  │    └──────┬──────┘         │       │ write driver         │
         └──┬───▲──┘  │   WWL_DONE│                │       └──────────▲───────────┘
  ACC_EN,RRD│   │CODE │ PRE_N, WR_EN, SAE_D, DIN_L │                  │ SAE_D
  CODE      │   │_L   └────────────────────────────┼──────────────────┘
         ┌──┴───┴──┐              ┌────────────┐   │
 RST_N ─►│cal_ctrl │   CODE_L ───►│ delay_line ├◄──┤ RRWL
 READY ◄─┤ (SV)    │              │ 3-bit      ├─ SAE ─► control, replica
         └──▲──────┘              └────────────┘   ▼
            │ RQ                            replica_column (7/4)
            └───────────────────────────────────────┘
```

Drawn and extracted: data_column, replica_column and delay_line (`doc/layout.md`). The row decoder, its level shifters and the control are schematics.

| Block | File | Devices |
|---|---|---|
| 8T bitcell | `cells/bitcell8t.sp` | 8 |
| Data column, drawn: 16 cells, precharge, skewed-inverter sense, capture flop, write driver | `cells/data_column.sp`, `layout/data_column.py` | 166 |
| Replica column, drawn: 7 bitlines of 16 data cells, 4 of them reference cells on RRWL (ratio 7/4), 12 dummy read gates, 7 precharge and sense inverters, flop | `cells/replica_column.sp`, `layout/data_column.py` | 958 |
| Level shifter and WWL driver | `cells/level_shifter.sp` | 6 |
| Row decoder with 16 shifters and the dummy row | `cells/row_decoder.sp` (generated) | 364 |
| Delay line, drawn: one starved node, seven switched capacitor units (1, 2 and 4 a code bit) and one fixed unit | `cells/delay_line.sp`, `layout/delay_line.py` | 34 |
| Control: 27 input latches, phases, write end | `cells/control.sp` | 364 |
| Top level with wire estimates | `cells/sinew_boost.sp` (generated) | 4,376 in all |
| Calibration state machine | `rtl/cal_ctrl.sv` | Icarus through d_cosim |

`cells/row_decoder.sp`, `cells/sinew_boost.sp`, `benches/standby.sp` and the two stimulus files are typed out by the scripts in `scripts/`, which `make` reruns. Edit the script, not its output.

## Results

The clean-clone `.ci/run` of 2026-12-25 at commit 0fb1bcd, with an empty HOME, took 94 minutes on 8 cores and 564 CPU-minutes. `signoff run` ended SIGNOFF PASS on `signoff/data_column.toml`, `signoff/replica_column.toml` and `signoff/delay_line.toml`, and SIGNOFF OPEN on `signoff/sinew_boost.toml`, where the two rows that failed, `current_budget` and `model_code` (at fs_hot), stand in `signoff/pending`; its three planted faults and the data column's layout fault were each caught. "Extracted read path" means that the bench simulates the drawn data columns, replica column and delay line from their extractions (capacitance only), with the row decoder and the control as schematics. Every row with its worst figure, the mismatch spread and the plots are in the datasheet (`doc/datasheet.md`), built from the same run.

### On the drawn read path

| Figure | Result | Run |
|---|---|---|
| Access at ss_cold, calibrated (rows `access`, `access_fast`, project row `access_budget` at most 3.8 ns) | 3.502 ns, 32 reads of 32, ready in 8 cycles, first pass 2 | the CI above (extracted read path); 2.875 ns with the blocks as schematics, in `signoff sim signoff/sinew_boost.toml macro --corner ss_cold --schematic` of 2026-12-25 |
| Current at tt, Va 1.2 V (row `current` at most 120 uA; project row `current_budget` at most 70 uA, pending) | 78.23 uA, reads 8 of 8. It leaves out cal_ctrl's own current, because the logic runs in Icarus; only cal_ctrl's seven output buffers are on transistors. | the CI above |
| Read slack over 30 mismatch samples (rows `read_slack_mismatch`, `read_slack_spread`, `first_pass_mismatch`) | ss_cold: least 0.403 ns, mean 0.625, sigma 0.087, mean less 4.5 sigma 0.234 ns, first pass 1 to 3; sf_cold: 0.389, 0.480, 0.056, 0.230 ns, first pass 1 to 2 | the CI above |
| Model against transistors at the seven points (row `agreement` at most 15%; `model_ratio` 1.45 to 1.9; `model_replica` at most 10%; `model_code` exactly 0) | access within 8.5%, ratio 1.513 to 1.626, replica time 0.4 to 2.2% short, first passing code equal to cal_ctrl's at six points and one below it at fs_hot | the CI above |
| Drawn blocks alone | column_read 0.792 ns, replica_read 1.314 ns, delay_t0 0.883 ns at ss_cold; data column 4.40 x 66.60 um, replica 32.60 x 67.01 um, delay line 18.85 x 8.04 um | the CI above |

### Locked rows

| Row | Limit | Worst | Unit | Where | Range | Netlist | Status |
|---|---|---|---|---|---|---|---|
| `function_tt`: Checkerboard and inverse written and read back, whole macro, typical corner | at least 32 | 32 |  | tt | 32 to 32 | extracted read path | met |
| `function`: Checkerboard and inverse written and read back, whole macro, every corner | at least 32 | 32 |  | tt | 32 to 32 | extracted read path | met |
| `access`: Read access, clock edge to valid data after calibration, Va 0.9 V, extracted data column | at most 8 | 3.502 | ns | ss_cold | 1.768 to 3.502 | extracted read path | met |
| `ready`: Reset release to ready, supplies settled, 50 MHz clock | at most 64 | 8 | cycles | ss_cold | 7 to 8 | extracted read path | met |
| `wwl_margin`: Write-wordline margin, Vmax less the lowest wordline voltage that still writes, Va 0.9 V, Vmax 1.14 V, -20 C | at least 150 | 397.03 | mV | sf_cold temp=-20 va=0.9 vdd=1.14 sample 22 | 397.03 to 570.94 | schematic | met |
| `hold_snm`: Hold static noise margin, Va 0.9 V, worst corner and mismatch sample | at least 120 | 307.88 | mV | ff_hot va=0.9 sample 13 | 307.88 to 413.12 | schematic | met |
| `standby`: Array standby current per bit over 256 bits, wordlines low, bitlines precharged, Va 0.9 V, fast, 85 C. *Measured with the checkerboard in the cells; cells holding 1 draw more, from the precharged read bitline through their read port.* | at most 2 | 1.234 | nA | ff_hot temp=85 va=0.9 | 1.234 to 1.234 | extracted column | met |
| `current`: Current from both rails, alternating write and read at 50 MHz, typical, Va 1.2 V. *Leaves out cal_ctrl's own current, because the logic runs in Icarus; only cal_ctrl's seven output buffers are on transistors.* | at most 120 | 78.23 | uA | tt va=1.2 | 78.23 to 78.23 | extracted read path | met |
| `agreement`: Model access time against the transistors with the extracted data column | at most 15 | 8.4713 | % | fs_hot | 0.00045898 to 8.4713 | model against extracted read path | met |
| `low_va`: Write and read both pass at Va 0.8 V, typical corner | at least 8 | 8 |  | tt va=0.8 | 8 to 8 | extracted read path | met (stretch) |
| `access_fast`: Read access at most 5 ns, Va 0.9 V, worst corner | at most 5 | 3.502 | ns | ss_cold | 1.768 to 3.502 | extracted read path | met (stretch) |
| `logic_bench`: Self-checking bench of the calibration logic around the real-number model | at most 0 | 0 |  | no corner | 0 to 0 | RTL in Icarus | met |
| `logic_reset`: Reset test in Icarus, outputs that are unknown after reset | at most 0 | 0 |  | no corner | 0 to 0 | RTL in Icarus | met |
| `flow_setup`: Worst setup slack of the routed logic, slow and fast corners, 5% derate | at least 0 | 3.7757 | ns | slow and fast Liberty | 3.7757 to 3.7757 | routed logic | met |
| `flow_hold`: Worst hold slack of the routed logic, slow and fast corners, 5% derate | at least 0 | 0.0951 | ns | slow and fast Liberty | 0.0951 to 0.0951 | routed logic | met |
| `flow_violations`: Router and antenna violations of the routed logic | at most 0 | 0 |  | slow and fast Liberty | 0 to 0 | routed logic | met |

## Ports

The macro's top view is `sinew_boost_macro` (`cells/sinew_boost_macro.sp`). It joins the transistor top `sinew_boost` (`cells/sinew_boost.sp`) and the calibration logic `cal_ctrl` (`rtl/cal_ctrl.sv`, run in Icarus through d_cosim and driven out through kit buffers on VA), so every port below is a pin of that one subcircuit. The real-number model has the same ports in `sinew_boost_top` (`model/sinew_boost_top.sv`).

| Port | Direction | Level | Function |
|---|---|---|---|
| CLK | in | Va | Clock, 50 MHz. The rising edge starts an access. |
| RST_N | in | Va | Asynchronous reset, active low. Its release starts calibration. |
| ME | in | Va | Memory enable, sampled at the rising edge |
| WE | in | Va | 1 writes, 0 reads (with ME) |
| ADDR[3:0] | in | Va | Word address |
| DIN[15:0] | in | Va | Write data |
| CAL_BYPASS | in | Va | 1 skips calibration and uses code 4 |
| DOUT[15:0] | out | Va | Read data, held until the next user read |
| READY | out | Va | Calibration done. ME is ignored while it is low. |
| CAL_FAIL | out | Va | No code passed with a guard step |
| CODE[2:0] | out | Va | Delay code in use |
| VA, VAA, VMAX, VSS | supply | | Periphery, logic and replica; data cells and bitline holders; write wordlines; ground |

Inside the top view, cal_ctrl drives ACC_EN, RRD and CODE into the transistor top and takes back RQ, the replica's captured bit. The whole-macro benches instantiate `sinew_boost_macro`. The reduced deck of the mode-change benches joins the same logic include (`cells/cal_logic.inc`) to one data column instead.

VA and VAA must be joined outside the macro. They are separate pins so that the array current can be measured alone.

ME, WE, ADDR and DIN pass through latches in control that are transparent while CLK is low, and close on the rising edge. The inputs must be stable from the setup time before the rising edge of CLK to the hold time after it.

| Timing | Stated | Needed by the address latch in a write, worst corner | How it is shown |
|---|---|---|---|
| Setup before CLK rising | 1.0 ns | 0.42 ns at ss_cold | Row `input_setup`: the `input_timing` bench bisects the launch of ADDR0, both edges, in a write with control and row decoder |
| Hold after CLK rising | 0.2 ns | -0.09 ns at ff_hot | Row `input_hold`, same bench; the macro bench also launches every input 0.2 ns after the clock source edge |

The needed figures are at the pins, from `signoff sim signoff/sinew_boost.toml input_timing` at the five corners, Va 0.9 V, on 2026-12-24. Setup passes when only the new row's write wordline opens, hold when only the old row's does. Only ADDR0 is swept; the other inputs use the same latch and clock path.

## Operation

While CLK is low, the input latches are transparent, the read bitlines are precharged to Va and both write bitlines are held at Va. The rising edge closes the latches, so the decoded row is stable before a wordline opens.

A read raises the selected RWL and the replica wordline RRWL together. A cell holding 1 discharges its RBL, and the skewed inverter flips once RBL falls below its high trip point. RRWL also starts the delay line, and the rising edge of SAE clocks an edge-triggered capture flop in every column, so DOUT holds the sense output at that instant. Calibration reads clock only the replica's flop, so DOUT keeps the last user read.

A write raises the selected WWL to Vmax for the high phase while the write drivers pull one write bitline of each column to ground. A dummy row falls with the real wordlines, and its output WWL_DONE holds WR_EN and keeps the input latches closed until the wordline is down.

After RST_N is released (two-flop synchroniser), cal_ctrl runs one replica read a cycle from code 0 upward. A code and its read request pass through the input latches with the other inputs, so the code never changes under a read. The first passing code plus one guard step is kept and READY rises. A first pass at code 7, or none at all, raises CAL_FAIL with code 7. With CAL_BYPASS high, READY rises on the third clock edge after the release with code 4.

RST_N clears READY and CAL_FAIL at once. CODE, ACC_EN and RRD clear only at the next rising edge of CLK, about 0.1 ns after it, so they never change inside the input latches' setup window, and an access that has started always completes. Keep CLK running while RST_N is low.

## Supplies and mode changes

| Condition | Requirement |
|---|---|
| Power-up order | Either supply may come up first. Every write wordline is low once both have settled. |
| Reset after power-up | Hold RST_N low until both supplies have settled, with CLK running. |
| Va ramp | At most 0.3 V/us between 0.9 V and Vmax, with CLK stopped and the data held. |
| After a Va step | Pulse RST_N to calibrate again, unless the code was calibrated at the lowest Va that will be used. The data is kept. |

While Vmax is up and Va is down, a weak pmos in each level shifter holds its write wordline low.


## Model and logic

The real-number model (`model/sinew_boost_model.sv`) follows the read path as equations. A bitline starts to fall t_start after its wordline's mid-point, where the steady part of its fall meets its peak a kick above Va, and falls to its sense trip point in C (Va + kick - V_trip) / I, with I the mean current of its cell over the discharge on the decoder's own wordline edge; the replica's bitline carries the load of seven bitlines and is discharged by k = 4 reference cells, so its I is k times the reference current; SAE fires t0 + code x step after the wordline, a calibration read passes when SAE comes after the replica bitline's trip point plus the capture setup, and access is the wordline delay, the SAE delay and the flop's clock to output added up. The model bench (`sinew/model_bench.py`) takes every parameter from short block simulations of this corner's netlists, the extracted data column, replica column and delay line among them, runs the model with cal_ctrl in Icarus, and compares it with a transistor read path from the clock edge on the reduced deck, calibrated by cal_ctrl through d_cosim as the macro is. The transistors' replica time is the SAE delay after RRWL at which the replica's flop first captures a pass, bisected to 5 ps on a deck that drives SAE through the delay line and makes a failing read before each trial, as a calibration read that follows a failed one does.

| Figure | From |
|---|---|
| Access, ready cycles, reads, read slack, mode changes | transistors with the extracted data column, replica column and delay line, the row decoder and the control as schematics |
| Current | the same transistors and cal_ctrl's seven output buffers; it leaves out cal_ctrl's own current, because the logic runs in Icarus |
| Standby | transistors with the extracted data column (array only), measured with the checkerboard in the cells; cells holding 1 draw more, from the precharged read bitline through their read port |
| Delay line | transistors with the extracted delay line |
| Write margin, hold SNM, CLK to WWL, input timing | transistor schematics |
| `column_read`, `replica_read`, `delay_t0` (each block's own configuration) | the block's extraction alone |
| `model.access_model_ns`, the model's first passing code, replica time and replica-to-data ratio | the model, with parameters from this corner's block simulations |
| `model.access_ns`, `model.access_mid_ns`, `model.replica_ns`, `model.cal_code` | transistors, in the model bench |
| `logic.failures`, `reset.unknown_outputs` | cal_ctrl RTL in Icarus |
| `flow.setup_slack_ns`, `flow.hold_slack_ns`, `flow.violations` | cal_ctrl routed by the stock OpenROAD flow |

The logic bench (`verif/logic_tb.sv`) wraps cal_ctrl around the model and runs one typed parameter set for each case in `tests/cases/` (first pass at code 0, 3, 6 and 7, and no pass). The reset test (`verif/reset_tb.sv`) fails on any unknown output after reset. The flow (`flow/`, `sinew/flow.py`) takes cal_ctrl through the kit's stock OpenROAD flow at the slow and fast Liberty corners with a 5% derate. Because the kit's Liberty stops at 1.08 V, the clock period is 20 ns divided by the delay ratio of a kit gate chain at 0.9 V against 1.08 V, which `benches/gate_chain.sp` measures on the slow models at -20 C and 85 C, taking the larger.

## Running it

The project needs the tools of this machine image on PATH: ngspice 45 with d_cosim and ivlng, Icarus Verilog, KLayout's Python module in `$PYTHON_EXE` (default `/opt/eda/bin/python3`), IHP SG13G2 under `$PDK_ROOT`, and `signoff`, the sign-off command that judges the design. Only a last line of `SIGNOFF PASS` from `signoff run` means the design is signed off; `SIGNOFF OPEN` means every failure is listed in `signoff/pending`.

Run the whole macro (set-up included) with

    make sim CORNER=ss TEMP=-20 VA=0.9

and the tests and sign-off (set-up included) with

    make test

`make sim` runs power-up, reset, calibration, a checkerboard and its inverse written to all 16 words and read back, at 50 MHz. CORNER takes tt, ss, ff, sf or fs, and TEMP and VA override the corner's values. `make margins` runs hold SNM, write-wordline margin and leakage with the fixed-seed mismatch run, and the read-path mismatch run at ss_cold and sf_cold. `make layout lvs` draws the data column, the replica column and the delay line, extracts them and runs their DRC and LVS (`doc/layout.md`), and `make layout-plot` redraws their picture. `make crossings` runs the short benches at the crossings of the operating range (`doc/crossings.md`), outside CI. `make test` builds the RTL, the generated netlists and the drawn blocks' layouts, runs the Python tests, then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`.

`make model-check` runs the model bench at the five corners and at Va = Vmax (ss_cold at 1.14 V, ff_hot at 1.26 V), and `make model-sweep` runs it at tt for Va 0.9 to 1.2 V. `make datasheet RUN_NAME="..." SWEEP_NAME="..."` builds `doc/datasheet.md` and its plots from a sign-off run (`RUN`, default `build/signoff`) and the sweep. RUN_NAME and SWEEP_NAME must name those runs, because the datasheet quotes them.

## CI

`.ci/run` installs make and pip where they are missing and runs `make test`: it builds the RTL and the generated netlists, runs the Python tests, runs `signoff run` whole on every configuration in `signoff/` at the same time, each into its own log under `build/ci/`, prints the logs and `signoff/pending`, and ends with its wall time and CPU time. It needs no HOME of its own. The run times, and what was done to keep them down, are in `doc/simulation_time.md`.

## Repository

| Folder | Contents |
|---|---|
| `cells/` | One block a file |
| `rtl/` | Calibration logic and its d_cosim wrapper |
| `model/` | Real-number model and its top with the macro's ports |
| `verif/` | Logic bench, reset test and the macro-port harness they share with the model run |
| `flow/` | OpenROAD flow configuration and constraints of cal_ctrl |
| `benches/` | ngspice decks run by signoff |
| `sinew/` | Measurements (SNM square, macro reads and access, standby), the model bench, and the logic, reset and flow runners |
| `scripts/` | Netlist and stimulus writers, datasheet and layout picture, set-up |
| `tests/` | Tests of the measurements, with their inputs in `tests/cases/` |
| `signoff/` | Configuration, the locked limits and the pending list |
| `doc/` | Datasheet, design review, design failures, layout, crossings and simulation time |
