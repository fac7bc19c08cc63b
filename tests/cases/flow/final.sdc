current_design blu_ctrl
create_clock -name ref_clk -period 4000.0000 [get_ports {ref_clk}]
create_clock -name div_clk -period 2500.0000 [get_ports {div_clk}]
