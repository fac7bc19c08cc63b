* cp -- the frequency loop's charge pump: I_v into vctl and I_z into the filter's Rz-Cz junction z
* upg high sources both currents (vctl up: ring faster); dng high sinks both. ib is the bias line (an
* nmos_lvt l=20n nfin=2 at ib carries 10 uA at typical). Each current is a copy of one unit, the ~23 uA
* of a replica leg: I_v = mv units and I_z = mz units (architecture section 2, FLL speed: I_v Rz K_v >= 2e9 /s
* with K_v ~4.4 GHz/V, then a junction pump to damp it). mv and mz are the only retuning knobs: 3.5 and 18 give
* the 80 uA and 420 uA at which the model relocked within 200 ns at every corner on its synthetic tables
* (doc/relock.md).
* Bias: the replica leg (a 2-stack at ib and an on switch) sets the PMOS diode pg; a PMOS copy of it feeds
* the NMOS diode ng, so that the sinks too sit deep in weak inversion (ib's own level left them 10 % off by
* 0.12 V). Every mirror is a 4-stack (a longer channel in effect): at 0.7 V there is no room for a cascode.
* The switches sit at the rails, away from the outputs, so their edges couple less into vctl; each leg
* holds an on switch of each kind, so up matches dn. The source stacks stay biased on, so an idle output's
* leakage is its off switch's alone, across nearly the whole of vdd - vctl (or vctl).
* The switches are sram devices: with lvt ones the idle pump put 0.36 uA into the filter at ss (105 C),
* more than ten times what the detector can hold at lock; sram ones leak 28 nA there.
.subckt cp vdd vss upg dng ib vctl z params: mv=3.5 mz=18
* unit: replica leg, ib to the PMOS diode pg
Nrn0 pg ib rn1 vss nmos_lvt l=20n nfin=11            $ 2-stack of 11 fins at ib: ~23 uA, the unit of both ratios
Nrn1 rn1 ib rs vss nmos_lvt l=20n nfin=11            $ lower gate of the same stack
Nrsw rs vdd vss vss nmos_sram l=20n nfin=12          $ replica of an on sink switch (sram, as the switches)
Nrpa pg pg rp1 vdd pmos_lvt l=20n nfin=66          $ PMOS diode, 4-stack of 66 fins: deep weak inversion, the sources saturate from ~0.12 V
Nrpb rp1 pg rp2 vdd pmos_lvt l=20n nfin=66        $ next gate of the same 4-stack
Nrpc rp2 pg rp3 vdd pmos_lvt l=20n nfin=66        $ next gate of the same 4-stack
Nrpd rp3 pg rt vdd pmos_lvt l=20n nfin=66          $ next gate of the same 4-stack
Nrpw rt vss vdd vdd pmos_sram l=20n nfin=12          $ replica of an on source switch (sram, as the switches)
Cdp pg vdd {1p*cscale}                               $ holds pg when the switches close: the source stacks' gates coupled ~0.12 V into it and cut a 50 ps pulse's charge to a tenth
* PMOS copy of the unit into the NMOS diode ng
Ngpa ng pg gp1 vdd pmos_lvt l=20n nfin=66          $ 1:1 copy of the unit
Ngpb gp1 pg gp2 vdd pmos_lvt l=20n nfin=66        $ next gate of the same 4-stack
Ngpc gp2 pg gp3 vdd pmos_lvt l=20n nfin=66        $ next gate of the same 4-stack
Ngpd gp3 pg gt vdd pmos_lvt l=20n nfin=66          $ next gate of the same 4-stack
Ngpw gt vss vdd vdd pmos_sram l=20n nfin=12          $ replica of an on source switch
Ngna ng ng gn1 vss nmos_lvt l=20n nfin=88          $ NMOS diode, 4-stack of 88 fins: deep weak inversion, the sinks saturate from ~0.1 V
Ngnb gn1 ng gn2 vss nmos_lvt l=20n nfin=88        $ next gate of the same 4-stack
Ngnc gn2 ng gn3 vss nmos_lvt l=20n nfin=88        $ next gate of the same 4-stack
Ngnd gn3 ng gs vss nmos_lvt l=20n nfin=88          $ next gate of the same 4-stack
Ngsw gs vdd vss vss nmos_sram l=20n nfin=12          $ replica of an on sink switch
Cdn ng vss {1p*cscale}                               $ holds ng, as Cdp
* vctl: sink and source, mv units
Nsva vctl ng sv1 vss nmos_lvt l=20n nfin={88*mv}   $ sink: mv x the diode ng
Nsvb sv1 ng sv2 vss nmos_lvt l=20n nfin={88*mv}   $ next gate of the same 4-stack
Nsvc sv2 ng sv3 vss nmos_lvt l=20n nfin={88*mv}   $ next gate of the same 4-stack
Nsvd sv3 ng nsv vss nmos_lvt l=20n nfin={88*mv}    $ next gate of the same 4-stack
Nwv nsv dn vss vss nmos_sram l=20n nfin={12*mv}      $ switch, 12 fins a unit; sram: its off leakage is what the detector must hold at lock
Npva vctl pg pv1 vdd pmos_lvt l=20n nfin={66*mv}   $ source: mv x the diode pg
Npvb pv1 pg pv2 vdd pmos_lvt l=20n nfin={66*mv}   $ next gate of the same 4-stack
Npvc pv2 pg pv3 vdd pmos_lvt l=20n nfin={66*mv}   $ next gate of the same 4-stack
Npvd pv3 pg psv vdd pmos_lvt l=20n nfin={66*mv}    $ next gate of the same 4-stack
Nqv psv upb vdd vdd pmos_sram l=20n nfin={12*mv}     $ switch, as the sink's
* z: sink and source, mz units
Nsza z ng sz1 vss nmos_lvt l=20n nfin={88*mz}      $ sink: mz x the diode ng
Nszb sz1 ng sz2 vss nmos_lvt l=20n nfin={88*mz}   $ next gate of the same 4-stack
Nszc sz2 ng sz3 vss nmos_lvt l=20n nfin={88*mz}   $ next gate of the same 4-stack
Nszd sz3 ng nsz vss nmos_lvt l=20n nfin={88*mz}    $ next gate of the same 4-stack
Nwz nsz dn vss vss nmos_sram l=20n nfin={12*mz}      $ switch, as Nwv
Npza z pg pz1 vdd pmos_lvt l=20n nfin={66*mz}      $ source: mz x the diode pg
Npzb pz1 pg pz2 vdd pmos_lvt l=20n nfin={66*mz}   $ next gate of the same 4-stack
Npzc pz2 pg pz3 vdd pmos_lvt l=20n nfin={66*mz}   $ next gate of the same 4-stack
Npzd pz3 pg psz vdd pmos_lvt l=20n nfin={66*mz}    $ next gate of the same 4-stack
Nqz psz upb vdd vdd pmos_sram l=20n nfin={12*mz}     $ switch, as the sink's
* switch drivers: upg and dng see no more gate than the first pump's switches and inverter did
Nub upb upg vdd vdd pmos_lvt l=20n nfin=4            $ upg inverted for the PMOS switches: 4 fins drive their 96 fins
Nun upb upg vss vss nmos_lvt l=20n nfin=4            $ as above
Nd1p dnb dng vdd vdd pmos_lvt l=20n nfin=1           $ dng buffered in two stages, the first small (dn lags up by one stage)
Nd1n dnb dng vss vss nmos_lvt l=20n nfin=1           $ as above
Nd2p dn dnb vdd vdd pmos_lvt l=20n nfin=4            $ drives the NMOS switches, as Nub
Nd2n dn dnb vss vss nmos_lvt l=20n nfin=4            $ as above
Cw_rn1 rn1 vss {cwire}
Cw_rs rs vss {cwire}
Cw_rp1 rp1 vss {cwire}
Cw_rp2 rp2 vss {cwire}
Cw_rp3 rp3 vss {cwire}
Cw_pg pg vss {cwire}
Cw_rt rt vss {cwire}
Cw_gp1 gp1 vss {cwire}
Cw_gp2 gp2 vss {cwire}
Cw_gp3 gp3 vss {cwire}
Cw_gn1 gn1 vss {cwire}
Cw_gn2 gn2 vss {cwire}
Cw_gn3 gn3 vss {cwire}
Cw_gt gt vss {cwire}
Cw_ng ng vss {cwire}
Cw_gs gs vss {cwire}
Cw_sv1 sv1 vss {cwire}
Cw_sv2 sv2 vss {cwire}
Cw_sv3 sv3 vss {cwire}
Cw_pv1 pv1 vss {cwire}
Cw_pv2 pv2 vss {cwire}
Cw_pv3 pv3 vss {cwire}
Cw_nsv nsv vss {cwire}
Cw_psv psv vss {cwire}
Cw_sz1 sz1 vss {cwire}
Cw_sz2 sz2 vss {cwire}
Cw_sz3 sz3 vss {cwire}
Cw_pz1 pz1 vss {cwire}
Cw_pz2 pz2 vss {cwire}
Cw_pz3 pz3 vss {cwire}
Cw_nsz nsz vss {cwire}
Cw_psz psz vss {cwire}
Cw_upb upb vss {cwire}
Cw_dnb dnb vss {cwire}
Cw_dn dn vss {cwire}
Cw_vctl vctl vss {cwire}
Cw_z z vss {cwire}
.ends cp
