source /opt/signoff/sdc.tcl

set period [expr {1000.0 / 49.92}]
create_clock -name mclk -period $period [get_ports mclk]
set_clock_uncertainty -setup 0.2 [get_clocks mclk]
set_clock_uncertainty -hold 0.05 [get_clocks mclk]

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# 5 % on every cell and net, early and late
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

set outside [at_mean_arrival mclk]

# the code comes from the modulator's registers on the same mclk
set_input_delay {*}$outside -max 6.0 [get_ports {code[*]}]
set_input_delay {*}$outside -min 0.5 [get_ports {code[*]}]

# cmp_out is the comparator's held decision. It moves only within about 2 ns of cmp_clk rising, which
# leaves on the falling mclk edge, so it is timed from that edge with the output budget of cmp_clk
# added. The logic reads it a period and a half later, so the half period timed here is a floor.
set_input_delay {*}$outside -clock_fall -max 7.0 [get_ports cmp_out]
set_input_delay {*}$outside -clock_fall -min 0.0 [get_ports cmp_out]

# every output drives the buffer of an analog switch or of the DAC, and chop, the DAC bits and the
# blank must switch within 5 ns of mclk, so that the amplifier settles within the blanking period
set_output_delay {*}$outside -max 15.0 [get_ports {dac_p[*] dac_n[*] chop och_a och_b sum_reset va_reset cal_en ramp_en int_reset int_preset bank[*] cal_done}]
set_output_delay {*}$outside -min 0.0 [get_ports {dac_p[*] dac_n[*] chop och_a och_b sum_reset va_reset cal_en ramp_en int_reset int_preset bank[*] cal_done}]

# cmp_clk leaves on the falling edge, so its budget counts from that edge
set_output_delay {*}$outside -clock_fall -max 15.0 [get_ports cmp_clk]
set_output_delay {*}$outside -clock_fall -min 0.0 [get_ports cmp_clk]

# rst_n is asynchronous and reaches only the clear pins of the reset synchroniser, whose two stages
# absorb a release near the clock edge, so it keeps a delay bound and no hold check
set_input_delay {*}$outside 0.0 [get_ports rst_n]
set_max_delay 5.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
