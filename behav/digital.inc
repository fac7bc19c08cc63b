* Shared XSPICE models of the behavioural logic blocks (behav/div2, div23, pfd, dzd): 0.35 V thresholds,
* 10 ps gates, 10 ps edges. A behavioural deck includes this file once, before the blocks.
.model b_adc adc_bridge(in_low=0.35 in_high=0.35 rise_delay=1e-12 fall_delay=1e-12)
.model b_dac dac_bridge(out_low=0 out_high=0.7 t_rise=10e-12 t_fall=10e-12)
.model b_dff d_dff(clk_delay=10e-12 set_delay=10e-12 reset_delay=10e-12 rise_delay=1e-12 fall_delay=1e-12)
.model b_and d_and(rise_delay=10e-12 fall_delay=10e-12)
.model b_or d_or(rise_delay=10e-12 fall_delay=10e-12)
.model b_inv d_inverter(rise_delay=10e-12 fall_delay=10e-12)
.model b_buf d_buffer(rise_delay=10e-12 fall_delay=10e-12)
