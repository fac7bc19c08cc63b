* outbuf -- blusampler output buffer: the ring's p3/n3 to one CMOS clock into the clock spine.
*
* Two input inverters, one on p and one on n, are the tap loads of the tap-loading rule (pmos_slvt
* nfin=3 over nmos_rvt nfin=1, switching near the ring's 0.47 V crossing). Each drives only a small
* second stage (s2 from a, t2 from b), so their 1-fin NMOS pulls down two fins' gates and no latch: an
* edge's delay through them, and with it the spread their offsets give, stays short. A cross-coupled pair
* between s2 and t2, half their strength, makes the two sides switch together, at about the mean of the
* p and n crossings, which halves the duty spread of one side alone. s2 then tapers into the spine load
* (four BUFx12f inputs and 20 fF of wire, which the bench supplies) at a fan-out of about 2.5 to 3; t2 drives an
* equal dummy so the pair stays balanced. out follows n (five inversions from p).
* Bench buffer, 32 seeds of the buffer's offsets alone at tt: duty sigma 0.44 %; the former buffer, its
* latch on the input inverters' outputs, gave 2.8 % (doc/failures.md).
* Transistors: 4 input, 4 second stage, 4 cross-coupled, 4 third stage (2 of them dummy), 4 driver = 20.
.subckt outbuf vdd vss p n out
Nip a p vdd vdd pmos_slvt l=20n nfin=3     ; input on p: the tap-loading rule's inverter
Nin a p vss vss nmos_rvt l=20n nfin=1      ; input on p
Njp b n vdd vdd pmos_slvt l=20n nfin=3     ; input on n: the same, so both taps see the same load
Njn b n vss vss nmos_rvt l=20n nfin=1      ; input on n
N2p s2 a vdd vdd pmos_lvt l=20n nfin=2     ; second stage: 4 fins on a; 3 fins slowed a and spread more
N2n s2 a vss vss nmos_lvt l=20n nfin=2     ; second stage
Nt2p t2 b vdd vdd pmos_lvt l=20n nfin=2    ; second stage on b, equal to s2's
Nt2n t2 b vss vss nmos_lvt l=20n nfin=2    ; second stage on b
Nxap t2 s2 vdd vdd pmos_lvt l=20n nfin=1   ; cross-coupled pair, half the second stage: aligns s2 and t2
Nxan t2 s2 vss vss nmos_lvt l=20n nfin=1   ; without stalling them (2 fins gave the same spread)
Nxbp s2 t2 vdd vdd pmos_lvt l=20n nfin=1   ; the other half of the pair
Nxbn s2 t2 vss vss nmos_lvt l=20n nfin=1   ; the other half of the pair
N3p s3 s2 vdd vdd pmos_lvt l=20n nfin=5    ; third stage: fan-out 3 from s2
N3n s3 s2 vss vss nmos_lvt l=20n nfin=5    ; third stage
Nt3p t3 t2 vdd vdd pmos_lvt l=20n nfin=5   ; dummy third stage: t2 loaded as s2
Nt3n t3 t2 vss vss nmos_lvt l=20n nfin=5   ; dummy third stage
N4p s4 s3 vdd vdd pmos_lvt l=20n nfin=12   ; fourth stage: fan-out 2.4
N4n s4 s3 vss vss nmos_lvt l=20n nfin=12   ; fourth stage
N5p out s4 vdd vdd pmos_lvt l=20n nfin=30  ; driver: the spine's 96 fins of gate and 20 fF of wire
N5n out s4 vss vss nmos_lvt l=20n nfin=30  ; driver
Cw_a a vss {cwire}
Cw_b b vss {cwire}
Cw_s2 s2 vss {cwire}
Cw_t2 t2 vss {cwire}
Cw_s3 s3 vss {cwire}
Cw_t3 t3 vss {cwire}
Cw_s4 s4 vss {cwire}
Cw_out out vss {cwire}
.ends outbuf
