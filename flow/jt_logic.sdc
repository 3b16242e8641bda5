# jt_logic constraints

current_design jt_logic

# Clocks
create_clock -name clk_ref -period 4000 [get_ports clk_ref]

# The retimed divider output runs down to 16 oscillator periods, and the registers on its falling edge
# get its high time only. The mmd bench's rows divider_high_time and divider_low_time hold both at
# 1000 ps or more, so a 2000 ps period with a 1000 ps high time covers every mmd run that passes them.
create_clock -name clk_div -period 2000 -waveform {0 1000} [get_ports clk_div]

# Time the monitor's sample clock at the top of its 625 to 812.5 MHz range
create_clock -name clk_smp -period 1230 [get_ports clk_smp]

# The domains meet only through two-flop synchronizers, gray counts and request and acknowledge
# handshakes, and the three clocks have no fixed phase, so no path between them is timed.
set_clock_groups -asynchronous -group {clk_ref} -group {clk_div} -group {clk_smp}

# Derate both corners by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port loads
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs -no_clocks]
set_load 2 [all_outputs]

# Register bus
set_input_delay 1000 -clock clk_ref [get_ports {addr[*] wdata[*] we}]
set_output_delay 1000 -clock clk_ref [get_ports {rdata[*]}]

# Controls of the analog blocks
set_output_delay 1000 -clock clk_ref [get_ports {band[*] t[*] en force_level[*] lock cal_fail search_fail swap}]

# The samplers are flops on clk_smp, so their outputs arrive a clock-to-q and a wire after its edge
set_input_delay 400 -clock clk_smp [get_ports {sample_x sample_y}]

# The detector decides on the divider edge and bb is registered on the falling edge, so bb gets half
# of the high time to settle and the logic the other half.
set_input_delay 500 -clock clk_div [get_ports bb]

# The modulus, offset trim and DTC code change on the rising edge and must settle within 1000 ps of
# it. jt_codereg takes the code on the falling edge of ref_d, about 1.6 ns after the divider edge at ss,
# and the DTC then holds its new code about 0.9 ns before the next reference edge enters it.
set_output_delay 1000 -clock clk_div [get_ports {p[*] os[*] code[*]}]

# The reset is asserted and released with no relation to any clock, so its recovery and removal
# against the clocks are not timed. The flow still buffers the reset net for slew and fanout.
set_false_path -from [get_ports rst_n]
