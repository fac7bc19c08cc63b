// Strict readers of the block tables.
#include "tables.h"

#include "csv.h"

#include <algorithm>
#include <array>
#include <map>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace blu {

namespace {

using csv::fail;
using csv::number;
using csv::read_csv;
using csv::split;
using csv::trim;

void finish_curve(Curve& c, const std::string& path, const std::string& what, size_t min_points = 2) {
    std::vector<size_t> idx(c.x.size());
    for (size_t i = 0; i < idx.size(); ++i) idx[i] = i;
    std::sort(idx.begin(), idx.end(), [&](size_t a, size_t b) { return c.x[a] < c.x[b]; });
    Curve s;
    for (size_t i : idx) {
        if (!s.x.empty() && c.x[i] == s.x.back()) fail(path, 0, what + ": duplicate point");
        s.x.push_back(c.x[i]);
        s.y.push_back(c.y[i]);
    }
    if (s.x.size() < min_points)
        fail(path, 0, what + (min_points == 1 ? ": no points" : ": fewer than two points"));
    c = s;
}

// blocks.csv: every numeric key into t.num, the corner's name into t.corner
void read_blocks(const std::string& p, Tables& t) {
    for (auto& [ln, f] : read_csv(p, "name,value")) {
        if (f[0].empty()) fail(p, ln, "empty name");
        if (f[0] == "corner") {
            if (f[1].empty()) fail(p, ln, "empty corner");
            t.corner = f[1];
            continue;
        }
        if (t.num.count(f[0])) fail(p, ln, "duplicate key " + f[0]);
        t.num[f[0]] = number(p, ln, f[1]);
    }
}

// ring.csv: the points of each band, unsorted
void read_ring(const std::string& p, Tables& t) {
    for (auto& [ln, f] : read_csv(p, "band,vctl_v,freq_hz")) {
        double b = number(p, ln, f[0]);
        if (b < 0 || b > 15 || b != std::floor(b)) fail(p, ln, "band outside 0..15");
        double f_hz = number(p, ln, f[2]);
        if (f_hz < 0) fail(p, ln, "negative frequency");
        t.ring[(int)b].x.push_back(number(p, ln, f[1]));
        t.ring[(int)b].y.push_back(f_hz);
    }
}

// detector.csv or detector2.csv: any bands, each at one vctl_v, with any codes of two points or more; the
// line of each band's and each code's first row, for the messages
struct DetLines {
    int band[16] = {}, code[16][8] = {};
};

DetLines read_detector(const std::string& p, Curve (&det)[16][8], double (&vctl)[16], bool (&has)[16]) {
    DetLines ln0;
    for (auto& [ln, f] : read_csv(p, "band,vctl_v,pw,phase_rad,charge_c")) {
        double b = number(p, ln, f[0]);
        if (b < 0 || b > 15 || b != std::floor(b)) fail(p, ln, "band outside 0..15");
        double v = number(p, ln, f[1]);
        double c = number(p, ln, f[2]);
        if (c < 0 || c > 7 || c != std::floor(c)) fail(p, ln, "pw outside 0..7");
        double ph = number(p, ln, f[3]);
        if (std::fabs(ph) > M_PI + 1e-6) fail(p, ln, "phase outside -pi..pi");
        double q = number(p, ln, f[4]);
        int bi = (int)b, ci = (int)c;
        if (!has[bi]) {
            has[bi] = true;
            vctl[bi] = v;
            ln0.band[bi] = ln;
        } else if (v != vctl[bi]) {
            fail(p, ln, "band " + std::to_string(bi) + ": vctl_v " + f[1] + " differs from the band's first row (line " +
                 std::to_string(ln0.band[bi]) + ")");
        }
        if (det[bi][ci].x.empty()) ln0.code[bi][ci] = ln;
        det[bi][ci].x.push_back(ph);
        det[bi][ci].y.push_back(q);
    }
    for (int b = 0; b < 16; ++b)
        for (int c = 0; c < 8; ++c)
            if (!det[b][c].x.empty()) finish_curve(det[b][c], p, "band " + std::to_string(b) + " pw " + std::to_string(c));
    return ln0;
}

// detector.csv and detector2.csv: the same bands, one at least, each with the same codes and its two vctl
// at least 1 mV apart
void read_detectors(const std::string& dir, Tables& t) {
    std::string p1 = dir + "/detector.csv", p2 = dir + "/detector2.csv";
    DetLines l1 = read_detector(p1, t.det, t.det_vctl, t.det_has);
    bool has2[16] = {};
    DetLines l2 = read_detector(p2, t.det2, t.det2_vctl, has2);
    for (int b = 0; b < 16; ++b) {
        std::string band = "band " + std::to_string(b);
        if (t.det_has[b] != has2[b]) {
            bool first = t.det_has[b];
            fail(first ? p1 : p2, first ? l1.band[b] : l2.band[b],
                 band + " is in one detector table only (not in " + (first ? "detector2.csv)" : "detector.csv)"));
        }
        if (!t.det_has[b]) continue;
        for (int c = 0; c < 8; ++c)
            if (t.det[b][c].x.empty() != t.det2[b][c].x.empty()) {
                bool first = !t.det[b][c].x.empty();
                fail(first ? p1 : p2, first ? l1.code[b][c] : l2.code[b][c],
                     band + " pw " + std::to_string(c) + " is in one detector table only (not in " +
                         (first ? "detector2.csv)" : "detector.csv)"));
            }
        if (!(std::fabs(t.det2_vctl[b] - t.det_vctl[b]) >= 1e-3 - 1e-9)) {   // less 1 nV: 0.0802 - 0.0792 < 1e-3 in binary
            std::ostringstream m;
            m << band << ": vctl_v " << t.det2_vctl[b] << " lies within 1 mV of detector.csv's " << t.det_vctl[b];
            fail(p2, l2.band[b], m.str());
        }
    }
}

// pumpidle.csv: signed, positive into the node
void read_idle(const std::string& dir, Tables& t) {
    std::string p = dir + "/pumpidle.csv";
    for (auto& [ln, f] : read_csv(p, "vctl_v,i_idle_v_a,i_idle_z_a")) {
        double v = number(p, ln, f[0]);
        t.i_idle_v.x.push_back(v);
        t.i_idle_v.y.push_back(number(p, ln, f[1]));
        t.i_idle_z.x.push_back(v);
        t.i_idle_z.y.push_back(number(p, ln, f[2]));
    }
    finish_curve(t.i_idle_v, p, "i_idle_v_a");
    finish_curve(t.i_idle_z, p, "i_idle_z_a");
}

}  // namespace

double Curve::at(double v) const {
    if (v <= x.front()) return y.front();
    if (v >= x.back()) return y.back();
    size_t i = std::upper_bound(x.begin(), x.end(), v) - x.begin();
    double t = (v - x[i - 1]) / (x[i] - x[i - 1]);
    return y[i - 1] + t * (y[i] - y[i - 1]);
}

double Curve::slope(double v) const {
    size_t i = std::upper_bound(x.begin(), x.end(), v) - x.begin();
    if (i < 1) i = 1;
    if (i >= x.size()) i = x.size() - 1;
    return (y[i] - y[i - 1]) / (x[i] - x[i - 1]);
}

static double periodic_at(const Curve& c, double ph) {
    ph = std::remainder(ph, 2 * M_PI);             // -pi..pi
    if (ph >= c.x.front() && ph <= c.x.back()) return c.at(ph);
    // across the wrap: between the last point and the first point one period on
    double x0 = c.x.back(), y0 = c.y.back();
    double x1 = c.x.front() + 2 * M_PI, y1 = c.y.front();
    double p = ph < c.x.front() ? ph + 2 * M_PI : ph;
    if (x1 <= x0) return c.at(ph);
    return y0 + (p - x0) / (x1 - x0) * (y1 - y0);
}

double Tables::det_charge(unsigned band, unsigned pw, double ph, double vctl) const {
    band &= 15;
    pw &= 7;
    if (!det_has[band])
        throw std::runtime_error(dir + "/detector.csv: the loop runs band " + std::to_string(band) +
                                 ", which the detector's tables do not hold");
    if (det[band][pw].x.empty() || det2[band][pw].x.empty())
        throw std::runtime_error(dir + "/detector.csv: the loop runs pw " + std::to_string(pw) +
                                 ", which the detector's tables do not hold at band " + std::to_string(band));
    double q = periodic_at(det[band][pw], ph);
    double w = std::clamp((vctl - det_vctl[band]) / (det2_vctl[band] - det_vctl[band]), 0.0, 1.0);
    return q + w * (periodic_at(det2[band][pw], ph) - q);
}

// At each level v_i: E_i(w) = Q_i(w') - I(v_i) w', w' = min(w, w_max), I the pulse's DC current beyond the
// idle current (pump.csv less pumpidle.csv, in the pulse's own direction). Beyond the level's longest width
// the pump's inner nodes have settled, so the excess stays E_i(w_max) and the DC current delivers the rest;
// below its shortest, E_i falls linearly to 0 at w = 0 (a pulse of no width moves no charge). Between levels
// E is linear in v; beyond the end levels it is the end level's, while the DC current still follows
// pump.csv over 0..vdd.
double Tables::pump_excess(bool up, bool z, double w, double v) const {
    if (!(w > 0)) return 0;
    const Curve& on = up ? (z ? i_up_z : i_up) : (z ? i_dn_z : i_dn);
    const Curve& idle = z ? i_idle_z : i_idle_v;
    auto col = up ? (z ? PumpCharge::UP_Z : PumpCharge::UP_V) : (z ? PumpCharge::DN_Z : PumpCharge::DN_V);
    auto level = [&](size_t i) {
        const Curve& q = pq.q[col][i];
        double vi = pq.v[i];
        double i_own = up ? on.at(vi) - idle.at(vi) : on.at(vi) + idle.at(vi);
        auto excess = [&](double u) { return q.at(u) - i_own * u; };
        double w_lo = q.x.front(), w_hi = q.x.back();
        if (w < w_lo) return excess(w_lo) * w / w_lo;
        return excess(std::min(w, w_hi));
    };
    const std::vector<double>& x = pq.v;
    if (v <= x.front()) return level(0);
    if (v >= x.back()) return level(x.size() - 1);
    size_t i = std::upper_bound(x.begin(), x.end(), v) - x.begin();
    double f = (v - x[i - 1]) / (x[i] - x[i - 1]);
    double a = level(i - 1);
    return a + f * (level(i) - a);
}

double Tables::key(const std::string& k) const {
    auto it = num.find(k);
    if (it == num.end()) fail(dir + "/blocks.csv", 0, "missing key " + k);
    return it->second;
}

Tables load_tables(const std::string& dir) {
    Tables t;
    t.dir = dir;

    // blocks.csv
    {
        std::string p = dir + "/blocks.csv";
        read_blocks(p, t);
        if (t.corner.empty()) fail(p, 0, "missing key corner");
        t.vdd = t.key("vdd_v");
        t.f_ref = t.key("f_ref_hz");
        t.rz = t.key("rz_ohm");
        t.cz = t.key("cz_f");
        t.cp = t.key("cp_f");
        t.vmid = t.key("vmid_v");
        t.vctl_lo = t.key("vctl_lo_v");
        t.vctl_hi = t.key("vctl_hi_v");
        t.dz_narrow = t.key("dz_narrow_s");
        t.dz_narrow_dn = t.key("dz_narrow_dn_s");
        t.dz_wide = t.key("dz_wide_s");
        t.div_delay = t.key("div_delay_s");
        t.div_first_edges = t.key("div_first_edges");
        t.div_first_extra = t.key("div_first_extra_s");
        t.r2_delay = t.key("r2_delay_s");
        t.pul_start = t.key("pul_start_s");
        t.temp_c = t.key("temp_c");
        t.t_inv = t.key("t_inv_s");
        t.hold_ohm = t.key("hold_ohm");
        t.dz_flag_min_up = t.key("dz_flag_min_up_s");
        t.dz_flag_min_dn = t.key("dz_flag_min_dn_s");
        auto pos = [&](const char* k, double v) {
            if (!(v > 0)) fail(p, 0, std::string(k) + " must be positive");
        };
        pos("vdd_v", t.vdd); pos("f_ref_hz", t.f_ref); pos("rz_ohm", t.rz); pos("cz_f", t.cz);
        pos("cp_f", t.cp); pos("dz_wide_s", t.dz_wide); pos("t_inv_s", t.t_inv); pos("hold_ohm", t.hold_ohm);
        if (t.dz_narrow < 0 || t.dz_narrow_dn < 0 || t.div_delay < 0 || t.r2_delay < 0 || t.pul_start < 0 || t.div_first_extra < 0)
            fail(p, 0, "negative delay");
        if (!(t.dz_flag_min_up >= 0)) fail(p, 0, "dz_flag_min_up_s must not be negative");
        if (!(t.dz_flag_min_dn >= 0)) fail(p, 0, "dz_flag_min_dn_s must not be negative");
        if (t.div_first_edges < 1 || t.div_first_edges != std::floor(t.div_first_edges))
            fail(p, 0, "div_first_edges must be a positive whole number");
        if (!(t.vctl_lo < t.vctl_hi)) fail(p, 0, "vctl_lo_v must lie below vctl_hi_v");
    }

    // ring.csv
    {
        std::string p = dir + "/ring.csv";
        read_ring(p, t);
        for (int b = 0; b < 16; ++b) {
            finish_curve(t.ring[b], p, "band " + std::to_string(b));
            if (t.ring[b].x.front() > 0.05 * t.vdd || t.ring[b].x.back() < 0.95 * t.vdd)
                fail(p, 0, "band " + std::to_string(b) + " does not span 0..vdd");
        }
    }

    // detector.csv, and detector2.csv: each band's detector again at a second vctl
    read_detectors(dir, t);

    // pump.csv
    {
        std::string p = dir + "/pump.csv";
        for (auto& [ln, f] : read_csv(p, "vctl_v,i_up_a,i_dn_a,i_up_z_a,i_dn_z_a")) {
            double v = number(p, ln, f[0]);
            Curve* c[4] = {&t.i_up, &t.i_dn, &t.i_up_z, &t.i_dn_z};
            for (int i = 0; i < 4; ++i) {
                double a = number(p, ln, f[i + 1]);
                if (a < 0) fail(p, ln, "pump currents are magnitudes (>= 0)");
                c[i]->x.push_back(v);
                c[i]->y.push_back(a);
            }
        }
        finish_curve(t.i_up, p, "i_up_a");
        finish_curve(t.i_dn, p, "i_dn_a");
        finish_curve(t.i_up_z, p, "i_up_z_a");
        finish_curve(t.i_dn_z, p, "i_dn_z_a");
    }

    // pumpq.csv: each vctl level with the same number of widths, at least two
    {
        std::string p = dir + "/pumpq.csv";
        std::map<double, std::array<Curve, 4>> lv;
        for (auto& [ln, f] : read_csv(p, "vctl_v,width_s,q_up_v_c,q_up_z_c,q_dn_v_c,q_dn_z_c")) {
            double v = number(p, ln, f[0]), w = number(p, ln, f[1]);
            if (!(w > 0)) fail(p, ln, "width_s must be positive");
            auto& c = lv[v];
            for (int i = 0; i < 4; ++i) {
                c[i].x.push_back(w);
                c[i].y.push_back(number(p, ln, f[i + 2]));
            }
        }
        if (lv.size() < 2) fail(p, 0, "fewer than two vctl levels");
        size_t n = 0;
        for (auto& [v, c] : lv) n = std::max(n, c[0].x.size());
        for (auto& [v, c] : lv) {
            std::ostringstream m;
            m << "vctl_v " << v;
            if (c[0].x.size() != n)
                fail(p, 0, m.str() + ": " + std::to_string(c[0].x.size()) + " widths where another level has " +
                     std::to_string(n));
            for (auto& cv : c) finish_curve(cv, p, m.str());
            t.pq.v.push_back(v);
            for (int i = 0; i < 4; ++i) t.pq.q[i].push_back(c[i]);
        }
    }

    read_idle(dir, t);
    return t;
}

Tables load_search_tables(const std::string& dir) {
    Tables t;
    t.dir = dir;
    t.search_only = true;
    const double nan = std::nan("");
    t.vdd = t.f_ref = t.rz = t.cz = t.cp = t.vmid = t.vctl_lo = t.vctl_hi = t.dz_narrow = t.dz_narrow_dn = t.dz_wide = nan;
    t.div_delay = t.div_first_edges = t.div_first_extra = t.r2_delay = t.pul_start = t.temp_c = nan;
    t.t_inv = t.hold_ohm = t.dz_flag_min_up = t.dz_flag_min_dn = nan;

    // blocks.csv: the filter held at vmid, the reference, the divider
    std::string p = dir + "/blocks.csv";
    read_blocks(p, t);
    t.f_ref = t.key("f_ref_hz");
    t.vmid = t.key("vmid_v");
    t.rz = t.key("rz_ohm");
    t.cz = t.key("cz_f");
    t.cp = t.key("cp_f");
    t.hold_ohm = t.key("hold_ohm");
    t.div_delay = t.key("div_delay_s");
    t.div_first_edges = t.key("div_first_edges");
    t.div_first_extra = t.key("div_first_extra_s");
    for (double v : {t.f_ref, t.rz, t.cz, t.cp, t.hold_ohm})
        if (!(v > 0)) fail(p, 0, "f_ref_hz, rz_ohm, cz_f, cp_f and hold_ohm must be positive");
    if (t.div_delay < 0 || t.div_first_extra < 0) fail(p, 0, "negative delay");
    if (t.div_first_edges < 1 || t.div_first_edges != std::floor(t.div_first_edges))
        fail(p, 0, "div_first_edges must be a positive whole number");

    // ring.csv: the bands measured, one point or more each
    p = dir + "/ring.csv";
    read_ring(p, t);
    for (int b = 0; b < 16; ++b)
        if (!t.ring[b].x.empty()) finish_curve(t.ring[b], p, "band " + std::to_string(b), 1);
    return t;
}

Tables load_step_tables(const std::string& dir) {
    Tables t;
    t.dir = dir;
    t.step_only = true;
    const double nan = std::nan("");
    t.dz_narrow = t.dz_narrow_dn = t.dz_flag_min_up = t.dz_flag_min_dn = nan;

    // blocks.csv: what a locked loop uses
    std::string p = dir + "/blocks.csv";
    read_blocks(p, t);
    if (t.corner.empty()) fail(p, 0, "missing key corner");
    double* need[] = {&t.vdd, &t.f_ref, &t.rz, &t.cz, &t.cp, &t.vmid, &t.vctl_lo, &t.vctl_hi, &t.dz_wide,
                      &t.div_delay, &t.div_first_edges, &t.div_first_extra, &t.r2_delay, &t.pul_start,
                      &t.temp_c, &t.t_inv, &t.hold_ohm};
    const char* keys[] = {"vdd_v", "f_ref_hz", "rz_ohm", "cz_f", "cp_f", "vmid_v", "vctl_lo_v", "vctl_hi_v",
                          "dz_wide_s", "div_delay_s", "div_first_edges", "div_first_extra_s", "r2_delay_s",
                          "pul_start_s", "temp_c", "t_inv_s", "hold_ohm"};
    for (size_t i = 0; i < sizeof keys / sizeof keys[0]; ++i) *need[i] = t.key(keys[i]);
    for (double v : {t.vdd, t.f_ref, t.rz, t.cz, t.cp, t.dz_wide, t.t_inv, t.hold_ohm})
        if (!(v > 0)) fail(p, 0, "vdd_v, f_ref_hz, rz_ohm, cz_f, cp_f, dz_wide_s, t_inv_s and hold_ohm must be positive");
    if (t.div_delay < 0 || t.r2_delay < 0 || t.pul_start < 0 || t.div_first_extra < 0) fail(p, 0, "negative delay");
    if (t.div_first_edges < 1 || t.div_first_edges != std::floor(t.div_first_edges))
        fail(p, 0, "div_first_edges must be a positive whole number");
    double band = t.key("step_band"), pw = t.key("step_pw");
    if (band < 0 || band > 15 || band != std::floor(band)) fail(p, 0, "step_band outside 0..15");
    if (pw < 0 || pw > 7 || pw != std::floor(pw)) fail(p, 0, "step_pw outside 0..7");

    // ring.csv: the step's band with two points or more; other bands may be missing
    p = dir + "/ring.csv";
    read_ring(p, t);
    for (int b = 0; b < 16; ++b)
        if (b == (int)band || !t.ring[b].x.empty()) finish_curve(t.ring[b], p, "band " + std::to_string(b));

    // the detector at both vctl: the step's band and code, and any others measured
    read_detectors(dir, t);
    std::string sb = std::to_string((int)band), sp = std::to_string((int)pw);
    if (!t.det_has[(int)band]) fail(dir + "/detector.csv", 0, "no band " + sb + " (step_band)");
    if (t.det[(int)band][(int)pw].x.empty())
        fail(dir + "/detector.csv", 0, "band " + sb + " has no pw " + sp + " (step_band, step_pw)");

    read_idle(dir, t);
    return t;
}

}  // namespace blu
