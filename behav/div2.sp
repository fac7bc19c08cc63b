* div2 (behavioural): a toggle flip-flop on ck's rising edge; rst high holds q low. Models: digital.inc.
.subckt div2 vdd vss ck rst q qb
Aad [ck rst] [dck drst] b_adc
Aff ~dq dck NULL drst dq dqb b_dff
Ada [dq dqb] [q qb] b_dac
.ends div2
