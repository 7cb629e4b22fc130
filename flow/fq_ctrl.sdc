# ----------------------------------------------------------------------------
# fq_ctrl.sdc -- tester clock and static control inputs
# ----------------------------------------------------------------------------
current_design fq_ctrl

# tester clock; a code is held 200 ns, so 10 MHz leaves a factor of two
set clk_period 100.0
create_clock -name tck -period $clk_period [get_ports tck]
set_clock_uncertainty 0.5 [get_clocks tck]

# phase word, test and reset from the host, 20% of the period
set_input_delay  [expr $clk_period * 0.2] -clock tck [get_ports {p[*] test rst_n}]
set_output_delay [expr $clk_period * 0.2] -clock tck [all_outputs]
set_load 0.02 [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {p[*] test rst_n}]
