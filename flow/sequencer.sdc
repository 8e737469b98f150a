# Sequencer constraints

current_design sequencer

# Tester clock
# The plan allows a tester clock of 100 kHz to 1 MHz, so the fastest one is timed.
set clock_period 1000.0
create_clock -name tester_clock -period $clock_period [get_ports clk]

# Tester and window comparator ports
set io_delay [expr {0.2 * $clock_period}]
set_input_delay $io_delay -clock tester_clock [get_ports {test_en win_ok}]
set_output_delay $io_delay -clock tester_clock [get_ports {load_en test_done test_pass}]

# Derate every delay by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05
