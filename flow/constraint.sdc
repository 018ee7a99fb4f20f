# cal_ctrl constraints

current_design cal_ctrl

# Clock
# The kit's Liberty stops at 1.08 V while cal_ctrl runs at Va 0.9 V, so the
# 50 MHz period is shortened by the slow gate-chain ratio of 0.9 V to 1.08 V.
set clk_period $::env(CAL_CTRL_PERIOD_NS)
create_clock -name clk -period $clk_period [get_ports clk]

# Derate cells and wires by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads from kit cells
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk rst_n cal_bypass}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports rq]
set buffer_input 0.0
foreach pin [get_lib_pins */sg13g2_buf_1/A] {
  set buffer_input [expr {max($buffer_input, [get_property $pin capacitance])}]
}
# Each output drives one input latch of control across the macro, taken as a
# kit buffer input plus 5 fF of route.
set_load [expr {$buffer_input + 0.005}] [all_outputs]

# Port budgets
# The budgets are real time at Va 0.9 V. They are not divided by the chain
# ratio, which makes the setup checks pessimistic, and the hold checks bind at
# the fast corner, where no ratio applies.
# RQ comes from the replica capture flop on SAE. Its 5.0 ns budget is CLK to
# RRWL (1.0 ns), RRWL to SAE at code 7 at ss_cold (3.0 ns) and the flop and
# route (0.5 ns), rounded up. RQ moves only on SAE, which follows the edge by
# CLK to RRWL plus the delay line's t0, so it changes no earlier than 0.5 ns.
set_input_delay -clock clk -max 5.0 [get_ports rq]
set_input_delay -clock clk -min 0.5 [get_ports rq]

# CAL_BYPASS is a strap that the system sets from its own registers on CLK, so
# it is given half the period after the edge, which scales with the period.
set_input_delay -clock clk -max [expr {$clk_period / 2}] [get_ports cal_bypass]
set_input_delay -clock clk -min 0.2 [get_ports cal_bypass]

# CODE, RRD and ACC_EN enter control's input latches, which close at the rising
# edge and need 1.0 ns setup and 0.2 ns hold. READY and CAL_FAIL get the same.
set_output_delay -clock clk -max 1.0 [all_outputs]
set_output_delay -clock clk -min -0.2 [all_outputs]

# Reset
# RST_N only clears registers, and its release is taken up by the two-flop
# synchroniser, so its release is bounded to one period and has no hold check.
set_input_delay -clock clk 0.0 [get_ports rst_n]
set_max_delay $clk_period -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
