* dzd (behavioural): passes the part of up (dn) beyond the window: up AND up delayed by 230 ps (wide) or
* 20 ps (narrow). aup and adn are flip-flops set by upg (dng) and cleared while clr is high.
* Models: digital.inc.
.subckt dzd vdd vss up dn narrow clr upg dng aup adn
Aad [up dn narrow clr] [dup ddn dnar dclr] b_adc
Auw dup upw dz_wide
Adw ddn dnw dz_wide
Aun dup upn dz_narrow
Adn ddn dnn dz_narrow
.model dz_wide d_buffer(rise_delay=230e-12 fall_delay=1e-12)
.model dz_narrow d_buffer(rise_delay=20e-12 fall_delay=1e-12)
Asu1 [upw ~dnar] uw b_and
Asu2 [upn dnar] un b_and
Asu3 [uw un] upd b_or
Asd1 [dnw ~dnar] dw b_and
Asd2 [dnn dnar] dn_ b_and
Asd3 [dw dn_] dnd b_or
Ag1 [dup upd] dupg b_and
Ag2 [ddn dnd] ddng b_and
Aone dclr one b_inv
Afu one dupg NULL dclr daup daupb b_dff
Afd one ddng NULL dclr dadn dadnb b_dff
Ada [dupg ddng daup dadn] [upg dng aup adn] b_dac
.ends dzd
