Design review
=============

The architecture was reviewed before any circuit was drawn, by reading and hand calculation only. A second reading of the architecture against the specification followed, and a third review read the first cut with the remaining work and ran a few short decks of its cells. Each case below is kept with the fix adopted and the bench, row or run that shows it. A row named here belongs to ``signoff/sinew_boost.toml``; an entry marked *not built yet* stands in ``signoff/pending`` until its part exists.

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
     - The replica column has the data column's devices on RRBL, 15 dummy read gates plus the reference on RRWL, and the same top-level wire estimates.
     - Rows ``function`` and ``access`` at every corner. On the extracted columns once the layout exists (*not built yet*).
   * - R4
     - One guard step did not cover the spread between the replica cell and the slowest of 256 data bits, and a first pass at code 7 kept no guard.
     - Serious
     - The reference cell's read driver is longer, so RRBL falls at least 35% slower than a nominal data bitline. A first pass at code 7 raises CAL_FAIL.
     - Row ``read_slack`` (bench ``read_path``) at every corner, and row ``read_slack_mismatch``, 30 fixed-seed samples at ss_cold and sf_cold. On the schematic, ``signoff sim signoff/sinew_boost.toml read_path --corner ss_cold,sf_cold --samples 30`` of 2026-12-24 gave a slack of 1.21 to 1.80 ns at ss_cold and 0.79 to 1.28 ns at sf_cold, with kept codes 3 to 5. The logic bench for the code 7 case (*not built yet*).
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
     - ``write_margin`` and row ``clk_to_wwl``. The planted shifter fault (*not built yet*).
   * - R8
     - Calibration reads fired SAE into every data flop and overwrote DOUT.
     - Minor
     - The data columns take SAE_D, which control passes on user reads only.
     - A macro run with reads after a second reset (*not built yet*).
   * - R9
     - A reset during a write could cut the wordline inside the cell's flip.
     - Minor
     - ACC_EN enters through the input latches, so a started access completes.
     - A reset in the middle of a write (*not built yet*).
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
     - The ratio bench beside the flow's constraint (*not built yet*).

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
     - Setup 1.0 ns and hold 0.2 ns are stated in the README's port table. A slow input inverter in each latch keeps the hold it needs negative. The macro bench launches its inputs 0.2 ns after the clock edge, and cal_ctrl's outputs leave 10 ps after it through kit buffers.
     - Rows ``input_setup`` and ``input_hold`` (bench ``input_timing``, every corner), and ``function`` and ``function_tt``.
