"""Synthetic block tables for the model's own tests (tests/cases/model/synth/{tt,ss,ff}).

Roughly today's blocks: ring f = f_mid(band) + K_v(band) * g(vctl - 0.35), f_mid 2.6..8 GHz over 16 bands at
typical, K_v 4.4 GHz/V at 4.5 GHz and proportional to f_mid; detector charge -K_d T_ref sin(phase) with
K_d = 0.77/3 uA/rad at pw = 3 scaled (2+pw)/5, the same curve at every band, at vctl 0.30 V in detector.csv
and 0.40 V in detector2.csv; Rz 12.5 kOhm, Cz 5.5 pF, Cp 110 fF, hold switch 1 kOhm; pump 80 uA into vctl
and 420 uA into the junction at typical (the FLL currents doc/relock.md asks of the pump), its charge per
passed pulse I W and no idle current; narrow window 20 ps up and 18 ps dn, wide T_vco/2 + 60 ps at
3.96 GHz, 1 ps of passed pulse to set either flag; divider first rise after 29 ring edges + 50 ps.
Usage: python3 model/tests/mksynth.py OUTDIR [--iv A] [--iz A]
"""
import math
import os
import sys

CORNERS = {
    #       f scale, R/C scale, K_d scale, pump scale, vdd, temp
    "tt": (1.00, 1.00, 1.00, 1.00, 0.700, 25.0),
    "ss": (0.80, 1.15, 0.85, 0.90, 0.665, 105.0),
    "ff": (1.22, 0.85, 1.15, 1.10, 0.735, 0.0),
}


PQ_LEVELS = (0.25, 0.35, 0.45)
DET_VCTL, DET2_VCTL = 0.30, 0.40           # each band's vctl in detector.csv and detector2.csv
PQ_WIDTHS = (5e-12, 10e-12, 20e-12, 35e-12, 50e-12, 80e-12, 120e-12, 200e-12)


def g(x):
    """Tuning shape: linear over the window, half the slope outside it."""
    if abs(x) <= 0.2:
        return x
    return math.copysign(0.2 + 0.5 * (abs(x) - 0.2), x)


def sat(x):
    """Pump compliance: full current from 0.12 V of headroom, falling to 0 at the rail."""
    return max(0.0, min(1.0, x / 0.12))


def write(outdir, corner, iv, iz, k=1.0):
    fs, rcs, kds, ps, vdd, temp = CORNERS[corner]
    d = os.path.join(outdir, corner)
    os.makedirs(d, exist_ok=True)
    f_ref = 250e6
    with open(os.path.join(d, "ring.csv"), "w") as f:
        f.write("band,vctl_v,freq_hz\n")
        for b in range(16):
            fmid = 2.6e9 * (8.0 / 2.6) ** (b / 15.0) * fs
            kv = 4.4e9 * fmid / (4.5e9 * fs) * fs
            n = 28
            for i in range(n + 1):
                v = vdd * i / n
                f.write("%d,%.5f,%.6e\n" % (b, v, max(0.0, fmid + kv * g(v - 0.35))))
    for name, vctl in (("detector.csv", DET_VCTL), ("detector2.csv", DET2_VCTL)):     # the same curve at both
        with open(os.path.join(d, name), "w") as f:
            f.write("band,vctl_v,pw,phase_rad,charge_c\n")
            for b in range(16):
                for pw in range(8):
                    kd = 0.77e-6 / 3 * (2 + pw) / 5 * kds
                    for i in range(73):
                        ph = -math.pi + 2 * math.pi * i / 72
                        f.write("%d,%.2f,%d,%.6f,%.6e\n" % (b, vctl, pw, ph, -kd / f_ref * math.sin(ph)))
    with open(os.path.join(d, "pump.csv"), "w") as f:
        f.write("vctl_v,i_up_a,i_dn_a,i_up_z_a,i_dn_z_a\n")
        for i in range(29):
            v = vdd * i / 28
            up, dn = sat(vdd - v), sat(v)
            f.write("%.5f,%.6e,%.6e,%.6e,%.6e\n" % (v, iv * ps * up, iv * ps * dn, iz * ps * up, iz * ps * dn))
    # charge per passed pulse: k I W, idle charge none (Q = I W is the DC pump of pump.csv exactly)
    with open(os.path.join(d, "pumpq.csv"), "w") as f:
        f.write("vctl_v,width_s,q_up_v_c,q_up_z_c,q_dn_v_c,q_dn_z_c\n")
        for v in PQ_LEVELS:
            up, dn = sat(vdd - v), sat(v)
            for w in PQ_WIDTHS:
                f.write("%.4f,%.4e,%.6e,%.6e,%.6e,%.6e\n" % (v, w, k * iv * ps * up * w, k * iz * ps * up * w,
                                                          k * iv * ps * dn * w, k * iz * ps * dn * w))
    with open(os.path.join(d, "pumpidle.csv"), "w") as f:
        f.write("vctl_v,i_idle_v_a,i_idle_z_a\n%.5f,0,0\n%.5f,0,0\n" % (0.0, vdd))
    t_vco = 1 / 3.96e9                     # the slowest lock point, N = 16 after a -1 % step (R1)
    with open(os.path.join(d, "blocks.csv"), "w") as f:
        f.write("name,value\n")
        for k, val in [("vdd_v", vdd), ("f_ref_hz", f_ref), ("rz_ohm", 12.5e3 * rcs), ("cz_f", 5.5e-12 * rcs),
                       ("cp_f", 110e-15 * rcs), ("vmid_v", 0.43), ("vctl_lo_v", 0.20), ("vctl_hi_v", 0.50),
                       ("dz_narrow_s", 20e-12), ("dz_narrow_dn_s", 18e-12), ("dz_wide_s", t_vco / 2 + 60e-12),
                       ("dz_flag_min_up_s", 1e-12), ("dz_flag_min_dn_s", 1e-12), ("div_delay_s", 120e-12),
                       ("div_first_edges", 29), ("div_first_extra_s", 50e-12), ("r2_delay_s", 30e-12),
                       ("pul_start_s", 15e-12), ("t_inv_s", 8e-12), ("hold_ohm", 1e3), ("temp_c", temp)]:
            f.write("%s,%.6g\n" % (k, val))
        f.write("corner,%s\n" % corner)


def main():
    args = sys.argv[1:]
    if not args:
        sys.exit(__doc__)
    iv, iz = 80e-6, 420e-6
    if "--iv" in args:
        iv = float(args[args.index("--iv") + 1])
    if "--iz" in args:
        iz = float(args[args.index("--iz") + 1])
    for c in CORNERS:
        write(args[0], c, iv, iz)
    with open(os.path.join(args[0], "README"), "w") as f:
        f.write("Synthetic tables for the model's tests, made by: python3 model/tests/mksynth.py %s --iv %g --iz %g\n"
                % (args[0], iv, iz))


if __name__ == "__main__":
    main()
