# Read path layout

Three blocks of the read path are drawn: the data column and the replica column by layout/data_column.py, and the delay line by layout/delay_line.py. Each is a short klayout.db script that writes one GDS file under build/layout with the block's name as its top cell. Every device is drawn with plain shapes on the kit's layers, at exactly the w and l of the schematic, as thin-oxide sg13_lv_nmos and sg13_lv_pmos. The row decoder, the level shifters and the control are still schematics.

![Four data columns abutted, the replica column to their right, and the delay line under the replica, upright and to one scale](layout.png)

The picture is drawn from the GDS files by scripts/plot_layout.py (`make layout-plot`) with the kit's layer colours, at 20 pixels a micrometre. It places the blocks as they face each other in the macro, with 3 um between them; the real macro abuts them (below). The cells are the repeated rows at the top of each column, the periphery the irregular part under them, and the replica's dummy read gates the comb on its left edge.

## Data column

The column is one bit wide, 4.40 um, so sixteen columns abut side by side, and 66.60 um tall. It holds sixteen bitcell8t cells and, under them, the RBL precharge, the skewed sense inverter, the capture flop and the write driver. The origin is the lower left corner.

| Region | Height (um) | Contents |
|---|---|---|
| Array | 18.92 to 66.60 | 16 cells at a pitch of 2.98 um, rows 2k and 2k+1 mirrored about the VAA rail between them |
| Pull-ups and precharge | 17.6 to 18.9 | one p row on VAA: precharge, the write driver's four pull-ups |
| Write pull-downs | 15.9 to 17.0 | one n row: the two WR_EN stacks and the DIN pull-downs |
| Sense and master latch | 10.3 to 14.7 | a p row on VA over an n row, sense inverter beside the master's transfer gates and inverters |
| Clock and output | 6.8 to 9.8 | the flop's two clock inverters, the output inverter and the DIN inverter |
| Slave latch | 0 to 6.3 | a p row over an n row, VA and VSS rails with their ties |

A cell stacks, from its VSS rail upward, the RWL and WWL lanes, the n strips, the cross-coupling gap and the long pull-ups in the well. The n strip of the core holds both access devices and both pull-downs. The read port is a second n strip beside it at the left, 0.40 um wide, whose read driver gate takes Q from the cross-coupling gap. The rows of a pair share their VAA rail, their well and the well tie, and each pair shares its VSS rail and substrate tie with the next pair.

The periphery places its devices side by side in the pitch, two rows of a band facing each other across one channel of gate contacts, with diffusion shared wherever two devices meet on one net. Each track runs only between the devices it joins. This took the periphery from 72.9 um, drawn one device a row, to 18.9 um.

### Lines and layers

| Net | Layer | Direction | Position (um) |
|---|---|---|---|
| WWL0 to WWL15 | Metal2 | horizontal, 0 to 4.40 | one lane a row |
| RWL0 to RWL15 | Metal2 | horizontal, 0 to 4.40 | one lane a row |
| RBL | Metal4 | vertical | x = 0.35 |
| WBL | Metal3 | vertical | x = 1.38 |
| WBLB | Metal3 | vertical | x = 3.43 |
| VSS | Metal1 rails, Metal3, Metal4 shield | rails horizontal, lines vertical | rails at every pair edge, Metal3 and the shield at x = 1.79 |
| VAA | Metal1 rails, Metal3 | rails horizontal, line vertical | rails between the rows of a pair, Metal3 at x = 2.61 |
| VA | Metal3 | vertical | periphery track at x = 3.97 |
| CLK_D, CLK_B of the flop | Metal3 | vertical | x = 0.97 and 1.38, under the array |

The wordlines reach both column edges, so they continue into the next column when columns abut. Every port carries a label with its schematic name on metal in the top cell; internal nets have none. The extracted netlist keeps the schematic's names (q0 to q15, sense, xflop_master and the like), so a bench can probe v(xcolumn.q5) on the extracted column as on the schematic.

### RBL shielding

The skewed sense trips only about 0.4 V below the precharge level, so RBL must not face the RBL of the next column. RBL runs alone on Metal4 over the array, at the left of the column, and a VSS shield on Metal4 lies over the VSS line at x = 1.79, tied to it at every VSS rail, so between the RBLs of two neighbouring columns there is always a VSS line.

### Wells and ties

VA and VAA are separate nets in separate wells. The array wells and the wells of the precharge and of the write pull-ups are on VAA; the sense pmos and the flop sit in wells on VA, at least 1.8 um of p-well (NW.b1) from a VAA well. Every VSS rail of the array carries a substrate tie and every VAA rail a well tie. In the periphery every well has a well tie, and the VSS rails between the bands carry substrate ties, which keeps every N+ area inside the 20 um of LU.b.

## Replica column

The replica is drawn by the same script, from the same cell function and the same periphery functions as the data column, so its cells and its read port are the data cells' own. It is seven bitlines of sixteen cells (n = 7), 32.60 x 67.01 um:

- Bitline 0 holds 1 in every cell: its write wordlines are tied to VA and its WBL and WBLB to VA and VSS below the array. Its rows 0 to 3 are the reference cells (k = 4), whose read wordline lanes join RRWL.
- Bitlines 1 to 6 hold 0 in every cell, as unselected data cells, with WBL and WBLB tied the other way.
- Every other cell's RWL lane is tied to VSS inside its own cell, so only the four reference gates rise with RRWL.
- The seven RBLs join above the array on Metal4 into RRBL. Each bitline keeps its own precharge device and its own sense inverter under it, so RRBL carries seven bitlines' cells, wire, precharge and sense gates. The capture flop (replica_column_flop, smaller than the data flop) sits under bitline 0 alone, driven by bitline 0's sense inverter.
- A spacer 1.80 um wide on the left holds twelve dummy read gates, 0.40/0.13 um like a read port, with drain and source on VSS and their gates on one poly comb from RRWL, so RRWL carries the gate load of sixteen read ports, as a data RWL does.

The replica's wordline lanes, its VA rails and its wells stop short of the spacer's left edge, and the dummy gates' comb starts 0.27 um inside it, so no lane reaches the edge that abuts the data array. Abutted to column 15, RWL0 to RWL15 therefore do not join RRWL (case V6 of the design review). LVS of the replica alone shows that its RWL lanes are on VSS or RRWL and nowhere else; the abutted pair is not extracted, because the macro is not assembled yet.

The ratio n/k = 7/4 sets how much slower RRBL falls than a data RBL. Why 7/4 and not 5/3 is in the design failures document (read slack spread from a first pass on a code edge).

## Delay line

The delay line is 18.85 x 8.04 um. Its logic (the three code inverters, the plate switches and ties, the reset and evaluate devices, the starving nmos, the detector and the output gate) stands on two baselines, the nmos on one and the pmos on the other, with every gate contact in the row between them, as standard cells do. Under it, eight identical pmos capacitor units of 2.40/0.90 um stand side by side on one diffusion bus, which is the timing node X. The units are the plates of CODE0 (one unit), CODE1 (two), CODE2 (four) and one fixed unit whose plate is on VSS. Each plate group runs up to its switch on Metal3.

Equal units on one bus make the steps equal by construction: a step is one unit's charge over the starving current. The path from IN to OUT holds one starved stage, the detector and the output gate, so t0 holds one starved delay with the fixed unit's charge, and the two gates after it. The extraction holds five more devices than the schematic because some of the wider devices (the evaluate nmos, the reset pmos, the detector pmos and a plate switch among them) are drawn as two fingers; LVS joins them.

## Building and checking

```
make layout lvs
```

The layout target runs both scripts with $PYTHON_EXE, which must hold the klayout module, in under a second. The lvs target then extracts each block with `signoff extract` and runs `signoff run signoff/BLOCK.toml --only drc,lvs,pex` for data_column, replica_column and delay_line. Each block's whole `signoff run` takes under a minute.

Signoff's DRC runs the kit's own deck, which holds LU.b and the wide-metal spacing, so the project does not repeat those checks.

## Results

These figures come from `signoff run signoff/data_column.toml`, `signoff/replica_column.toml` and `signoff/delay_line.toml` of 2026-12-25 on the design of this document, each of which ended SIGNOFF PASS. The capacitances come from the extracted netlists of those runs (build/signoff/BLOCK/netlists/BLOCK.spice), each the sum of every extracted capacitor on the net.

| Block | Size (um) | Area (um2) | Devices extracted (in the schematic) | DRC | LVS | Row on the block alone, ss_cold |
|---|---|---|---|---|---|---|
| data_column | 4.40 x 66.60 | 293.04 | 166 (166) | 0 errors | match | column_read 0.792 ns, at most 0.9 |
| replica_column | 32.60 x 67.01 | 2184.53 | 958 (958) | 0 errors | match | replica_read 1.314 ns, at most 1.8 |
| delay_line | 18.85 x 8.04 | 151.55 | 39 (34) | 0 errors | match | delay_t0 0.883 ns, 0.75 to 1.0 |

| Net | Extracted capacitance (fF) | Before the compact redraw |
|---|---|---|
| RBL | 9.03 | 10.09 |
| WBL | 21.40 | 38.32 |
| WBLB | 12.47 | 30.52 |
| Each WWLn across a column | 1.90 | 1.90 |
| Each RWLn across a column | 1.80 (RWL0 1.74, RWL15 1.70) | 1.81 |
| SENSE | 0.62 | 4.82 |
| DOUT | 0.95 | 2.11 |
| CLK_B, CLK_D of the flop | 7.64, 6.31 | 16.41, 13.36 |
| RRBL (replica) | 70.0 | not drawn |
| RRWL within the replica | 8.94 | not drawn |
| X (delay line) | 9.05 | not drawn |

The column_read bench (benches/column_read.sp) raises RWL5 through a kit buffer on the extracted column, with row 5 holding 1, and the fifteen read gates and the wire of the other columns on RWL5 (27.0 fF). It prints rwl_to_sense_ns, from RWL5 at 50% to SENSE at 50%. The replica_read bench (benches/replica_read.sp) raises RRWL the same way on the extracted replica, with the wire of RRWL across the data columns, and prints RRWL at 50% to the replica's sense output at 50%.

## Wire loads outside the drawn blocks

Every bench that instantiates a drawn block simulates its extraction, which holds its own bitlines and its part of every wordline. The replica's RRBL and RRWL within it are now in its extraction, so the former RRBL estimate (10.6 fF) is gone. The lines that no drawn block holds get plain capacitors, which scripts/make_top.py sets from the extracted figures above and writes into cells/sinew_boost.sp, benches/standby.sp and benches/wire_loads.inc.

| Line | Load | Where it comes from |
|---|---|---|
| RRWL across the data array | 28.8 fF | 16 columns of 1.8 fF, the extracted wiring of a data RWL across a column; the replica's own 8.94 fF is in its extraction |
| Dummy WWL (WWL_DONE) | 30.4 fF | 16 columns of 1.9 fF, the extracted wiring of a data WWL across a column |
| RWL of the 15 columns a bench leaves out | 27.0 fF | 15 columns of 1.8 fF (read_path and column_read) |
| WWL of the 15 columns a bench leaves out | 28.5 fF | 15 columns of 1.9 fF |
| WWL and RWL in the benches without columns | 30.4 and 28.8 fF | the same row figures (level_shifter and input_timing, in benches/row_loads.inc) |

## Planted faults

tests/faults/layout_bitlines.patch makes the mirrored rows of the data column tap the opposite write bitlines, a slip in the script that flips odd rows. The [[fault]] entry in signoff/data_column.toml rebuilds the layout with `make layout` and must fail lvs, which it does.

tests/faults/replica_load.patch leaves the replica's seventh bitline off RRBL in both the replica's schematic and the layout script: its sixteen cells and its precharge and sense gates go on a net of their own, and the metal4 strap above the array stops at the sixth bitline. LVS still matches (`signoff run signoff/replica_column.toml --only lvs,drc` on a patched copy, 2026-12-25), so the slip reaches the extraction, and the [[fault]] entry in signoff/sinew_boost.toml must fail the model bench's ratio row at ss_cold and Va 1.14 V. On a patched copy, `signoff sim signoff/sinew_boost.toml model --corner ss_cold --at va=1.14` of 2026-12-25 gave a ratio of 1.3505 against the row's least 1.45 (1.531 on the design). An earlier slip, a fifth reference cell, is described in the failures document.

## Not done

The blocks are not abutted into a macro, so the abutment of the replica to the array, and the lines between blocks, are not extracted; the macro's benches instantiate each drawn block's extraction beside the schematic blocks and the wire loads above. Mismatch was not simulated on the blocks alone; the read_path bench runs its mismatch samples on the extracted column, replica and delay line.
