// Block tables of one corner (interfaces: ring.csv, detector.csv, detector2.csv, pump.csv, blocks.csv;
// model/README.md).
// Each is read strictly: a missing file, a wrong header, a short or non-numeric line, a missing band, code
// or key throws std::runtime_error naming the file and line; no key has a default. Lookups interpolate linearly. The band search's
// reader (load_search_tables) takes ring.csv and the blocks.csv keys the search uses; a band it lacks throws
// MissingBand when the loop first needs its frequency.
#pragma once
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace blu {

struct Curve {                        // y(x), x strictly rising
    std::vector<double> x, y;
    double at(double v) const;        // linear, clamped at both ends
    double slope(double v) const;     // dy/dx of the segment holding v
};

// The search reached a band whose frequency the search tables do not hold.
struct MissingBand : std::runtime_error {
    unsigned band;
    explicit MissingBand(unsigned b) : std::runtime_error("ring.csv: no band " + std::to_string(b)), band(b) {}
};

struct Tables {
    std::string dir;
    bool search_only = false;         // read by load_search_tables: ring bands may be missing or one point
    Curve ring[16];                   // freq_hz against vctl_v, for each band
    Curve det[8];                     // charge_c against phase_rad (-pi..pi), for each pw, at det_vctl
    Curve det2[8];                    // detector2.csv: the same at det2_vctl
    double det_vctl = 0, det2_vctl = 0;
    Curve i_up, i_dn, i_up_z, i_dn_z; // pump magnitudes (A) against vctl_v
    std::map<std::string, double> num;
    std::string corner;

    double vdd, f_ref, rz, cz, cp, vmid, vctl_lo, vctl_hi, dz_narrow, dz_narrow_dn, dz_wide;
    double div_delay, div_first_edges, div_first_extra, r2_delay, pul_start, temp_c;
    double t_inv;                     // t_inv_s: one pulser unit delay (pulse = (2+pw) t_inv)
    double hold_ohm;                  // hold_ohm: the hold switch's resistance
    double dz_flag_min_up, dz_flag_min_dn;   // dz_flag_min_{up,dn}_s: shortest passed pulse that sets aup, adn

    double ring_hz(unsigned band, double vctl) const {
        const Curve& c = ring[band & 15];
        if (c.x.empty()) throw MissingBand(band & 15);
        return c.at(vctl);
    }
    // periodic in phase; linear in vctl between the two curves, clamped at each
    double det_charge(unsigned pw, double phase_rad, double vctl) const;
    double key(const std::string& k) const;                  // a numeric key of blocks.csv, throws if absent
};

Tables load_tables(const std::string& dir);

// What the band search uses, strictly: blocks.csv keys vmid_v, rz_ohm, cz_f, cp_f, hold_ohm, f_ref_hz,
// div_first_edges, div_first_extra_s, div_delay_s (every other value NaN), and ring.csv with any subset of
// the bands, each with one point or more (one point: the same frequency at every vctl).
Tables load_search_tables(const std::string& dir);

}  // namespace blu
