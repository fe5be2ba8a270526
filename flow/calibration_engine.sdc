# ------------------------------------------------------------------------------
# calibration_engine.sdc    Clock and port budgets, 16 MHz
# ------------------------------------------------------------------------------

set clk_period 62.5

create_clock -name clk -period $clk_period [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and load
set inputs [get_ports {D0 D1 D2 D3 RSTN}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_load 0.010 [all_outputs]

# Codes settle at most 25 ns after the falling CLK edge and are captured on the rising one.
set_input_delay -clock clk -clock_fall -max 25.0 [get_ports {D0 D1 D2 D3}]
set_input_delay -clock clk -clock_fall -min 0.0 [get_ports {D0 D1 D2 D3}]

# RSTN is asynchronous and reaches only the reset synchronizer, which retimes its release.
set_max_delay 20.0 -ignore_clock_latency -from [get_ports RSTN]
set_false_path -hold -from [get_ports RSTN]

# DSIGN is launched on the rising edge and must be settled 10 ns ahead of phase 1.
set_output_delay -clock clk -clock_fall -max 10.0 [get_ports DSIGN]
set_output_delay -clock clk -clock_fall -min 0.0 [get_ports DSIGN]

# Dither amplitude, weights and flags, read by logic on the same clock
set slow_outputs [get_ports {DAMP0 DAMP1 DAMP2 WEIGHT* DONE CONDITIONED}]
set_output_delay -clock clk -max 10.0 $slow_outputs
set_output_delay -clock clk -min 0.0 $slow_outputs
