# =============================================================================
# constraint.sdc : 20 MHz clock and the modulator's code timing
# =============================================================================

set period 50.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# -----------------------------------------------------------------------------
# Inputs
# -----------------------------------------------------------------------------
# up and dn change early in phase 1, after the rising edge, and are taken on
# the falling edge. The input delay is 10 ns after the rising edge, which
# leaves 15 ns to the falling edge. At the slow corner the codes change
# later than 10 ns after the rising edge, so the setup slack reported for
# code[*] is larger than the real one there. rst_n is released like a code.
set_input_delay -max 10.0 -clock clk [get_ports {code[*] rst_n}]
set_input_delay -min 0.5  -clock clk [get_ports {code[*] rst_n}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [get_ports {code[*] rst_n}]

# -----------------------------------------------------------------------------
# Outputs
# -----------------------------------------------------------------------------
# data and valid leave on the falling edge and are read one cycle later.
set_output_delay -max 10.0 -clock clk -clock_fall [get_ports {data[*] valid}]
set_output_delay -min 0.0  -clock clk -clock_fall [get_ports {data[*] valid}]
set_load 0.02 [get_ports {data[*] valid}]
