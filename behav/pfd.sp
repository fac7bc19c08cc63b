* pfd (behavioural): tri-state PFD of two flip-flops, reset by up AND dn through 30 ps of delay, or by rst.
* Models: digital.inc.
.subckt pfd vdd vss r d rst up dn
Aad [r d rst] [dr dd drst] b_adc
Aone drst one b_inv
Aup one dr NULL clr dup dupb b_dff
Adn one dd NULL clr ddn ddnb b_dff
Aan [dup ddn] both b_and
Adl both bothd pfd_dly
.model pfd_dly d_buffer(rise_delay=30e-12 fall_delay=10e-12)
Aor [bothd drst] clr b_or
Ada [dup ddn] [up dn] b_dac
.ends pfd
