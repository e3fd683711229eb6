# ----------------------------------------------------------------------
# lane_test.sdc  timing constraints of the lane logic
# ----------------------------------------------------------------------
current_design lane_test

# ----------------------------------------------------------------------
# Clocks
# ----------------------------------------------------------------------
set clk_period 4.0
create_clock -name clk_q -period $clk_period [get_ports clk_q]
create_clock -name scan_clk -period 20.0 [get_ports scan_clk]

# The counter reaches the scan register only while chk_en has frozen it,
# so the two clocks share no timed path.
set_clock_groups -asynchronous -group [get_clocks clk_q] -group [get_clocks scan_clk]

# ----------------------------------------------------------------------
# Drivers and loads
# ----------------------------------------------------------------------
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# ----------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------
# data_q is launched by the macro on the falling edge of clk_q. The qrate
# bench measured it changing 0.079 ns (ff_cold) to 0.236 ns (ss_cold)
# after that edge in the clean-clone CI run of commit 87e92fc, and the
# rows data_q_launch and data_q_delay hold it within 0 to 1.0 ns.
set_input_delay -clock clk_q -clock_fall -min 0.0 [get_ports data_q]
set_input_delay -clock clk_q -clock_fall -max 1.0 [get_ports data_q]

# scan_en is set up by the tester half a scan_clk period ahead of its edge
set_input_delay -clock scan_clk -min 0.0 [get_ports scan_en]
set_input_delay -clock scan_clk -max 10.0 [get_ports scan_en]

# rst_n is released to clk_q through two stages, and scan_clk is stopped
# while it changes. chk_en enters through two stages on clk_q.
set_false_path -from [get_ports {rst_n chk_en}]

# ----------------------------------------------------------------------
# Outputs
# ----------------------------------------------------------------------
# scan_out is strobed at the falling edge of scan_clk
set_output_delay -clock scan_clk -clock_fall -min 0.0 [get_ports scan_out]
set_output_delay -clock scan_clk -clock_fall -max 2.0 [get_ports scan_out]

set_output_delay -clock clk_q -min 0.0 [get_ports div64_out]
set_output_delay -clock clk_q -max 1.0 [get_ports div64_out]

# ----------------------------------------------------------------------
# Derates
# ----------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late 1.05
