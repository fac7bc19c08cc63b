# Power of the routed blu_ctrl at the typical corner, with the clocks of lock: ref_clk at 250 MHz and
# div_out at 125 MHz (the SDC times div_clk at its fastest, in the band search). Run by flow/flow.py through
# the flow's `make run` with CORNERS = typ; default switching activity (OpenSTA's, no simulation).
source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc
create_clock -name div_clk -period 8000 [get_ports div_clk]
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef
puts "report_clock_properties"
report_clock_properties
puts "report_power"
report_power
