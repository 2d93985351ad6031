current_design sar_controller

# the platform takes abc's target period from this line
set clk_period 62500
set half [expr {$clk_period / 2.0}]

create_clock -name clk -period $clk_period -waveform [list 0 $half] [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# cmp_clk is clk inverted and gated by fire, forwarded to the comparator. It is
# combinational so that its latency never runs through the fire register.
create_generated_clock -name cmp_clk -source [get_ports clk] -combinational -invert [get_ports cmp_clk]

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk rst_n cmp}]
set_load 0.01 [all_outputs]

# comparator decision
# The comparator fires on cmp_clk and its latch holds through the reset, so cmp
# counts from the rising edge of cmp_clk and is read on the next rising edge of clk.
set_input_delay -clock cmp_clk -max [expr {0.8 * $half}] [get_ports cmp]
set_input_delay -clock cmp_clk -min 0 [get_ports cmp]

# plates, switches, trim and result
# Every output must settle within 1 us of the rising edge, so the sub-DAC and the
# switches have the rest of the high phase before the comparator fires.
set outputs [get_ports {sample plate_* sel_* pc_* trim[*] trim_q dout[*] done cal_done}]
set_output_delay -clock clk -max [expr {$clk_period - 1000}] $outputs
set_output_delay -clock clk -min 0 $outputs

# asynchronous reset
# rst_n is released without regard to clk, so its release is bounded to 10 ns at
# every register in place of a removal check.
set_input_delay -clock clk 0 [get_ports rst_n]
set_max_delay 10 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
