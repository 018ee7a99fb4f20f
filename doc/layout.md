# Data column layout

The data column of cells/data_column.sp is drawn by layout/data_column.py, a short klayout.db script that writes build/layout/data_column.gds with the top cell data_column. The column is one bit wide, 4.40 um, so sixteen columns abut side by side. It holds sixteen bitcell8t cells and, under them, the RBL precharge, the skewed sense inverter, the capture flop and the write driver. Every device is drawn with plain shapes on the kit's layers, at exactly the w and l of the schematic, as thin-oxide sg13_lv_nmos and sg13_lv_pmos.

![The drawn column, turned 90 degrees, with the array on the left and the periphery on the right](layout.png)

The picture is drawn from the GDS by scripts/plot_layout.py (`make layout-plot`) with the kit's layer colours.

## Floor plan

The origin is the lower left corner of the column.

| Region | Height (um) | Contents |
|---|---|---|
| Array | 72.92 to 120.60 | 16 cells at a pitch of 2.98 um, rows 2k and 2k+1 mirrored about the VAA rail between them |
| Read periphery | 62.4 to 72.9 | sense pmos and nmos stack, precharge |
| Flop | 18.1 to 62.4 | master inverters, transfer gates and clock inverters, slave, output inverter, DIN inverter |
| Write driver | 0 to 18.1 | pull-ups on VAA and the two pull-down stacks |

A cell stacks, from its VSS rail upward, the RWL and WWL lanes, the n strips, the cross-coupling gap and the long pull-ups in the well. The n strip of the core holds both access devices and both pull-downs. The read port is a second n strip beside it at the left, whose read driver gate takes Q from the cross-coupling gap. The rows of a pair share their VAA rail, their well and the well tie, and each pair shares its VSS rail and substrate tie with the next pair. Diffusion contacts are not shared between rows.

The periphery is drawn one device to a row. Each device is a horizontal strip whose three terminals run right on their own Metal1 lanes to vertical tracks at x = 1.38 + 0.41 k um (k = 0 to 6) on Metal2 or Metal3. RBL has an inner track at x = 0.95 on Metal4 over the devices, so its gate stubs stay short. Supply terminals on the left are joined by a Metal1 spine instead. Below the read periphery, SLAVE_F of the flop uses the inner track on Metal2.

The flop's clock inverters and the eight transfer gates that CLK_B and CLK_D drive are placed in one run of rows, with the master and slave inverters outside it. This keeps the clock tracks about 22 and 19 um long. Spread over the flop, they were 28 and 38 um long and carried 18.6 and 21.7 fF, which delayed the capture by about 0.36 ns at ss_cold.

The script checks that no two nets share a track over the same height, and stops if they do.

## Lines and layers

| Net | Layer | Direction | Position in the array (um) |
|---|---|---|---|
| WWL0 to WWL15 | Metal2 | horizontal, 0 to 4.40 | one lane a row |
| RWL0 to RWL15 | Metal2 | horizontal, 0 to 4.40 | one lane a row |
| RBL | Metal4 | vertical | x = 0.35 |
| WBL | Metal3 | vertical | x = 1.38 |
| WBLB | Metal3 | vertical | x = 3.43 |
| VSS | Metal1 rails, Metal3, Metal4 shield | rails horizontal, lines vertical | rails at every pair edge, Metal3 and the shield at x = 1.79 |
| VAA | Metal1 rails, Metal3 | rails horizontal, line vertical | rails between the rows of a pair, Metal3 at x = 2.61 |
| VA | Metal3 | vertical | periphery track at x = 3.84 |

The wordlines reach both column edges, so they continue into the next column when columns abut. Under the array the vertical lines step onto their periphery tracks.

Every port carries a label with its schematic name on metal in the top cell. The internal nets have no labels. The extracted netlist keeps the schematic's names (q0 to q15, qb0 to qb15, sense, sense_n, xflop_master and the like), so a bench can probe v(xcolumn.q5) and v(xcolumn.sense) on the extracted column as on the schematic.

## RBL shielding

The skewed sense trips only about 0.4 V below the precharge level, so RBL must not face the RBL of the next column. RBL runs alone on Metal4 over the array, at the left of the column. A VSS shield on Metal4 lies over the VSS line at x = 1.79, tied to it at every VSS rail, so between the RBLs of two neighbouring columns there is always a VSS line. Its via stack climbs into the gap above the n strip, away from the wordline lanes, to keep the coupling to WWL low.

## Wells and ties

VA and VAA are separate nets in separate wells. The array wells and the wells of the precharge and of the write pull-ups are on VAA. The sense pmos, the flop and the DIN inverter sit in wells on VA. The kit's NW.b1 rule keeps at least 1.8 um of p-well between a VA well and a VAA well.

Every VSS rail of the array carries a substrate tie and every VAA rail a well tie, both at x = 0.35 to 1.05. In the periphery every well has a well tie row, and substrate tie rows among the n rows keep every N+ area within about 14 um of a tie, inside the 20 um of LU.b.

## Building and checking

You build and check the column with:

```
make layout lvs
```

The layout target runs the script with $PYTHON_EXE, which must hold the klayout module. The lvs target then runs `signoff extract signoff/data_column.toml data_column`, which writes build/extracted/data_column.spice, and `signoff run signoff/data_column.toml --only drc,lvs,pex`. The script takes under a second, the extraction about 2 s and the DRC about 11 s (three kit decks, one thread each). A whole `signoff run signoff/data_column.toml` takes about 15 s.

The specification asks for an own script measuring LU.b and the wide-metal spacing. Signoff's DRC runs the kit's own deck, which holds both rules, so the project does not repeat that check.

## Results

These figures come from the clean-clone `.ci/run` of 2026-12-25 at commit 90082bc. DRC, LVS, the area and the fault come from its `signoff run signoff/data_column.toml`, which ended SIGNOFF PASS. The capacitances come from the extracted netlist of that run (build/signoff/data_column/netlists/data_column.spice), each the sum of every extracted capacitor on the net.

| Item | Result |
|---|---|
| DRC, kit deck with the extra rules, density and antennas not run | 0 errors |
| LVS | match |
| Size | 4.40 x 120.79 um |
| Area | 531.45 um2 |
| Planted fault layout_bitlines | caught by lvs |

| Net | Extracted capacitance (fF) |
|---|---|
| RBL | 10.09 |
| WBL | 38.32 |
| WBLB | 30.52 |
| Each WWLn across the column | 1.90 (WWL0 1.91) |
| Each RWLn across the column | 1.81 (RWL0 1.73, RWL15 1.71) |
| SENSE | 4.82 |
| DOUT | 2.11 |
| CLK_B, CLK_D of the flop | 16.41, 13.36 |

The column_read bench (benches/column_read.sp) raises RWL5 through a kit buffer on the extracted column, with row 5 holding 1, and the fifteen read gates and the wire (27 fF, below) of the other columns on RWL5. DOUT is loaded by a kit buffer and 5 fF. The bench prints rwl_to_sense_ns, from RWL5 at 50% to SENSE at 50%, and the project row column_read holds it to at most 1.2 ns at ss_cold. The first table came from `signoff sim signoff/data_column.toml column_read --corner CORNER` on the extracted column without mismatch, with 10 fF of wire on RWL5. With the 27 fF that the extraction gives, `signoff run signoff/data_column.toml` of 2026-12-24 measured 1.162 ns at ss_cold, and the clean-clone CI at commit 90082bc 1.1685 ns.

| Corner | rwl_to_sense_ns, 10 fF on RWL5 |
|---|---|
| tt | 0.723 |
| ss_cold | 1.152 |
| ff_hot | 0.485 |
| sf_cold | 0.837 |
| fs_hot | 0.651 |

The schematic column alone gives 0.462 ns at ss_cold (the same command with --schematic), with no wire on RBL at all. The drawn RBL carries 10.1 fF of wiring, about 6 fF of it to VSS and the substrate, which more than doubles the bitline's capacitance.

## Wire loads outside the column

Every bench that instantiates data_column simulates the extracted column, which holds its own RBL, WBL and WBLB and its part of every WWL and RWL. The lines that no drawn block holds get plain capacitors, whose values scripts/make_top.py sets from the extraction above and writes into cells/sinew_boost.sp, benches/standby.sp and benches/wire_loads.inc.

| Line | Load | Where it comes from |
|---|---|---|
| Replica RRBL | 10.6 fF | the drawn RBL's wiring before the flop was regrouped (10.1 fF since), so that the replica bitline is loaded at least like a data bitline |
| Replica RRWL | 28.8 fF | 16 columns of 1.8 fF, the wiring of a data RWL across the macro |
| Dummy WWL (WWL_DONE) | 30.4 fF | 16 columns of 1.9 fF, the wiring of a data WWL across the macro |
| RWL of the 15 columns a bench leaves out | 27.0 fF | 15 columns of 1.8 fF (read_path and column_read) |
| WWL and RWL in the benches without columns | 30.4 and 28.8 fF | the same row figures (level_shifter and input_timing, in benches/row_loads.inc) |

The replica column stays a schematic. Its devices carry the junction areas that the kit's subcircuits compute from w, while the extracted data column carries the drawn ones.

## Planted fault

tests/faults/layout_bitlines.patch makes the mirrored rows tap the opposite write bitlines, a slip in the code that flips odd rows. Every odd cell then takes Q from WBLB and QB from WBL. The [[fault]] entry in signoff/data_column.toml rebuilds the layout with `make layout` and must fail lvs, which it does.

## Not done

Mismatch was not simulated on the column alone; the read_path bench runs its mismatch samples on the extracted column. The replica column is not drawn.
