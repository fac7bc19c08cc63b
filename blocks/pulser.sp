* pulser: the gate of the gm cell, a pulse of (2 + pw) unit inverter delays after ref's rising (hold) edge
* (architecture sections 3 and 4), pw = 4*pw2 + 2*pw1 + pw0. No pulse while en is low; none at ref's
* falling edge.
* The unit delay is the sampler's isolation inverter (pmos_lvt nfin=2 over nmos_lvt nfin=2), so the pulse
* width and the sampled slope follow the same devices over corners, and K_d ~ gm * slope * width holds.
* A pulse of either parity of width needs the end edge with the opposite polarity to the start edge at
* any tap: the delay line is pseudo-differential, two rails a and b of unit inverters, with half-size
* cross-coupled keepers at each tap holding a_k and b_k complementary and aligned. The start is a2
* (rising at ref's rise); the end is the falling rail at tap 2 + w (w = 2 + pw): b4 a5 b6 a7 b8 a9 b10 a11,
* picked by a tree of transmission gates. The start passes three always-on transmission gates, matched
* to the tree; every tap used is first buffered by a unit inverter, and one more restores each edge
* after the tree; pul = s AND e AND en.
* At ref's falling edge s falls before e rises, so s and e are never high together: no second pulse.
.subckt pulser vdd vss ref en pw0 pw1 pw2 pul
* splitter: a0 follows ref through a transmission gate, b0 is ref inverted; the keepers align them
Nsan a0 vdd ref vss nmos_lvt l=20n nfin=1     $ always-on pass, 1 fin: about as slow as the unit inverter beside it
Nsap a0 vss ref vdd pmos_lvt l=20n nfin=1     $ always-on pass, 1 fin
Nka0p a0 b0 vdd vdd pmos_lvt l=20n nfin=1     $ keeper, half the unit: starts aligning a0 with b0
Nka0n a0 b0 vss vss nmos_lvt l=20n nfin=1     $ keeper, half the unit
Nkb0p b0 a0 vdd vdd pmos_lvt l=20n nfin=1     $ keeper, half the unit
Nkb0n b0 a0 vss vss nmos_lvt l=20n nfin=1     $ keeper, half the unit
Nsbp b0 ref vdd vdd pmos_lvt l=20n nfin=2     $ unit inverter
Nsbn b0 ref vss vss nmos_lvt l=20n nfin=2     $ unit inverter
Na1p a1 a0 vdd vdd pmos_lvt l=20n nfin=2   $ unit delay: the isolation-stage inverter
Na1n a1 a0 vss vss nmos_lvt l=20n nfin=2   $ unit delay: the isolation-stage inverter
Nb1p b1 b0 vdd vdd pmos_lvt l=20n nfin=2   $ complementary rail, the same inverter
Nb1n b1 b0 vss vss nmos_lvt l=20n nfin=2   $ complementary rail, the same inverter
Nka1p a1 b1 vdd vdd pmos_lvt l=20n nfin=1   $ keeper, half the unit: holds a1 complementary to b1
Nka1n a1 b1 vss vss nmos_lvt l=20n nfin=1   $ keeper, half the unit
Nkb1p b1 a1 vdd vdd pmos_lvt l=20n nfin=1   $ keeper, half the unit
Nkb1n b1 a1 vss vss nmos_lvt l=20n nfin=1   $ keeper, half the unit
Na2p a2 a1 vdd vdd pmos_lvt l=20n nfin=2   $ unit delay: the isolation-stage inverter
Na2n a2 a1 vss vss nmos_lvt l=20n nfin=2   $ unit delay: the isolation-stage inverter
Nb2p b2 b1 vdd vdd pmos_lvt l=20n nfin=2   $ complementary rail, the same inverter
Nb2n b2 b1 vss vss nmos_lvt l=20n nfin=2   $ complementary rail, the same inverter
Nka2p a2 b2 vdd vdd pmos_lvt l=20n nfin=1   $ keeper, half the unit: holds a2 complementary to b2
Nka2n a2 b2 vss vss nmos_lvt l=20n nfin=1   $ keeper, half the unit
Nkb2p b2 a2 vdd vdd pmos_lvt l=20n nfin=1   $ keeper, half the unit
Nkb2n b2 a2 vss vss nmos_lvt l=20n nfin=1   $ keeper, half the unit
Na3p a3 a2 vdd vdd pmos_lvt l=20n nfin=2   $ unit delay: the isolation-stage inverter
Na3n a3 a2 vss vss nmos_lvt l=20n nfin=2   $ unit delay: the isolation-stage inverter
Nb3p b3 b2 vdd vdd pmos_lvt l=20n nfin=2   $ complementary rail, the same inverter
Nb3n b3 b2 vss vss nmos_lvt l=20n nfin=2   $ complementary rail, the same inverter
Nka3p a3 b3 vdd vdd pmos_lvt l=20n nfin=1   $ keeper, half the unit: holds a3 complementary to b3
Nka3n a3 b3 vss vss nmos_lvt l=20n nfin=1   $ keeper, half the unit
Nkb3p b3 a3 vdd vdd pmos_lvt l=20n nfin=1   $ keeper, half the unit
Nkb3n b3 a3 vss vss nmos_lvt l=20n nfin=1   $ keeper, half the unit
Na4p a4 a3 vdd vdd pmos_lvt l=20n nfin=2   $ unit delay: the isolation-stage inverter
Na4n a4 a3 vss vss nmos_lvt l=20n nfin=2   $ unit delay: the isolation-stage inverter
Nb4p b4 b3 vdd vdd pmos_lvt l=20n nfin=2   $ complementary rail, the same inverter
Nb4n b4 b3 vss vss nmos_lvt l=20n nfin=2   $ complementary rail, the same inverter
Nka4p a4 b4 vdd vdd pmos_lvt l=20n nfin=1   $ keeper, half the unit: holds a4 complementary to b4
Nka4n a4 b4 vss vss nmos_lvt l=20n nfin=1   $ keeper, half the unit
Nkb4p b4 a4 vdd vdd pmos_lvt l=20n nfin=1   $ keeper, half the unit
Nkb4n b4 a4 vss vss nmos_lvt l=20n nfin=1   $ keeper, half the unit
Na5p a5 a4 vdd vdd pmos_lvt l=20n nfin=2   $ unit delay: the isolation-stage inverter
Na5n a5 a4 vss vss nmos_lvt l=20n nfin=2   $ unit delay: the isolation-stage inverter
Nb5p b5 b4 vdd vdd pmos_lvt l=20n nfin=2   $ complementary rail, the same inverter
Nb5n b5 b4 vss vss nmos_lvt l=20n nfin=2   $ complementary rail, the same inverter
Nka5p a5 b5 vdd vdd pmos_lvt l=20n nfin=1   $ keeper, half the unit: holds a5 complementary to b5
Nka5n a5 b5 vss vss nmos_lvt l=20n nfin=1   $ keeper, half the unit
Nkb5p b5 a5 vdd vdd pmos_lvt l=20n nfin=1   $ keeper, half the unit
Nkb5n b5 a5 vss vss nmos_lvt l=20n nfin=1   $ keeper, half the unit
Na6p a6 a5 vdd vdd pmos_lvt l=20n nfin=2   $ unit delay: the isolation-stage inverter
Na6n a6 a5 vss vss nmos_lvt l=20n nfin=2   $ unit delay: the isolation-stage inverter
Nb6p b6 b5 vdd vdd pmos_lvt l=20n nfin=2   $ complementary rail, the same inverter
Nb6n b6 b5 vss vss nmos_lvt l=20n nfin=2   $ complementary rail, the same inverter
Nka6p a6 b6 vdd vdd pmos_lvt l=20n nfin=1   $ keeper, half the unit: holds a6 complementary to b6
Nka6n a6 b6 vss vss nmos_lvt l=20n nfin=1   $ keeper, half the unit
Nkb6p b6 a6 vdd vdd pmos_lvt l=20n nfin=1   $ keeper, half the unit
Nkb6n b6 a6 vss vss nmos_lvt l=20n nfin=1   $ keeper, half the unit
Na7p a7 a6 vdd vdd pmos_lvt l=20n nfin=2   $ unit delay: the isolation-stage inverter
Na7n a7 a6 vss vss nmos_lvt l=20n nfin=2   $ unit delay: the isolation-stage inverter
Nb7p b7 b6 vdd vdd pmos_lvt l=20n nfin=2   $ complementary rail, the same inverter
Nb7n b7 b6 vss vss nmos_lvt l=20n nfin=2   $ complementary rail, the same inverter
Nka7p a7 b7 vdd vdd pmos_lvt l=20n nfin=1   $ keeper, half the unit: holds a7 complementary to b7
Nka7n a7 b7 vss vss nmos_lvt l=20n nfin=1   $ keeper, half the unit
Nkb7p b7 a7 vdd vdd pmos_lvt l=20n nfin=1   $ keeper, half the unit
Nkb7n b7 a7 vss vss nmos_lvt l=20n nfin=1   $ keeper, half the unit
Na8p a8 a7 vdd vdd pmos_lvt l=20n nfin=2   $ unit delay: the isolation-stage inverter
Na8n a8 a7 vss vss nmos_lvt l=20n nfin=2   $ unit delay: the isolation-stage inverter
Nb8p b8 b7 vdd vdd pmos_lvt l=20n nfin=2   $ complementary rail, the same inverter
Nb8n b8 b7 vss vss nmos_lvt l=20n nfin=2   $ complementary rail, the same inverter
Nka8p a8 b8 vdd vdd pmos_lvt l=20n nfin=1   $ keeper, half the unit: holds a8 complementary to b8
Nka8n a8 b8 vss vss nmos_lvt l=20n nfin=1   $ keeper, half the unit
Nkb8p b8 a8 vdd vdd pmos_lvt l=20n nfin=1   $ keeper, half the unit
Nkb8n b8 a8 vss vss nmos_lvt l=20n nfin=1   $ keeper, half the unit
Na9p a9 a8 vdd vdd pmos_lvt l=20n nfin=2   $ unit delay: the isolation-stage inverter
Na9n a9 a8 vss vss nmos_lvt l=20n nfin=2   $ unit delay: the isolation-stage inverter
Nb9p b9 b8 vdd vdd pmos_lvt l=20n nfin=2   $ complementary rail, the same inverter
Nb9n b9 b8 vss vss nmos_lvt l=20n nfin=2   $ complementary rail, the same inverter
Nka9p a9 b9 vdd vdd pmos_lvt l=20n nfin=1   $ keeper, half the unit: holds a9 complementary to b9
Nka9n a9 b9 vss vss nmos_lvt l=20n nfin=1   $ keeper, half the unit
Nkb9p b9 a9 vdd vdd pmos_lvt l=20n nfin=1   $ keeper, half the unit
Nkb9n b9 a9 vss vss nmos_lvt l=20n nfin=1   $ keeper, half the unit
Na10p a10 a9 vdd vdd pmos_lvt l=20n nfin=2   $ unit delay: the isolation-stage inverter
Na10n a10 a9 vss vss nmos_lvt l=20n nfin=2   $ unit delay: the isolation-stage inverter
Nb10p b10 b9 vdd vdd pmos_lvt l=20n nfin=2   $ complementary rail, the same inverter
Nb10n b10 b9 vss vss nmos_lvt l=20n nfin=2   $ complementary rail, the same inverter
Nka10p a10 b10 vdd vdd pmos_lvt l=20n nfin=1   $ keeper, half the unit: holds a10 complementary to b10
Nka10n a10 b10 vss vss nmos_lvt l=20n nfin=1   $ keeper, half the unit
Nkb10p b10 a10 vdd vdd pmos_lvt l=20n nfin=1   $ keeper, half the unit
Nkb10n b10 a10 vss vss nmos_lvt l=20n nfin=1   $ keeper, half the unit
Na11p a11 a10 vdd vdd pmos_lvt l=20n nfin=2   $ unit delay: the isolation-stage inverter
Na11n a11 a10 vss vss nmos_lvt l=20n nfin=2   $ unit delay: the isolation-stage inverter
Nb11p b11 b10 vdd vdd pmos_lvt l=20n nfin=2   $ complementary rail, the same inverter
Nb11n b11 b10 vss vss nmos_lvt l=20n nfin=2   $ complementary rail, the same inverter
Nka11p a11 b11 vdd vdd pmos_lvt l=20n nfin=1   $ keeper, half the unit: holds a11 complementary to b11
Nka11n a11 b11 vss vss nmos_lvt l=20n nfin=1   $ keeper, half the unit
Nkb11p b11 a11 vdd vdd pmos_lvt l=20n nfin=1   $ keeper, half the unit
Nkb11n b11 a11 vss vss nmos_lvt l=20n nfin=1   $ keeper, half the unit
Na12p a12 a11 vdd vdd pmos_lvt l=20n nfin=2  $ end load: a11 and b11 see the same load as every other tap
Na12n a12 a11 vss vss nmos_lvt l=20n nfin=2  $ end load
Nb12p b12 b11 vdd vdd pmos_lvt l=20n nfin=2  $ end load
Nb12n b12 b11 vss vss nmos_lvt l=20n nfin=2  $ end load
* tap buffers: every used tap drives one unit inverter, never the tree itself, so a tap's edge does not
* depend on the code; one tap of each pair (a_t, b_t) is buffered for t = 2..11 (b3 gets a dummy, so
* each rail carries five buffers)
Nta2p xa2 a2 vdd vdd pmos_lvt l=20n nfin=2   $ unit inverter: tap buffer
Nta2n xa2 a2 vss vss nmos_lvt l=20n nfin=2   $ unit inverter: tap buffer
Ntb3p xb3 b3 vdd vdd pmos_lvt l=20n nfin=2   $ unit inverter: tap buffer
Ntb3n xb3 b3 vss vss nmos_lvt l=20n nfin=2   $ unit inverter: tap buffer
Ntb4p xb4 b4 vdd vdd pmos_lvt l=20n nfin=2   $ unit inverter: tap buffer
Ntb4n xb4 b4 vss vss nmos_lvt l=20n nfin=2   $ unit inverter: tap buffer
Nta5p xa5 a5 vdd vdd pmos_lvt l=20n nfin=2   $ unit inverter: tap buffer
Nta5n xa5 a5 vss vss nmos_lvt l=20n nfin=2   $ unit inverter: tap buffer
Ntb6p xb6 b6 vdd vdd pmos_lvt l=20n nfin=2   $ unit inverter: tap buffer
Ntb6n xb6 b6 vss vss nmos_lvt l=20n nfin=2   $ unit inverter: tap buffer
Nta7p xa7 a7 vdd vdd pmos_lvt l=20n nfin=2   $ unit inverter: tap buffer
Nta7n xa7 a7 vss vss nmos_lvt l=20n nfin=2   $ unit inverter: tap buffer
Ntb8p xb8 b8 vdd vdd pmos_lvt l=20n nfin=2   $ unit inverter: tap buffer
Ntb8n xb8 b8 vss vss nmos_lvt l=20n nfin=2   $ unit inverter: tap buffer
Nta9p xa9 a9 vdd vdd pmos_lvt l=20n nfin=2   $ unit inverter: tap buffer
Nta9n xa9 a9 vss vss nmos_lvt l=20n nfin=2   $ unit inverter: tap buffer
Ntb10p xb10 b10 vdd vdd pmos_lvt l=20n nfin=2   $ unit inverter: tap buffer
Ntb10n xb10 b10 vss vss nmos_lvt l=20n nfin=2   $ unit inverter: tap buffer
Nta11p xa11 a11 vdd vdd pmos_lvt l=20n nfin=2   $ unit inverter: tap buffer
Nta11n xa11 a11 vss vss nmos_lvt l=20n nfin=2   $ unit inverter: tap buffer
* code inverters for the transmission-gate controls
Ni0p pw0b pw0 vdd vdd pmos_lvt l=20n nfin=1   $ static control, minimum size
Ni0n pw0b pw0 vss vss nmos_lvt l=20n nfin=1   $ static control, minimum size
Ni1p pw1b pw1 vdd vdd pmos_lvt l=20n nfin=1   $ static control, minimum size
Ni1n pw1b pw1 vss vss nmos_lvt l=20n nfin=1   $ static control, minimum size
Ni2p pw2b pw2 vdd vdd pmos_lvt l=20n nfin=1   $ static control, minimum size
Ni2n pw2b pw2 vss vss nmos_lvt l=20n nfin=1   $ static control, minimum size
* level 1 (pw0): odd w from rail a, even w from rail b
Nm0an xa5 pw0 m0 vss nmos_lvt l=20n nfin=4     $ rail a: 4 fins, ~1 ps faster than rail b's 2, evens out the odd and even codes' steps (measured, tt)
Nm0ap xa5 pw0b m0 vdd pmos_lvt l=20n nfin=4     $ rail a: 4 fins, ~1 ps faster than rail b's 2, evens out the odd and even codes' steps (measured, tt)
Nm0bn xb4 pw0b m0 vss nmos_lvt l=20n nfin=2    $ rail b: 2 fins
Nm0bp xb4 pw0 m0 vdd pmos_lvt l=20n nfin=2    $ rail b: 2 fins
Nm1an xa7 pw0 m1 vss nmos_lvt l=20n nfin=4     $ rail a: 4 fins, ~1 ps faster than rail b's 2, evens out the odd and even codes' steps (measured, tt)
Nm1ap xa7 pw0b m1 vdd pmos_lvt l=20n nfin=4     $ rail a: 4 fins, ~1 ps faster than rail b's 2, evens out the odd and even codes' steps (measured, tt)
Nm1bn xb6 pw0b m1 vss nmos_lvt l=20n nfin=2    $ rail b: 2 fins
Nm1bp xb6 pw0 m1 vdd pmos_lvt l=20n nfin=2    $ rail b: 2 fins
Nm2an xa9 pw0 m2 vss nmos_lvt l=20n nfin=4     $ rail a: 4 fins, ~1 ps faster than rail b's 2, evens out the odd and even codes' steps (measured, tt)
Nm2ap xa9 pw0b m2 vdd pmos_lvt l=20n nfin=4     $ rail a: 4 fins, ~1 ps faster than rail b's 2, evens out the odd and even codes' steps (measured, tt)
Nm2bn xb8 pw0b m2 vss nmos_lvt l=20n nfin=2    $ rail b: 2 fins
Nm2bp xb8 pw0 m2 vdd pmos_lvt l=20n nfin=2    $ rail b: 2 fins
Nm3an xa11 pw0 m3 vss nmos_lvt l=20n nfin=4     $ rail a: 4 fins, ~1 ps faster than rail b's 2, evens out the odd and even codes' steps (measured, tt)
Nm3ap xa11 pw0b m3 vdd pmos_lvt l=20n nfin=4     $ rail a: 4 fins, ~1 ps faster than rail b's 2, evens out the odd and even codes' steps (measured, tt)
Nm3bn xb10 pw0b m3 vss nmos_lvt l=20n nfin=2    $ rail b: 2 fins
Nm3bp xb10 pw0 m3 vdd pmos_lvt l=20n nfin=2    $ rail b: 2 fins
* level 2 (pw1)
Nm4an m1 pw1 m4 vss nmos_lvt l=20n nfin=2    $ 2 fins, as every tree gate past level 1
Nm4ap m1 pw1b m4 vdd pmos_lvt l=20n nfin=2    $ 2 fins, as every tree gate past level 1
Nm4bn m0 pw1b m4 vss nmos_lvt l=20n nfin=2    $ 2 fins, as every tree gate past level 1
Nm4bp m0 pw1 m4 vdd pmos_lvt l=20n nfin=2    $ 2 fins, as every tree gate past level 1
Nm5an m3 pw1 m5 vss nmos_lvt l=20n nfin=2    $ 2 fins, as every tree gate past level 1
Nm5ap m3 pw1b m5 vdd pmos_lvt l=20n nfin=2    $ 2 fins, as every tree gate past level 1
Nm5bn m2 pw1b m5 vss nmos_lvt l=20n nfin=2    $ 2 fins, as every tree gate past level 1
Nm5bp m2 pw1 m5 vdd pmos_lvt l=20n nfin=2    $ 2 fins, as every tree gate past level 1
* level 3 (pw2)
Nm6an m5 pw2 e0 vss nmos_lvt l=20n nfin=2    $ 2 fins, as every tree gate past level 1
Nm6ap m5 pw2b e0 vdd pmos_lvt l=20n nfin=2    $ 2 fins, as every tree gate past level 1
Nm6bn m4 pw2b e0 vss nmos_lvt l=20n nfin=2    $ 2 fins, as every tree gate past level 1
Nm6bp m4 pw2 e0 vdd pmos_lvt l=20n nfin=2    $ 2 fins, as every tree gate past level 1
* start path: three always-on transmission gates, matched to the tree's depth
Ns1n xa2 vdd s1 vss nmos_lvt l=20n nfin=2      $ matches one tree level
Ns1p xa2 vss s1 vdd pmos_lvt l=20n nfin=2      $ matches one tree level
Ns2n s1 vdd s2 vss nmos_lvt l=20n nfin=2      $ matches one tree level
Ns2p s1 vss s2 vdd pmos_lvt l=20n nfin=2      $ matches one tree level
Ns3n s2 vdd s3 vss nmos_lvt l=20n nfin=2      $ matches one tree level
Ns3p s2 vss s3 vdd pmos_lvt l=20n nfin=2      $ matches one tree level
* one unit inverter restores each of the tree's outputs (the taps were inverted by their buffers)
Nbsp s s3 vdd vdd pmos_lvt l=20n nfin=2       $ unit inverter
Nbsn s s3 vss vss nmos_lvt l=20n nfin=2       $ unit inverter
Nbep e e0 vdd vdd pmos_lvt l=20n nfin=2       $ unit inverter
Nben e e0 vss vss nmos_lvt l=20n nfin=2       $ unit inverter
* pul = s AND e AND en: NAND3 and an inverter
Ngp1 pb s vdd vdd pmos_lvt l=20n nfin=2       $ NAND3 pull-up, unit size
Ngp2 pb e vdd vdd pmos_lvt l=20n nfin=2       $ NAND3 pull-up, unit size
Ngp3 pb en vdd vdd pmos_lvt l=20n nfin=2      $ NAND3 pull-up, unit size
Ngn1 pb s g1 vss nmos_lvt l=20n nfin=4        $ 3-stack: 4 fins so the falling edge matches the unit's
Ngn2 g1 e g2 vss nmos_lvt l=20n nfin=4        $ as above
Ngn3 g2 en vss vss nmos_lvt l=20n nfin=4      $ as above (en is static: lowest in the stack)
Nop pul pb vdd vdd pmos_lvt l=20n nfin=4      $ 4 fins: drives the gm cell's steering gates
Non pul pb vss vss nmos_lvt l=20n nfin=4      $ as above
Cw_a0 a0 vss {cwire}
Cw_b0 b0 vss {cwire}
Cw_a1 a1 vss {cwire}
Cw_b1 b1 vss {cwire}
Cw_a2 a2 vss {cwire}
Cw_b2 b2 vss {cwire}
Cw_a3 a3 vss {cwire}
Cw_b3 b3 vss {cwire}
Cw_a4 a4 vss {cwire}
Cw_b4 b4 vss {cwire}
Cw_a5 a5 vss {cwire}
Cw_b5 b5 vss {cwire}
Cw_a6 a6 vss {cwire}
Cw_b6 b6 vss {cwire}
Cw_a7 a7 vss {cwire}
Cw_b7 b7 vss {cwire}
Cw_a8 a8 vss {cwire}
Cw_b8 b8 vss {cwire}
Cw_a9 a9 vss {cwire}
Cw_b9 b9 vss {cwire}
Cw_a10 a10 vss {cwire}
Cw_b10 b10 vss {cwire}
Cw_a11 a11 vss {cwire}
Cw_b11 b11 vss {cwire}
Cw_pw0b pw0b vss {cwire}
Cw_pw1b pw1b vss {cwire}
Cw_pw2b pw2b vss {cwire}
Cw_m0 m0 vss {cwire}
Cw_m1 m1 vss {cwire}
Cw_m2 m2 vss {cwire}
Cw_m3 m3 vss {cwire}
Cw_m4 m4 vss {cwire}
Cw_m5 m5 vss {cwire}
Cw_e0 e0 vss {cwire}
Cw_xa2 xa2 vss {cwire}
Cw_xb3 xb3 vss {cwire}
Cw_xb4 xb4 vss {cwire}
Cw_xa5 xa5 vss {cwire}
Cw_xb6 xb6 vss {cwire}
Cw_xa7 xa7 vss {cwire}
Cw_xb8 xb8 vss {cwire}
Cw_xa9 xa9 vss {cwire}
Cw_xb10 xb10 vss {cwire}
Cw_xa11 xa11 vss {cwire}
Cw_e e vss {cwire}
Cw_s2 s2 vss {cwire}
Cw_s3 s3 vss {cwire}
Cw_s1 s1 vss {cwire}
Cw_s s vss {cwire}
Cw_pb pb vss {cwire}
Cw_g1 g1 vss {cwire}
Cw_g2 g2 vss {cwire}
Cw_pul pul vss {cwire}
.ends pulser
