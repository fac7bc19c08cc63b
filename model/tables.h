// Block tables of one corner (interfaces: ring.csv, detector.csv, pump.csv, blocks.csv; model/README.md).
// Each is read strictly: a missing file, a wrong header, a short or non-numeric line, a missing band, code
// or key throws std::runtime_error naming the file and line. Lookups interpolate linearly.
#pragma once
#include <map>
#include <string>
#include <vector>

namespace blu {

struct Curve {                        // y(x), x strictly rising
    std::vector<double> x, y;
    double at(double v) const;        // linear, clamped at both ends
    double slope(double v) const;     // dy/dx of the segment holding v
};

struct Tables {
    std::string dir;
    Curve ring[16];                   // freq_hz against vctl_v, for each band
    Curve det[8];                     // charge_c against phase_rad (-pi..pi), for each pw, at det_vctl
    Curve det2[8];                    // optional detector2.csv: the same at det2_vctl (empty if absent)
    double det_vctl = 0, det2_vctl = 0;
    Curve i_up, i_dn, i_up_z, i_dn_z; // pump magnitudes (A) against vctl_v
    std::map<std::string, double> num;
    std::string corner;

    double vdd, f_ref, rz, cz, cp, vmid, vctl_lo, vctl_hi, dz_narrow, dz_wide;
    double div_delay, div_first_edges, div_first_extra, r2_delay, pul_start, temp_c;
    double t_inv;                     // optional t_inv_s: one pulser unit delay (pulse = (2+pw) t_inv)
    double hold_ohm;                  // optional hold_ohm: the hold switch's resistance
    double dz_flag_min;               // optional dz_flag_min_s: shortest passed pulse that sets aup/adn (0)

    double ring_hz(unsigned band, double vctl) const { return ring[band & 15].at(vctl); }
    // periodic in phase; with detector2.csv, linear in vctl between the two curves, clamped at each
    double det_charge(unsigned pw, double phase_rad, double vctl) const;
    bool det_two() const { return !det2[0].x.empty(); }
    double key(const std::string& k) const;                  // a numeric key of blocks.csv, throws if absent
    double key_or(const std::string& k, double dflt) const;
};

Tables load_tables(const std::string& dir);

}  // namespace blu
