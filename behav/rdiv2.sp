* rdiv2 (behavioural): the reference divide-by-2, a toggle flip-flop on ck's rising edge; rst high holds
* q low. Models: digital.inc.
.subckt rdiv2 vdd vss ck rst q
Aad [ck rst] [dck drst] b_adc
Aff ~dq dck NULL drst dq dqb b_dff
Ada [dq] [q] b_dac
.ends rdiv2
