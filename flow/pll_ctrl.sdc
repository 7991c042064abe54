# clocks
create_clock -name ref_clk -period 10.0 [get_ports ref_clk]
create_clock -name fdiv -period 7.4 [get_ports fdiv]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
# The SoC's register bus and status lines are assumed to run on ref_clk, with 3 ns of the
# period spent outside the block each way. The analog controls get 2 ns for wiring and
# settling, and the divider is assumed to take p 2 ns ahead of the fdiv edge that loads it.
set register_inputs [get_ports {reg_write reg_address[*] reg_write_data[*]}]
set register_outputs [get_ports {reg_read_data[*] lock err_bank err_pump err_chan}]
set analog_outputs [get_ports {b[*] c[*] sel[*] ladder_force ladder_en pump_en en}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [concat $register_inputs [get_ports rst_n]]
set_load 0.02 [all_outputs]

set_input_delay -clock ref_clk -max 3.0 $register_inputs
set_input_delay -clock ref_clk -min 0.5 $register_inputs
set_output_delay -clock ref_clk -max 3.0 $register_outputs
set_output_delay -clock ref_clk -min 0.0 $register_outputs
set_output_delay -clock ref_clk -max 2.0 $analog_outputs
set_output_delay -clock ref_clk -min 0.0 $analog_outputs
set_output_delay -clock fdiv -max 2.0 [get_ports {p[*]}]
set_output_delay -clock fdiv -min 0.0 [get_ports {p[*]}]

# clock crossings
# ref_clk and fdiv are asynchronous. Each path between them is listed here with a
# bound of one fdiv period and no hold check, in place of set_clock_groups, which
# would remove the bound as well.
set crossing_ns 7.4

# fdiv count in Gray code into its synchroniser; the bound keeps the bits' skew
# under one fdiv period, so a sample is off by one count at most
set_max_delay $crossing_ns -ignore_clock_latency -from [get_clocks fdiv] \
  -to [get_cells {counter.gray_meta[*]*}]
set_false_path -hold -from [get_clocks fdiv] -to [get_cells {counter.gray_meta[*]*}]

# loop and modulation enables and the channel's commit toggle into their synchronisers
set synchronisers [get_cells {closed_fdiv[0]* modulate_fdiv[0]* channel_sync[0]*}]
set_max_delay $crossing_ns -ignore_clock_latency -from [get_clocks ref_clk] -to $synchronisers
set_false_path -hold -from [get_clocks ref_clk] -to $synchronisers

# channel word into its fdiv copy; it is loaded two fdiv edges after the toggle,
# which follows the word by a reference cycle
set channel_copy [get_cells {channel_fdiv[*]*}]
set_max_delay $crossing_ns -ignore_clock_latency -from [get_cells {registers.channel[*]*}] -to $channel_copy
set_false_path -hold -from [get_cells {registers.channel[*]*}] -to $channel_copy

# reference count in Gray code into the watchdog's synchroniser on fdiv
set_max_delay $crossing_ns -ignore_clock_latency -from [get_clocks ref_clk] \
  -to [get_cells {watchdog.gray_meta[*]*}]
set_false_path -hold -from [get_clocks ref_clk] -to [get_cells {watchdog.gray_meta[*]*}]

# the watchdog's loss toggle into ref_clk and its acknowledgement back into fdiv
set_max_delay $crossing_ns -ignore_clock_latency -from [get_clocks fdiv] -to [get_cells {watchdog.loss_sync[0]*}]
set_false_path -hold -from [get_clocks fdiv] -to [get_cells {watchdog.loss_sync[0]*}]
set_max_delay $crossing_ns -ignore_clock_latency -from [get_clocks ref_clk] \
  -to [get_cells {watchdog.acknowledge_sync[0]*}]
set_false_path -hold -from [get_clocks ref_clk] -to [get_cells {watchdog.acknowledge_sync[0]*}]

# fdiv gates of pump_en and lock, which must act while ref_clk is stopped
set watchdog_gates [get_cells {watchdog.pump_gate* watchdog.lost*}]
set_max_delay $crossing_ns -ignore_clock_latency -from $watchdog_gates -to [get_ports {pump_en lock}]
set_false_path -hold -from $watchdog_gates -to [get_ports {pump_en lock}]

# reset, asserted asynchronously and released through each domain's synchroniser
set_max_delay $crossing_ns -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
