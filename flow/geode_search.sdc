# ==============================================================================
# geode_search.sdc -- search controller constraints, 10 ns sclk
# ==============================================================================

current_design geode_search

set clk_period 10.0
set io_share   0.2

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------
create_clock -name sclk -period $clk_period [get_ports sclk]

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
set inputs [all_inputs -no_clocks]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 $inputs
set_load         0.01 [all_outputs]

# rst_n gets the same budget as the data inputs. Its release is asynchronous
# in use, and the two-flop synchroniser covers a release that misses recovery.
set_input_delay  [expr {$clk_period * $io_share}] -clock sclk $inputs
set_output_delay [expr {$clk_period * $io_share}] -clock sclk [all_outputs]

# ------------------------------------------------------------------------------
# Derate
# ------------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05
