* div23 (behavioural): a 2/3 cell of a modular chain (Vaucher), as a three-state machine on fin's rising
* edge: S0 (fout high) -> S1 (fout low) -> S0, or S1 -> S2 (fout low, one cycle swallowed) -> S0 when modin
* and p are both high at the end of S1. modout = modin while in S1, one fin period long, so the cell before
* it in the chain swallows once per division cycle. rst high holds the cell in S1 with fout low.
* State bits: q = fout, x = the swallowed cycle. Models: digital.inc.
.subckt div23 vdd vss fin modin p rst fout modout
Aad [fin modin p rst] [dfin dmod dp drst] b_adc
Asw [dmod dp] sw b_and
As1 [~dq ~dx] s1 b_and
* q+ = (S1 and not sw) or S2 ; x+ = S1 and sw
Aq1 [s1 ~sw] qa b_and
Aq2 [qa dx] qn b_or
Ax1 [s1 sw] xn b_and
Affq qn dfin NULL drst dq dqb b_dff
Affx xn dfin NULL drst dx dxb b_dff
Amo [dmod s1] dmo b_and
Ada [dq dmo] [fout modout] b_dac
.ends div23
