# Trim register: sclk at 20 MHz from the SPI controller
current_design trim_register

set period 50.0
create_clock -name sclk -period $period [get_ports sclk]
set_clock_uncertainty -setup 0.2 [get_clocks sclk]
set_clock_uncertainty -hold 0.05 [get_clocks sclk]

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# In mode 0 the controller changes sdi and csb in the low phase, after a falling edge. csb
# clears the frame state, so its edges are timed as recovery and removal against sclk.
set_input_delay -clock sclk -clock_fall -max 10.0 [get_ports {sdi csb}]
set_input_delay -clock sclk -clock_fall -min 2.0 [get_ports {sdi csb}]

# sdo is sampled by the controller on rising edges
set_output_delay -clock sclk -max 10.0 [get_ports sdo]
set_output_delay -clock sclk -min 0.0 [get_ports sdo]

# The trim lines drive static DAC switches and must settle within a period of the write.
set_output_delay -clock sclk -max 0.0 [get_ports {trim_ip[*] trim_in[*] trim_qp[*] trim_qn[*]}]
set_output_delay -clock sclk -min 0.0 [get_ports {trim_ip[*] trim_in[*] trim_qp[*] trim_qn[*]}]

# rst_n is asynchronous to sclk and is released while the interface is idle. We bound its
# path to the clears at 10 ns and drop the removal check, which has no edge to refer to.
set_input_delay -clock sclk 0.0 [get_ports rst_n]
set_max_delay 10.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
