# Operating-range crossings

The five sign-off corners hold Va at 0.9 V and pair each process corner with one Vmax and one temperature. The specification allows more than that (Vmax 1.14 to 1.26 V, Va 0.9 V up to Vmax, -20 to 85 C), so each block's short bench is also run once at the crossings that the corners leave out. These runs are outside CI. They use mismatch off (`--samples 0`) and one ngspice thread each. The benches of the blocks off the read path were run on 2026-12-24. Those of the read path (column_read, replica_read, delay_line and read_path) were run again on 2026-12-25, after the data column's periphery was redrawn, the replica was rebuilt from data cells (seven bitlines, four reference cells) and drawn, and the delay line was rebuilt as one starved node and drawn; their old rows are replaced. The read_path and standby benches, column_read, replica_read and delay_line simulate the drawn blocks extracted from their layout, with the wire loads of `benches/wire_loads.inc`. Every other block is simulated from its schematic.

## Crossings

| Crossing | Corner | Vmax (vdd) | Temperature | Va | Passives | Benches |
|---|---|---|---|---|---|---|
| ss_cold | ss | 1.14 V | -20 C | 0.9 V | wcs | all nine (the seven of the macro's configuration, column_read and replica_read) |
| ff_hot_vmax_1v14 | ff | 1.14 V | 85 C | 0.9 V | bcs | all nine |
| ff_hot_va_1v26 | ff | 1.26 V | 85 C | 1.26 V | bcs | all nine but standby |
| ss_cold_va_1v14 | ss | 1.14 V | -20 C | 1.14 V | wcs | all nine but standby |
| tt_va_1v2 | tt | 1.2 V | 27 C | 1.2 V | typical | read_path, delay_line |
| sf_cold_va_1v26 | sf | 1.26 V | -20 C | 1.26 V | typical | read_path, delay_line |
| fs_hot_va_1v14 | fs | 1.14 V | 85 C | 1.14 V | typical | read_path, delay_line |

The first crossing is the ss_cold corner itself. The second is fast and hot at the low end of Vmax. The other five put Va at Vmax. The last three were added to see whether calibration still finds a code with Va at Vmax at every process corner, once the delay step had been found to shrink there. The standby bench is array-only and is run at Va 0.9 V only. The macro and active benches simulate the whole macro for about 30 minutes each and were not run at any crossing.

No crossing of passives against transistors was run. Every block is sg13_lv MOS only and holds no kit resistor or capacitor. The wire estimates at the top level and in the benches are plain SPICE capacitors, which the res and cap corners do not move. Wcs passives with ff devices, or bcs passives with ss devices, would therefore simulate exactly the same netlist as the corners above.

## Running the crossings

`scripts/run_crossings.sh` holds the exact list of runs and keeps two of them going at a time. Every run has this form, with the arguments from the table below:

```
signoff sim signoff/sinew_boost.toml BENCH --corner CORNER -j 1 --samples 0 \
    --at vdd=VMAX --at temp=T --at va=VA --out build/crossings/BENCH_CROSSING
```

A bench written `data_column/column_read` or `replica_column/replica_read` in the script's list runs from that block's own configuration. replica_read sets no vdd, since the replica is on Va alone and signoff refuses a vdd that a deck never uses. You can repeat single runs by giving their names (for example `scripts/run_crossings.sh read_path_sf_cold_va_1v26`). Each run leaves its output in `build/crossings/NAME.log`, ending with its wall time and exit status, and its deck and ngspice log under `build/crossings/NAME/spec/`.

Every run sets vdd, temp and va explicitly. Some rows carry an `at` of their own (standby at 85 C, clk_to_wwl at Vmax 1.26 V), and without the override signoff runs that row's point instead of the crossing. The header and `.param` lines of each `run.sp` were checked to show the intended process, vdd, va and temperature.

With `--samples 0`, signoff leaves out the rows that carry mismatch samples (hold_snm, wwl_margin and wwl_margin_high_va). It still runs the bench and prints the figures, but does not judge them, so those figures were compared with the rows' limits by hand. A run whose rows are all met exits 0. The delay_line runs with a missed step row exit 1.

## Results

The wall times are for one ngspice thread. The runs of 2026-12-24 had two crossings at once on a machine shared with other simulations (load average 3 to 5); the 22 read-path runs of 2026-12-25 had four at once (`CROSSINGS_JOBS=4`) beside four model-bench simulations. The 40 runs of the script add up to about 35 minutes. The command column gives the bench and the settings. The rest of each command (`-j 1 --samples 0 --out build/crossings/BENCH_CROSSING`) is as shown above.

| Bench | Crossing | Command | Date | Figures | Row held to | Result | Wall time (s) |
|---|---|---|---|---|---|---|---|
| standby | ss_cold | `standby --corner ss_cold --at vdd=1.14 --at temp=-20 --at va=0.9` | 2026-12-24 | array_na_per_bit = 0.0005378, bits_ok = 256 | standby, at most 2 nA; standby_state, at least 256 | pass | 63 |
| standby | ff_hot_vmax_1v14 | `standby --corner ff_hot --at vdd=1.14 --at temp=85 --at va=0.9` | 2026-12-24 | array_na_per_bit = 1.16, bits_ok = 256 | standby, at most 2 nA; standby_state, at least 256 | pass | 70 |
| input_timing | ss_cold | `input_timing --corner ss_cold --at vdd=1.14 --at temp=-20 --at va=0.9` | 2026-12-24 | setup_slack_ns = 0.5831, hold_slack_ns = 0.3529 | input_setup, at least 0 ns; input_hold, at least 0 ns | pass | 299 |
| input_timing | ff_hot_vmax_1v14 | `input_timing --corner ff_hot --at vdd=1.14 --at temp=85 --at va=0.9` | 2026-12-24 | setup_slack_ns = 0.7326, hold_slack_ns = 0.2924 | input_setup, at least 0 ns; input_hold, at least 0 ns | pass | 330 |
| input_timing | ff_hot_va_1v26 | `input_timing --corner ff_hot --at vdd=1.26 --at temp=85 --at va=1.26` | 2026-12-24 | setup_slack_ns = 0.8467, hold_slack_ns = 0.2512 | input_setup, at least 0 ns; input_hold, at least 0 ns | pass | 322 |
| input_timing | ss_cold_va_1v14 | `input_timing --corner ss_cold --at vdd=1.14 --at temp=-20 --at va=1.14` | 2026-12-24 | setup_slack_ns = 0.789, hold_slack_ns = 0.2868 | input_setup, at least 0 ns; input_hold, at least 0 ns | pass | 324 |
| write_margin | ss_cold | `write_margin --corner ss_cold --at vdd=1.14 --at temp=-20 --at va=0.9` | 2026-12-24 | margin_mv = 459.4, full_rail_write = 1 | wwl_margin, at least 150 mV (by hand) | pass | 9 |
| write_margin | ff_hot_vmax_1v14 | `write_margin --corner ff_hot --at vdd=1.14 --at temp=85 --at va=0.9` | 2026-12-24 | margin_mv = 603.8, full_rail_write = 1 | wwl_margin, at least 150 mV (by hand) | pass | 9 |
| write_margin | ff_hot_va_1v26 | `write_margin --corner ff_hot --at vdd=1.26 --at temp=85 --at va=1.26` | 2026-12-24 | margin_mv = 611.2, full_rail_write = 1 | wwl_margin_high_va, at least 5 mV (by hand) | pass | 7 |
| write_margin | ss_cold_va_1v14 | `write_margin --corner ss_cold --at vdd=1.14 --at temp=-20 --at va=1.14` | 2026-12-24 | margin_mv = 367.5, full_rail_write = 1 | wwl_margin_high_va, at least 5 mV (by hand) | pass | 8 |
| level_shifter | ss_cold | `level_shifter --corner ss_cold --at vdd=1.14 --at temp=-20 --at va=0.9` | 2026-12-24 | clk_to_wwl_ns = 1.214, wwl_fall_ns = 1.226 | clk_to_wwl, at most 1.5 ns | pass | 19 |
| level_shifter | ff_hot_vmax_1v14 | `level_shifter --corner ff_hot --at vdd=1.14 --at temp=85 --at va=0.9` | 2026-12-24 | clk_to_wwl_ns = 0.6536, wwl_fall_ns = 0.6647 | clk_to_wwl, at most 1.5 ns | pass | 17 |
| level_shifter | ff_hot_va_1v26 | `level_shifter --corner ff_hot --at vdd=1.26 --at temp=85 --at va=1.26` | 2026-12-24 | clk_to_wwl_ns = 0.396, wwl_fall_ns = 0.4082 | clk_to_wwl, at most 1.5 ns | pass | 17 |
| level_shifter | ss_cold_va_1v14 | `level_shifter --corner ss_cold --at vdd=1.14 --at temp=-20 --at va=1.14` | 2026-12-24 | clk_to_wwl_ns = 0.6839, wwl_fall_ns = 0.7308 | clk_to_wwl, at most 1.5 ns | pass | 14 |
| column_read | ss_cold | `data_column.toml` `column_read --corner ss_cold --at vdd=1.14 --at temp=-20 --at va=0.9` | 2026-12-25 | rwl_to_sense_ns = 0.7919 | column_read, at most 0.9 ns (ss_cold, Va 0.9 V) | pass | 8 |
| column_read | ff_hot_vmax_1v14 | `data_column.toml` `column_read --corner ff_hot --at vdd=1.14 --at temp=85 --at va=0.9` | 2026-12-25 | rwl_to_sense_ns = 0.3321 | column_read, at most 0.9 ns (ss_cold, Va 0.9 V) | pass | 8 |
| column_read | ff_hot_va_1v26 | `data_column.toml` `column_read --corner ff_hot --at vdd=1.26 --at temp=85 --at va=1.26` | 2026-12-25 | rwl_to_sense_ns = 0.1599 | column_read, at most 0.9 ns (ss_cold, Va 0.9 V) | pass | 7 |
| column_read | ss_cold_va_1v14 | `data_column.toml` `column_read --corner ss_cold --at vdd=1.14 --at temp=-20 --at va=1.14` | 2026-12-25 | rwl_to_sense_ns = 0.3156 | column_read, at most 0.9 ns (ss_cold, Va 0.9 V) | pass | 8 |
| replica_read | ss_cold | `replica_column.toml` `replica_read --corner ss_cold --at temp=-20 --at va=0.9` | 2026-12-25 | rrwl_to_sense_ns = 1.314 | replica_read, at most 1.8 ns (ss_cold, Va 0.9 V) | pass | 20 |
| replica_read | ff_hot_vmax_1v14 | `replica_column.toml` `replica_read --corner ff_hot --at temp=85 --at va=0.9` | 2026-12-25 | rrwl_to_sense_ns = 0.5269 | replica_read, at most 1.8 ns (ss_cold, Va 0.9 V) | pass | 20 |
| replica_read | ff_hot_va_1v26 | `replica_column.toml` `replica_read --corner ff_hot --at temp=85 --at va=1.26` | 2026-12-25 | rrwl_to_sense_ns = 0.2507 | replica_read, at most 1.8 ns (ss_cold, Va 0.9 V) | pass | 20 |
| replica_read | ss_cold_va_1v14 | `replica_column.toml` `replica_read --corner ss_cold --at temp=-20 --at va=1.14` | 2026-12-25 | rrwl_to_sense_ns = 0.5096 | replica_read, at most 1.8 ns (ss_cold, Va 0.9 V) | pass | 17 |
| delay_line | ss_cold | `delay_line --corner ss_cold --at vdd=1.14 --at temp=-20 --at va=0.9` | 2026-12-25 | t0_ns = 0.8808, step_min_ns = 0.2015, step_max_ns = 0.2238, sae_fall_ns = 0.3657 | delay_t0, at most 1.5 ns; delay_step_min, at least 0.1 ns (Va 0.9 V); delay_step_max, at most 0.3 ns; sae_fall, at most 0.5 ns | pass | 15 |
| delay_line | ff_hot_vmax_1v14 | `delay_line --corner ff_hot --at vdd=1.14 --at temp=85 --at va=0.9` | 2026-12-25 | t0_ns = 0.5368, step_min_ns = 0.1445, step_max_ns = 0.1611, sae_fall_ns = 0.1769 | delay_t0, at most 1.5 ns; delay_step_min, at least 0.1 ns (Va 0.9 V); delay_step_max, at most 0.3 ns; sae_fall, at most 0.5 ns | pass | 14 |
| delay_line | ff_hot_va_1v26 | `delay_line --corner ff_hot --at vdd=1.26 --at temp=85 --at va=1.26` | 2026-12-25 | t0_ns = 0.2949, step_min_ns = 0.08522, step_max_ns = 0.09676, sae_fall_ns = 0.09346 | delay_t0, at most 1.5 ns; delay_step_min, at least 0.1 ns (Va 0.9 V); delay_step_max, at most 0.3 ns; sae_fall, at most 0.5 ns | miss of delay_step_min, the rest pass | 15 |
| delay_line | ss_cold_va_1v14 | `delay_line --corner ss_cold --at vdd=1.14 --at temp=-20 --at va=1.14` | 2026-12-25 | t0_ns = 0.4538, step_min_ns = 0.1196, step_max_ns = 0.1354, sae_fall_ns = 0.1679 | delay_t0, at most 1.5 ns; delay_step_min, at least 0.1 ns (Va 0.9 V); delay_step_max, at most 0.3 ns; sae_fall, at most 0.5 ns | pass | 14 |
| delay_line | tt_va_1v2 | `delay_line --corner tt --at vdd=1.2 --at temp=27 --at va=1.2` | 2026-12-25 | t0_ns = 0.3526, step_min_ns = 0.09479, step_max_ns = 0.1063, sae_fall_ns = 0.1218 | delay_t0, at most 1.5 ns; delay_step_min, at least 0.1 ns (Va 0.9 V); delay_step_max, at most 0.3 ns; sae_fall, at most 0.5 ns | miss of delay_step_min, the rest pass | 13 |
| delay_line | sf_cold_va_1v26 | `delay_line --corner sf_cold --at vdd=1.26 --at temp=-20 --at va=1.26` | 2026-12-25 | t0_ns = 0.3071, step_min_ns = 0.08257, step_max_ns = 0.09162, sae_fall_ns = 0.1083 | delay_t0, at most 1.5 ns; delay_step_min, at least 0.1 ns (Va 0.9 V); delay_step_max, at most 0.3 ns; sae_fall, at most 0.5 ns | miss of delay_step_min, the rest pass | 11 |
| delay_line | fs_hot_va_1v14 | `delay_line --corner fs_hot --at vdd=1.14 --at temp=85 --at va=1.14` | 2026-12-25 | t0_ns = 0.4152, step_min_ns = 0.1147, step_max_ns = 0.1279, sae_fall_ns = 0.1383 | delay_t0, at most 1.5 ns; delay_step_min, at least 0.1 ns (Va 0.9 V); delay_step_max, at most 0.3 ns; sae_fall, at most 0.5 ns | pass | 11 |
| read_path | ss_cold | `read_path --corner ss_cold --at vdd=1.14 --at temp=-20 --at va=0.9` | 2026-12-25 | cal_first_pass = 2, cal_code = 3, read_slack_ns = 0.6347, data_read_ok = 1 | read_slack, at least 0 ns; a code kept (cal_code at least 1) | pass | 79 |
| read_path | ff_hot_vmax_1v14 | `read_path --corner ff_hot --at vdd=1.14 --at temp=85 --at va=0.9` | 2026-12-25 | cal_first_pass = 0, cal_code = 1, read_slack_ns = 0.3146, data_read_ok = 1 | read_slack, at least 0 ns; a code kept (cal_code at least 1) | pass | 46 |
| read_path | ff_hot_va_1v26 | `read_path --corner ff_hot --at vdd=1.26 --at temp=85 --at va=1.26` | 2026-12-25 | cal_first_pass = 0, cal_code = 1, read_slack_ns = 0.2007, data_read_ok = 1 | read_slack, at least 0 ns; a code kept (cal_code at least 1) | pass | 46 |
| read_path | ss_cold_va_1v14 | `read_path --corner ss_cold --at vdd=1.14 --at temp=-20 --at va=1.14` | 2026-12-25 | cal_first_pass = 0, cal_code = 1, read_slack_ns = 0.2261, data_read_ok = 1 | read_slack, at least 0 ns; a code kept (cal_code at least 1) | pass | 48 |
| read_path | tt_va_1v2 | `read_path --corner tt --at vdd=1.2 --at temp=27 --at va=1.2` | 2026-12-25 | cal_first_pass = 0, cal_code = 1, read_slack_ns = 0.2086, data_read_ok = 1 | read_slack, at least 0 ns; a code kept (cal_code at least 1) | pass | 41 |
| read_path | sf_cold_va_1v26 | `read_path --corner sf_cold --at vdd=1.26 --at temp=-20 --at va=1.26` | 2026-12-25 | cal_first_pass = 0, cal_code = 1, read_slack_ns = 0.1652, data_read_ok = 1 | read_slack, at least 0 ns; a code kept (cal_code at least 1) | pass | 46 |
| read_path | fs_hot_va_1v14 | `read_path --corner fs_hot --at vdd=1.14 --at temp=85 --at va=1.14` | 2026-12-25 | cal_first_pass = 0, cal_code = 1, read_slack_ns = 0.2619, data_read_ok = 1 | read_slack, at least 0 ns; a code kept (cal_code at least 1) | pass | 36 |
| hold_snm | ss_cold | `hold_snm --corner ss_cold --at vdd=1.14 --at temp=-20 --at va=0.9` | 2026-12-24 | snm_mv = 413.8 | hold_snm, at least 120 mV (by hand) | pass | 2 |
| hold_snm | ff_hot_vmax_1v14 | `hold_snm --corner ff_hot --at vdd=1.14 --at temp=85 --at va=0.9` | 2026-12-24 | snm_mv = 338.8 | hold_snm, at least 120 mV (by hand) | pass | 2 |
| hold_snm | ff_hot_va_1v26 | `hold_snm --corner ff_hot --at vdd=1.26 --at temp=85 --at va=1.26` | 2026-12-24 | snm_mv = 424.9 | hold_snm, at least 120 mV (by hand) | pass | 2 |
| hold_snm | ss_cold_va_1v14 | `hold_snm --corner ss_cold --at vdd=1.14 --at temp=-20 --at va=1.14` | 2026-12-24 | snm_mv = 507.3 | hold_snm, at least 120 mV (by hand) | pass | 2 |

Every block works at every crossing. The address latch captures in both directions with positive setup and hold slack, the shifter flips and WWL reaches Vmax, calibration keeps a code with its guard step, the read slack stays positive, and the cells hold (bits_ok = 256, full_rail_write = 1, hold SNM at least 339 mV). The only miss is the smallest delay step with Va at Vmax 1.2 V or 1.26 V, described below. With Va at Vmax, and at ff_hot, code 0 already passes, so cal_ctrl keeps code 1 (below).

## Write wordline and write end

The level_shifter bench measures CLK to WWL at 90% of Vmax only. To see that WWL reaches the full rail and that a write still ends with the wordline first, the level_shifter decks of the four main crossings were rerun with five more measures added. The rerun decks were copies under `build/cross/` and are not kept in the project, so these figures can't be repeated by the script.

| Crossing | WWL0 peak | Vmax | WWL1 peak, row not selected | WR_EN fall after WWL0 drops below Va |
|---|---|---|---|---|
| ss_cold | 1.149 V | 1.14 V | 0.2 uV | 0.65 ns |
| ff_hot_vmax_1v14 | 1.156 V | 1.14 V | 2.5 uV | 0.34 ns |
| ff_hot_va_1v26 | 1.280 V | 1.26 V | 3.5 uV | 0.34 ns |
| ss_cold_va_1v14 | 1.150 V | 1.14 V | 0.8 uV | 0.91 ns |

The write bitlines are released only after the selected wordline is below Va at every crossing, so the boosted-wordline read of the 6T core cannot occur there.

## Delay step with Va at Vmax

The smallest code step of the delay line is 0.083 ns at sf_cold with Va = Vmax = 1.26 V, 0.085 ns at ff_hot with 1.26 V, and 0.095 ns at tt with 1.2 V, below the 0.1 ns of the delay_step_min row. With Va = Vmax = 1.14 V it stays above the row (0.120 ns at ss_cold, 0.115 ns at fs_hot). These three runs exit 1 for that row alone.

A step is one capacitor unit's charge over the starving current, so it follows the current of the kit's MOS. Across the whole range it changes by a factor of 2.7, from 0.224 ns (largest step, ss_cold, Va 0.9 V) to 0.083 ns (smallest step, sf_cold, Va 1.26 V); the seven-stage line of 2026-12-24 changed by 3.5. The window of the two step rows (0.1 to 0.3 ns) is a factor of 3, so a unit about 1.2 times larger would now hold both rows over the whole range, at the cost of a longer guard step at ss_cold. The step rows are set at Va 0.9 V (their `at`), where the step is the resolution of the calibration, and the unit was not changed.

With Va at Vmax the data read speeds up more than the step. From Va 0.9 V to Va = Vmax, the column's RWL to sense output (column_read) shrinks 2.5 times at ss_cold (1.14 V) and 2.1 times at ff_hot (1.26 V), against 1.7 times for the smallest step at both.

## Read slack and calibration with Va at Vmax

At every crossing with Va at Vmax, and at ff_hot with Va 0.9 V, code 0 already passes: the replica's capture comes before t0, cal_ctrl keeps code 1, and the read slack is 0.165 ns (sf_cold, 1.26 V, the least) to 0.315 ns (ff_hot, Va 0.9 V). The delay line's t0 shrinks less with Va than the replica's discharge: from Va 0.9 V to 1.14 V at ss_cold, t0 falls from 0.881 to 0.454 ns (1.9 times) and replica_read from 1.314 to 0.510 ns (2.6 times). So with Va at Vmax the calibration keeps its lowest code with one guard step and can shorten SAE no further; the read is correct there, but SAE comes up to one step plus the read slack later than the data needs. CAL_FAIL is six codes away at those points. At ss_cold with Va 0.9 V the first pass is 2 and code 3 is kept, with 0.635 ns of slack, so the calibration acts there (row cal_acts).

The rows read_slack_high_va (sf_cold and ff_hot with va = 1.26) hold the read slack at Va = Vmax in CI. A delay line whose t0 scaled with Va as the replica does (for example a fixed unit switched off by a supply detector) would take the extra SAE delay back at high Va; that is not built.

Note that the read_path bench prints `read_slack_ns = 0` and `cal_code = -1` when no code passes with a guard step. A row on read_slack_ns alone (at least 0 ns) then passes, so a row on cal_code (at least 1) must stand beside it.
