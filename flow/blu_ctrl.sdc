# blu_ctrl constraints for the OpenROAD flow (asap7 units: ps and fF).
current_design blu_ctrl

set ref_period 4000
# div_out reaches 375 MHz in the band search (band 15 at ff, the control at its top, N = 16); 125 MHz in lock
set div_period 2500
set io_delay   [expr 0.2 * $ref_period]
# bound on every path between the two clock domains and from the asynchronous inputs
set cross_max  1000

# clocks
create_clock -name ref_clk -period $ref_period [get_ports ref_clk]
create_clock -name div_clk -period $div_period [get_ports div_clk]
set_clock_uncertainty -setup 50 [all_clocks]
set_clock_uncertainty -hold 20 [all_clocks]

# 5 % derate on cells and nets, early and late
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# ports: the register port is synchronous to ref_clk; the outputs feed the analog blocks
set reg_in [get_ports {addr[*] wdata[*] we}]
set async_in [get_ports {rst_n aup adn}]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [concat $reg_in $async_in]
set_input_delay -max $io_delay -clock ref_clk $reg_in
set_input_delay -min 0 -clock ref_clk $reg_in
set_input_delay 0 -clock ref_clk $async_in
set_output_delay -max $io_delay -clock ref_clk [all_outputs]
set_output_delay -min 0 -clock ref_clk [all_outputs]
set_load 5 [all_outputs]

# Asynchronous inputs: rst_n asserts asynchronously and is released through each domain's reset
# synchroniser; aup and adn are the dead-zone detector's sticky flags, taken by a two-flop synchroniser.
set_max_delay -ignore_clock_latency $cross_max -from $async_in
set_false_path -hold -from $async_in

# The divider's count is read by the search only while div_rst holds the divider, three reference cycles
# after its last edge, so it stands still when read: one reference period bounds it.
set_max_delay -ignore_clock_latency $ref_period -from [get_cells {u_cnt.cnt*}] -to [get_clocks ref_clk]
set_false_path -hold -from [get_cells {u_cnt.cnt*}] -to [get_clocks ref_clk]

# Watchdog: the Gray count moves one bit at a time into the divider's domain (named at its receiving flops,
# since synthesis merges the count's top bit with its binary twin); the acknowledge and ref_lost cross
# through two-flop synchronisers.
set_max_delay -ignore_clock_latency $cross_max -from [get_clocks ref_clk] -to [get_cells {u_wd.gray_s*}]
set_false_path -hold -from [get_clocks ref_clk] -to [get_cells {u_wd.gray_s*}]
set_max_delay -ignore_clock_latency $cross_max -from [get_clocks ref_clk] -to [get_cells {u_wd.u_sa.s1*}]
set_false_path -hold -from [get_clocks ref_clk] -to [get_cells {u_wd.u_sa.s1*}]
set_max_delay -ignore_clock_latency $cross_max -from [get_cells {u_wd.ref_lost*}] -to [get_cells {u_sl.s1*}]
set_false_path -hold -from [get_cells {u_wd.ref_lost*}] -to [get_cells {u_sl.s1*}]

# ref_lost also drops lock and holds the PFD at the ports as a level, at once and in any phase of ref_clk
# (and shows in STATUS): bounded like a crossing, on top of the ports' own output delay.
set_max_delay -ignore_clock_latency [expr $cross_max + $io_delay] -from [get_cells {u_wd.ref_lost*}] \
    -to [all_outputs]
set_false_path -hold -from [get_cells {u_wd.ref_lost*}] -to [all_outputs]
