* sampler: the sub-sampling track-and-hold of the detector (architecture section 3).
* Each ring tap (p, n) drives exactly one isolation inverter, pmos_slvt nfin=3 over nmos_rvt nfin=1 (the
* tap-loading rule), so the ring sees the same gate load whether the switch behind it tracks or holds.
* The ring's taps swing from its tail's virtual ground (about 0.26 V) to vdd and cross near 0.47 V; the
* inverter's strong PMOS against a weak NMOS puts its switching point there, so sp, sn hold near 0.31 V at
* the lock point, on the gm cell's flat gm (0.3-0.4 V). A 2/2 lvt inverter held them at 0.05 V there.
* An NMOS switch behind each inverter tracks while ref is low (gate ckb high) and opens at ref's rising
* edge, holding the inverted tap on Ch: sp holds inverted p, sn holds inverted n.
* Charge injection and clock feedthrough: the p and n paths are identical, so what the switches inject is
* common-mode on sp/sn; a half-size dummy (drain and source on the hold node, gated by the opposite clock)
* takes up the channel charge the switch releases, so the common-mode step stays small too.
.subckt sampler vdd vss ref p n sp sn params: Ch=3.5f
* clock: ckb is ref inverted (switch gates), ckd is ckb inverted (dummy gates)
Nckp ckb ref vdd vdd pmos_lvt l=20n nfin=4    $ 4 fins: drives both switch gates (8 fins) with a ~5 ps hold edge (aperture)
Nckn ckb ref vss vss nmos_lvt l=20n nfin=4    $ as above
Nckdp ckd ckb vdd vdd pmos_lvt l=20n nfin=2   $ drives only the two dummies (2 fins each)
Nckdn ckd ckb vss vss nmos_lvt l=20n nfin=2   $ as above
* isolation inverters (tap-loading rule: slvt 3 fins over rvt 1 fin, switching near 0.44 V at DC)
Nip pi p vdd vdd pmos_slvt l=20n nfin=3       $ tap-loading rule; strong PMOS lifts the switching point to the ring's crossing
Nin pi p vss vss nmos_rvt l=20n nfin=1        $ tap-loading rule; weak NMOS, same gate count as the 2/2 inverter
Nnp ni n vdd vdd pmos_slvt l=20n nfin=3       $ tap-loading rule
Nnn ni n vss vss nmos_rvt l=20n nfin=1        $ tap-loading rule
* track/hold switches: slvt for on-resistance at vgs ~ 0.4 V (sp, sn near 0.31 V), ~3 kOhm with 4 fins
Nsp pi ckb sp vss nmos_slvt l=20n nfin=4      $ tracking bandwidth above 5 GHz with Ch
Nsn ni ckb sn vss nmos_slvt l=20n nfin=4      $ matched to Nsp: injection is common-mode
Ndp sp ckd sp vss nmos_slvt l=20n nfin=2      $ half-size dummy: absorbs the half of Nsp's channel charge that goes to sp
Ndn sn ckd sn vss nmos_slvt l=20n nfin=2      $ matched to Ndp
* hold capacitors: 3.5 fF sets the detector's gain on the ring's waveform (K_d about 0.27 uA/rad at pw = 3,
* tt; 2 fF gave 0.37) and widens its linear range; kT/C = 1.1 mV rms
Chp sp vss {Ch*cscale}
Chn sn vss {Ch*cscale}
Cw_ckb ckb vss {cwire}
Cw_ckd ckd vss {cwire}
Cw_pi pi vss {cwire}
Cw_ni ni vss {cwire}
Cw_sp sp vss {cwire}
Cw_sn sn vss {cwire}
.ends sampler
