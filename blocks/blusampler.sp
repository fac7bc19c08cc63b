* blusampler: the whole PLL, the level above every leaf block (architecture sections 1 and 3).
* A deck includes the leaf blocks (blocks/ for transistors, behav/ while closing the loop), then
* detector.sp and divider.sp, then this file. Ring taps are rp1..rn3 here, since n0..n3 name the divider's
* modulus bits (M = 16 + 8 n3 + 4 n2 + 2 n1 + n0, N = M). The reference divide-by-2 (rdiv2, static) is held
* by pfd_rst, so that the PFD and both of its inputs leave reset together (R6).
.subckt blusampler vdd vss ref clk_out b0 b1 b2 b3 pw0 pw1 pw2 pul_en n0 n1 n2 n3 hold div_rst pfd_rst
+ narrow dz_clr bias_en div_out aup adn vctl
Xbias vdd vss bias_en ib_gm ib_cp vmid bias
Xring vdd vss vctl b0 b1 b2 b3 rp1 rn1 rp2 rn2 rp3 rn3 ring
Xdet vdd vss ref rp1 rn1 pul_en pw0 pw1 pw2 ib_gm vctl detector
Xlpf vctl vss vmid hold vz lpf
Xdiv vdd vss rp2 rn2 n0 n1 n2 n3 div_rst div_out divider
Xr2 vdd vss ref pfd_rst r2 rdiv2
Xpfd vdd vss r2 div_out pfd_rst up dn pfd
Xdzd vdd vss up dn narrow dz_clr upg dng aup adn dzd
Xcp vdd vss upg dng ib_cp vctl vz cp
Xbuf vdd vss rp3 rn3 clk_out outbuf
.ends blusampler
