Design review
=============

The architecture was reviewed before any circuit was drawn, by reading and hand calculation only. A second reading of the architecture against the specification followed, and a third review read the first cut with the remaining work and ran a few short decks of its cells. Each case below is kept with the fix adopted and the bench, row or run that shows it. A row named here belongs to ``signoff/sinew_boost.toml``; an entry whose part is not built yet stands in ``signoff/pending`` until it exists.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A capture latch that is transparent while SAE is high follows RRBL and holds a pass when SAE falls, so code 0 passes at every corner and the model lands on another code.
     - Serious
     - Every column captures on the rising edge of SAE in an edge-triggered flop. Precharge still waits for SAE to fall.
     - Rows ``cal_acts`` (first passing code above 0 at ss_cold) and ``cal_guard`` on the macro bench.
   * - R2
     - WR_EN fell with the clock while the boosted wordline was still falling, so the written row saw a 6T read with WWL above Va and a weak cell could flip back.
     - Serious
     - A dummy level shifter with a real WWL load gives WWL_DONE. WR_EN is held and the input latches stay closed until it has fallen.
     - ``write_margin`` checks that the cell still holds 2 ns after WWL falls. Row ``function`` runs the macro at sf_cold and ff_hot.
   * - R3
     - The replica bitline and wordline were lighter than a data column's, so the calibrated SAE fired before a data bitline crossed the trip.
     - Serious
     - The replica column is drawn from the data cells and the data column's periphery: seven bitlines of data cells on RRBL, each with its precharge and sense gates, and sixteen read gates on RRWL (four reference cells and twelve dummies), with RRWL's wire across the data array from the column's extraction (case V1).
     - Rows ``function`` and ``access`` at every corner, with the data column, the replica and the delay line extracted, and row ``read_slack_mismatch``, which holds the slowest data bit against the calibrated SAE.
   * - R4
     - One guard step did not cover the spread between the replica cell and the slowest of 256 data bits, and a first pass at code 7 kept no guard.
     - Serious
     - Four reference cells discharge seven bitlines' load, so RRBL falls about 7/4 times slower than a data bitline (case V1). A first pass at code 7 raises CAL_FAIL.
     - Row ``read_slack`` (bench ``read_path``) at every corner, and row ``read_slack_mismatch``, 30 fixed-seed samples at ss_cold and sf_cold. On the extracted column, the clean-clone CI of 2026-12-24 at commit 5fc4bdf gave a slack of 1.19 to 1.92 ns at ss_cold and 0.68 to 1.22 ns at sf_cold. On the schematic, ``signoff sim signoff/sinew_boost.toml read_path --corner ss_cold,sf_cold --samples 30`` of the same day gave 1.21 to 1.80 ns and 0.79 to 1.28 ns. With the drawn 7/4 replica and the drawn delay line, ``signoff sim signoff/sinew_boost.toml read_path`` of 2026-12-25 at ss_cold and at sf_cold gave 0.403 to 0.852 ns and 0.389 to 0.638 ns over the same 30 seeds. Row ``logic_bench`` holds the code 7 case with the typed set ``tests/cases/logic_first_pass_7.params``, which must end with CAL_FAIL high and code 7.
   * - R5
     - Binary-weighted parallel starving devices make the delay a reciprocal of the code, which forces t0 above 3 ns.
     - Serious
     - Seven identical stages, starved in groups of 1, 2 and 4, so the delay is linear in the code.
     - The ``delay_line`` bench and its rows at every corner.
   * - R6
     - The macro bench and the whole of CI overran their CPU budgets.
     - Serious
     - Kit buffer inputs load DOUT, the standby deck holds the array only, the typical rows at other Va use the short active bench, and calibration takes one cycle a code.
     - The pilot timing in the README's CI section.
   * - R7
     - Bisecting the shifter's own rail turns the pass region into a window, and a four times wider cross-coupled pmos could not move the margin.
     - Serious
     - The write is proven at the full rail first, a trial passes only if WWL reached 95% of its rail and the cell held afterwards, and the shifter fault is aimed at the CLK-to-WWL row.
     - ``write_margin`` and row ``clk_to_wwl``. The planted fault ``shifter_pmos`` fails ``clk_to_wwl`` at sf_cold (2.03 ns against 1.5 ns, ``signoff sim`` on a patched copy, 2026-12-24).
   * - R8
     - Calibration reads fired SAE into every data flop and overwrote DOUT.
     - Minor
     - The data columns take SAE_D, which control passes on user reads only.
     - Rows ``second_reset_reads``, ``second_reset_hold`` and ``second_reset_cal`` on the reduced deck (bench ``second_reset``, ss_cold and ff_hot).
   * - R9
     - A reset during a write could cut the wordline inside the cell's flip.
     - Minor
     - ACC_EN enters through the input latches, so a started access completes.
     - Rows ``reset_write``, ``reset_write_cell`` and ``reset_write_wordline`` on the reduced deck (bench ``reset_write``, ss_cold and ff_hot), RST_N falling across a write's high phase.
   * - R10
     - The standby and active budgets equalled their limits, and I(VAA) included the replica.
     - Minor
     - The replica sits on VA. The budgets are 1.2 nA per bit and 60 uA.
     - Rows ``standby`` and ``current``.
   * - R11
     - The write-margin and SNM targets were set at tt instead of at the rows' corners and samples.
     - Minor
     - Both targets are the worst of 30 samples at the worst corner (180 mV and 150 mV).
     - Rows ``wwl_margin`` and ``hold_snm``.
   * - R12
     - The flow's voltage-scaling ratio was measured at -20 C only.
     - Minor
     - It is measured at -20 C and 85 C and the larger is taken.
     - ``benches/gate_chain.sp``, which the ``flow`` bench runs on the slow models at -20 C and 85 C before it sets the period (rows ``flow_setup`` and ``flow_hold``).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Write margin was held only at Va 0.9 V, while a higher Va strengthens the cell's pull-up against a wordline that stays at Vmax.
     - Serious
     - The cell's pull-ups are long and narrow, sized for Va = Vmax = 1.14 V at -20 C.
     - Row ``wwl_margin_high_va`` (ss_cold and sf_cold, 30 samples each).
   * - S2
     - A calibration that never passes ends at code 7 with CAL_FAIL high, and every macro row would still pass.
     - Serious
     - The macro measurement counts no read when CAL_FAIL is high or when the kept code is not one above the first passing code.
     - Row ``cal_guard`` and the ``reads_correct`` figure. ``tests/test_macro.py`` holds both failing cases.
   * - S3
     - CODE and RRD went straight from cal_ctrl to the delay line and decoder, so the read credited to one code ran at the next one.
     - Serious
     - Control latches CODE and RRD with the other inputs and drives the delay line and decoder from CODE_L and RRD_L.
     - Rows ``cal_guard`` and ``cal_acts``.
   * - S4
     - Input setup and hold were undefined, and a bench that changes inputs at the falling edge never shows a hold failure.
     - Serious
     - Setup 1.0 ns and hold 0.2 ns are stated in the README's port table. A slow input inverter in each latch keeps the hold it needs negative. The macro bench launches its inputs 0.2 ns after the clock edge, and cal_ctrl's outputs leave about 0.1 ns after it through kit buffers (1 ns before the d_cosim delay was set, case U1).
     - Rows ``input_setup`` and ``input_hold`` (bench ``input_timing``, every corner), and ``function`` and ``function_tt``.

Third review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - A planted fault in the data cell's read driver could not be caught. Once the column is drawn, every bench simulates its extracted netlist, so a patch to the bitcell reaches only the replica's dummies and the one-cell benches, and even on the schematic the slower data bit still leads the replica.
     - Serious
     - The planted fault that must move the model is in the replica. Since the replica is drawn, it is a bitline load left off RRBL, patched into both its schematic and its layout script (case V4).
     - Row ``model_ratio_vmax_slow`` on the model bench, with the planted fault ``replica_load`` aimed at it.
   * - T2
     - The agreement row alone could not see the model's bitline equations, because replica and data discharge enter the model's access only through the code, and a replica time 25% off moves access by 7 to 13%.
     - Serious
     - The model bench also holds the model's first passing code equal to the transistors' and its replica time within 10% of theirs, at every corner and once at Va = Vmax.
     - Rows ``model_code`` and ``model_replica`` at every corner, and their ``_vmax_slow`` (ss_cold, Va 1.14 V) and ``_vmax_fast`` (ff_hot, Va 1.26 V) rows. Their first runs found the model's replica time 16 to 26% short (case M1).
   * - T3
     - CI's floor is a serial path, not the total CPU over eight cores. One configuration ran after the other and the faults after the rows, so the path was 35 to 45 minutes.
     - Serious
     - Both configurations run at the same time, every planted fault reruns a short bench, and the mode-change cases run on a reduced deck rather than another whole-macro run.
     - The clean-clone CI of 2026-12-24 at commit 5fc4bdf took 58.8 minutes on 8 cores and 446 CPU-minutes (``doc/simulation_time.md``), still over, so ``ci_cpu`` stays in ``signoff/pending``.
   * - T4
     - The logic bench could not get each corner's parameters, because it runs at one corner and benches share no results.
     - Serious
     - The logic bench uses typed parameter sets named for the case they make (first pass 0, 3, 6, 7 and none). Each corner's own parameters reach cal_ctrl inside the model bench.
     - Row ``logic_bench`` over the five typed sets in ``tests/cases``, and the model bench's code rows, which print cal_ctrl's code on the model beside the transistors'.
   * - T5
     - cal_ctrl cleared CODE, ACC_EN and RRD as soon as RST_N fell, so a reset just before a rising edge moved them inside the input latches' setup window and could cut a write's wordline short.
     - Serious
     - READY and CAL_FAIL still clear at once, but CODE, ACC_EN and RRD clear only at the next rising edge.
     - Rows ``reset_write``, ``reset_write_cell`` and ``reset_write_wordline`` (bench ``reset_write``, ss_cold and ff_hot), RST_N falling 0.5 to 0.1 ns before a write's edge and across its high phase.

Cases found while closing the corners
-------------------------------------

These came up while the data column was drawn and the mode changes and crossings were run. Each is described in ``doc/failures.md``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - d_cosim delayed the logic's outputs by 1 ns, which hid a reset landing near an edge.
     - Serious
     - Both harnesses share one d_cosim model with a 100 ps delay.
     - The ``reset_write`` rows, which failed one sweep point with the old logic at this delay.
   * - U2
     - With Vmax up and Va down, every write wordline sat at 0.9 to 1.24 V.
     - Minor
     - A weak always-on pmos in each level shifter holds its inner node at Vmax.
     - Row ``power_up_ramp_wordlines`` in both supply orders at sf_cold and ff_hot.
   * - U3
     - The first drawn column carried about 15 fF of wiring on RBL, and RWL to sense took 1.47 ns at ss_cold.
     - Serious
     - The read port sits beside the core, and RBL runs alone on Metal4 with a grounded shield toward the next column.
     - Row ``column_read`` in ``signoff/data_column.toml`` at ss_cold.
   * - U4
     - The whole-macro benches simulated the schematic column, because the top netlist was listed as a cell and hid the drawn column inside it.
     - Serious
     - The benches include the top netlist, and only leaf blocks are listed.
     - The macro and active rows, whose decks hold the extracted column.
   * - U5
     - The read-path bench printed a slack of zero when calibration kept no code, which met the slack rows.
     - Minor
     - The bench prints no slack unless a code was kept, so the rows fail.
     - Rows ``read_slack``, ``read_slack_mismatch`` and ``read_slack_high_va``.
   * - U6
     - With Va at Vmax the smallest delay step falls to 0.073 ns, under the 0.1 ns that the step row holds at Va 0.9 V.
     - Minor
     - None. The read speeds up with Va by more. With the rebuilt delay line the smallest step is 0.083 ns there, and code 0 already passes at Va = Vmax, so calibration keeps code 1 with 0.165 to 0.262 ns of slack (crossing runs of 2026-12-25, ``doc/crossings.md``).
     - Row ``read_slack_high_va`` at sf_cold and ff_hot.
   * - U7
     - The reduced-deck benches allowed calibration only up to a first pass at code 3, and the drawn column moved it to 4.
     - Minor
     - The benches wait for a first pass up to code 6 before the user accesses.
     - The ``second_reset``, ``power_up`` and ``dvs_ramp`` rows.
   * - U8
     - On the extracted column, access at ss_cold rose from 3.63 to 6.04 ns, past the 5 ns stretch, and the active current at tt and Va 1.2 V from 49.2 to 108.6 uA, over its 60 uA budget and within 10% of the limit. The drawn periphery puts about 20 fF on each clock line of the capture flop and 34 to 38 fF on each write bitline.
     - Serious
     - The capture flop's clock inverters are placed among the transfer gates they drive and sized for the drawn wire, and its slave transfer gate, master forward inverter and output NMOS are widened. SAE to DOUT at ss_cold fell from 2.35 to 1.14 ns on the model bench's reduced deck, in four recorded steps (``doc/failures.md``).
     - Rows ``access``, ``access_fast`` and ``current``: 6.043 ns and 108.6 uA in the clean-clone CI of 2026-12-24 at commit 5fc4bdf, 5.075 ns and 102.7 uA in the clean-clone CI of 2026-12-25 at commit 1c979de, 4.853 ns and 105.3 uA in the clean-clone CI of 2026-12-25 at commit 90082bc, where ``access_fast`` is met. After the replica change of U9, 4.607 ns and 105.3 uA in the clean-clone CI of 2026-12-25 at commit 4ca10e7.
   * - U9
     - On the extracted column, the heavier replica lines move the first passing code up. In the 30 mismatch samples at ss_cold of the same CI run, 18 kept code 6 and one kept code 7 (first pass at 6), so one more step of spread would raise CAL_FAIL.
     - Serious
     - The replica was slower than it needs to be (discharge ratio 2.53 to 3.93 against 1.35). The reference cell's read driver went from 0.30 to 0.40 um wide at l = 1.6 um, so the first pass over 30 mismatch samples at ss_cold fell from codes 4 to 6 to codes 2 to 4, in ``read_path`` runs of 2026-12-25 (``doc/failures.md``). The read slack was traded for it and stays above 0.5 ns at Va 0.9 V.
     - Row ``read_slack_mismatch`` (bench ``read_path``), whose samples print the kept code; rows ``model_first_pass`` and ``model_ratio``. In the clean-clone CI of 2026-12-25 at commit 4ca10e7: first pass 2 to 4 over the 30 mismatch samples at ss_cold and at sf_cold, read slack over them 0.512 ns (sf_cold), first pass 3 at ss_cold in the macro and the model, ratio 2.06 (ss_cold). The model's replica time came 9.98% short there, against its 10%.

Cases found while building the model
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The model's replica time was 16 to 26% short of the transistors' and its first passing code 1 to 2 low, while its access still agreed within 11%. RRWL lifts RRBL 108 to 147 mV above Va through the sixteen read-access devices before the discharge, and the reference cell's current falls away below the trip point.
     - Serious
     - The model starts each bitline at its peak, Va plus its measured kick, at the time the kick deck finds after the wordline's mid-point on the row decoder's own RRWL edge, and reads the current half-way from there to the trip point; the capture setup is timed on the reference cell's own discharge. The replica time is then 4.6 to 8.3% short at the seven points (model bench runs of 2026-12-24, and the same figures in the clean-clone CI of 2026-12-25 at commit 1c979de). The first passing code still missed cal_ctrl's by one at three points, because the transistors' bisection and their calibration disagreed by one code at five. With the drawn replica, the mean current over the discharge on the decoder's wordline edge and a start where the steady fall meets the peak, the replica time is 0.6 to 2.4% short and the model lands on the bisection's code at all seven points (model bench runs of 2026-12-25); the bisection still passed one code below cal_ctrl at sf_cold, fs_hot and ss_cold with Va 1.14 V, because its flop started with RQ high. Its deck now makes a failing read before the trial, as the calibration does, and the model lands on cal_ctrl's code at six of the seven points; at fs_hot the capture lies 17 ps above code 0's delay, inside the model's 2.1% error (model bench runs of 2026-12-25, ``doc/failures.md``).
     - Rows ``model_replica`` and ``model_code`` and their Va = Vmax rows; ``model_code`` stands in ``signoff/pending`` for fs_hot.
   * - M2
     - The drawn column's capture flop takes the sense output about 0.56 ns after SAE_D at tt, so its setup could not be bracketed at ss_cold.
     - Minor
     - The model's setup time is taken on the replica's flop, now drawn and extracted with the replica. The data flop's clock lines have since been shortened and their inverters sized (U8), and the setup was not measured again on the drawn column.
     - ``doc/failures.md``. No row holds it.

Review of the work beyond the specification
-------------------------------------------

These cases came from a review of the first cut beyond the specification, before the read path was drawn. V5, V7 and V8 concern blocks that are not built or not drawn yet (the retention latch, the dummy row across the macro and the row decoder's level shifters) and have no line here yet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - No small n/k put the replica ratio in its window, because all sixteen replica cells hung their read gates on RRWL and RRBL took a wordline kick of 108 to 147 mV. A single long-channel reference also added its own mismatch.
     - Serious
     - The replica is built from data cells: seven bitlines of sixteen cells on RRBL, four of them reference cells on RRWL, the others with their read gates low, and twelve dummy read gates with drain and source on VSS for RRWL's gate load. RRBL's kick is 12 to 17 mV. 7/4 rather than 5/3 keeps most mismatch samples on one first pass (``doc/failures.md``).
     - Rows ``model_ratio`` at the five corners and ``model_ratio_vmax_slow`` and ``_vmax_fast``: 1.513 to 1.626 in ``signoff sim signoff/sinew_boost.toml model`` of 2026-12-25. Rows ``read_slack_mismatch``, ``read_slack_spread`` and ``first_pass_mismatch`` (30 fixed-seed samples): at ss_cold the read slack's mean is 0.625 ns, its standard deviation 0.087 ns and its mean less 4.5 sigma 0.234 ns, with first passes 1 to 3; at sf_cold 0.480, 0.056 and 0.230 ns, first passes 1 to 2 (``signoff sim signoff/sinew_boost.toml read_path`` of 2026-12-25).
   * - V2
     - A tracking replica captures below the seven-stage delay line's t0 of 1.30 ns at ss_cold, so code 0 would pass and the calibration would stop acting.
     - Serious
     - The delay line is one starved node whose load the code switches in equal units (1, 2 and 4 a code bit) plus one fixed unit: t0 is 0.881 ns and the step 0.201 to 0.224 ns at ss_cold, drawn and extracted.
     - Row ``delay_t0`` of ``signoff/delay_line.toml`` (0.75 to 1.0 ns at ss_cold) and the step rows; rows ``cal_acts`` and ``model_first_pass`` at ss_cold, where the first pass is 2 on the read path and in the model; project row ``access_budget``.
   * - V3
     - The plan expected CI time from a compact periphery that the extraction does not cost.
     - Serious
     - A schematic and an extracted macro run were timed side by side, and the tolerance levers measured against a tight run (``doc/simulation_time.md``). The leaf extractions stay the macro's netlist in CI.
     - ``doc/simulation_time.md``; ``ci_cpu`` in ``signoff/pending`` while CI is over 200 CPU-minutes or 35 minutes.
   * - V4
     - Drawing a block disarms the planted circuit faults: a schematic-only patch moves LVS alone, and the old replica patch edited a line that the new replica deletes.
     - Serious
     - The replica slip is one patch to both the replica's schematic and the layout script (the seventh bitline left off RRBL), so LVS still matches and the extraction carries it. The data column's layout fault keeps flipping odd rows' bitlines in the script.
     - Fault ``replica_load``, which must fail row ``model_ratio_vmax_slow``; fault ``layout_bitlines`` of ``signoff/data_column.toml``, which must fail lvs.
   * - V6
     - A replica abutting the array would join RWL0 to RWL15 to RRWL, because the lanes run from cell edge to cell edge.
     - Minor
     - The replica's lanes, rails and wells stop short of its left edge, which faces the array, and a 1.80 um spacer holds the dummy gates (``doc/layout.md``).
     - LVS of ``signoff/replica_column.toml``, which matches only with every RWL lane on VSS or RRWL. The abutment itself is extracted only once the macro is assembled.
