current_design bort_trim

# q is the latch enable. Triggers come at least 100 ns apart and the shortest
# pulse is 23 ns, so q is timed as a 100 ns clock that is high for 20 ns.
create_clock -name q -period 100 -waveform {0 20} [get_ports q]

# The trim code is written between pulses. It may change from 5 ns after q rises
# until 10 ns before the next rise, which keeps it off the latches' closing edge.
set_input_delay -clock q -max 90 [get_ports t_in*]
set_input_delay -clock q -min 5 [get_ports t_in*]

# The ramp is released one level-shifter delay (about 2 ns) after q rises, so
# the code must be at the array's switches by then.
set_output_delay -clock q -max -2 [get_ports t_out*]
set_output_delay -clock q -min 0 [get_ports t_out*]

set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set_load 0.02 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
