* outbuf -- blusampler output buffer: the ring's p3/n3 to one CMOS clock into the clock spine.
*
* Two input inverters, one on p and one on n, are the tap loads of the tap-loading rule (pmos_slvt
* nfin=3 over nmos_rvt nfin=1, switching near the reworked ring's 0.47 V crossing). A
* cross-coupled pair between their outputs a and b, as strong as the inputs, pulls a and b towards
* switching together at the crossing of p and n, where the two rails are mirror images of each other.
* The first driver is skewed (PMOS 7, NMOS 5) to bring the duty at the spine's input to about 50 % (by
* hand at 4.5 GHz: 50.8 % at tt, 49.2 % at ss; the former 4/8 skew, set for 2/2 lvt inputs, gave 53.4 %).
* Side a then drives two inverters
* into the spine load: four BUFx12f inputs (rvt, nfin=12 over nfin=12) and 20 fF of wire, which the bench
* supplies. Side b carries a dummy of the first driver, so a and b see the same load and the pair stays
* balanced. out follows n (three inversions from p).
* Transistors: 4 input, 4 cross-coupled, 4 driver, 2 dummy = 14.
.subckt outbuf vdd vss p n out
Nip a p vdd vdd pmos_slvt l=20n nfin=3     ; input on p: the tap-loading rule's inverter
Nin a p vss vss nmos_rvt l=20n nfin=1      ; input on p
Njp b n vdd vdd pmos_slvt l=20n nfin=3     ; input on n: the same, so both taps see the same load
Njn b n vss vss nmos_rvt l=20n nfin=1      ; input on n
Nxap b a vdd vdd pmos_lvt l=20n nfin=2     ; cross-coupled pair, equal to the inputs: 1 fin corrected
Nxan b a vss vss nmos_lvt l=20n nfin=2     ; half as much, 3 fins fought the inputs
Nxbp a b vdd vdd pmos_lvt l=20n nfin=2     ; the other half of the pair
Nxbn a b vss vss nmos_lvt l=20n nfin=2     ; the other half of the pair
Nd1p c a vdd vdd pmos_lvt l=20n nfin=7     ; driver 1: fan-out about 3; 7/5 sets the duty near 50 % from the
Nd1n c a vss vss nmos_lvt l=20n nfin=5     ; slvt/rvt input inverters' skew (4/8 gave 53.4 % with them)
Nd2p out c vdd vdd pmos_lvt l=20n nfin=18  ; driver 2: about 15 fF of rvt gates plus 20 fF wire in about 12 ps
Nd2n out c vss vss nmos_lvt l=20n nfin=18  ; driver 2
Nmp m b vdd vdd pmos_lvt l=20n nfin=7      ; dummy of driver 1 on b: equal load on a and b
Nmn m b vss vss nmos_lvt l=20n nfin=5      ; dummy of driver 1
Cw_a a vss {cwire}
Cw_b b vss {cwire}
Cw_c c vss {cwire}
Cw_m m vss {cwire}
Cw_out out vss {cwire}
.ends outbuf
