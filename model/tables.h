// Block tables of one corner (interfaces: ring.csv, detector.csv, detector2.csv, pump.csv, pumpq.csv,
// pumpidle.csv, blocks.csv; model/README.md).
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

// pumpq.csv: the charge one passed pulse moves, at each vctl level against the widths measured there
struct PumpCharge {
    enum Col { UP_V, UP_Z, DN_V, DN_Z };
    std::vector<double> v;            // vctl levels, strictly rising
    std::vector<Curve> q[4];          // q[col][level]: charge (C) against width (s), positive in the pump's own direction
};

// The search reached a band whose frequency the search tables do not hold.
struct MissingBand : std::runtime_error {
    unsigned band;
    explicit MissingBand(unsigned b) : std::runtime_error("ring.csv: no band " + std::to_string(b)), band(b) {}
};

struct Tables {
    std::string dir;
    bool search_only = false;         // read by load_search_tables: ring bands may be missing or one point
    bool step_only = false;           // read by load_step_tables: no pump tables, bands and codes may be missing
    Curve ring[16];                   // freq_hz against vctl_v, for each band
    Curve det[16][8];                 // charge_c against phase_rad (-pi..pi), for each band and pw, at det_vctl[band]
    Curve det2[16][8];                // detector2.csv: the same at det2_vctl[band]
    double det_vctl[16] = {}, det2_vctl[16] = {};   // each band's vctl_v in detector.csv and detector2.csv
    bool det_has[16] = {};            // the bands the detector's tables hold
    Curve i_up, i_dn, i_up_z, i_dn_z; // pump magnitudes (A) against vctl_v
    PumpCharge pq;                    // pumpq.csv
    Curve i_idle_v, i_idle_z;         // pumpidle.csv: idle currents (A), signed, positive into the node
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
    // the band's curves: periodic in phase; linear in vctl between its two curves, clamped at each. A band
    // or code the tables do not hold throws.
    double det_charge(unsigned band, unsigned pw, double phase_rad, double vctl) const;
    double key(const std::string& k) const;                  // a numeric key of blocks.csv, throws if absent
    // Charge a passed pulse of width w moves beyond the DC current of pump.csv over the same time, into
    // vctl (z = false, looked up at vctl v) or the junction (z = true, at the junction's voltage v), in the
    // pulse's own direction (up: into the node, dn: out of it); model/README.md, the pump.
    double pump_excess(bool up, bool z, double w, double v) const;
};

Tables load_tables(const std::string& dir);

// What the band search uses, strictly: blocks.csv keys vmid_v, rz_ohm, cz_f, cp_f, hold_ohm, f_ref_hz,
// div_first_edges, div_first_extra_s, div_delay_s (every other value NaN), and ring.csv with any subset of
// the bands, each with one point or more (one point: the same frequency at every vctl).
Tables load_search_tables(const std::string& dir);

// What a locked loop uses after a small reference step (bench agree), strictly: blocks.csv's corner, vdd_v,
// f_ref_hz, rz_ohm, cz_f, cp_f, vmid_v, vctl_lo_v, vctl_hi_v, dz_wide_s, div_delay_s, div_first_edges,
// div_first_extra_s, r2_delay_s, pul_start_s, temp_c, t_inv_s, hold_ohm, step_band and step_pw; ring.csv
// with step_band (two points or more); detector.csv and detector2.csv with step_pw at step_band; pumpidle.csv.
// No pump.csv or pumpq.csv: the loop that reads these throws when the pump turns on, since the step's own
// tables then do not cover the run.
Tables load_step_tables(const std::string& dir);

}  // namespace blu
