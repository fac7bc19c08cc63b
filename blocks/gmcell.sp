* gmcell: the detector's transconductor (architecture sections 3 and 4).
* An NMOS pair on the held voltages sp/sn, its tail mirrored from ib; each drain current is mirrored out,
* I1 (sp side) by a PMOS source and I2 (sn side) by a PMOS then an NMOS mirror as a sink, so the output
* node o carries (I1 - I2) fo/12: current flows INTO vctl when sp > sn (sp holds inverted p, so when the
* ring's p tap sits below n at ref's rising edge).
* Gain (review G4): fo, the fins of the two PMOS output copies against the diodes' 12, is the one ratio that
* sets gm. The first cell copied 1:1 (18 uA full scale); fo = 4 cuts gm and full scale 3x for a ring whose
* K_v is 3x the first one's (fo = 3 and 5 give 4x and 2.4x). The diodes, the pair and the tail are the
* first cell's, so the cell settles from tracking as before and K_d falls by the ratio alone.
* Output resistance: 0.20-0.50 V of control window leaves no room for cascodes at 0.7 V, so each mirror
* device is a stack of four l=20n gates of 12 fins, in weak inversion (saturated from ~0.1 V), with the
* diodes stacked alike so the mirrors match; the P and N outputs are matched where vctl equals the NMOS
* diode voltage nd (stacks of 2 and 3 gave windows of 0.26 and 0.32 V). The NMOS mirror carries I2 fo/12 on
* 4 fins, the first cell's current density, so it settles as fast as before.
* Steering: o goes to vctl through a transmission gate while pul is high and to the dummy node dm
* otherwise; dm is a self-biased inverter (gate on drain) at ~0.38 V, set so that the charge o carries
* into vctl (0.35 V) at the pulse's start cancels the switches' charge at the pulse's end (detector_zero.sp,
* with sp, sn held at 0.31 V as on the ring at lock). rvt devices: their level moves 16 mV from ss to ff
* where lvt moved 22 mV, and the charge moves about 0.4 aC per mV.
.subckt gmcell vdd vss sp sn pul ib vctl params: fo=4 nth=5 fh=4 fhn=6
Nt tail ib vss vss nmos_lvt l=20n nfin=4      $ 2x the 10 uA reference device: 20 uA tail
N1 d1 sp tail vss nmos_slvt l=20n nfin=8      $ slvt, 8 fins: weak inversion at 10 uA, gm ~ 175 uS at the held common mode (~0.25 V), where 4 fins gave 126 uS (tail in triode)
N2 d2 sn tail vss nmos_slvt l=20n nfin=8      $ matched to N1
Np1a d1 d1 x1_1 vdd pmos_lvt l=20n nfin=12   $ diode for I1: a 4-stack of 12 fins, matched to Npo (weak inversion: saturated from ~0.1 V)
Np1b x1_1 d1 x1_2 vdd pmos_lvt l=20n nfin=12   $ next gate of the same 4-stack (an l=80n device built of l=20n gates)
Np1c x1_2 d1 x1_3 vdd pmos_lvt l=20n nfin=12   $ next gate of the same 4-stack (an l=80n device built of l=20n gates)
Np1d x1_3 d1 vdd vdd pmos_lvt l=20n nfin=12   $ next gate of the same 4-stack (an l=80n device built of l=20n gates)
Np2a d2 d2 x2_1 vdd pmos_lvt l=20n nfin=12   $ diode for I2, as Np1
Np2b x2_1 d2 x2_2 vdd pmos_lvt l=20n nfin=12   $ next gate of the same 4-stack (an l=80n device built of l=20n gates)
Np2c x2_2 d2 x2_3 vdd pmos_lvt l=20n nfin=12   $ next gate of the same 4-stack (an l=80n device built of l=20n gates)
Np2d x2_3 d2 vdd vdd pmos_lvt l=20n nfin=12   $ next gate of the same 4-stack (an l=80n device built of l=20n gates)
Npoa o d1 y1_1 vdd pmos_lvt l=20n nfin={fo}  $ output source, fo/12 of I1: the gain ratio; 4-stack keeps it within 10 % up to vctl ~0.45 V
Npob y1_1 d1 y1_2 vdd pmos_lvt l=20n nfin={fo}   $ next gate of the same 4-stack (an l=80n device built of l=20n gates)
Npoc y1_2 d1 y1_3 vdd pmos_lvt l=20n nfin={fo}   $ next gate of the same 4-stack (an l=80n device built of l=20n gates)
Npod y1_3 d1 vdd vdd pmos_lvt l=20n nfin={fo}   $ next gate of the same 4-stack (an l=80n device built of l=20n gates)
Npma nd d2 y2_1 vdd pmos_lvt l=20n nfin={fo}  $ fo/12 of I2 into the NMOS diode, as Npo
Npmb y2_1 d2 y2_2 vdd pmos_lvt l=20n nfin={fo}   $ next gate of the same 4-stack (an l=80n device built of l=20n gates)
Npmc y2_2 d2 y2_3 vdd pmos_lvt l=20n nfin={fo}   $ next gate of the same 4-stack (an l=80n device built of l=20n gates)
Npmd y2_3 d2 vdd vdd pmos_lvt l=20n nfin={fo}   $ next gate of the same 4-stack (an l=80n device built of l=20n gates)
Nnda nd nd z2_1 vss nmos_lvt l=20n nfin=4    $ NMOS diode for I2 fo/12: 4-stack of 4 fins (the first cell's density at fo = 4)
Nndb z2_1 nd z2_2 vss nmos_lvt l=20n nfin=4   $ next gate of the same 4-stack (an l=80n device built of l=20n gates)
Nndc z2_2 nd z2_3 vss nmos_lvt l=20n nfin=4   $ next gate of the same 4-stack (an l=80n device built of l=20n gates)
Nndd z2_3 nd vss vss nmos_lvt l=20n nfin=4   $ next gate of the same 4-stack (an l=80n device built of l=20n gates)
Nnoa o nd z3_1 vss nmos_lvt l=20n nfin=4    $ output sink, 1:1 copy of the NMOS diode; 4-stack keeps it within 10 % down to vctl ~0.2 V
Nnob z3_1 nd z3_2 vss nmos_lvt l=20n nfin=4   $ next gate of the same 4-stack (an l=80n device built of l=20n gates)
Nnoc z3_2 nd z3_3 vss nmos_lvt l=20n nfin=4   $ next gate of the same 4-stack (an l=80n device built of l=20n gates)
Nnod z3_3 nd vss vss nmos_lvt l=20n nfin=4   $ next gate of the same 4-stack (an l=80n device built of l=20n gates)
* large-signal boost (review H17): a second pair, degenerated to about +-0.2 V, whose drain currents pass
* their diodes only beyond a threshold of 1.25 times their balanced 20 uA; at small inputs its diodes are off,
* so gm at zero input and the control window stay the main pair's. Its diode nodes are small (single
* devices at ~5 uA a fin) so that they turn off within the ~45 ps from the hold edge to the pulse.
Nt3 t3 ib vss vss nmos_lvt l=20n nfin=4      $ 20 uA a side: 2x the reference device
Nt4 t4 ib vss vss nmos_lvt l=20n nfin=4      $ matched to Nt3
N3 d3 sp t3 vss nmos_slvt l=20n nfin=8        $ as N1
N4 d4 sn t4 vss nmos_slvt l=20n nfin=8        $ as N2
Nra t3 vdd r_1 vss nmos_lvt l=20n nfin=1      $ degeneration: a 2-stack of 1-fin gates held on, ~+-0.2 V of input range at 20 uA
Nrb r_1 vdd t4 vss nmos_lvt l=20n nfin=1      $ next gate of the same 2-stack
Nbt bt ib vss vss nmos_lvt l=20n nfin=2       $ 10 uA for the threshold's PMOS diode
Npbt bt bt vdd vdd pmos_lvt l=20n nfin=2      $ threshold diode: 5 uA a fin
Npt3 d3 bt vdd vdd pmos_lvt l=20n nfin={nth}  $ threshold source, 5 nth uA: the first 1.25 x 20 uA of I3 never reach Np3
Npt4 d4 bt vdd vdd pmos_lvt l=20n nfin={nth}  $ as Npt3 for I4
Np3 d3 d3 vdd vdd pmos_rvt l=20n nfin=3       $ diode for I3 beyond the threshold; rvt: lvt leaked enough at 105 C to raise gm 7 % at ss
Np4 d4 d4 vdd vdd pmos_rvt l=20n nfin=3       $ as Np3 for I4
Np3o o d3 vdd vdd pmos_rvt l=20n nfin={fh}    $ boost source into o, fh/3 of the excess
Np4o nd d4 vdd vdd pmos_rvt l=20n nfin={fhn}  $ boost excess of I4 into the main NMOS diode, so Nno sinks it; fhn > fh: the early side gives less charge (sampled waveform)
* steering: make o -> vctl while pul, o -> dm otherwise
Npi pulb pul vdd vdd pmos_lvt l=20n nfin=2    $ local inverse of pul for the PMOS halves
Nni pulb pul vss vss nmos_lvt l=20n nfin=2    $ as above
Nsvn o pul vctl vss nmos_lvt l=20n nfin=1     $ transmission gate to vctl, 1 fin: half the first cell's injection for a third of its current
Nsvp o pulb vctl vdd pmos_lvt l=20n nfin=1    $ PMOS half: its injection opposes the NMOS half's
Nsdn o pulb dm vss nmos_lvt l=20n nfin=1      $ transmission gate to the dummy, the same size
Nsdp o pul dm vdd pmos_lvt l=20n nfin=1       $ as above
Ndmn dm dm vss vss nmos_rvt l=20n nfin=4      $ dummy: self-biased inverter
Ndmp dm dm vdd vdd pmos_rvt l=20n nfin=13     $ 13 fins over 4: dm 0.374/0.377/0.390 V (ss/tt/ff); lvt 9/4 (0.361-0.383 V) left -2.6 to -0.7 %
Cw_tail tail vss {cwire}
Cw_d1 d1 vss {cwire}
Cw_d2 d2 vss {cwire}
Cw_nd nd vss {cwire}
Cw_x1_1 x1_1 vss {cwire}
Cw_x1_2 x1_2 vss {cwire}
Cw_x1_3 x1_3 vss {cwire}
Cw_x2_1 x2_1 vss {cwire}
Cw_x2_2 x2_2 vss {cwire}
Cw_x2_3 x2_3 vss {cwire}
Cw_y1_1 y1_1 vss {cwire}
Cw_y1_2 y1_2 vss {cwire}
Cw_y1_3 y1_3 vss {cwire}
Cw_y2_1 y2_1 vss {cwire}
Cw_y2_2 y2_2 vss {cwire}
Cw_y2_3 y2_3 vss {cwire}
Cw_z2_1 z2_1 vss {cwire}
Cw_z2_2 z2_2 vss {cwire}
Cw_z2_3 z2_3 vss {cwire}
Cw_z3_1 z3_1 vss {cwire}
Cw_z3_2 z3_2 vss {cwire}
Cw_z3_3 z3_3 vss {cwire}
Cw_o o vss {cwire}
Cw_pulb pulb vss {cwire}
Cw_dm dm vss {cwire}
Cw_vctl vctl vss {cwire}
Cw_t3 t3 vss {cwire}
Cw_t4 t4 vss {cwire}
Cw_d3 d3 vss {cwire}
Cw_d4 d4 vss {cwire}
Cw_r_1 r_1 vss {cwire}
Cw_bt bt vss {cwire}
.ends gmcell
