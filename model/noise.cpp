// Phase noise and jitter of the locked loop; see noise.h.
#include "noise.h"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <set>
#include <sstream>
#include <stdexcept>

#include "../meas/jitter.h"
#include "csv.h"

namespace blu {

namespace {

const double kB = 1.380649e-23;

using csv::fail;
using csv::number;

const double kTwoPi = 2 * M_PI;

}  // namespace

double NoiseTables::key(const std::string& k) const {
    auto it = op.find(k);
    if (it == op.end()) fail(dir + "/noiseop.csv", 0, "missing key " + k);
    return it->second;
}

NoiseTables load_noise_tables(const std::string& dir) {
    NoiseTables t;
    t.dir = dir;
    {
        std::string p = dir + "/isf.csv";
        for (auto& [ln, f] : csv::read_csv(p, "node,x_rad,q_c,dphi_rad")) {
            NoiseTables::Kick k{number(p, ln, f[1]), number(p, ln, f[2]), number(p, ln, f[3])};
            if (k.x < -1e-9 || k.x > kTwoPi + 1e-9) fail(p, ln, "kick phase outside 0..2 pi");
            if (!(std::fabs(k.q) > 0)) fail(p, ln, "kick charge must not be zero");
            t.isf[f[0]].push_back(k);
        }
        for (const char* n : {"p1", "p1x2", "n1", "vt"}) {
            auto it = t.isf.find(n);
            if (it == t.isf.end() || it->second.size() < 8) fail(p, 0, std::string("fewer than 8 kicks of ") + n);
        }
    }
    {
        std::string p = dir + "/ringnoise.csv";
        for (auto& [ln, f] : csv::read_csv(p, "node,x_rad,device,white_a2hz,flicker_a2")) {
            NoiseTables::Dev d{f[0], number(p, ln, f[1]), f[2], number(p, ln, f[3]), number(p, ln, f[4])};
            if (d.node.empty() || d.dev.empty()) fail(p, ln, "empty node or device");
            if (d.white < 0 || d.flicker < 0) fail(p, ln, "negative noise");
            t.ring.push_back(d);
        }
        // every node at the same bias points, at least 8 of them
        std::map<std::string, std::set<double>> xs;
        for (auto& d : t.ring) xs[d.node].insert(d.x);
        for (const char* n : {"p1", "n1", "p2", "n2", "p3", "n3", "vt"})
            if (!xs.count(n)) fail(p, 0, std::string("no rows for node ") + n);
        const auto& ref = xs.begin()->second;
        if (ref.size() < 8) fail(p, 0, "fewer than 8 bias points");
        for (auto& [n, s] : xs)
            if (s != ref) fail(p, 0, "node " + n + " has other bias points than node " + xs.begin()->first);
    }
    {
        std::string p = dir + "/detnoise.csv";
        for (auto& [ln, f] : csv::read_csv(p, "f_hz,s_a2hz")) {
            double fr = number(p, ln, f[0]), s = number(p, ln, f[1]);
            if (!(fr > 0) || !(s > 0)) fail(p, ln, "frequency and density must be positive");
            if (!t.det.empty() && !(fr > t.det.back().first)) fail(p, ln, "frequencies must rise");
            t.det.emplace_back(fr, s);
        }
        if (t.det.size() < 4) fail(p, 0, "fewer than 4 points");
    }
    {
        std::string p = dir + "/noiseop.csv";
        for (auto& [ln, f] : csv::read_csv(p, "name,value")) {
            if (f[0] == "corner") continue;
            t.op[f[0]] = number(p, ln, f[1]);
        }
        for (const char* k : {"f_osc_hz", "cap_p1_f", "swing_p1_v", "gm_s", "ch_f"})
            if (!(t.key(k) > 0)) fail(p, 0, std::string(k) + " must be positive");
    }
    return t;
}

double periodic_interp(const std::vector<double>& x, const std::vector<double>& y, double at) {
    if (x.size() != y.size() || x.size() < 2) throw std::runtime_error("periodic_interp: need two points");
    std::vector<size_t> o(x.size());
    for (size_t i = 0; i < o.size(); ++i) o[i] = i;
    std::sort(o.begin(), o.end(), [&](size_t a, size_t b) { return x[a] < x[b]; });
    double u = at - kTwoPi * std::floor((at - x[o[0]]) / kTwoPi);      // x[o0] <= u < x[o0] + 2 pi
    for (size_t k = 0; k + 1 < o.size(); ++k) {
        double xa = x[o[k]], xb = x[o[k + 1]];
        if (u >= xa && u <= xb) return xb > xa ? y[o[k]] + (y[o[k + 1]] - y[o[k]]) * (u - xa) / (xb - xa) : y[o[k]];
    }
    double xa = x[o.back()], xb = x[o[0]] + kTwoPi;                     // across the wrap
    return y[o.back()] + (y[o[0]] - y[o.back()]) * (u - xa) / (xb - xa);
}

namespace {

struct Isf {                       // dphi/dq (rad/C) against phase for one kicked node
    std::vector<double> x, g;
    double at(double ph) const { return periodic_interp(x, g, ph); }
};

Isf isf_of(const NoiseTables& nt, const std::string& run) {
    Isf s;
    for (auto& k : nt.isf.at(run)) {
        s.x.push_back(k.x);
        s.g.push_back(k.dphi / k.q);
    }
    return s;
}

}  // namespace

RingNoise ring_noise(const NoiseTables& nt) {
    RingNoise r;
    r.f_osc = nt.key("f_osc_hz");
    Isf p1 = isf_of(nt, "p1"), n1 = isf_of(nt, "n1"), vt = isf_of(nt, "vt");
    // the other taps by the ring's symmetry: p2(t) = p1(t - 2T/3), p3(t) = p1(t - T/3), the same for n
    auto g = [&](const std::string& node, double x) -> double {
        if (node == "p1") return p1.at(x);
        if (node == "p2") return p1.at(x - 4 * M_PI / 3);
        if (node == "p3") return p1.at(x - 2 * M_PI / 3);
        if (node == "n1") return n1.at(x);
        if (node == "n2") return n1.at(x - 4 * M_PI / 3);
        if (node == "n3") return n1.at(x - 2 * M_PI / 3);
        if (node == "vt") return vt.at(x);
        throw std::runtime_error(nt.dir + "/ringnoise.csv: node " + node + " has no ISF");
    };
    // each device's white and 1/f current into each held node, at each bias point
    std::vector<double> xs;
    for (auto& d : nt.ring)
        if (std::find(xs.begin(), xs.end(), d.x) == xs.end()) xs.push_back(d.x);
    std::sort(xs.begin(), xs.end());
    size_t m = xs.size();
    struct Part { std::vector<double> w, f; };
    std::map<std::string, std::map<std::string, Part>> dev;        // device -> node -> over bias points
    for (auto& d : nt.ring) {
        Part& p = dev[d.dev][d.node];
        if (p.w.empty()) p.w.assign(m, 0.0), p.f.assign(m, 0.0);
        size_t j = std::lower_bound(xs.begin(), xs.end(), d.x) - xs.begin();
        p.w[j] += d.white;
        p.f[j] += d.flicker;
    }
    // A device seen at two held nodes drives one current out of one and into the other: its sensitivity
    // is the difference of theirs, with the larger node's current (the same at both ends when it is the
    // channel's). At one node, or at more than two, each node counts alone.
    for (auto& [name, nodes] : dev) {
        std::vector<std::pair<std::string, const Part*>> ps;
        for (auto& [nd, p] : nodes) ps.emplace_back(nd, &p);
        auto sum = [](const Part* p) {
            double s = 0;
            for (size_t j = 0; j < p->w.size(); ++j) s += p->w[j] + p->f[j] * 1e6;
            return s;
        };
        bool pair = false;
        if (ps.size() == 2) {
            double a = sum(ps[0].second), b = sum(ps[1].second);
            pair = std::max(a, b) <= 2 * std::min(a, b);
        }
        auto add = [&](const std::vector<double>& geff, const Part* p) {
            double w = 0, f = 0;
            for (size_t j = 0; j < m; ++j) {
                w += geff[j] * geff[j] * p->w[j];
                f += geff[j] * std::sqrt(p->f[j]);
            }
            w /= m;
            f /= m;
            r.a_w += w / (8 * M_PI * M_PI);
            r.a_f += f * f / (8 * M_PI * M_PI);
        };
        if (pair) {
            const Part* big = sum(ps[0].second) >= sum(ps[1].second) ? ps[0].second : ps[1].second;
            std::vector<double> geff(m);
            for (size_t j = 0; j < m; ++j) geff[j] = g(ps[0].first, xs[j]) - g(ps[1].first, xs[j]);
            add(geff, big);
        } else {
            for (auto& [nd, p] : ps) {
                std::vector<double> geff(m);
                for (size_t j = 0; j < m; ++j) geff[j] = g(nd, xs[j]);
                add(geff, p);
            }
        }
    }
    if (!(r.a_w > 0)) throw std::runtime_error(nt.dir + "/ringnoise.csv: no white noise reaches the ring");
    // p1's ISF, normalised by q_max = C_p1 x swing
    r.q_max = nt.key("cap_p1_f") * nt.key("swing_p1_v");
    const int K = 3600;
    double s1 = 0, s2 = 0;
    for (int k = 0; k < K; ++k) {
        double v = p1.at(kTwoPi * k / K) * r.q_max;
        s1 += v;
        s2 += v * v;
    }
    r.gamma_dc = s1 / K;
    r.gamma_rms = std::sqrt(s2 / K);
    return r;
}

DetNoise det_noise(const NoiseTables& nt) {
    DetNoise d;
    d.gm = nt.key("gm_s");
    d.ch = nt.key("ch_f");
    // minimise sum ((S - w - F/f) / S)^2: linear in w and F
    double a11 = 0, a12 = 0, a22 = 0, b1 = 0, b2 = 0;
    for (auto& [f, s] : nt.det) {
        double u = 1 / s, v = 1 / (f * s);
        a11 += u * u, a12 += u * v, a22 += v * v, b1 += u, b2 += v;
    }
    double det = a11 * a22 - a12 * a12;
    d.s_w = (b1 * a22 - b2 * a12) / det;
    d.s_f = (a11 * b2 - a12 * b1) / det;
    if (!(d.s_w > 0) || !(d.s_f >= 0))
        throw std::runtime_error(nt.dir + "/detnoise.csv: the gm cell's noise does not fit white plus 1/f");
    return d;
}

LoopPoint loop_point(const Tables& t, unsigned n, unsigned band, unsigned pw, double vctl) {
    LoopPoint lp;
    lp.n = n;
    lp.f_ref = t.f_ref;
    lp.rz = t.rz, lp.cz = t.cz, lp.cp = t.cp;
    lp.temp_c = t.temp_c;
    lp.w = t.key("pul_width_s_pw" + std::to_string(pw));
    lp.delay = t.pul_start + lp.w / 2;
    lp.kv = t.ring[band & 15].slope(vctl);
    // the detector's falling zero nearest the lock point, then its slope there
    auto q = [&](double th) { return t.det_charge(band, pw, th, vctl); };
    double z = NAN;
    const int S = 600;
    for (int i = 0; i < S; ++i) {
        double a = -0.6 + 1.2 * i / S, b = -0.6 + 1.2 * (i + 1) / S;
        if (q(a) > 0 && q(b) <= 0) {
            double lo = a, hi = b;
            for (int k = 0; k < 60; ++k) {
                double mid = 0.5 * (lo + hi);
                (q(mid) > 0 ? lo : hi) = mid;
            }
            double c = 0.5 * (lo + hi);
            if (std::isnan(z) || std::fabs(c) < std::fabs(z)) z = c;
        }
    }
    if (std::isnan(z)) throw std::runtime_error("detector: no falling zero within 0.6 rad of the lock point");
    const double h = 0.02;
    lp.kq = (q(z + h) - q(z - h)) / (2 * h);
    if (!(lp.kq < 0) || !(lp.kv > 0)) throw std::runtime_error("loop point: detector or ring gain of the wrong sign");
    return lp;
}

std::complex<double> open_loop(const LoopPoint& lp, double f) {
    using C = std::complex<double>;
    C s(0, kTwoPi * f);
    C z = (1.0 + s * lp.rz * lp.cz) / (s * (lp.cz + lp.cp) * (1.0 + s * lp.rz * lp.cz * lp.cp / (lp.cz + lp.cp)));
    return -lp.kq * lp.f_ref * z * kTwoPi * lp.kv / s * std::exp(-s * lp.delay);
}

void loop_terms(const LoopPoint& lp, const RingNoise& rn, const DetNoise& dn, double l_ref_dbc, double f,
                double out[4]) {
    using C = std::complex<double>;
    const double kt = kB * (lp.temp_c + 273.15);
    C G = open_loop(lp, f), s(0, kTwoPi * f);
    double h2 = std::norm(G / (1.0 + G)), e2 = std::norm(1.0 / (1.0 + G));
    double fc = lp.n * lp.f_ref;
    // detector: the held pair's kT/C (one sample a cycle, white) and the gm cell's noise while the pulse is
    // on (duty d: white d S_w, slow 1/f d^2 S_f), as phase at its input
    double d = lp.w * lp.f_ref;
    double sig_ktc = dn.gm * lp.w * std::sqrt(2 * kt / dn.ch) / lp.kq;
    double l_det = sig_ktc * sig_ktc / lp.f_ref +
                   (d * dn.s_w + d * d * dn.s_f / f) / (2 * std::pow(lp.kq * lp.f_ref, 2));
    // Rz: 4kTR in series with Rz; reaches vctl through Cp against Rz + Cz, then the ring's integration
    C tn = lp.cz / (lp.cz + lp.cp + s * lp.rz * lp.cz * lp.cp);
    double l_rz = std::norm(kTwoPi * lp.kv / s * tn / (1.0 + G)) * 4 * kt * lp.rz / 2;
    out[0] = e2 * rn.L(f, fc);
    out[1] = h2 * l_det;
    out[2] = l_rz;
    out[3] = h2 * lp.n * lp.n * std::pow(10.0, l_ref_dbc / 10);
}

Jitter loop_jitter(const LoopPoint& lp, const RingNoise& rn, const DetNoise& dn, double l_ref_dbc, double f1,
                   double f2) {
    // 100 points a decade, each term as its own table (power law between points)
    std::vector<blumeas::PnPoint> tab[4];
    int np = (int)std::ceil(100 * std::log10(f2 / f1));
    for (int i = 0; i <= np; ++i) {
        double f = f1 * std::pow(f2 / f1, double(i) / np);
        double o[4];
        loop_terms(lp, rn, dn, l_ref_dbc, f, o);
        for (int k = 0; k < 4; ++k) tab[k].push_back({f, 10 * std::log10(o[k])});
    }
    double fc = lp.n * lp.f_ref, ps[4];
    for (int k = 0; k < 4; ++k) ps[k] = blumeas::jitter_rms(tab[k], fc, f1, f2) * 1e12;
    Jitter j;
    j.ring_ps = ps[0], j.det_ps = ps[1], j.rz_ps = ps[2], j.ref_ps = ps[3];
    j.total_ps = std::sqrt(ps[0] * ps[0] + ps[1] * ps[1] + ps[2] * ps[2] + ps[3] * ps[3]);
    // -3 dB of |H| on a fine log grid above the peak
    double prev = 1e5;
    for (int i = 0; i <= 4000; ++i) {
        double f = 1e5 * std::pow(1e4, i / 4000.0);
        std::complex<double> G = open_loop(lp, f);
        if (std::abs(G / (1.0 + G)) < std::sqrt(0.5)) {
            j.h_bw_hz = std::sqrt(prev * f);
            break;
        }
        prev = f;
    }
    return j;
}

}  // namespace blu
