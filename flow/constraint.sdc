current_design weyhybrid_logic

create_clock -name clk -period 50.0 -waveform {0.0 25.0} [get_ports clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# the converter changes d1 3.2 to 6.3 ns after the fall of clk and d2 4.6 to 8.1 ns after its rise
set_input_delay {*}$outside -clock_fall -max 6.3 [get_ports {d1[*]}]
set_input_delay {*}$outside -clock_fall -min 3.2 [get_ports {d1[*]}]
set_input_delay {*}$outside -max 8.1 [get_ports {d2[*]}]
set_input_delay {*}$outside -min 4.6 [get_ports {d2[*]}]

# rst_n is asynchronous and its release passes two registers inside, so its own edge is not timed
set_false_path -from [get_ports rst_n]
set_input_delay {*}$outside -max 10.0 [get_ports cal_start]
set_input_delay {*}$outside -min 0.0 [get_ports cal_start]

# the latches in cal_sync close as phi1 ends, just after the fall of clk, and 5 ns before that fall is kept for their setup and wiring
set_output_delay {*}$outside -clock_fall -max 5.0 [get_ports {cal_en cal_up dither[*] int_reset}]
set_output_delay {*}$outside -clock_fall -min 0.0 [get_ports {cal_en cal_up dither[*] int_reset}]
set_output_delay {*}$outside -clock_fall -max 5.0 [get_ports {cal_hold fine_dither[*]}]
set_output_delay {*}$outside -clock_fall -min 0.0 [get_ports {cal_hold fine_dither[*]}]

# word and flags, taken outside on the next rise of clk
set_output_delay {*}$outside -max 10.0 [get_ports {y[*] y_valid ovr g[*] cal_done cal_fail}]
set_output_delay {*}$outside -min 0.0 [get_ports {y[*] y_valid ovr g[*] cal_done cal_fail}]

# pd and osr may change at any time and pass two registers inside, so they are not timed against clk.
# A bound keeps the wire to the first register short, and hold is not checked.
set_input_delay {*}$outside 0.0 [get_ports {pd osr[*]}]
set_max_delay -ignore_clock_latency 10.0 -from [get_ports {pd osr[*]}]
set_false_path -hold -from [get_ports {pd osr[*]}]

# pd_s goes to the converter beside the calibration controls, and takes their budget
set_output_delay {*}$outside -clock_fall -max 5.0 [get_ports pd_s]
set_output_delay {*}$outside -clock_fall -min 0.0 [get_ports pd_s]

# decimated word and its flag, taken outside on the next rise of clk
set_output_delay {*}$outside -max 10.0 [get_ports {y_dec[*] y_dec_valid}]
set_output_delay {*}$outside -min 0.0 [get_ports {y_dec[*] y_dec_valid}]
