* rdiv2 -- the reference divide-by-2: static master-slave toggle flip-flop with reset (blusampler)
* q toggles at each rising edge of ck (ref). Every signal node is driven in both phases of ck: each latch
* is a transmission gate into a static loop closed by a second transmission gate, so nothing is held on a
* floating node through ref's 2 ns low phase (review H13).
*   master (transparent while ck is low):  m = sf;  mb = nand(m, rstb)
*   slave  (transparent while ck is high): s = mb;  sb = not s;  sf = nand(sb, rstb)
* sb, dob and q replicate the divider's output path (mo0 -> dob -> div_out in divider.sp: the first 2/3
* cell's modout into two inverters, 2 then 4 fins) with the same load, and the clock path carries a delay
* line, so that r2's delay after ref tracks div_out's after its ring edge (review H10).
* Reset: rst high holds mb and sf high, so s is high and q low statically in both phases of ck; that is the
* state q = 0 leaves, so the release changes no node. q rises on the first rising edge of ck that follows
* a low phase of ck begun after rst fell.
.subckt rdiv2 vdd vss ck rst q
* clock input and delay line ck -> c1 .. c6: six inverters stand for the divider's stages before mo0 (tap
* inverter, div2's output stage, the 2/3 cell's precharged stage), so that r2 sits as far behind ref as
* div_out behind its ring edge
Npd1 c1  ck  vdd vdd pmos_lvt l=20n nfin=2  $ only load on ref: 4 fins against TSPC div2's 12
Nnd1 c1  ck  vss vss nmos_lvt l=20n nfin=2
Npd2 c2  c1  vdd vdd pmos_lvt l=20n nfin=1  $ delay line: minimum inverters
Nnd2 c2  c1  vss vss nmos_lvt l=20n nfin=1
Npd3 c3  c2  vdd vdd pmos_lvt l=20n nfin=1
Nnd3 c3  c2  vss vss nmos_lvt l=20n nfin=1
Npd4 c4  c3  vdd vdd pmos_lvt l=20n nfin=1
Nnd4 c4  c3  vss vss nmos_lvt l=20n nfin=1
Npd5 c5  c4  vdd vdd pmos_lvt l=20n nfin=1
Nnd5 c5  c4  vss vss nmos_lvt l=20n nfin=1
Npd6 c6  c5  vdd vdd pmos_lvt l=20n nfin=1
Nnd6 c6  c5  vss vss nmos_lvt l=20n nfin=1
Npc1 ckn c6  vdd vdd pmos_lvt l=20n nfin=2  $ drives five fins of gates and the next inverter
Nnc1 ckn c6  vss vss nmos_lvt l=20n nfin=2
Npc2 ckp ckn vdd vdd pmos_lvt l=20n nfin=2  $ drives five fins of gates
Nnc2 ckp ckn vss vss nmos_lvt l=20n nfin=2
* reset complement for the two nands
Npr rstb rst vdd vdd pmos_lvt l=20n nfin=1  $ static, speed irrelevant
Nnr rstb rst vss vss nmos_lvt l=20n nfin=1
* master: transmission gate sf -> m while ck is low
Nt1n m   ckn sf  vss nmos_lvt l=20n nfin=1  $ m has half a reference period to follow: minimum size
Nt1p m   ckp sf  vdd pmos_lvt l=20n nfin=1
* master: mb = nand(m, rstb), high in reset
Npm1 mb  m    vdd vdd pmos_lvt l=20n nfin=2 $ mb drives the slave through its gate: the edge that sets q
Npm2 mb  rstb vdd vdd pmos_lvt l=20n nfin=2 $ reset holds mb high
Nnm1 mb  m    k1  vss nmos_lvt l=20n nfin=2 $ two-high stack
Nnm2 k1  rstb vss vss nmos_lvt l=20n nfin=2
* master loop: mf = not mb back onto m while ck is high
Npm3 mf  mb  vdd vdd pmos_lvt l=20n nfin=1  $ keeper inverter, minimum
Nnm3 mf  mb  vss vss nmos_lvt l=20n nfin=1
Nf1n m   ckp mf  vss nmos_lvt l=20n nfin=1  $ closes the loop while the input gate is off
Nf1p m   ckn mf  vdd pmos_lvt l=20n nfin=1
* slave: transmission gate mb -> s while ck is high; this is ref's edge into q
Nt2n s   ckp mb  vss nmos_lvt l=20n nfin=2  $ passes the toggle in one stage delay
Nt2p s   ckn mb  vdd pmos_lvt l=20n nfin=2
* slave: sb = not s, the replica of the first 2/3 cell's modout stage (Np9, Nn13-Nn14 in div23.sp)
Nps1 sb  s   vdd vdd pmos_lvt l=20n nfin=2  $ as Np9: rising sb is q's rising edge (q = sb)
Nns1 sb  s   k2  vss nmos_lvt l=20n nfin=2  $ as Nn13-Nn14: a two-high stack of two fins
Nns2 k2  s   vss vss nmos_lvt l=20n nfin=2
* slave loop: sf = nand(sb, rstb) back onto s while ck is low; sf is also the master's input, and reset
* holds it high, so s is high and sb low in both phases of ck
Npf1 sf  sb   vdd vdd pmos_lvt l=20n nfin=1 $ sb's load as mo0's swallow nand: one fin each side
Npf2 sf  rstb vdd vdd pmos_lvt l=20n nfin=1 $ reset holds sf high
Nnf1 sf  sb   k3  vss nmos_lvt l=20n nfin=1 $ as the swallow nand's Nn8
Nnf2 k3  rstb vss vss nmos_lvt l=20n nfin=1
Nf2n s   ckn sf  vss nmos_lvt l=20n nfin=1  $ closes the loop while the slave's input gate is off
Nf2p s   ckp sf  vdd pmos_lvt l=20n nfin=1
* output: the divider's output buffer, the same sizes
Npo1 dob sb  vdd vdd pmos_lvt l=20n nfin=2  $ as divider.sp Npo1
Nno1 dob sb  vss vss nmos_lvt l=20n nfin=2  $ as divider.sp Nno1
Npo2 q   dob vdd vdd pmos_lvt l=20n nfin=4  $ as divider.sp Npo2: drives the pfd's r input
Nno2 q   dob vss vss nmos_lvt l=20n nfin=4  $ as divider.sp Nno2
Cdum q vss 1f                               $ stands for blu_ctrl's div_clk input on div_out (the divider deck's 1 fF)
Cw_c1  c1  vss {cwire}
Cw_c2  c2  vss {cwire}
Cw_c3  c3  vss {cwire}
Cw_c4  c4  vss {cwire}
Cw_c5  c5  vss {cwire}
Cw_c6  c6  vss {cwire}
Cw_ckn ckn vss {cwire}
Cw_ckp ckp vss {cwire}
Cw_rb  rstb vss {cwire}
Cw_m   m   vss {cwire}
Cw_mb  mb  vss {cwire}
Cw_k1  k1  vss {cwire}
Cw_mf  mf  vss {cwire}
Cw_s   s   vss {cwire}
Cw_k2  k2  vss {cwire}
Cw_k3  k3  vss {cwire}
Cw_sb  sb  vss {cwire}
Cw_sf  sf  vss {cwire}
Cw_dob dob vss {cwire}
Cw_q   q   vss {cwire}
.ends rdiv2
