# =====================================================================
# constraint.sdc   sequencer clock and port budgets
# =====================================================================
current_design tsb_seq

set clk_period 20.0
set io_fraction 0.2

# ---------------------------------------------------------------------
# Clock
# ---------------------------------------------------------------------
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]

# ---------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------
set command_ports [get_ports {cmd_write cmd_read cmd_sleep cmd_wake cmd_row[*] cmd_channel[*]}]

set_input_delay  [expr {$clk_period * $io_fraction}] -clock clk $command_ports
set_output_delay [expr {$clk_period * $io_fraction}] -clock clk [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs -no_clocks]
set_load         0.02 [all_outputs]

# rst_n only clears the two-flop reset synchroniser, whose release is
# retimed to clk, so its own arrival is not timed.
set_false_path -from [get_ports rst_n]
