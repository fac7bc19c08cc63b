* pulser: the gate of the gm cell, a pulse of (2 + pw) unit delays after ref's rising (hold) edge
* (architecture sections 3 and 4), pw = 4*pw2 + 2*pw1 + pw0; none while en is low, none at ref's fall.
* The width is the delay of one isolation-stage inverter (x: pmos_lvt nfin=2 over nmos_lvt nfin=2) into
* 2 + pw units of gate load, a fixed part and 1, 2 and 4 units that the code switches onto x, so the width
* follows the corner as that inverter does. The path never changes length: every code's edges pass the
* same gates and no parity stage is needed. Start (s) and end (eb) leave the same front gate c;
* pul = s AND eb.
* A unit is the channel of an n and a p device held on (gates at the rails), not a capacitor x cscale
* (that spread K_d over the corners) nor a gate on the bank node (that upset the operating point); such
* devices draw "singular matrix" warnings during gmin stepping, and the operating point completes.
* The pulse starts about 53 ps after the hold edge, as before: K_d falls steeply with an earlier start,
* while the gm cell settles from tracking (doc/failures.md).
* en gates c: while en is low nothing after c switches; en rising while ref is high starts one pulse on
* the held samples, as a hold edge would.
.subckt pulser vdd vss ref en pw0 pw1 pw2 pul
* start delay: 1-fin inverters each loaded by a 6-fin one (the last 4 fins), about 34 ps at typical; the
* only load on ref, so ref's edge rate moves both edges alike
Nq1p q1 ref vdd vdd pmos_lvt l=20n nfin=1     $ 1 fin: slow into the 6-fin stage it drives (delay, not drive)
Nq1n q1 ref vss vss nmos_lvt l=20n nfin=1     $ as above
Nq2p q2 q1 vdd vdd pmos_lvt l=20n nfin=6      $ 6 fins: the load that sets the pair's delay
Nq2n q2 q1 vss vss nmos_lvt l=20n nfin=6      $ as above
Nq3p q3 q2 vdd vdd pmos_lvt l=20n nfin=1      $ as Nq1p
Nq3n q3 q2 vss vss nmos_lvt l=20n nfin=1      $ as Nq1n
Nq4p q4 q3 vdd vdd pmos_lvt l=20n nfin=6      $ as Nq2p
Nq4n q4 q3 vss vss nmos_lvt l=20n nfin=6      $ as Nq2n
Nq5p q5 q4 vdd vdd pmos_lvt l=20n nfin=1      $ as Nq1p
Nq5n q5 q4 vss vss nmos_lvt l=20n nfin=1      $ as Nq1n
Nq6p refd q5 vdd vdd pmos_lvt l=20n nfin=4    $ 4 fins: sets the start to the former pulser's 53 ps at typical (measured)
Nq6n refd q5 vss vss nmos_lvt l=20n nfin=4    $ as above
* front gate c = NOT(refd AND en)
Ncp1 c refd vdd vdd pmos_lvt l=20n nfin=2     $ NAND2 pull-up, unit size
Ncp2 c en vdd vdd pmos_lvt l=20n nfin=2       $ NAND2 pull-up, unit size
Ncn1 c refd h vss nmos_lvt l=20n nfin=4       $ 2-stack: 4 fins so the falling edge matches the unit's
Ncn2 h en vss vss nmos_lvt l=20n nfin=4       $ as above (en is static: lower in the stack)
* start: s rises one inverter after c falls
Nsp s c vdd vdd pmos_lvt l=20n nfin=4         $ 4 fins: drives the output NAND's input (10 fins)
Nsn s c vss vss nmos_lvt l=20n nfin=4         $ as above
* end: x, the isolation-stage inverter, charges the bank; eb restores its slow edge
Nxp x c vdd vdd pmos_lvt l=20n nfin=2         $ the isolation-stage inverter: the unit delay's device
Nxn x c vss vss nmos_lvt l=20n nfin=2         $ the isolation-stage inverter
Nep eb x vdd vdd pmos_lvt l=20n nfin=4        $ matched to Nsp: both NAND inputs see the same edge
Nen eb x vss vss nmos_lvt l=20n nfin=4        $ matched to Nsn
* fixed load on x: with x's own drains, eb's input and the pass gates' drains, code 0 is 2 units
Ncfn x vdd x vss nmos_lvt l=20n nfin=9      $ gate load, n half; 9 fins sets code 0 to 2 steps (measured, tt)
Ncfp x vss x vdd pmos_lvt l=20n nfin=9      $ gate load, p half: n and p together load the whole swing
* code inverters for the pass-gate controls
Ni0p pw0b pw0 vdd vdd pmos_lvt l=20n nfin=1   $ static control, minimum size
Ni0n pw0b pw0 vss vss nmos_lvt l=20n nfin=1   $ static control, minimum size
Ni1p pw1b pw1 vdd vdd pmos_lvt l=20n nfin=1   $ static control, minimum size
Ni1n pw1b pw1 vss vss nmos_lvt l=20n nfin=1   $ static control, minimum size
Ni2p pw2b pw2 vdd vdd pmos_lvt l=20n nfin=1   $ static control, minimum size
Ni2n pw2b pw2 vss vss nmos_lvt l=20n nfin=1   $ static control, minimum size
* bank switches: fins in proportion to the load, so each bit's switch lags x alike
Nw0n x pw0 k0 vss nmos_lvt l=20n nfin=2       $ 2 fins for 1 unit
Nw0p x pw0b k0 vdd pmos_lvt l=20n nfin=2      $ as above
Nw1n x pw1 k1 vss nmos_lvt l=20n nfin=4       $ 4 fins for 2 units
Nw1p x pw1b k1 vdd pmos_lvt l=20n nfin=4      $ as above
Nw2n x pw2 k2 vss nmos_lvt l=20n nfin=8       $ 8 fins for 4 units
Nw2p x pw2b k2 vdd pmos_lvt l=20n nfin=8      $ as above
* bank: a unit is 10 fins of n and 10 of p, about 6.6 ps at typical, the former pulser's step
Nc0n k0 vdd k0 vss nmos_lvt l=20n nfin=10    $ 1 unit, n half
Nc0p k0 vss k0 vdd pmos_lvt l=20n nfin=10    $ 1 unit, p half
Nc1n k1 vdd k1 vss nmos_lvt l=20n nfin=21    $ 2 units, +5 %: the delay grows a little less than the load (measured)
Nc1p k1 vss k1 vdd pmos_lvt l=20n nfin=21    $ as above
Nc2n k2 vdd k2 vss nmos_lvt l=20n nfin=44    $ 4 units, +10 %: as above
Nc2p k2 vss k2 vdd pmos_lvt l=20n nfin=44    $ as above
* pul = s AND eb: NAND2 and an inverter
Ngp1 pb s vdd vdd pmos_lvt l=20n nfin=4       $ 4 fins: pb rises fast at the end edge (drives 16 fins)
Ngp2 pb eb vdd vdd pmos_lvt l=20n nfin=4      $ as above
Ngn1 pb s g1 vss nmos_lvt l=20n nfin=6        $ 2-stack of 6 fins: pb falls as fast as it rises
Ngn2 g1 eb vss vss nmos_lvt l=20n nfin=6      $ as above
Nop pul pb vdd vdd pmos_lvt l=20n nfin=8      $ 8 fins: 2 fF (the gm cell's steering) in 8 ps 10-90 % at typical, so code 0 keeps its width
Non pul pb vss vss nmos_lvt l=20n nfin=8      $ as above
Cw_q1 q1 vss {cwire}
Cw_q2 q2 vss {cwire}
Cw_q3 q3 vss {cwire}
Cw_q4 q4 vss {cwire}
Cw_q5 q5 vss {cwire}
Cw_refd refd vss {cwire}
Cw_c c vss {cwire}
Cw_h h vss {cwire}
Cw_s s vss {cwire}
Cw_x x vss {cwire}
Cw_eb eb vss {cwire}
Cw_pw0b pw0b vss {cwire}
Cw_pw1b pw1b vss {cwire}
Cw_pw2b pw2b vss {cwire}
Cw_k0 k0 vss {cwire}
Cw_k1 k1 vss {cwire}
Cw_k2 k2 vss {cwire}
Cw_pb pb vss {cwire}
Cw_g1 g1 vss {cwire}
Cw_pul pul vss {cwire}
.ends pulser
