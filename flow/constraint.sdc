# rx_logic constraints

# Clocks from the lane divider, rising edges aligned
set fast_period 4.0
set slow_period 8.0
create_clock -name clk250 -period $fast_period [get_ports clk250]
create_clock -name clk125 -period $slow_period [get_ports clk125]
set_clock_uncertainty -setup 0.1 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# Add the divider's output skew between the clocks
# The branch bench (schematic) puts the rising edges of clk250 and clk125 at the outputs of
# cmos_div8 at most 4.5 ps apart (tt 2.4, ss 4.5, ss_cold 2.6, ff 1.1 ps). The clocks enter the
# block at ports of their own, so that skew is added, rounded up to 5 ps, to the uncertainty of
# each path between them.
set divider_skew 0.005
foreach {launch capture} {clk250 clk125 clk125 clk250} {
  set_clock_uncertainty -from [get_clocks $launch] -to [get_clocks $capture] -setup [expr {0.1 + $divider_skew}]
  set_clock_uncertainty -from [get_clocks $launch] -to [get_clocks $capture] -hold [expr {0.05 + $divider_skew}]
}

# Drive and load at the ports
set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]
set_load 0.01 [all_outputs]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Time the branch bytes and error signs from the falling clk250 edge
# Every 1:8 branch loads its byte on the clk2g edge on which clk250 falls, so data and err change
# half a clk250 period after the rising edge that samples them. The branch bench (schematic) puts
# the branch outputs 49 to 13 ps ahead of the fall of clk250 at the divider output (tt -30 to -18,
# ss -49 to -32, ss_cold -44 to -27, ff -20 to -13 ps). The delays count from the clk250 port,
# where that output arrives, and not from the clock tree inside the block. The late bound adds
# 0.2 ns for the routes from the ten branches to the block, and the early bound is the earliest
# change as measured.
set branch_late [expr {-0.013 + 0.2}]
set branch_early -0.049
set branch_inputs [get_ports {data[*] err[*]}]
set_input_delay -clock clk250 -clock_fall -max $branch_late $branch_inputs
set_input_delay -clock clk250 -clock_fall -min $branch_early $branch_inputs

# Port budgets from the mean clock arrival
source /opt/signoff/sdc.tcl
set fast_clock [at_mean_arrival clk250]
set slow_clock [at_mean_arrival clk125]
set fast_inputs [get_ports {rst_n reg_address[*] reg_write_data[*] reg_write}]
set fast_outputs [get_ports {reg_read_data[*] dac_code[*] boost[*] cal_short}]
set slow_outputs [get_ports {word[*] word_err[*]}]

# The register master and the blocks fed by the outputs run on the same divider, so a fifth of
# the period is given to their clock-to-output, setup and wiring, and a twentieth to the earliest
# input change and to the hold time of the outputs' receivers.
set late 0.2
set early 0.05
set_input_delay {*}$fast_clock -max [expr {$late * $fast_period}] $fast_inputs
set_input_delay {*}$fast_clock -min [expr {$early * $fast_period}] $fast_inputs
set_output_delay {*}$fast_clock -max [expr {$late * $fast_period}] $fast_outputs
set_output_delay {*}$fast_clock -min [expr {-$early * $fast_period}] $fast_outputs
set_output_delay {*}$slow_clock -max [expr {$late * $slow_period}] $slow_outputs
set_output_delay {*}$slow_clock -min [expr {-$early * $slow_period}] $slow_outputs
