* ring -- blusampler oscillator: three pseudo-differential inverter stages, cross-coupled keepers,
* a degenerated NMOS tail from vctl, a 4-bit binary switched-capacitor band bank on every stage output.
*
* Each rail (p and n) is a three-inverter loop: p1 = not p3, p2 = not p1, p3 = not p2, and the same for n.
* The keepers (two small inverters back to back between pk and nk) hold the rails in antiphase.
* All NMOS sources sit on the virtual ground vt. Two paths take vt to vss: a bypass NMOS whose gate is
* vdd (most of the current: it sets the band frequencies) and the tail NMOS whose gate is vctl, with its
* source resistor. The ring is current-starved: f ~ I(vt) / (C * swing), so more vctl, more current,
* faster ring, and the band caps set C. The swing runs from vt (about 0.15 V at typical) to vdd.
* Band code b3..b0: a PMOS switch ties a capacitor's far plate to vdd while its bit is low, so code 0
* loads every stage output with 30 fF of band caps (slowest) and code 15 with none (fastest).
* Taps p1 n1 p2 n2 p3 n3 each drive exactly one nfin=2 lvt inverter outside this block.
* Transistors: 12 stage, 12 keeper, 2 starving (bypass, tail), 24 switches = 50.
.subckt ring vdd vss vctl b0 b1 b2 b3 p1 n1 p2 n2 p3 n3
* --- stage 1 (input p3/n3) ---
Npp1 p1 p3 vdd vdd pmos_lvt l=40n nfin=48  ; 2x min length (flicker); 48 fins: at l=40n a PMOS fin carries 0.8x an NMOS fin, and the rise is not starved
Npn1 p1 p3 vt vss nmos_lvt l=40n nfin=40   ; 2x min length; wide, so the fall is set by the current into vt, not by this device
Nnp1 n1 n3 vdd vdd pmos_lvt l=40n nfin=48  ; n rail, same as Npp1
Nnn1 n1 n3 vt vss nmos_lvt l=40n nfin=40   ; n rail, same as Npn1
* --- stage 2 ---
Npp2 p2 p1 vdd vdd pmos_lvt l=40n nfin=48  ; as stage 1
Npn2 p2 p1 vt vss nmos_lvt l=40n nfin=40   ; as stage 1
Nnp2 n2 n1 vdd vdd pmos_lvt l=40n nfin=48  ; as stage 1
Nnn2 n2 n1 vt vss nmos_lvt l=40n nfin=40   ; as stage 1
* --- stage 3 ---
Npp3 p3 p2 vdd vdd pmos_lvt l=40n nfin=48  ; as stage 1
Npn3 p3 p2 vt vss nmos_lvt l=40n nfin=40   ; as stage 1
Nnp3 n3 n2 vdd vdd pmos_lvt l=40n nfin=48  ; as stage 1
Nnn3 n3 n2 vt vss nmos_lvt l=40n nfin=40   ; as stage 1
* --- keepers: one third of the stage inverter, enough to lock p and n in antiphase, too weak to stall the ring ---
Nk1a n1 p1 vdd vdd pmos_lvt l=40n nfin=14  ; keeper p1 -> n1, pull-up
Nk1b n1 p1 vt vss nmos_lvt l=40n nfin=14   ; keeper p1 -> n1, pull-down (starved with the ring)
Nk1c p1 n1 vdd vdd pmos_lvt l=40n nfin=14  ; keeper n1 -> p1, pull-up
Nk1d p1 n1 vt vss nmos_lvt l=40n nfin=14   ; keeper n1 -> p1, pull-down
Nk2a n2 p2 vdd vdd pmos_lvt l=40n nfin=14  ; as stage 1 keepers
Nk2b n2 p2 vt vss nmos_lvt l=40n nfin=14   ; as stage 1 keepers
Nk2c p2 n2 vdd vdd pmos_lvt l=40n nfin=14  ; as stage 1 keepers
Nk2d p2 n2 vt vss nmos_lvt l=40n nfin=14   ; as stage 1 keepers
Nk3a n3 p3 vdd vdd pmos_lvt l=40n nfin=14  ; as stage 1 keepers
Nk3b n3 p3 vt vss nmos_lvt l=40n nfin=14   ; as stage 1 keepers
Nk3c p3 n3 vdd vdd pmos_lvt l=40n nfin=14  ; as stage 1 keepers
Nk3d p3 n3 vt vss nmos_lvt l=40n nfin=14   ; as stage 1 keepers
* --- starving: bypass and degenerated tail ---
Nbyp vt vdd vss vss nmos_lvt l=40n nfin=42 ; gate at vdd: about 90 % of the ring current; 42 fins put band 15 near 5.6 GHz
* tail from vctl: slvt, the lowest threshold, so it conducts from the window's bottom (about 0.2 V). f(vctl) is
* an S-curve: the tail's turn-on below, the floor of vt above. Minimum length and 150 ohm of degeneration put
* its straight middle on the window (0.19-0.43 V at typical): K_v then stays within about +-13 % on a 48 mV
* grid over the central 80 %, where l=40n left the window's bottom on the turn-on (+-31 %). The tail's flicker
* noise is the price; it carries about a tenth of the ring current. 19 fins give K_v of about a third of f
* per volt (about 1.2 to 1.7 GHz/V from band 0 to band 15).
Ntl vt vctl st vss nmos_slvt l=20n nfin=19 ; see above
Rt st vss {150*rscale}                     ; degeneration: flattens the top of the S-curve; more moves its middle below the window
* --- fixed load: sets the frequency of band 15 with the device capacitance ---
Cf_p1 p1 vss {30e-15*cscale}
Cf_n1 n1 vss {30e-15*cscale}
Cf_p2 p2 vss {30e-15*cscale}
Cf_n2 n2 vss {30e-15*cscale}
Cf_p3 p3 vss {30e-15*cscale}
Cf_n3 n3 vss {30e-15*cscale}
* --- band bank: 2, 4, 8, 16 fF on every output (bits b0..b3); each PMOS switch (gate = bit, source at vdd)
* ties the capacitor's far plate to vdd while its bit is low; fins scale with the capacitor so every
* bit has the same switch RC (estimated 10 ps, a tenth of the half period at band 15).
* p1
Cb0_p1 p1 x0_p1 {2e-15*cscale}
Ns0_p1 x0_p1 b0 vdd vdd pmos_lvt l=20n nfin=1 ; bit 0 switch: 1 fin for 2 fF
Cb1_p1 p1 x1_p1 {4e-15*cscale}
Ns1_p1 x1_p1 b1 vdd vdd pmos_lvt l=20n nfin=2 ; bit 1: 2 fins for 4 fF
Cb2_p1 p1 x2_p1 {8e-15*cscale}
Ns2_p1 x2_p1 b2 vdd vdd pmos_lvt l=20n nfin=4 ; bit 2: 4 fins for 8 fF
Cb3_p1 p1 x3_p1 {16e-15*cscale}
Ns3_p1 x3_p1 b3 vdd vdd pmos_lvt l=20n nfin=8 ; bit 3: 8 fins for 16 fF
* n1
Cb0_n1 n1 x0_n1 {2e-15*cscale}
Ns0_n1 x0_n1 b0 vdd vdd pmos_lvt l=20n nfin=1 ; bit 0 switch: 1 fin for 2 fF
Cb1_n1 n1 x1_n1 {4e-15*cscale}
Ns1_n1 x1_n1 b1 vdd vdd pmos_lvt l=20n nfin=2 ; bit 1: 2 fins for 4 fF
Cb2_n1 n1 x2_n1 {8e-15*cscale}
Ns2_n1 x2_n1 b2 vdd vdd pmos_lvt l=20n nfin=4 ; bit 2: 4 fins for 8 fF
Cb3_n1 n1 x3_n1 {16e-15*cscale}
Ns3_n1 x3_n1 b3 vdd vdd pmos_lvt l=20n nfin=8 ; bit 3: 8 fins for 16 fF
* p2
Cb0_p2 p2 x0_p2 {2e-15*cscale}
Ns0_p2 x0_p2 b0 vdd vdd pmos_lvt l=20n nfin=1 ; bit 0 switch: 1 fin for 2 fF
Cb1_p2 p2 x1_p2 {4e-15*cscale}
Ns1_p2 x1_p2 b1 vdd vdd pmos_lvt l=20n nfin=2 ; bit 1: 2 fins for 4 fF
Cb2_p2 p2 x2_p2 {8e-15*cscale}
Ns2_p2 x2_p2 b2 vdd vdd pmos_lvt l=20n nfin=4 ; bit 2: 4 fins for 8 fF
Cb3_p2 p2 x3_p2 {16e-15*cscale}
Ns3_p2 x3_p2 b3 vdd vdd pmos_lvt l=20n nfin=8 ; bit 3: 8 fins for 16 fF
* n2
Cb0_n2 n2 x0_n2 {2e-15*cscale}
Ns0_n2 x0_n2 b0 vdd vdd pmos_lvt l=20n nfin=1 ; bit 0 switch: 1 fin for 2 fF
Cb1_n2 n2 x1_n2 {4e-15*cscale}
Ns1_n2 x1_n2 b1 vdd vdd pmos_lvt l=20n nfin=2 ; bit 1: 2 fins for 4 fF
Cb2_n2 n2 x2_n2 {8e-15*cscale}
Ns2_n2 x2_n2 b2 vdd vdd pmos_lvt l=20n nfin=4 ; bit 2: 4 fins for 8 fF
Cb3_n2 n2 x3_n2 {16e-15*cscale}
Ns3_n2 x3_n2 b3 vdd vdd pmos_lvt l=20n nfin=8 ; bit 3: 8 fins for 16 fF
* p3
Cb0_p3 p3 x0_p3 {2e-15*cscale}
Ns0_p3 x0_p3 b0 vdd vdd pmos_lvt l=20n nfin=1 ; bit 0 switch: 1 fin for 2 fF
Cb1_p3 p3 x1_p3 {4e-15*cscale}
Ns1_p3 x1_p3 b1 vdd vdd pmos_lvt l=20n nfin=2 ; bit 1: 2 fins for 4 fF
Cb2_p3 p3 x2_p3 {8e-15*cscale}
Ns2_p3 x2_p3 b2 vdd vdd pmos_lvt l=20n nfin=4 ; bit 2: 4 fins for 8 fF
Cb3_p3 p3 x3_p3 {16e-15*cscale}
Ns3_p3 x3_p3 b3 vdd vdd pmos_lvt l=20n nfin=8 ; bit 3: 8 fins for 16 fF
* n3
Cb0_n3 n3 x0_n3 {2e-15*cscale}
Ns0_n3 x0_n3 b0 vdd vdd pmos_lvt l=20n nfin=1 ; bit 0 switch: 1 fin for 2 fF
Cb1_n3 n3 x1_n3 {4e-15*cscale}
Ns1_n3 x1_n3 b1 vdd vdd pmos_lvt l=20n nfin=2 ; bit 1: 2 fins for 4 fF
Cb2_n3 n3 x2_n3 {8e-15*cscale}
Ns2_n3 x2_n3 b2 vdd vdd pmos_lvt l=20n nfin=4 ; bit 2: 4 fins for 8 fF
Cb3_n3 n3 x3_n3 {16e-15*cscale}
Ns3_n3 x3_n3 b3 vdd vdd pmos_lvt l=20n nfin=8 ; bit 3: 8 fins for 16 fF
* --- wire load on every net this block drives
Cw_vt vt vss {cwire}
Cw_st st vss {cwire}
Cw_p1 p1 vss {cwire}
Cw_n1 n1 vss {cwire}
Cw_p2 p2 vss {cwire}
Cw_n2 n2 vss {cwire}
Cw_p3 p3 vss {cwire}
Cw_n3 n3 vss {cwire}
Cw_x0_p1 x0_p1 vss {cwire}
Cw_x1_p1 x1_p1 vss {cwire}
Cw_x2_p1 x2_p1 vss {cwire}
Cw_x3_p1 x3_p1 vss {cwire}
Cw_x0_n1 x0_n1 vss {cwire}
Cw_x1_n1 x1_n1 vss {cwire}
Cw_x2_n1 x2_n1 vss {cwire}
Cw_x3_n1 x3_n1 vss {cwire}
Cw_x0_p2 x0_p2 vss {cwire}
Cw_x1_p2 x1_p2 vss {cwire}
Cw_x2_p2 x2_p2 vss {cwire}
Cw_x3_p2 x3_p2 vss {cwire}
Cw_x0_n2 x0_n2 vss {cwire}
Cw_x1_n2 x1_n2 vss {cwire}
Cw_x2_n2 x2_n2 vss {cwire}
Cw_x3_n2 x3_n2 vss {cwire}
Cw_x0_p3 x0_p3 vss {cwire}
Cw_x1_p3 x1_p3 vss {cwire}
Cw_x2_p3 x2_p3 vss {cwire}
Cw_x3_p3 x3_p3 vss {cwire}
Cw_x0_n3 x0_n3 vss {cwire}
Cw_x1_n3 x1_n3 vss {cwire}
Cw_x2_n3 x2_n3 vss {cwire}
Cw_x3_n3 x3_n3 vss {cwire}
.ends ring
