# ------------------------------------------------------------------------------
# munsspll_logic.sdc   clocks, ports and crossings of the logic
# ------------------------------------------------------------------------------
current_design munsspll_logic

# ==============================================================================
# Clocks
# ==============================================================================
# fb is timed at the oscillator's highest frequency (9.09 GHz at fast) divided
# by 32, because the band search counts it in the top band too.
set clk_period 8.0
set fb_period  3.5

create_clock -name clk_ctrl -period $clk_period [get_ports clk_ctrl]
create_clock -name fb       -period $fb_period  [get_ports fb]

set_clock_uncertainty -setup 0.20 [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

# fb reaches clk_ctrl only through the Gray-coded edge counts and their
# synchronisers. The bus keeps a bound under one fb period, so a sample never
# sees two of its bits in flight; the hold check between the clocks is false.
set crossing_bound 3.0
set_max_delay $crossing_bound -ignore_clock_latency -from [get_clocks fb] -to [get_clocks clk_ctrl]
set_max_delay $crossing_bound -ignore_clock_latency -from [get_clocks clk_ctrl] -to [get_clocks fb]
set_false_path -hold -from [get_clocks fb] -to [get_clocks clk_ctrl]
set_false_path -hold -from [get_clocks clk_ctrl] -to [get_clocks fb]

# ==============================================================================
# Derates
# ==============================================================================
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ==============================================================================
# Ports
# ==============================================================================
set apb_inputs    [get_ports {paddr[*] psel penable pwrite pwdata[*]}]
set apb_outputs   [get_ports {prdata[*] pready}]
set controls      [get_ports {band[*] band_slow fll_en ss_en dll_en vctrl_preset dll_preset div_reset lock fail}]
set analog_inputs [get_ports {fll_active phase_far comp_hi comp_lo dll_eor}]
set reset         [get_ports rst_n]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

set_input_delay  -max 2.0 -clock clk_ctrl $apb_inputs
set_input_delay  -min 0.2 -clock clk_ctrl $apb_inputs
set_output_delay -max 2.0 -clock clk_ctrl [concat $apb_outputs $controls]
set_output_delay -min 0.0 -clock clk_ctrl [concat $apb_outputs $controls]

# The comparators, the FLL flags and the reset are asynchronous and each goes
# to a two-flip-flop synchroniser, so their delay is only bounded.
set_input_delay 0.0 -clock clk_ctrl [concat $analog_inputs $reset]
set_max_delay 4.0 -ignore_clock_latency -from [concat $analog_inputs $reset]
set_false_path -hold -from [concat $analog_inputs $reset]
