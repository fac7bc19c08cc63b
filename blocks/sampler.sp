* sampler: the sub-sampling track-and-hold of the detector (architecture section 3).
* Each ring tap (p, n) drives exactly one isolation inverter, pmos_lvt nfin=2 over nmos_lvt nfin=2 (the
* tap-loading rule), so the ring sees the same gate load whether the switch behind it tracks or holds.
* An NMOS switch behind each inverter tracks while ref is low (gate ckb high) and opens at ref's rising
* edge, holding the inverted tap on Ch: sp holds inverted p, sn holds inverted n.
* Charge injection and clock feedthrough: the p and n paths are identical, so what the switches inject is
* common-mode on sp/sn; a half-size dummy (drain and source on the hold node, gated by the opposite clock)
* takes up the channel charge the switch releases, so the common-mode step stays small too.
.subckt sampler vdd vss ref p n sp sn params: Ch=2f
* clock: ckb is ref inverted (switch gates), ckd is ckb inverted (dummy gates)
Nckp ckb ref vdd vdd pmos_lvt l=20n nfin=4    $ 4 fins: drives both switch gates (8 fins) with a ~5 ps hold edge (aperture)
Nckn ckb ref vss vss nmos_lvt l=20n nfin=4    $ as above
Nckdp ckd ckb vdd vdd pmos_lvt l=20n nfin=2   $ drives only the two dummies (2 fins each)
Nckdn ckd ckb vss vss nmos_lvt l=20n nfin=2   $ as above
* isolation inverters (tap-loading rule: exactly 2/2 fins lvt)
Nip pi p vdd vdd pmos_lvt l=20n nfin=2        $ tap-loading rule
Nin pi p vss vss nmos_lvt l=20n nfin=2        $ tap-loading rule
Nnp ni n vdd vdd pmos_lvt l=20n nfin=2        $ tap-loading rule
Nnn ni n vss vss nmos_lvt l=20n nfin=2        $ tap-loading rule
* track/hold switches: slvt for on-resistance at vgs ~ vdd/2 (the crossing), ~3 kOhm with 4 fins,
* so Ron*(Ch + gm-cell input) ~ 10 ps < 1/(2 pi 5 GHz)
Nsp pi ckb sp vss nmos_slvt l=20n nfin=4      $ tracking bandwidth above 5 GHz with Ch
Nsn ni ckb sn vss nmos_slvt l=20n nfin=4      $ matched to Nsp: injection is common-mode
Ndp sp ckd sp vss nmos_slvt l=20n nfin=2      $ half-size dummy: absorbs the half of Nsp's channel charge that goes to sp
Ndn sn ckd sn vss nmos_slvt l=20n nfin=2      $ matched to Ndp
* hold capacitors: 2 fF gives kT/C = 1.4 mV rms, ~1.4 mrad at the ring's crossing slope
Chp sp vss {Ch*cscale}
Chn sn vss {Ch*cscale}
Cw_ckb ckb vss {cwire}
Cw_ckd ckd vss {cwire}
Cw_pi pi vss {cwire}
Cw_ni ni vss {cwire}
Cw_sp sp vss {cwire}
Cw_sn sn vss {cwire}
.ends sampler
