* cp -- the frequency loop's charge pump: I_v into vctl and I_z into the filter's Rz-Cz junction z
* upg high sources both currents (vctl up: ring faster); dng high sinks both. ib is the bias line (an
* nmos_lvt l=20n nfin=2 at ib carries 10 uA at typical). Each current is a copy of one unit, the ~23 uA
* of a replica leg: I_v = mv units and I_z = mz units (architecture section 2, FLL speed).
* Current steering (review H11, H12): every mirror runs all the time, its current steered by a switch
* pair at its drain either into its output or into the dummy node dum, which a unity-gain buffer holds at
* z. The mirrors' stack nodes never move, so no charge is dumped when a pulse starts or ends, and an idle
* output sees only off switches whose gates are driven past their sources by vdd - vctl (or vctl).
* One buffer serves both outputs: z is the filter's slow node, and vctl returns to it within Rz Cp (1.4 ns)
* after a pulse, so at every switch-on the two agree within the idle current times Rz; following z spares
* the buffer vctl's pulse kicks. During a pulse the steered current leaves dum, so Cdum holds it and the
* buffer restores it to within 10-30 mV of z before the next comparison after a 500 ps pulse.
* Bias: the replica leg (a 2-stack at ib) sets the PMOS diode pg; a PMOS copy of it feeds the NMOS diode
* ng, so that the sinks too sit deep in weak inversion. Every mirror is a 4-stack (a longer channel in
* effect): at 0.7 V there is no room for a cascode.
* Static current about (mv + mz + 4.5) units from vdd: the steered currents flow from the sources through
* dum into the sinks.
* mv and mz: sized on the charge against lead through pfd, dzd and cp (doc/relock.md); that charge rises
* steeply just beyond the narrow window, so the junction's share is 0.22 of its old 18 units. mv = 3 (was
* 3.5): with the detector's curves at the loop's band and the trim made from them, 3.5 relocked in 230 ns at
* ff (N = 20); 3 gives 174-186 ns at every corner, and at most 198 ns with either current 10 % off.
.subckt cp vdd vss upg dng ib vctl z params: mv=3 mz=4
* unit: replica leg, ib to the PMOS diode pg
Nrn0 pg ib rn1 vss nmos_lvt l=20n nfin=9             $ 2-stack of 9 fins at ib: ~23 uA, the unit of both ratios
Nrn1 rn1 ib vss vss nmos_lvt l=20n nfin=9            $ lower gate of the same stack
Nrpa pg pg rp1 vdd pmos_lvt l=20n nfin=66            $ PMOS diode, 4-stack of 66 fins: deep weak inversion, the sources saturate from ~0.12 V
Nrpb rp1 pg rp2 vdd pmos_lvt l=20n nfin=66           $ next gate of the same 4-stack
Nrpc rp2 pg rp3 vdd pmos_lvt l=20n nfin=66           $ next gate of the same 4-stack
Nrpd rp3 pg vdd vdd pmos_lvt l=20n nfin=66           $ next gate of the same 4-stack
Cdp pg vdd {1p*cscale}                               $ holds pg against the switch gates' coupling
* PMOS copy of the unit into the NMOS diode ng
Ngpa ng pg gp1 vdd pmos_lvt l=20n nfin=66            $ 1:1 copy of the unit
Ngpb gp1 pg gp2 vdd pmos_lvt l=20n nfin=66           $ next gate of the same 4-stack
Ngpc gp2 pg gp3 vdd pmos_lvt l=20n nfin=66           $ next gate of the same 4-stack
Ngpd gp3 pg vdd vdd pmos_lvt l=20n nfin=66           $ next gate of the same 4-stack
Ngna ng ng gn1 vss nmos_lvt l=20n nfin=88            $ NMOS diode, 4-stack of 88 fins: deep weak inversion, the sinks saturate from ~0.1 V
Ngnb gn1 ng gn2 vss nmos_lvt l=20n nfin=88           $ next gate of the same 4-stack
Ngnc gn2 ng gn3 vss nmos_lvt l=20n nfin=88           $ next gate of the same 4-stack
Ngnd gn3 ng vss vss nmos_lvt l=20n nfin=88           $ next gate of the same 4-stack
Cdn ng vss {1p*cscale}                               $ holds ng, as Cdp
* vctl: source and sink, mv units, each steered at its drain
Npva pv pg pv1 vdd pmos_lvt l=20n nfin={66*mv}       $ source: mv x the diode pg
Npvb pv1 pg pv2 vdd pmos_lvt l=20n nfin={66*mv}      $ next gate of the same 4-stack
Npvc pv2 pg pv3 vdd pmos_lvt l=20n nfin={66*mv}      $ next gate of the same 4-stack
Npvd pv3 pg vdd vdd pmos_lvt l=20n nfin={66*mv}      $ next gate of the same 4-stack
Nqvo vctl upo pv vdd pmos_lvt l=20n nfin={4*mv}      $ to vctl while up, 4 fins a unit: the source holds 10 % to 0.475 V at ss (6 fins slowed short pulses)
Nqvd dum upd pv vdd pmos_lvt l=20n nfin={4*mv}       $ to dum otherwise, matched to Nqvo so pv stays put
Nsva nv ng sv1 vss nmos_lvt l=20n nfin={88*mv}       $ sink: mv x the diode ng
Nsvb sv1 ng sv2 vss nmos_lvt l=20n nfin={88*mv}      $ next gate of the same 4-stack
Nsvc sv2 ng sv3 vss nmos_lvt l=20n nfin={88*mv}      $ next gate of the same 4-stack
Nsvd sv3 ng vss vss nmos_lvt l=20n nfin={88*mv}      $ next gate of the same 4-stack
Nwvo vctl dno nv vss nmos_lvt l=20n nfin={3*mv}      $ from vctl while dn, 3 fins a unit: the sink holds 10 % down to 0.155 V at ss
Nwvd dum dnd nv vss nmos_lvt l=20n nfin={3*mv}       $ from dum otherwise, matched to Nwvo
* z: source and sink, mz units, as vctl's
Npza pz pg pz1 vdd pmos_lvt l=20n nfin={66*mz}       $ source: mz x the diode pg
Npzb pz1 pg pz2 vdd pmos_lvt l=20n nfin={66*mz}      $ next gate of the same 4-stack
Npzc pz2 pg pz3 vdd pmos_lvt l=20n nfin={66*mz}      $ next gate of the same 4-stack
Npzd pz3 pg vdd vdd pmos_lvt l=20n nfin={66*mz}      $ next gate of the same 4-stack
Nqzo z upo pz vdd pmos_lvt l=20n nfin={4*mz}         $ as Nqvo
Nqzd dum upd pz vdd pmos_lvt l=20n nfin={4*mz}       $ as Nqvd
Nsza nz ng sz1 vss nmos_lvt l=20n nfin={88*mz}       $ sink: mz x the diode ng
Nszb sz1 ng sz2 vss nmos_lvt l=20n nfin={88*mz}      $ next gate of the same 4-stack
Nszc sz2 ng sz3 vss nmos_lvt l=20n nfin={88*mz}      $ next gate of the same 4-stack
Nszd sz3 ng vss vss nmos_lvt l=20n nfin={88*mz}      $ next gate of the same 4-stack
Nwzo z dno nz vss nmos_lvt l=20n nfin={3*mz}         $ as Nwvo
Nwzd dum dnd nz vss nmos_lvt l=20n nfin={3*mz}       $ as Nwvd
* dummy buffer: PMOS pair (z sits low in the supply), NMOS mirror load, NMOS sink stage with a PMOS source
Nbt bt pg vdd vdd pmos_lvt l=20n nfin=4              $ tail, one gate at pg: ~6 uA, and only ~0.1 V of headroom needed at the window's top
Nba ba dum bt vdd pmos_slvt l=20n nfin=4             $ inverting input (diode side); slvt: Vsg ~0.2 V keeps the tail saturated
Nbb bo z bt vdd pmos_slvt l=20n nfin=4               $ non-inverting input, matched to Nba
Nbla ba ba vss vss nmos_lvt l=20n nfin=2             $ mirror load, diode
Nblb bo ba vss vss nmos_lvt l=20n nfin=2             $ mirror load, output
Cbc bo dum {0.25p*cscale}                            $ Miller: splits the poles, since dum sees only current sources; 0.5 pF to vss left it ringing 40 mV for 16 ns after a 500 ps pulse
Nbs dum pg vdd vdd pmos_lvt l=20n nfin=33            $ output source, ~2 units: covers the idle up/dn mismatch and refills dum after an up pulse
Nbn dum bo vss vss nmos_lvt l=20n nfin=24            $ output sink, set by the loop; sized so that bo sits near ba at the idle mismatch (low offset)
Cdum dum vss {1p*cscale}                             $ holds dum while a pulse takes the steered current: ~25 mV for 50 ps at 494 uA
* switch drivers: upg and dng see the same gate as the first pump's inverters did
Nu1p u1 upg vdd vdd pmos_rvt l=20n nfin=4            $ upg's only load, 4 fins as before; rvt over slvt puts the trip point low
Nu1n u1 upg vss vss nmos_slvt l=20n nfin=4           $ so that the detector's shortest flagged pulses (runts) also move charge
Nu2p upd u1 vdd vdd pmos_lvt l=20n nfin=16           $ high while up: dummy switches off; 16 fins drive their 4(mv+mz) fins
Nu2n upd u1 vss vss nmos_lvt l=20n nfin=16           $ as above
Nu3p upo upd vdd vdd pmos_lvt l=20n nfin=16          $ low while up: output switches on
Nu3n upo upd vss vss nmos_lvt l=20n nfin=16          $ as above
Nd1p d1 dng vdd vdd pmos_rvt l=20n nfin=1            $ dng's only load, 1 fin as before; skewed as Nu1p
Nd1n d1 dng vss vss nmos_slvt l=20n nfin=1           $ as Nu1n
Nd2p d2 d1 vdd vdd pmos_lvt l=20n nfin=4             $ taper 1:4:16
Nd2n d2 d1 vss vss nmos_lvt l=20n nfin=4             $ as above
Nd3p dnd d2 vdd vdd pmos_lvt l=20n nfin=16           $ low while dn: dummy switches off
Nd3n dnd d2 vss vss nmos_lvt l=20n nfin=16           $ as above
Nd4p dno dnd vdd vdd pmos_lvt l=20n nfin=16          $ high while dn: output switches on
Nd4n dno dnd vss vss nmos_lvt l=20n nfin=16          $ as above
Cw_rn1 rn1 vss {cwire}
Cw_rp1 rp1 vss {cwire}
Cw_rp2 rp2 vss {cwire}
Cw_rp3 rp3 vss {cwire}
Cw_pg pg vss {cwire}
Cw_gp1 gp1 vss {cwire}
Cw_gp2 gp2 vss {cwire}
Cw_gp3 gp3 vss {cwire}
Cw_gn1 gn1 vss {cwire}
Cw_gn2 gn2 vss {cwire}
Cw_gn3 gn3 vss {cwire}
Cw_ng ng vss {cwire}
Cw_pv pv vss {cwire}
Cw_pv1 pv1 vss {cwire}
Cw_pv2 pv2 vss {cwire}
Cw_pv3 pv3 vss {cwire}
Cw_nv nv vss {cwire}
Cw_sv1 sv1 vss {cwire}
Cw_sv2 sv2 vss {cwire}
Cw_sv3 sv3 vss {cwire}
Cw_pz pz vss {cwire}
Cw_pz1 pz1 vss {cwire}
Cw_pz2 pz2 vss {cwire}
Cw_pz3 pz3 vss {cwire}
Cw_nz nz vss {cwire}
Cw_sz1 sz1 vss {cwire}
Cw_sz2 sz2 vss {cwire}
Cw_sz3 sz3 vss {cwire}
Cw_dum dum vss {cwire}
Cw_bt bt vss {cwire}
Cw_ba ba vss {cwire}
Cw_bo bo vss {cwire}
Cw_u1 u1 vss {cwire}
Cw_upd upd vss {cwire}
Cw_upo upo vss {cwire}
Cw_d1 d1 vss {cwire}
Cw_d2 d2 vss {cwire}
Cw_dnd dnd vss {cwire}
Cw_dno dno vss {cwire}
Cw_vctl vctl vss {cwire}
Cw_z z vss {cwire}
.ends cp
