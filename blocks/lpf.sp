* lpf: the loop filter, a passive series RC with a shunt capacitor (architecture section 3, review R3, R10).
* Rz from vctl to the zero node z, Cz from z to vss, Cp from vctl to vss. While hold is high an NMOS switch
* ties z to vmid, so Cz charges to vmid and vctl follows through Rz (R10). z is a port: the pump's junction
* current I_z enters there (architecture section 2, FLL speed; review S2, G2).
* Sizes (architecture section 4), from the detector bench at typical (K_d = 0.77 uA/rad at pw = 3,
* benches/detector_tb_pw3.sp) and the vco bench (K_v ~ 1.45 GHz/V near 5 GHz): K_d Rz K_v = f_c puts the
* crossover near 14 MHz; f_z = 1/(2 pi Rz Cz) = 2.3 MHz <= f_c/6; Cp = Cz/50 puts its pole at 115 MHz
* (>= 5 f_c) with Rz Cp = 1.4 ns <= T_ref/2. A ring with a higher K_v keeps these sizes: the gm cell's gain
* is cut by the same ratio (G4).
.subckt lpf vctl vss vmid hold z
Rz vctl z {12.5e3*rscale}         $ sets the crossover with K_d and K_v; its noise is in the detector+Rz budget
Cz z vss {5.5e-12*cscale}         $ zero at 2.3 MHz with Rz
Cp vctl vss {110e-15*cscale}      $ Cz/50: keeps the pulse kicks inside the control window (R3)
Nhold z hold vmid vss nmos_slvt l=20n nfin=16   $ slvt and 16 fins: ~1 kOhm with only vdd-vmid of drive: Cz reaches vmid in 5 tau ~ 30 ns
Cw_z z vss {cwire}
Cw_vctl vctl vss {cwire}
.ends lpf
