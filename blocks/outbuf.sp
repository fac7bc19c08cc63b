* outbuf -- blusampler output buffer: the ring's p3/n3 to one CMOS clock into the clock spine.
*
* Two input inverters, one on p and one on n, are the tap loads of the tap-loading rule (nfin=2 lvt). A
* cross-coupled pair between their outputs a and b, as strong as the inputs, pulls a and b towards
* switching together at the crossing of p and n, where the two rails are mirror images of each other.
* The ring's swing (vt, about 0.15 V, to vdd) with its fast rise and starved fall still leaves a and b at
* about 48 % high time (a pair strong enough to remove that would fight the inputs); the first driver is
* skewed (NMOS twice the PMOS) to bring the duty at the spine's input back to 50 % (measured 50.3 % at
* tt 5.0 GHz, 49.9 % at ss 105 C 3.6 GHz, 50.5 % at ff 0 C 5.3 GHz). Side a then drives two inverters
* into the spine load: four BUFx12f inputs (rvt, nfin=12 over nfin=12) and 20 fF of wire, which the bench
* supplies. Side b carries a dummy of the first driver, so a and b see the same load and the pair stays
* balanced. out follows n (three inversions from p).
* Transistors: 4 input, 4 cross-coupled, 4 driver, 2 dummy = 14.
.subckt outbuf vdd vss p n out
Nip a p vdd vdd pmos_lvt l=20n nfin=2      ; input on p: the tap-loading rule's inverter
Nin a p vss vss nmos_lvt l=20n nfin=2      ; input on p
Njp b n vdd vdd pmos_lvt l=20n nfin=2      ; input on n: the same, so both taps see the same load
Njn b n vss vss nmos_lvt l=20n nfin=2      ; input on n
Nxap b a vdd vdd pmos_lvt l=20n nfin=2     ; cross-coupled pair, equal to the inputs: 1 fin corrected
Nxan b a vss vss nmos_lvt l=20n nfin=2     ; half as much, 3 fins fought the inputs
Nxbp a b vdd vdd pmos_lvt l=20n nfin=2     ; the other half of the pair
Nxbn a b vss vss nmos_lvt l=20n nfin=2     ; the other half of the pair
Nd1p c a vdd vdd pmos_lvt l=20n nfin=4     ; driver 1: fan-out about 3; PMOS half the NMOS, so c falls early
Nd1n c a vss vss nmos_lvt l=20n nfin=8     ; and rises late: +2 % high time at out
Nd2p out c vdd vdd pmos_lvt l=20n nfin=18  ; driver 2: about 15 fF of rvt gates plus 20 fF wire in about 12 ps
Nd2n out c vss vss nmos_lvt l=20n nfin=18  ; driver 2
Nmp m b vdd vdd pmos_lvt l=20n nfin=4      ; dummy of driver 1 on b: equal load on a and b
Nmn m b vss vss nmos_lvt l=20n nfin=8      ; dummy of driver 1
Cw_a a vss {cwire}
Cw_b b vss {cwire}
Cw_c c vss {cwire}
Cw_m m vss {cwire}
Cw_out out vss {cwire}
.ends outbuf
