* bias: constant-gm reference with start-up, the bias lines ib_gm and ib_cp, and vmid (architecture
* sections 3 and 5; review R10). On from power-up while en is high (en is a power-down bit).
* Core (a beta multiplier): Nc1 (2 fins, diode) and Nc2 (8 fins, source resistor Rb) carry the same
* current through the PMOS mirror Pc1/Pc2, so Vgs1 = Vgs2 + I Rb and gm(Nc1) ~ 2(1 - 1/sqrt(4))/Rb = 1/Rb:
* the gm of every device biased from it, the gm cell's included, tracks 1/Rb, and Rb tracks the loop
* filter's Rz (both {R*rscale}), so gm*Rz holds over corners. Rb sets 10 uA in Nc1 at typical.
* Bias lines: a nmos_lvt l=20n nfin=2 at ib carries 10 uA (the convention): ib_gm and ib_cp are each a
* diode of that size fed 10 uA by its own PMOS copy, so the pump's and the gm cell's kicks stay apart.
* Start-up: while the core sits at zero current, ng is low, so Nsd is off, su rises through the weak Psu
* and Nsu pulls pg down; once current flows, Nsd (10 uA class) pulls su low and Nsu turns off.
* vmid: 0.44 vdd from a resistor divider, the control window's middle at every corner and from 0 to 105 C
* (design review H16), buffered by a PMOS-input amplifier (an NMOS pair at ~0.3 V leaves its tail no
* headroom) driving an NMOS source follower; the follower's pull-up is strong (96 slvt fins), its pull-down
* a 10 uA sink, so the Rz-Cz junction (Cz through the hold switch) charges in tens of ns. en low also
* turns the follower off and cuts the start-up's pull-up. Names: Npc1/Npc2 are the PMOS mirror Pc1/Pc2,
* Nsup is Psu.
.subckt bias vdd vss en ib_gm ib_cp vmid params: Rb=7.1k Rd=140k
* power-down: enb high turns the core and the start-up off
Nenbp enb en vdd vdd pmos_lvt l=20n nfin=1    $ static control, minimum size
Nenbn enb en vss vss nmos_lvt l=20n nfin=1    $ static control, minimum size
Npd1 pg en vdd vdd pmos_lvt l=20n nfin=1      $ en low: PMOS gates to vdd, no current
Npd2 ng enb vss vss nmos_lvt l=20n nfin=1     $ en low: NMOS gates to vss
Npd3 su enb vss vss nmos_lvt l=20n nfin=1     $ en low: start-up held off
* core
Nc1 ng ng vss vss nmos_lvt l=20n nfin=2       $ reference diode, the convention's device: 10 uA at ~0.335 V
Nc2 pg ng rs vss nmos_lvt l=20n nfin=8        $ 4x Nc1: Vgs1 - Vgs2 ~ 70 mV across Rb
Rc rs vss {Rb*rscale}                         $ tracks the loop filter's Rz over corners
Npc1 ng pg vdd vdd pmos_lvt l=20n nfin=2      $ mirror into Nc1; drain ~0.335 V, matched to Npc2's diode (~0.335 V)
Npc2 pg pg vdd vdd pmos_lvt l=20n nfin=2      $ PMOS diode of the core, 10 uA
* start-up
Nsup su ng sus vdd pmos_rvt l=20n nfin=1      $ weak pull-up: strong while ng is low, ~1 uA against Nsd once biased
Npd5 sus enb vdd vdd pmos_lvt l=20n nfin=1    $ en low: cuts Nsup, which would fight Npd3 (30 uA) with ng low
Nsd su ng vss vss nmos_lvt l=20n nfin=2       $ turns the start-up off once ng reaches ~0.3 V
Nsu pg su vss vss nmos_lvt l=20n nfin=1       $ start-up kick: pulls pg down while su is high
* bias lines
Npg ib_gm pg vdd vdd pmos_lvt l=20n nfin=2    $ 10 uA copy for the gm cell's line
Nbg ib_gm ib_gm vss vss nmos_lvt l=20n nfin=2 $ ib_gm diode: the convention's device
Npp ib_cp pg vdd vdd pmos_lvt l=20n nfin=2    $ 10 uA copy for the pump's line
Nbp ib_cp ib_cp vss vss nmos_lvt l=20n nfin=2 $ ib_cp diode: the convention's device
* vmid reference: 0.44 vdd
Rd1 vdd vr {0.56*Rd*rscale}                   $ 140 kOhm in all: 5 uA
Rd2 vr rdb {0.44*Rd*rscale}                   $ lower leg: vr = 0.44 vdd; vmid 11-15 mV below it (amplifier offset) is mid-window at every corner
Nrd rdb en vss vss nmos_lvt l=20n nfin=2      $ power-down switch; ~2 kOhm, 1 % of the leg
* amplifier: PMOS pair, inputs at ~0.3 V; vr on the diode side, vmid on the output side
Nat at pg vdd vdd pmos_lvt l=20n nfin=2       $ 10 uA tail from the core
Na1 ad vr at vdd pmos_slvt l=20n nfin=4       $ non-inverting input (diode side); slvt, 4 fins: Vsg ~0.2 V leaves the tail >= 0.15 V (ss, 0 C)
Na2 ag vmid at vdd pmos_slvt l=20n nfin=4     $ inverting input (output side), matched to Na1
Nal1 ad ad vss vss nmos_lvt l=20n nfin=2      $ mirror load, diode; ~0.29 V leaves the pair ~0.2 V of Vsd
Nal2 ag ad vss vss nmos_lvt l=20n nfin=2      $ mirror load, output: drives the follower gate ag
Npd4 ag enb vss vss nmos_lvt l=20n nfin=1     $ en low: follower off
Cc ag vss {50f*cscale}                        $ dominant pole at the amplifier output: phase margin >= 64 deg with or without the filter, every corner, 0-105 C
* follower
Nf vdd ag vmid vss nmos_slvt l=20n nfin=96    $ slvt, 96 fins: Vgs is bounded by the pair's Vsg (~0.2 V); the filter's z settles in 19 ns (tt), 35 ns (ss)
Nfs vmid ng vss vss nmos_lvt l=20n nfin=2     $ 10 uA sink
Cm vmid vss {0.2p*cscale}                     $ local decoupling: holds vmid against the hold switch's kick
Cw_enb enb vss {cwire}
Cw_pg pg vss {cwire}
Cw_ng ng vss {cwire}
Cw_rs rs vss {cwire}
Cw_su su vss {cwire}
Cw_sus sus vss {cwire}
Cw_ib_gm ib_gm vss {cwire}
Cw_ib_cp ib_cp vss {cwire}
Cw_vr vr vss {cwire}
Cw_rdb rdb vss {cwire}
Cw_at at vss {cwire}
Cw_ad ad vss {cwire}
Cw_ag ag vss {cwire}
Cw_vmid vmid vss {cwire}
.ends bias
