* div23 -- Vaucher 2/3 cell in TSPC (blusampler frequency loop)
* After C. S. Vaucher et al., "A family of low-power truly modular programmable dividers in standard
* 0.35-um CMOS technology", JSSC 2000: four cells in a chain give M = 16 + 8*n3 + 4*n2 + 2*n1 + n0.
* Two TSPC flip-flops clocked by the rising edge of fin share their first stage (a = not f):
*   f  : f+  = not f  or  (mo and p)    f high one fin period, two when mo and p (swallow: divide by 3)
*   mo : mo+ = modin and not f          high for the fin period that begins a cycle (f rising) in
*                                        which modin is high
* fout = f, modout = mo.
* The swallow may not read mo in a precharged stage at the edge where mo itself falls (both act one
* stage after fin rises). It reads sw = not (mo and p) from a p-latch, transparent while fin is low
* and holding through the high phase. sw low blocks f's stage-3 pull-down, and its inverse swb pulls bf
* low beside Nn2, so Np4 holds f high for the second fin period. A floating f there sagged by charge
* sharing and stopped the chain at N = 20, 105 C (doc/failures.md).
* modin comes from the next (slower) cell, clocked by this cell's f: it changes two stages after f
* rises, while a falls one stage after f rises and closes mo's sample first.
* Reset: the previous cell's f (or div2's q) is held low in reset, so fin is low, both second stages
* sit precharged and the third-stage pull-ups are off; rst then pulls f and mo low statically, and
* sw follows mo high. After release, the first rising edge of fin sets f high and mo = modin.
.subckt div23 vdd vss fin modin p rst fout modout
* stage 1 shared by both flip-flops: a = not f while fin is low
Np1 n1  fout vdd vdd pmos_lvt l=20n nfin=2  $ data device; a has a whole low phase to charge
Np2 a   fin  n1  vdd pmos_lvt l=20n nfin=2  $ clock device next to the output
Nn1 a   fout vss vss nmos_lvt l=20n nfin=2  $ pulls a low within one stage of f rising (closes mo's sample)
* f flip-flop, stage 2: bf falls when fin rises if a (f low) or swb (swallow)
Np3 bf  fin  vdd vdd pmos_lvt l=20n nfin=2  $ precharge
Nn2 bf  a    x   vss nmos_lvt l=20n nfin=2  $ two-high stack
Nn16 bf swb  x   vss nmos_lvt l=20n nfin=2  $ swallow: bf falls so Np4 holds f high statically, as Nn2
Nn3 x   fin  vss vss nmos_lvt l=20n nfin=2  $ clock foot
* f flip-flop, stage 3: f drives the next cell's clock (7 gates), stage 1 and the swallow latch
Np4 fout bf  vdd vdd pmos_lvt l=20n nfin=3  $ rising f is the next cell's clock edge
Nn4 fout fin z   vss nmos_lvt l=20n nfin=3  $ clock device next to the output: no charge sharing while fin is low
Nn5 z   bf   z2  vss nmos_lvt l=20n nfin=3  $ three-high pull-down stack, wider
Nn6 z2  sw   vss vss nmos_lvt l=20n nfin=3  $ swallow: sw low keeps f high through the next fin period
Nn7 fout rst vss vss nmos_lvt l=20n nfin=1  $ static reset, pull-up is off in reset
* swallow latch: sw = not (mo and p), transparent while fin is low, held while fin is high
Np5 s1  modout vdd vdd pmos_lvt l=20n nfin=1 $ NAND pull-up, mo ...
Np6 s1  p    vdd vdd pmos_lvt l=20n nfin=1  $ ... or p low; sw has half a period to rise
Np7 sw  fin  s1  vdd pmos_lvt l=20n nfin=1  $ clock device next to sw: no charge sharing onto sw while fin is high
Nn8 sw  modout s2 vss nmos_lvt l=20n nfin=1 $ NAND pull-down: falls within the high phase after mo rises
Nn9 s2  p    vss vss nmos_lvt l=20n nfin=1  $ static control bit
* swb = not sw, for the swallow's bf pull-down
Np10 swb sw  vdd vdd pmos_lvt l=20n nfin=1  $ one gate of load
Nn17 swb sw  vss vss nmos_lvt l=20n nfin=1  $ one gate of load
* mo flip-flop, stage 2: bm falls when fin rises if (modin and a)
Np8 bm  fin  vdd vdd pmos_lvt l=20n nfin=2  $ precharge
Nn10 bm modin u  vss nmos_lvt l=20n nfin=2  $ modin at the top: it changes last
Nn11 u  a    w   vss nmos_lvt l=20n nfin=2  $ a closes the sample one stage after f rises
Nn12 w  fin  vss vss nmos_lvt l=20n nfin=2  $ clock foot
* mo flip-flop, stage 3: mo drives the swallow latch and the previous cell's modin
Np9 modout bm vdd vdd pmos_lvt l=20n nfin=2 $ light load: three gates
Nn13 modout fin v vss nmos_lvt l=20n nfin=2 $ clock device next to the output: no charge sharing while fin is low
Nn14 v  bm   vss vss nmos_lvt l=20n nfin=2  $ two-high stack
Nn15 modout rst vss vss nmos_lvt l=20n nfin=1 $ static reset
Cw_n1 n1 vss {cwire}
Cw_a  a  vss {cwire}
Cw_bf bf vss {cwire}
Cw_x  x  vss {cwire}
Cw_z  z  vss {cwire}
Cw_z2 z2 vss {cwire}
Cw_fo fout vss {cwire}
Cw_s1 s1 vss {cwire}
Cw_sw sw vss {cwire}
Cw_s2 s2 vss {cwire}
Cw_swb swb vss {cwire}
Cw_bm bm vss {cwire}
Cw_u  u  vss {cwire}
Cw_w  w  vss {cwire}
Cw_v  v  vss {cwire}
Cw_mo modout vss {cwire}
.ends div23
