# CLOCK
# The macro's CLK at 50 MHz. The logic runs on its falling edge, 10 ns into the cycle.
create_clock -name clk -period 20 -waveform {0 10} [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [all_inputs -no_clocks]
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports clk]
set_load 0.02 [all_outputs]

# INPUTS
# The pins, SLEEP and RST_N included, change from 2 ns after a falling edge of CLK up to the next
# rising edge, and the logic takes them on the falling edge after that. The benches release RST_N
# at a rising edge. The replica's amplifier output is valid at most 5 ns after CLK rises and is
# taken on the falling edge that follows.
set pins [get_ports {rst_n sleep cal_bypass ref_code[*]}]
set_input_delay -min 2 -clock clk -clock_fall $pins
set_input_delay -max 10 -clock clk -clock_fall $pins
set_input_delay -max 5 -clock clk [get_ports replica_q]
set_input_delay -min 0 -clock clk [get_ports replica_q]

# OUTPUTS
# The control's access latches shut on the next rising edge, and the tap selector's code must be
# still by then. The half nanosecond covers the control's gates and latch setup.
set_output_delay -max 0.5 -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]
