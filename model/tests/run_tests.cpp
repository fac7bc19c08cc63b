// Short tests of the model with known answers. Usage: run_tests CASES_DIR (tests/cases/model).
// Scratch tables go under build/test-scratch/ (run from model/). Prints one line a case and closes with "N passed, M failed";
// exits non-zero on any failure.
#include <complex>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <map>
#include <memory>
#include <algorithm>
#include <sys/wait.h>
#include <string>
#include <sys/stat.h>
#include <vector>

#include "harness.h"
#include "loop.h"
#include "measure.h"
#include "tables.h"
#include "csv.h"

using namespace blu;

namespace {

const std::string WORK = "build/test-scratch";   // under the worktree: runs in two worktrees never share it

struct LinearLoop {              // a sampled loop with fixed gains
    double f_ref = 250e6, kd = 0.1e-6, rz = 12.5e3, cz = 10e-12, cp = 0.1e-12, kv = 4.4e9, f0 = 5e9;
    double sign = 1;             // -1: detector reversed
};

void write_linear(const std::string& dir, const LinearLoop& p) {
    mkdir(WORK.c_str(), 0755);
    mkdir(dir.c_str(), 0755);
    std::ofstream r(dir + "/ring.csv");
    r << "band,vctl_v,freq_hz\n";
    for (int b = 0; b < 16; ++b)
        for (int i = 0; i <= 7; ++i) r << b << "," << 0.1 * i << "," << p.f0 + p.kv * (0.1 * i - 0.35) << "\n";
    for (int which = 0; which < 2; ++which) {     // the same curve at both vctl, every band
        std::ofstream d(dir + (which ? "/detector2.csv" : "/detector.csv"));
        d << "band,vctl_v,pw,phase_rad,charge_c\n";
        for (int b = 0; b < 16; ++b)
            for (int c = 0; c < 8; ++c)
                for (int i = 0; i <= 64; ++i) {
                    double ph = -M_PI + 2 * M_PI * i / 64;
                    d << b << "," << (which ? "0.4" : "0.3") << "," << c << "," << ph << ","
                      << -p.sign * p.kd / p.f_ref * ph << "\n";   // linear, no saturation
                }
    }
    std::ofstream u(dir + "/pump.csv");
    u << "vctl_v,i_up_a,i_dn_a,i_up_z_a,i_dn_z_a\n0,0,0,0,0\n0.7,0,0,0,0\n";
    std::ofstream pq(dir + "/pumpq.csv");
    pq << "vctl_v,width_s,q_up_v_c,q_up_z_c,q_dn_v_c,q_dn_z_c\n0.2,5e-12,0,0,0,0\n0.2,2e-10,0,0,0,0\n"
          "0.5,5e-12,0,0,0,0\n0.5,2e-10,0,0,0,0\n";
    std::ofstream pi(dir + "/pumpidle.csv");
    pi << "vctl_v,i_idle_v_a,i_idle_z_a\n0,0,0\n0.7,0,0\n";
    std::ofstream k(dir + "/blocks.csv");
    k << "name,value\nvdd_v,0.7\nf_ref_hz," << p.f_ref << "\nrz_ohm," << p.rz << "\ncz_f," << p.cz << "\ncp_f," << p.cp
      << "\nvmid_v,0.35\nvctl_lo_v,0.2\nvctl_hi_v,0.5\ndz_narrow_s,20e-12\ndz_wide_s,180e-12\ndiv_delay_s,100e-12\n"
         "div_first_edges,29\ndiv_first_extra_s,50e-12\nr2_delay_s,30e-12\npul_start_s,15e-12\ntemp_c,25\n"
         "dz_narrow_dn_s,20e-12\ndz_flag_min_up_s,1e-12\ndz_flag_min_dn_s,1e-12\nt_inv_s,8e-12\nhold_ohm,1e3\n"
         "corner,tt\n";
}

// Exact sampled response of that loop: a charge -K*phase at each edge into Z(s) = (1 + s a)/(s Ctot (1 + s b)),
// ring phase 2 pi Kv integral of vctl, sampled at the next edges: G(z) = sum_{n>=1} p(nT) z^-n with
// p(t) = 2 pi Kv (t + (a - b)(1 - exp(-t/b))) / Ctot; H = K G / (1 + K G).
std::complex<double> h_exact(const LinearLoop& p, double f) {
    double T = 1 / p.f_ref, ct = p.cz + p.cp, a = p.rz * p.cz, b = p.rz * p.cz * p.cp / ct, r = std::exp(-T / b);
    std::complex<double> zi = std::polar(1.0, -2 * M_PI * f * T);   // z^-1
    std::complex<double> g = T * zi / ((1.0 - zi) * (1.0 - zi)) + (a - b) * zi / (1.0 - zi) - (a - b) * r * zi / (1.0 - r * zi);
    g *= 2 * M_PI * p.kv / ct;
    std::complex<double> kg = p.kd * T * g;
    return kg / (1.0 + kg);
}

void exact_bw(const LinearLoop& p, double& bw, double& peak_db) {
    auto db = [&](double f) { return 20 * std::log10(std::abs(h_exact(p, f))); };
    peak_db = -1e9;
    double fpk = 0;
    for (double lf = std::log(1e5); lf < std::log(1e8); lf += 1e-4)
        if (db(std::exp(lf)) > peak_db) peak_db = db(std::exp(lf)), fpk = std::exp(lf);
    double lo = std::log(fpk), hi = std::log(1e8);
    for (int i = 0; i < 60; ++i) {
        double m = 0.5 * (lo + hi);
        (db(std::exp(m)) >= -3 ? lo : hi) = m;
    }
    bw = std::exp(lo);
}

Loop* locked_linear(const Tables& tb, FixedLogic& fl) {
    Loop* L = new Loop(tb, tb.f_ref, 5, 0.35);
    fl.c.band = 0;
    fl.c.pw = 3;
    fl.c.nsel = 4;
    fl.c.pul_en = true;
    fl.c.hold = false;
    fl.c.pfd_rst = true;
    fl.c.div_rst = true;
    L->attach(&fl);
    L->run_until(3e-6);
    return L;
}

bool throws_on(const std::string& dir, std::string& msg) {
    try {
        load_tables(dir);
    } catch (const std::exception& e) {
        msg = e.what();
        return true;
    }
    return false;
}

void copy_file(const std::string& a, const std::string& b) {
    std::ifstream i(a);
    std::ofstream o(b);
    o << i.rdbuf();
}

std::string copy_tables(const std::string& from, const std::string& name) {
    std::string d = WORK + "/" + name;
    mkdir(WORK.c_str(), 0755);
    mkdir(d.c_str(), 0755);
    for (const char* f : {"ring.csv", "detector.csv", "detector2.csv", "pump.csv", "pumpq.csv", "pumpidle.csv",
                          "blocks.csv"})
        copy_file(from + "/" + f, d + "/" + f);
    return d;
}

void replace_in(const std::string& file, const std::string& a, const std::string& b) {
    std::ifstream i(file);
    std::string s((std::istreambuf_iterator<char>(i)), std::istreambuf_iterator<char>());
    i.close();
    size_t p = s.find(a);
    if (p != std::string::npos) s.replace(p, a.size(), b);
    std::ofstream(file) << s;
}

// blocks.csv's line for key k set to value v (or removed when v is empty); false when the key is absent
bool set_key(const std::string& file, const std::string& k, const std::string& v) {
    std::ifstream i(file);
    std::string line, out;
    bool found = false;
    while (std::getline(i, line)) {
        if (line.rfind(k + ",", 0) == 0) {
            found = true;
            if (!v.empty()) out += k + "," + v + "\n";
        } else {
            out += line + "\n";
        }
    }
    i.close();
    std::ofstream(file) << out;
    return found;
}

// the header and the rows of a CSV file whose fields keep(fields) accepts
void keep_rows(const std::string& file, const std::function<bool(const std::vector<std::string>&)>& keep) {
    std::ifstream i(file);
    std::string line, out;
    std::getline(i, line);
    out = line + "\n";
    while (std::getline(i, line))
        if (keep(csv::split(line))) out += line + "\n";
    i.close();
    std::ofstream(file) << out;
}

// detector.csv and detector2.csv of folder d: for each band (in the order given) every code with
// q = -k (2 + pw) / 5 phase / f_ref (250 MHz) on 65 phases, linear, at vctl v (k2 and v2 for detector2.csv);
// interleaved, the bands' rows alternate line by line
struct DetBand {
    int band;
    double v, k, v2, k2;
};
void write_det(const std::string& d, const std::vector<DetBand>& bands, bool interleaved = false) {
    for (int which = 0; which < 2; ++which) {
        std::vector<std::vector<std::string>> rows(bands.size());
        for (size_t j = 0; j < bands.size(); ++j) {
            const DetBand& b = bands[j];
            for (int pw = 0; pw < 8; ++pw)
                for (int i = 0; i <= 64; ++i) {
                    double ph = -M_PI + 2 * M_PI * i / 64, k = which ? b.k2 : b.k;
                    char l[160];
                    std::snprintf(l, sizeof l, "%d,%.17g,%d,%.17g,%.17g\n", b.band, which ? b.v2 : b.v, pw, ph,
                                  -k * (2 + pw) / 5 * ph / 250e6);
                    rows[j].push_back(l);
                }
        }
        std::ofstream o(d + (which ? "/detector2.csv" : "/detector.csv"));
        o << "band,vctl_v,pw,phase_rad,charge_c\n";
        if (interleaved) {
            for (size_t i = 0; i < rows[0].size(); ++i)
                for (auto& r : rows) o << r[i];
        } else {
            for (auto& r : rows)
                for (auto& l : r) o << l;
        }
    }
}

std::string num(double v) {
    char b[32];
    std::snprintf(b, sizeof b, "%.9e", v);
    return b;
}

// blumodel's `name = value` lines and its exit status
std::map<std::string, double> blumodel(const std::string& args, int& status) {
    std::map<std::string, double> f;
    FILE* p = popen(("./blumodel " + args + " 2>/dev/null").c_str(), "r");
    char line[256], name[128];
    double v;
    while (p && std::fgets(line, sizeof line, p))
        if (std::sscanf(line, "%127s = %lf", name, &v) == 2) f[name] = v;
    int st = p ? pclose(p) : -1;
    status = WIFEXITED(st) ? WEXITSTATUS(st) : -1;
    return f;
}

// The filter of the tables (hold off) under constant currents Iv into vctl and Iz into z for a time h, by
// RK4 in 0.01 ps steps: independent of the model's exact solution.
void filter_rk4(const Tables& tb, double Iv, double Iz, double h, double& v, double& z) {
    int n = std::max(1, (int)std::ceil(h / 0.01e-12));
    double dt = h / n;
    auto f = [&](double a, double b, double& da, double& db) {
        da = (Iv - (a - b) / tb.rz) / tb.cp;
        db = (Iz + (a - b) / tb.rz) / tb.cz;
    };
    for (int i = 0; i < n; ++i) {
        double a1, b1, a2, b2, a3, b3, a4, b4;
        f(v, z, a1, b1);
        f(v + dt / 2 * a1, z + dt / 2 * b1, a2, b2);
        f(v + dt / 2 * a2, z + dt / 2 * b2, a3, b3);
        f(v + dt * a3, z + dt * b3, a4, b4);
        v += dt / 6 * (a1 + 2 * a2 + 2 * a3 + a4);
        z += dt / 6 * (b1 + 2 * b2 + 2 * b3 + b4);
    }
}

// pumpq.csv of folder d: q_up_v = kv Iv w, q_up_z = kz Iz w at every level and width, dn the same with
// dn_scale (Iv, Iz: the flat part of the synthetic pump.csv)
void write_pumpq(const std::string& d, double kv, double kz, double iv, double iz, double dn_scale = 1) {
    std::ofstream o(d + "/pumpq.csv");
    o << "vctl_v,width_s,q_up_v_c,q_up_z_c,q_dn_v_c,q_dn_z_c\n";
    for (double v : {0.25, 0.35, 0.45})
        for (double w : {5e-12, 10e-12, 20e-12, 35e-12, 50e-12, 80e-12, 120e-12, 200e-12})
            o << v << "," << w << "," << kv * iv * w << "," << kz * iz * w << "," << dn_scale * kv * iv * w << ","
              << dn_scale * kz * iz * w << "\n";
}

// A loop with the ring forced to N f_ref (5 GHz, N = 20), the pulser off, the narrow window and the PFD
// released where r2 leads (side +1) or the divider does (-1): every comparison passes one up (dn) pulse of
// width w, the divider's edges moved to r2_delay + dz_narrow + w after r2's (dz_narrow_dn + w before).
// Runs to 60 ns past the release.
struct OnePulse {
    Tables tb;
    FixedLogic fl;
    std::unique_ptr<Loop> L;
    double t_on = 0;             // the next pulse's turn-on
    OnePulse(const std::string& dir, double w, int side) : tb(load_tables(dir)) {
        const double T = 1 / tb.f_ref;
        L = std::make_unique<Loop>(tb, tb.f_ref, 5, 0.35);
        fl.c.hold = false;
        fl.c.pfd_rst = true;
        fl.c.div_rst = false;
        fl.c.narrow = true;
        L->force_hz = 5e9;
        L->attach(&fl);
        L->run_until(100e-9);
        double want = side > 0 ? tb.r2_delay + tb.dz_narrow + w : tb.r2_delay - tb.dz_narrow_dn - w;
        auto offset = [&](double t) { return t - 0.5 * T - T * std::floor((t - 0.5 * T) / T); };
        double d = want - offset(L->t_div_last);
        L->div_extra = d - T * std::floor(d / T);
        L->run_until(140e-9);
        double tr = L->t_div_last + (side > 0 ? 4.5e-9 : 7e-9);
        while (tr < L->t) tr += 2 * T;
        L->run_until(tr);
        fl.c.pfd_rst = false;
        L->eval_logic();
        L->run_until(tr + 60e-9);
        t_on = side > 0 ? L->t_r2_last + 2 * T + tb.dz_narrow : L->t_div_last + 2 * T + tb.dz_narrow_dn;
        while (t_on < L->t + 1e-9) t_on += 2 * T;
    }
};

}  // namespace

int main(int argc, char** argv) {
    if (argc < 2) {
        std::fprintf(stderr, "usage: run_tests CASES_DIR\n");
        return 2;
    }
    std::string cases = argv[1];
    std::string synth = cases + "/synth/tt";
    int passed = 0, failed = 0;
    auto check = [&](const std::string& name, bool ok, const std::string& detail) {
        std::printf("%s %s: %s\n", ok ? "PASS" : "FAIL", name.c_str(), detail.c_str());
        (ok ? passed : failed)++;
    };
    char b[512];

    // 1. the closed-form sampled loop: -3 dB point and peaking within 2 %
    {
        LinearLoop p;
        write_linear(WORK + "/linear", p);
        Tables tb = load_tables(WORK + "/linear");
        FixedLogic fl;
        Loop* L = locked_linear(tb, fl);
        BwResult r = bandwidth(*L, 0.2e6, 50e6, 2e-6);
        double bw, pk;
        exact_bw(p, bw, pk);
        std::snprintf(b, sizeof b, "model %.3f MHz / %.3f dB, closed form %.3f MHz / %.3f dB", r.bw_hz * 1e-6,
                      r.peak_db, bw * 1e-6, pk);
        check("closed-form bandwidth", std::fabs(r.bw_hz / bw - 1) < 0.02, b);
        check("closed-form peaking", std::fabs(r.peak_db / pk - 1) < 0.02, b);
        // one point of the response, magnitude and phase, at 5 MHz
        std::complex<double> hm = transfer(*L, 5e6, 2e-12, 2e-6), he = h_exact(p, 5e6);
        std::snprintf(b, sizeof b, "model %.4f at %.2f deg, closed form %.4f at %.2f deg", std::abs(hm),
                      std::arg(hm) * 180 / M_PI, std::abs(he), std::arg(he) * 180 / M_PI);
        check("closed-form response at 5 MHz", std::abs(hm - he) < 0.02 * std::abs(he), b);
        delete L;
    }

    // 2. the same loop with the detector's sign reversed does not hold its phase
    {
        LinearLoop p;
        p.sign = -1;
        write_linear(WORK + "/reversed", p);
        Tables tb = load_tables(WORK + "/reversed");
        FixedLogic fl;
        Loop* L = locked_linear(tb, fl);
        double ph = std::fabs(L->ph_last), dv = std::fabs(L->vctl - 0.35);
        std::snprintf(b, sizeof b, "after 3 us: |phase| %.3f rad, vctl moved %.3f V", ph, dv);
        check("reversed detector does not lock", ph > 0.3 || dv > 0.05, b);
        delete L;
    }

    // 3. the filter: a constant current keeps total charge and settles the drop across Rz at I*Rz*Cz/(Cz+Cp)
    {
        Tables tb = load_tables(synth);
        Loop L(tb, tb.f_ref, 1, 0.3);
        FixedLogic fl;
        fl.c.hold = false;
        fl.c.pfd_rst = false;
        fl.c.div_rst = false;
        fl.c.narrow = true;
        L.attach(&fl);
        // force a slow ring: the PFD's up stays high once the reference leads, the pump sources I_up
        L.force_hz = 1e9;
        L.run_until(200e-9);
        bool up = L.aup;                         // the first pairing after release may set either flag once
        std::snprintf(b, sizeof b, "ring at 1 GHz for N = 20: aup %d adn %d, vctl %.3f V (from 0.300)", L.aup, L.adn,
                      L.vctl);
        check("slow ring pumps up", up && L.vctl > 0.31, b);
        // the FLL alone (narrow window, pulser off) brings the ring to N x f_ref: 5 GHz at N = 20
        Loop L3(tb, tb.f_ref, 1, 0.43);
        fl.c.band = 9;
        L3.attach(&fl);
        L3.run_until(2e-6);
        uint64_t ev = L3.pump_events;
        double c0 = L3.phi;
        L3.run_until(3e-6);
        double f_avg = (L3.phi - c0) / 1e-6;
        std::snprintf(b, sizeof b, "band 9 from vmid: %.5f GHz averaged over the third us, %llu pump events in it",
                      f_avg * 1e-9, (unsigned long long)(L3.pump_events - ev));
        check("FLL reaches N x f_ref", std::fabs(f_avg / 5e9 - 1) < 1e-4, b);
        Loop L2(tb, tb.f_ref, 1, 0.45);
        L2.attach(&fl);
        L2.force_hz = 9e9;
        L2.run_until(200e-9);
        std::snprintf(b, sizeof b, "ring at 9 GHz: aup %d adn %d, vctl %.3f V (from 0.450)", L2.aup, L2.adn, L2.vctl);
        check("fast ring pumps down", L2.adn && L2.vctl < 0.44, b);
    }

    // 4. the divider: first rise after div_first_edges ring edges + div_first_extra_s, then every 2N edges
    {
        Tables tb = load_tables(synth);
        Loop L(tb, tb.f_ref, 3, 0.35);
        FixedLogic fl;
        fl.c.div_rst = true;
        L.attach(&fl);
        L.force_hz = 5e9;
        L.run_until(10e-9);
        fl.c.div_rst = false;
        L.eval_logic();
        double t_rel = L.t, phi_rel = L.phi;
        double first_edge = std::floor(phi_rel) + tb.div_first_edges;   // ring phase of the counted edge
        double t_first = t_rel + (first_edge - phi_rel) / 5e9 + tb.div_first_extra;
        L.run_until(t_rel + 64e-9);
        // rises at t_first + k * 40 / 5 GHz inside 64 ns
        int expect = 0;
        for (int k = 0; k < 64; ++k)
            if (t_first + k * 40 / 5e9 < t_rel + 64e-9) ++expect;
        std::snprintf(b, sizeof b, "%llu rises in 64 ns at 5 GHz, N = 20; expected %d", (unsigned long long)L.div_rises,
                      expect);
        check("divider count", (int)L.div_rises == expect, b);
    }

    // 4b. the dead zone: each side's narrow window and the passed pulse that sets its flag. The ring runs at
    // N x f_ref, so the PFD's error stays where it is put: the divider's edges are moved 30 ps beyond one
    // side's window (18 ps dn, 20 ps up: a swapped window gives 28 or 32 ps of pump), and the PFD is released
    // where that side's edge comes first. The flag is set with its own minimum 5 ps under the pulse and the
    // other side's 5 ps over it, and not with the two swapped; the other flag stays clear.
    {
        struct Flags {
            double e, pulse;
            bool aup, adn;
        };
        auto flag_run = [&](const std::string& dir, int side) {
            Tables tb = load_tables(dir);
            const double T = 1 / tb.f_ref;
            Loop L(tb, tb.f_ref, 5, 0.35);
            FixedLogic fl;
            fl.c.hold = false;
            fl.c.pfd_rst = true;
            fl.c.div_rst = false;
            fl.c.narrow = true;
            L.force_hz = 5e9;                     // N x f_ref: a constant PFD error, whatever the pump does
            L.attach(&fl);
            L.run_until(100e-9);
            // the divider's edges at the wanted offset from a reference edge (reference edges at T/2 + kT)
            double want = side > 0 ? tb.r2_delay + tb.dz_narrow + 30e-12 : tb.r2_delay - tb.dz_narrow_dn - 30e-12;
            auto offset = [&](double t) { return t - 0.5 * T - T * std::floor((t - 0.5 * T) / T); };
            double d = want - offset(L.t_div_last);
            L.div_extra = d - T * std::floor(d / T);
            L.run_until(140e-9);
            // release the PFD so that r2 rises first (up) or the divider's edge comes first (dn)
            double tr = L.t_div_last + (side > 0 ? 4.5e-9 : 7e-9);
            while (tr < L.t) tr += 2 * T;
            L.run_until(tr);
            fl.c.pfd_rst = false;
            L.eval_logic();
            L.run_until(tr + 40e-9);
            fl.c.dz_clr = true;                   // clear once the first pairings are over
            L.eval_logic();
            fl.c.dz_clr = false;
            L.eval_logic();
            double on0 = L.pump_on_time;
            uint64_t ev0 = L.pump_events;
            L.run_until(tr + 140e-9);
            Flags f;
            f.e = L.pfd_e;
            f.pulse = L.pump_events > ev0 ? (L.pump_on_time - on0) / (L.pump_events - ev0) : 0;
            f.aup = L.aup;
            f.adn = L.adn;
            return f;
        };
        Tables ts = load_tables(synth);
        for (int side : {+1, -1}) {
            const char* own = side > 0 ? "dz_flag_min_up_s" : "dz_flag_min_dn_s";
            const char* other = side > 0 ? "dz_flag_min_dn_s" : "dz_flag_min_up_s";
            double want = side > 0 ? ts.dz_narrow + 30e-12 : -(ts.dz_narrow_dn + 30e-12);   // PFD error
            std::string d = copy_tables(synth, side > 0 ? "flag_up" : "flag_dn");
            set_key(d + "/blocks.csv", own, num(25e-12));
            set_key(d + "/blocks.csv", other, num(35e-12));
            Flags on = flag_run(d, side);
            set_key(d + "/blocks.csv", own, num(35e-12));
            set_key(d + "/blocks.csv", other, num(25e-12));
            Flags off = flag_run(d, side);
            bool set_on = side > 0 ? on.aup : on.adn, set_off = side > 0 ? off.aup : off.adn;
            bool other_flag = side > 0 ? on.adn || off.adn : on.aup || off.aup;
            std::snprintf(b, sizeof b, "%s: PFD error %.2f ps (aim %.2f), pulses %.2f ps; flag set %d with its "
                          "minimum 25 ps, %d with 35 ps; other flag set %d", side > 0 ? "up" : "dn", on.e * 1e12,
                          want * 1e12, on.pulse * 1e12, set_on, set_off, other_flag);
            check("dead-zone window and flag minimum, each side", std::fabs(on.e - want) < 0.1e-12 &&
                  std::fabs(on.pulse - 30e-12) < 0.5e-12 && set_on && !set_off && !other_flag, b);
        }
        for (const char* k : {"dz_flag_min_up_s", "dz_flag_min_dn_s"}) {
            std::string d = copy_tables(synth, "flag_negative");
            set_key(d + "/blocks.csv", k, "-1e-12");
            std::string msg;
            check(std::string("negative ") + k + " fails", throws_on(d, msg) && msg.find(k) != std::string::npos,
                  msg);
        }
    }

    // 4c. no key has a default (design review H9): each key the model reads, removed from blocks.csv, stops
    // load_tables with a message naming it; so does a missing detector2.csv, and blumodel exits 1
    {
        for (const char* k : {"dz_flag_min_up_s", "dz_flag_min_dn_s", "dz_narrow_s", "dz_narrow_dn_s", "dz_wide_s",
                              "t_inv_s", "hold_ohm", "r2_delay_s", "pul_start_s", "div_delay_s", "div_first_extra_s",
                              "vmid_v", "cp_f", "temp_c"}) {
            std::string d = copy_tables(synth, "no_key");
            bool had = set_key(d + "/blocks.csv", k, "");
            std::string msg;
            bool fails = throws_on(d, msg) && msg.find(std::string("missing key ") + k) != std::string::npos;
            check(std::string("table without ") + k + " fails", had && fails, had ? msg : "key not in the synthetic table");
        }
        std::string d = copy_tables(synth, "no_detector2");
        std::remove((d + "/detector2.csv").c_str());
        std::string msg;
        check("table without detector2.csv fails", throws_on(d, msg) && msg.find("detector2.csv") != std::string::npos,
              msg);
        // the detector's bands and codes: a band or code in one table only fails at load, naming the file and
        // line that hold it; a band or code the loop reaches and the tables lack stops the run
        auto field = [](const std::vector<std::string>& f, size_t i) {
            return f.size() > i ? std::atoi(f[i].c_str()) : -1;
        };
        d = copy_tables(synth, "code_in_one");
        keep_rows(d + "/detector2.csv", [&](const std::vector<std::string>& f) { return field(f, 2) != 5; });
        check("a code in one detector table only fails", throws_on(d, msg) && msg.find("pw 5") != std::string::npos &&
              msg.find("detector.csv:") != std::string::npos, msg);
        d = copy_tables(synth, "band_in_one");
        keep_rows(d + "/detector2.csv", [&](const std::vector<std::string>& f) { return field(f, 0) != 7; });
        check("a band in one detector table only fails", throws_on(d, msg) &&
              msg.find("band 7 is in one") != std::string::npos && msg.find("detector.csv:") != std::string::npos, msg);
        d = copy_tables(synth, "band_in_one2");
        keep_rows(d + "/detector.csv", [&](const std::vector<std::string>& f) { return field(f, 0) != 12; });
        check("a band in detector2.csv only fails", throws_on(d, msg) &&
              msg.find("band 12 is in one") != std::string::npos && msg.find("detector2.csv:") != std::string::npos, msg);
        d = copy_tables(synth, "code_unmeasured");
        {
            int st0;
            auto r0 = blumodel("--tables " + d + " --state 20", st0);
            int pw = r0.count("state_pw") ? (int)r0["state_pw"] : -1;
            if (pw >= 0)
                for (const char* f : {"/detector.csv", "/detector2.csv"})
                    keep_rows(d + f, [&](const std::vector<std::string>& x) { return field(x, 2) != pw; });
            int st1;
            auto r1 = blumodel("--tables " + d + " --state 20", st1);
            bool loads = !throws_on(d, msg);
            std::snprintf(b, sizeof b, "pw %d: loads %d, exit %d with %zu figures", pw, loads, st1, r1.size());
            check("the loop reaching a code the tables lack stops", pw >= 0 && loads && st1 == 1 && r1.empty(), b);
        }
        d = copy_tables(synth, "band_unmeasured");
        {
            int st0;
            auto r0 = blumodel("--tables " + d + " --state 20", st0);
            int band = r0.count("state_band") ? (int)r0["state_band"] : -1;
            if (band >= 0)
                for (const char* f : {"/detector.csv", "/detector2.csv"})
                    keep_rows(d + f, [&](const std::vector<std::string>& x) { return field(x, 0) != band; });
            int st1;
            auto r1 = blumodel("--tables " + d + " --state 20", st1);
            bool loads = !throws_on(d, msg);
            std::string why;
            try {
                Setup s;
                s.n = 20;
                lock_from_reset(d, s);
            } catch (const std::exception& e) {
                why = e.what();
            }
            std::string want = d + "/detector.csv: the loop runs band " + std::to_string(band) +
                               ", which the detector's tables do not hold";
            std::snprintf(b, sizeof b, "band %d: loads %d, exit %d with %zu figures; ", band, loads, st1, r1.size());
            check("the loop reaching a band the tables lack stops", band >= 0 && loads && st1 == 1 && r1.empty() &&
                  why == want, b + why);
        }
        d = copy_tables(synth, "no_flag_key");
        set_key(d + "/blocks.csv", "dz_flag_min_dn_s", "");
        int st;
        auto r = blumodel("--tables " + d + " --n 20", st);
        std::snprintf(b, sizeof b, "exit %d, %zu figures", st, r.size());
        check("blumodel without dz_flag_min_dn_s exits 1 with no figure", st == 1 && r.empty(), b);
    }

    // 4d. the settle measurement behind lock_us and relock_ns (Recorder::settle), on records with known
    // answers: one sample each 4 ns to 2 us, lock high throughout unless said, t0 = 0. The error is
    // 3 tol until 100 ns, then a level until 300 ns, then 0 (the final value) with a sign that alternates:
    // a level within tol settles at 100 ns, one just over tol (1.05) or at twice it at 300 ns.
    {
        const double tol = e_tol(20, 250e6);
        check("tolerance is 10 % of a VCO period", std::fabs(tol - 20e-12) < 1e-18 &&
              std::fabs(e_tol(16, 250e6) - 25e-12) < 1e-18, num(tol));
        auto record = [&](double level, double ef, double lock_low_at, bool lock_end) {
            Recorder r;
            for (int k = 0; k <= 500; ++k) {
                double t = 4e-9 * k;
                double sgn = (k & 1) ? -1 : 1;
                double e = t < 100e-9 ? 3 * tol * sgn : t < 300e-9 ? level * tol * sgn : 0.0;
                bool lock = std::fabs(t - lock_low_at) > 1e-12 && (lock_end || k < 500);
                r.add(t, lock, ef + e);
            }
            return r;
        };
        struct Case {
            const char* what;
            double level, ef, lock_low_at;
            bool lock_end;
            double t0, want;
        };
        const double inf = INFINITY;
        for (const Case& c : {Case{"within tol (0.95)", 0.95, 0, -1, true, 0, 100e-9},
                              Case{"within tol, final value 7 ps", 0.95, 7e-12, -1, true, 0, 100e-9},
                              Case{"just over tol (1.05)", 1.05, 0, -1, true, 0, 300e-9},
                              Case{"twice tol", 2.0, 0, -1, true, 0, 300e-9},
                              Case{"twice tol, final value -7 ps", 2.0, -7e-12, -1, true, 0, 300e-9},
                              Case{"within tol, from t0 = 40 ns", 0.95, 0, -1, true, 40e-9, 60e-9},
                              Case{"within tol, lock low at 200 ns", 0.95, 0, 200e-9, true, 0, 204e-9},
                              Case{"within tol, lock low at the end", 0.95, 0, -1, false, 0, inf}}) {
            Recorder r = record(c.level, c.ef, c.lock_low_at, c.lock_end);
            double got = r.settle(c.t0, tol);
            bool ok = std::isinf(c.want) ? std::isinf(got) : std::fabs(got - c.want) < 1e-13;
            std::snprintf(b, sizeof b, "%s: settle %.1f ns, known %.1f ns", c.what, got * 1e9, c.want * 1e9);
            check("settle on a known record", ok, b);
        }
        // a record at twice the tolerance to its very end never settles within it
        Recorder r;
        for (int k = 0; k <= 500; ++k) r.add(4e-9 * k, true, (k & 1 ? -2 : 2) * tol);
        double got = r.settle(0, tol);
        std::snprintf(b, sizeof b, "settle %.1f ns (last sample 2000 ns)", got * 1e9);
        check("settle never reached at twice tol", std::isinf(got) || got > 2000e-9 - 1e-12, b);
    }

    // 4f. pull-in (review H17): pull_in on the linear loop of 1 against the sampled loop's own recurrence,
    // ph_k = D - kd T sum_n p(nT - tau) ph_(k-n), p as in h_exact and tau the pulse's middle; its sign, the
    // step landing whole, its linearity, and a frequency start's first period
    {
        LinearLoop p;
        write_linear(WORK + "/pullin", p);
        Tables tb = load_tables(WORK + "/pullin");
        auto run = [&](double step, double fast) {
            FixedLogic fl;
            Loop* L = locked_linear(tb, fl);
            PullIn r = pull_in(*L, step, fast, 400e-9);
            delete L;
            return r;
        };
        const double T = 1 / p.f_ref, ct = p.cz + p.cp, a = p.rz * p.cz, bb = p.rz * p.cz * p.cp / ct;
        const double tau = tb.pul_start + (2 + 3) * tb.t_inv / 2;
        auto pr = [&](double t) { return t <= 0 ? 0.0 : 2 * M_PI * p.kv * (t + (a - bb) * (1 - std::exp(-t / bb))) / ct; };
        for (double step : {0.3, -0.3}) {
            PullIn r = run(step, 0);
            std::vector<double> ph(r.ph.size());
            double worst = 0;
            for (size_t k = 0; k < ph.size(); ++k) {
                double s = 0;
                for (size_t n = 1; n <= k; ++n) s += pr(n * T - tau) * ph[k - n];
                ph[k] = step - p.kd * T * s;
                worst = std::max(worst, std::fabs(r.ph[k] - ph[k]));
            }
            std::snprintf(b, sizeof b, "step %+.2f rad: first sample %+.4f, at 40 ns %+.4f (recurrence %+.4f), worst "
                          "difference %.4f rad over 400 ns", step, r.ph[0], r.ph[10], ph[10], worst);
            check("pull-in against the sampled loop's recurrence", std::fabs(r.ph[0] - step) < 0.01 * std::fabs(step) &&
                  worst < 0.03 * std::fabs(step), b);
        }
        PullIn big = run(0.3, 0), small = run(0.03, 0);
        double worst = 0;
        for (size_t k = 0; k < big.ph.size() && k < small.ph.size(); ++k)
            worst = std::max(worst, std::fabs(big.ph[k] - 10 * small.ph[k]));
        std::snprintf(b, sizeof b, "0.3 rad against 10 x 0.03 rad: worst difference %.2g rad", worst);
        check("pull-in is linear on a linear detector", big.ph.size() == small.ph.size() && worst < 1e-4, b);
        PullIn f = run(0, 5e-4);
        double want = 2 * M_PI * 5e-4 * f.f_vco * T;
        std::snprintf(b, sizeof b, "5e-4 fast: first sample %+.4f rad, one period's drift %+.4f", f.ph[0], want);
        check("pull-in frequency start", std::fabs(f.ph[0] - want) < 0.02 * want, b);
    }

    // 4g. pull_in_time on known records, one sample each 4 ns to 400 ns: ph = D exp(-t / tc) + c settles
    // within tol at the first sample where D exp(-t / tc) <= tol; a record outside tol at its end gives inf;
    // a short, unequal, garbled or non-rising record fails
    {
        auto rec = [](double d, double tc, double c, std::vector<double>& t, std::vector<double>& ph) {
            t.clear();
            ph.clear();
            for (int k = 0; k <= 100; ++k) {
                t.push_back(4e-9 * k);
                ph.push_back(d * std::exp(-4e-9 * k / tc) + c);
            }
        };
        struct Case {
            double d, tc, c, want;
        };
        std::vector<double> t, ph;
        // 0.6 exp(-t / 10 ns) <= 0.1 from 17.9 ns: the sample at 20 ns; 20 ns: 35.8 -> 36 ns
        for (const Case& k : {Case{0.6, 10e-9, 0, 20e-9}, Case{-0.6, 10e-9, 0, 20e-9}, Case{0.6, 20e-9, 0, 36e-9},
                              Case{-0.6, 20e-9, 0, 36e-9}, Case{0.6, 10e-9, 0.05, 20e-9}, Case{0.6, 10e-9, -0.2, 20e-9},
                              Case{0.09, 10e-9, 0, 0}}) {
            rec(k.d, k.tc, k.c, t, ph);
            double got = pull_in_time(t, ph, 0.1, 100e-9);
            std::snprintf(b, sizeof b, "%+.2f exp(-t / %.0f ns) %+.2f: %.1f ns, known %.1f ns", k.d, k.tc * 1e9, k.c,
                          got * 1e9, k.want * 1e9);
            check("pull-in time on a known record", std::fabs(got - k.want) < 1e-12, b);
        }
        // a ramp still moving at the end: the final mean is its last 100 ns, and its first 300 ns are out
        t.clear();
        ph.clear();
        for (int k = 0; k <= 100; ++k) t.push_back(4e-9 * k), ph.push_back(0.6 - 0.6 * k / 100.0);
        double got = pull_in_time(t, ph, 0.01, 100e-9);
        std::snprintf(b, sizeof b, "a ramp from 0.6 to 0 rad over 400 ns, tol 0.01 rad: %g ns", got * 1e9);
        check("pull-in time of a record that never settles is inf", std::isinf(got), b);
        auto fails = [&](std::vector<double> tt, std::vector<double> pp, double tail) {
            try {
                pull_in_time(tt, pp, 0.1, tail);
            } catch (const std::exception&) {
                return true;
            }
            return false;
        };
        rec(0.6, 10e-9, 0, t, ph);
        std::vector<double> t_short(t.begin(), t.begin() + 1), ph_short(ph.begin(), ph.begin() + 1);
        std::vector<double> ph_less(ph.begin(), ph.end() - 1), ph_nan = ph, t_back = t;
        ph_nan[50] = std::nan("");
        std::swap(t_back[10], t_back[11]);
        bool ok = fails(t_short, ph_short, 100e-9) && fails(t, ph_less, 100e-9) && fails(t, ph_nan, 100e-9) &&
                  fails(t_back, ph, 100e-9) && fails(t, ph, 500e-9) && fails({}, {}, 100e-9);
        check("pull-in time fails on a short, unequal, garbled or non-rising record or a tail too long", ok,
              "one sample; one phase short; a nan; two times swapped; tail longer than the record; empty");
    }

    // 4e. the worse of two relock times, in both orders; nan is never hidden
    {
        double a = 150e-9, c = 210e-9, inf = INFINITY, nan = std::nan("");
        bool ok = worst_of(a, c) == c && worst_of(c, a) == c && std::isinf(worst_of(a, inf)) &&
                  std::isinf(worst_of(inf, a)) && std::isnan(worst_of(a, nan)) && std::isnan(worst_of(nan, a));
        check("worst of two, both orders", ok, "150/210 ns, inf, nan");
    }

    // 4f. relock steps on either edge of a comparison: the first period at the new frequency starts where
    // the reference divide-by-2 rises (edge 0) or one reference period later (edge 1); read from the edges
    {
        Tables ts = load_tables(synth);
        for (int edge : {0, 1}) {
            Setup st;
            st.n = 20;
            auto r = lock_from_reset(synth, st);
            Loop& L = r->sim->loop();
            std::vector<std::pair<double, bool>> edges;    // (time, r2 after the edge)
            auto rec = L.on_ref;
            L.on_ref = [&] {
                rec();
                edges.push_back({L.t_last_ref, L.r2()});
            };
            double rel = relock_after_step(*r, 0.01, edge);
            // the step's edge: the first whose next period is 1/(1.01 f_ref)
            int found = -1;
            for (size_t i = 0; i + 1 < edges.size(); ++i)
                if (std::fabs(edges[i + 1].first - edges[i].first - 1 / (1.01 * ts.f_ref)) < 1e-13) {
                    found = (int)i;
                    break;
                }
            bool rise = found >= 0 && edges[found].second;
            std::snprintf(b, sizeof b, "edge %d: step at edge %d of the record, r2 %s there; relock %.1f ns", edge,
                          found, found < 0 ? "-" : rise ? "rises" : "falls", rel * 1e9);
            check("relock step lands on the chosen edge", found > 0 && rise == (edge == 0) && std::isfinite(rel), b);
        }
    }

    // 5. missing and garbled tables fail, naming the file
    {
        std::string msg;
        std::string d = copy_tables(synth, "missing");
        std::remove((d + "/pump.csv").c_str());
        check("missing pump.csv fails", throws_on(d, msg) && msg.find("pump.csv") != std::string::npos, msg);
        d = copy_tables(synth, "garbled_number");
        replace_in(d + "/ring.csv", "0,0.02500,", "0,0.0x500,");
        check("garbled number fails", throws_on(d, msg) && msg.find("ring.csv") != std::string::npos, msg);
        d = copy_tables(synth, "garbled_header");
        replace_in(d + "/detector.csv", "pw,phase_rad,charge_c", "pw,phase,charge");
        check("wrong header fails", throws_on(d, msg) && msg.find("detector.csv") != std::string::npos, msg);
        // the detector's rows: each failure names the file and line
        auto line_of = [](const std::string& file, const std::string& start) {
            std::ifstream i(file);
            std::string line;
            for (int n = 1; std::getline(i, line); ++n)
                if (line.rfind(start, 0) == 0) return n;
            return -1;
        };
        struct Bad {
            const char* what;
            const char* file;
            const char* from;       // a row's start, replaced by to
            const char* to;
            const char* says;
        };
        for (const Bad& k : {Bad{"the header without band and vctl_v", "detector.csv", "band,vctl_v,pw,phase_rad,charge_c",
                                 "pw,phase_rad,charge_c", "header must be"},
                             Bad{"band 16", "detector2.csv", "15,0.40,7,0.087266,", "16,0.40,7,0.087266,", "band outside 0..15"},
                             Bad{"pw 8", "detector.csv", "4,0.30,7,0.087266,", "4,0.30,8,0.087266,", "pw outside 0..7"},
                             Bad{"a short line", "detector.csv", "4,0.30,2,0.087266,", "4,0.30,0.087266,", "expected 5 fields"},
                             Bad{"a non-numeric vctl_v", "detector2.csv", "9,0.40,1,0.087266,", "9,0.4O,1,0.087266,",
                                 "not a finite number"},
                             Bad{"a vctl_v that changes within a band", "detector.csv", "3,0.30,3,0.087266,",
                                 "3,0.31,3,0.087266,", "band 3: vctl_v 0.31 differs"},
                             Bad{"two vctl of a band within 1 mV", "detector2.csv", "6,0.40,",
                                 "6,0.3005,", "band 6: vctl_v 0.3005 lies within 1 mV"}}) {
            d = copy_tables(synth, "bad_detector");
            std::string f = d + "/" + k.file, from = k.from, line, out;
            int ln = line_of(f, from);
            bool all = from == "6,0.40,";                    // every row of the band, else the first
            std::ifstream i(f);
            for (bool done = false; std::getline(i, line);) {
                if (line.rfind(from, 0) == 0 && (all || !done)) line = k.to + line.substr(from.size()), done = true;
                out += line + "\n";
            }
            i.close();
            std::ofstream(f) << out;
            std::string at = f + ":" + std::to_string(ln) + ": ";
            check(std::string("detector table with ") + k.what + " fails at its line", ln > 0 && throws_on(d, msg) &&
                  msg.rfind(at, 0) == 0 && msg.find(k.says) != std::string::npos, msg);
        }
        d = copy_tables(synth, "short_line");
        replace_in(d + "/pump.csv", "\n0.02500,", "\n0.02500\n0.03,");
        check("short line fails", throws_on(d, msg) && msg.find("pump.csv") != std::string::npos, msg);
        d = copy_tables(synth, "missing_key");
        replace_in(d + "/blocks.csv", "rz_ohm,", "rz_kohm,");
        check("missing key fails", throws_on(d, msg) && msg.find("rz_ohm") != std::string::npos, msg);
        d = copy_tables(synth, "missing_band");
        {
            std::ifstream i(d + "/ring.csv");
            std::string line, keep;
            while (std::getline(i, line))
                if (line.rfind("15,", 0) != 0) keep += line + "\n";
            i.close();
            std::ofstream(d + "/ring.csv") << keep;
        }
        check("missing band fails", throws_on(d, msg) && msg.find("band 15") != std::string::npos, msg);
        // the binary: non-zero exit on a missing table
        std::string cmd = "./blumodel --tables " + WORK + "/missing --n 20 > " + WORK + "/out.txt 2>&1";
        int rc = std::system(cmd.c_str());
        std::snprintf(b, sizeof b, "blumodel exit status %d", rc);
        check("blumodel fails on a missing table", rc != 0, b);
    }

    // 5c. the step's tables (bench agree, load_step_tables): the locked loop on them against the full model
    // on the tables they were cut from, and what they must hold
    if (argc > 2) {
        std::string step = argv[2], full = cases + "/../tables";
        auto lines = [](const std::string& cmd, std::vector<std::pair<double, double>>& e) {
            e.clear();
            FILE* f = popen(cmd.c_str(), "r");
            if (!f) return -1;
            char line[256];
            double t, x;
            while (std::fgets(line, sizeof line, f))
                if (std::sscanf(line, "e %lf %lf", &t, &x) == 2) e.push_back({t, x});
            return pclose(f);
        };
        for (const char* c : {"tt", "ss", "ff"}) {
            std::string n = std::string(c) == "ff" ? "16" : "20";
            std::vector<std::pair<double, double>> a, f;
            int ra = lines("./blumodel --tables " + step + "/" + c + " --lean --step " + n, a);
            int rf = lines("./blumodel --tables " + full + "/" + c + " --step " + n, f);
            double worst = a.size() == f.size() && !a.empty() ? 0 : INFINITY;
            for (size_t i = 0; std::isfinite(worst) && i < a.size(); ++i)
                worst = std::max({worst, std::fabs(a[i].first - f[i].first), std::fabs(a[i].second - f[i].second)});
            std::snprintf(b, sizeof b, "%s: exits %d %d, %zu and %zu lines, worst %.3g ps", c, ra, rf, a.size(),
                          f.size(), worst * 1e12);
            check("step on the step's tables equals the full model's", ra == 0 && rf == 0 && worst < 1e-14, b);
        }
        std::vector<std::pair<double, double>> e;
        int rc = lines("./blumodel --tables " + step + "/tt --lean --step 20 --step-ps 1000 2>&1", e);
        std::snprintf(b, sizeof b, "exit %d", rc);
        check("a step that turns the pump on fails on the step's tables", rc != 0, b);
        auto step_copy = [&](const std::string& name) {
            std::string d = WORK + "/" + name;
            mkdir(WORK.c_str(), 0755);
            mkdir(d.c_str(), 0755);
            for (const char* f : {"ring.csv", "detector.csv", "detector2.csv", "pumpidle.csv", "blocks.csv"})
                copy_file(step + "/tt/" + f, d + "/" + f);
            return d;
        };
        auto step_throws = [](const std::string& d, std::string& msg) {
            try {
                lock_on_step_tables(d, 20, 1);
            } catch (const std::exception& ex) {
                msg = ex.what();
                return true;
            }
            return false;
        };
        std::string msg, d = step_copy("step_ok");
        check("the step's tables load", !step_throws(d, msg), msg);
        d = step_copy("step_no_idle");
        std::remove((d + "/pumpidle.csv").c_str());
        check("step without pumpidle.csv fails", step_throws(d, msg) && msg.find("pumpidle.csv") != std::string::npos, msg);
        d = step_copy("step_no_key");
        replace_in(d + "/blocks.csv", "step_pw,", "step_pq,");
        check("step without step_pw fails", step_throws(d, msg) && msg.find("step_pw") != std::string::npos, msg);
        d = step_copy("step_no_code");
        Tables ts = load_step_tables(d);
        const std::string pw = std::to_string((int)ts.key("step_pw")), band = std::to_string((int)ts.key("step_band"));
        keep_rows(d + "/detector2.csv", [&](const std::vector<std::string>& f) { return f.size() > 2 && f[2] != pw; });
        check("step without its code in detector2.csv fails",
              step_throws(d, msg) && msg.find("detector2.csv") != std::string::npos, msg);
        // the same rows filed under another code (field 2) or another band (field 0): the step's code or band
        // is then in neither detector table
        auto refile = [&](const std::string& dir, size_t col, const std::string& from, const std::string& to) {
            for (const char* f : {"/detector.csv", "/detector2.csv"}) {
                std::ifstream i(dir + f);
                std::string line, out;
                std::getline(i, line);
                out = line + "\n";
                while (std::getline(i, line)) {
                    auto x = csv::split(line);
                    if (x[col] == from) x[col] = to;
                    for (size_t k = 0; k < x.size(); ++k) out += x[k] + (k + 1 < x.size() ? "," : "\n");
                }
                i.close();
                std::ofstream(dir + f) << out;
            }
        };
        d = step_copy("step_code_elsewhere");
        std::string pw_other = std::to_string((std::stoi(pw) + 1) % 8);
        keep_rows(d + "/detector.csv", [&](const std::vector<std::string>& x) { return x.size() > 2 && x[2] != pw_other; });
        keep_rows(d + "/detector2.csv", [&](const std::vector<std::string>& x) { return x.size() > 2 && x[2] != pw_other; });
        refile(d, 2, pw, pw_other);
        check("step without its code in either detector table fails",
              step_throws(d, msg) && msg.find("band " + band + " has no pw " + pw + " (step_band, step_pw)") !=
              std::string::npos, msg);
        d = step_copy("step_band_elsewhere");
        refile(d, 0, band, std::to_string((std::stoi(band) + 1) % 16));
        check("step without its band in the detector tables fails",
              step_throws(d, msg) && msg.find("detector.csv: no band " + band + " (step_band)") != std::string::npos, msg);
        d = step_copy("step_no_band");
        {
            std::ofstream(d + "/ring.csv") << "band,vctl_v,freq_hz\n0,0.1,4e9\n0,0.2,4.1e9\n";
        }
        check("step without its band in ring.csv fails", step_throws(d, msg) && msg.find("ring.csv") != std::string::npos, msg);
    } else {
        check("the step's tables (a second argument)", false, "not given");
    }

    // 5b. the pump's charge per passed pulse (pumpq.csv) and its idle currents (pumpidle.csv)
    {
        Tables ts = load_tables(synth);
        const double iv = ts.i_up.at(0.35), iz = ts.i_up_z.at(0.35);     // the synthetic pump's flat part
        // one up pulse of 20, 50, 120 ps with Q = 2.5 I W into vctl and 1.5 I W into z (dn pulses: half
        // that, out of the nodes): vctl and z 0.2 ns after it against the filter (RK4) driven by Iv and Iz over
        // the pulse, then the rest, Q - I W, at once (the model's delivery), within 0.5 % of each step; the
        // total charge 5 ns on (Cp dv + Cz dz) within 0.5 % of Q_v + Q_z
        for (int side : {+1, -1})
        for (double w : {20e-12, 50e-12, 120e-12}) {
            std::string d = copy_tables(synth, "pumpq_k");
            write_pumpq(d, 2.5, 1.5, iv, iz, 0.5);
            const double kv = side > 0 ? 2.5 : 1.25, kz = side > 0 ? 1.5 : 0.75;
            OnePulse op(d, w, side);
            Loop& L = *op.L;
            L.run_until(op.t_on - 20e-12);
            double v0 = L.vctl, z0 = L.vz, v = v0, z = z0;
            L.run_until(op.t_on + w + 0.2e-9);
            filter_rk4(op.tb, 0, 0, 20e-12, v, z);
            filter_rk4(op.tb, side * iv, side * iz, w, v, z);
            v += side * (kv - 1) * iv * w / op.tb.cp;
            z += side * (kz - 1) * iz * w / op.tb.cz;
            filter_rk4(op.tb, 0, 0, 0.2e-9, v, z);
            double ev = (L.vctl - v0) / (v - v0) - 1, ez = (L.vz - z0) / (z - z0) - 1;
            std::snprintf(b, sizeof b, "%s w %.0f ps: 0.2 ns after, vctl step %.3f mV (closed form %.3f), z %.4f mV "
                          "(%.4f); ", side > 0 ? "up" : "dn", w * 1e12, (L.vctl - v0) * 1e3, (v - v0) * 1e3, (L.vz - z0) * 1e3,
                          (z - z0) * 1e3);
            std::string det = b;
            L.run_until(op.t_on + w + 5e-9);
            double q = op.tb.cp * (L.vctl - v0) + op.tb.cz * (L.vz - z0), qk = side * (kv * iv + kz * iz) * w;
            std::snprintf(b, sizeof b, "charge 5 ns on %.3f fC, known %.3f fC", q * 1e15, qk * 1e15);
            check("one pulse's step against the closed form", std::fabs(ev) < 0.005 && std::fabs(ez) < 0.005 &&
                  std::fabs(q / qk - 1) < 0.005, det + b);
        }
        // the excess beyond the table's widths: E(w) = Q(w) - I w, held at E(w_max) beyond the longest width
        // and falling linearly to 0 below the shortest; linear between levels, held beyond the end levels
        {
            std::string d = copy_tables(synth, "pumpq_edges");
            std::ofstream o(d + "/pumpq.csv");
            o << "vctl_v,width_s,q_up_v_c,q_up_z_c,q_dn_v_c,q_dn_z_c\n";
            for (double v : {0.25, 0.45})          // E = 2 fC at 0.25 V and 6 fC at 0.45 V, from 10 ps on
                for (double w : {10e-12, 50e-12, 200e-12}) {
                    double e = v < 0.3 ? 2e-15 : 6e-15;
                    o << v << "," << w << "," << iv * w + e << "," << iz * w + 3 * e << "," << iv * w + 2 * e << ","
                      << iz * w + 4 * e << "\n";
                }
            o.close();
            Tables t = load_tables(d);
            struct P { bool up, z; double w, v, want; };
            bool ok = true;
            std::string got;
            for (const P& c : {P{true, false, 50e-12, 0.25, 2e-15}, P{true, false, 50e-12, 0.35, 4e-15},
                               P{true, false, 1e-9, 0.45, 6e-15}, P{true, false, 5e-12, 0.25, 1e-15},
                               P{true, false, 50e-12, 0.60, 6e-15}, P{true, false, 50e-12, 0.10, 2e-15},
                               P{true, true, 1e-9, 0.35, 12e-15}, P{false, false, 2.5e-12, 0.45, 3e-15},
                               P{false, true, 300e-12, 0.25, 8e-15}, P{true, false, 0, 0.35, 0}}) {
                double e = t.pump_excess(c.up, c.z, c.w, c.v);
                char one[96];
                std::snprintf(one, sizeof one, "%s%s %.0f ps %.2f V: %.3f fC (%.3f); ", c.up ? "up" : "dn",
                              c.z ? "_z" : "_v", c.w * 1e12, c.v, e * 1e15, c.want * 1e15);
                got += one;
                ok = ok && std::fabs(e - c.want) < 1e-19;
            }
            check("pump excess beyond the widths and levels", ok, got);
        }
        // the idle currents: 20 nA into vctl and -50 nA into z with the PFD held and the pulser off; after
        // 2 us the charge Cp dv + Cz dz is (Iv + Iz) t and vctl - z has settled to Rz (Iv Cz - Iz Cp)/(Cp + Cz)
        {
            std::string d = copy_tables(synth, "pumpidle");
            std::ofstream(d + "/pumpidle.csv") << "vctl_v,i_idle_v_a,i_idle_z_a\n0,20e-9,-50e-9\n0.7,20e-9,-50e-9\n";
            Tables t = load_tables(d);
            Loop L(t, t.f_ref, 1, 0.35);
            FixedLogic fl;
            fl.c.hold = false;
            fl.c.pfd_rst = true;
            fl.c.div_rst = true;
            L.attach(&fl);
            L.run_until(2e-6);
            double q = t.cp * (L.vctl - 0.35) + t.cz * (L.vz - 0.35), qk = (20e-9 - 50e-9) * L.t;
            double dv = L.vctl - L.vz, dk = t.rz * (20e-9 * t.cz + 50e-9 * t.cp) / (t.cp + t.cz);
            std::snprintf(b, sizeof b, "after %.2f us: charge %.4f fC (known %.4f), vctl - z %.4f mV (known %.4f)",
                          L.t * 1e6, q * 1e15, qk * 1e15, dv * 1e3, dk * 1e3);
            check("idle currents drift the filter as I t / C", std::fabs(q / qk - 1) < 1e-3 &&
                  std::fabs(dv / dk - 1) < 1e-3, b);
        }
        // missing files, a missing column, a garbled line, a missing grid row fail naming the file
        {
            std::string msg, d = copy_tables(synth, "pumpq_missing");
            std::remove((d + "/pumpq.csv").c_str());
            check("missing pumpq.csv fails", throws_on(d, msg) && msg.find("pumpq.csv") != std::string::npos, msg);
            d = copy_tables(synth, "pumpidle_missing");
            std::remove((d + "/pumpidle.csv").c_str());
            check("missing pumpidle.csv fails", throws_on(d, msg) && msg.find("pumpidle.csv") != std::string::npos,
                  msg);
            d = copy_tables(synth, "pumpq_column");
            replace_in(d + "/pumpq.csv", ",q_dn_z_c", "");
            check("pumpq.csv without q_dn_z_c fails", throws_on(d, msg) && msg.find("pumpq.csv") != std::string::npos
                  && msg.find("header") != std::string::npos, msg);
            d = copy_tables(synth, "pumpidle_column");
            replace_in(d + "/pumpidle.csv", "i_idle_z_a", "i_idle_a");
            check("pumpidle.csv without i_idle_z_a fails", throws_on(d, msg) &&
                  msg.find("pumpidle.csv") != std::string::npos, msg);
            d = copy_tables(synth, "pumpq_garbled");
            replace_in(d + "/pumpq.csv", "\n0.3500,5.0000e-12,", "\n0.3500,5.0x00e-12,");
            check("garbled pumpq.csv line fails", throws_on(d, msg) && msg.find("pumpq.csv:") != std::string::npos &&
                  msg.find("not a finite number") != std::string::npos, msg);
            d = copy_tables(synth, "pumpidle_garbled");
            replace_in(d + "/pumpidle.csv", "\n0.00000,0,0", "\n0.00000,0");
            check("short pumpidle.csv line fails", throws_on(d, msg) && msg.find("pumpidle.csv:") != std::string::npos,
                  msg);
            d = copy_tables(synth, "pumpq_row");
            replace_in(d + "/pumpq.csv", "\n0.3500,8.0000e-11,", "\n#0.3500,8.0000e-11,");
            {   // drop the commented line entirely
                std::ifstream i(d + "/pumpq.csv");
                std::string line, keep;
                while (std::getline(i, line))
                    if (line.rfind("#", 0) != 0) keep += line + "\n";
                i.close();
                std::ofstream(d + "/pumpq.csv") << keep;
            }
            check("pumpq.csv without one level's width fails naming it", throws_on(d, msg) &&
                  msg.find("pumpq.csv") != std::string::npos && msg.find("vctl_v 0.35: 7 widths") != std::string::npos,
                  msg);
        }
    }

    // 5c. agreement with the transistor pump and filter (design review H11): tests/cases/pumpstep/tt/deck.csv
    // (benches/cp_step.py) holds vctl and z after one up and one dn comparison through pfd, dzd and cp whose
    // leads pass 5, 20 and 120 ps beyond the narrow window, into the real filter at tt; the model on
    // tests/cases/tables/tt, started from the deck's vctl and z before the pulse and pumping from the
    // leading edge plus the window to the lagging edge, gives each step 1 ns and 6 ns after the pulse
    // within 10 % of the deck's. The 0.2 ns point is printed and not judged: it lies inside the pump's own
    // switching delay, which the model does not carry.
    {
        std::string dir = cases + "/../tables/tt", deckf = cases + "/../pumpstep/tt/deck.csv";
        try {
            Tables t = load_tables(dir);
            auto rows = csv::read_csv(deckf, "side,width_s,t0_s,t_rise_s,t_fall_s,v0_v,z0_v,dv02_v,dz02_v,dv1_v,"
                                             "dz1_v,dv6_v,dz6_v");
            if (rows.size() != 6) csv::fail(deckf, 0, "expected 6 pulses");
            for (auto& [ln, f] : rows) {
                double x[13];
                for (int i = 0; i < 13; ++i) x[i] = csv::number(deckf, ln, f[i]);
                int side = x[0] > 0 ? 1 : -1;
                Loop L(t, t.f_ref, 1, x[5]);
                FixedLogic fl;
                fl.c.hold = false;
                fl.c.pfd_rst = true;
                fl.c.div_rst = true;
                fl.c.pul_en = false;
                L.attach(&fl);
                L.run_until(x[2]);
                L.vctl = x[5];
                L.vz = x[6];
                L.run_until(x[3]);
                L.force_pump(side);
                L.run_until(x[4]);
                L.force_pump(0);
                double m[6];
                int k = 0;
                for (double after : {0.2e-9, 1e-9, 6e-9}) {
                    L.run_until(x[4] + after);
                    m[k++] = L.vctl - x[5];
                    m[k++] = L.vz - x[6];
                }
                bool ok = true;
                for (int i = 2; i < 6; ++i) ok = ok && std::fabs(m[i] - x[7 + i]) <= 0.10 * std::fabs(x[7 + i]);
                std::snprintf(b, sizeof b, "%s %.1f ps: vctl %.3f/%.3f/%.3f mV (deck %.3f/%.3f/%.3f), z %.3f/%.3f/"
                              "%.3f mV (deck %.3f/%.3f/%.3f) at 0.2/1/6 ns", side > 0 ? "up" : "dn", x[1] * 1e12,
                              m[0] * 1e3, m[2] * 1e3, m[4] * 1e3, x[7] * 1e3, x[9] * 1e3, x[11] * 1e3, m[1] * 1e3,
                              m[3] * 1e3, m[5] * 1e3, x[8] * 1e3, x[10] * 1e3, x[12] * 1e3);
                check("one pulse against the pump deck at tt, within 10 %", ok, b);
            }
        } catch (const std::exception& e) {
            check("one pulse against the pump deck at tt, within 10 %", false, e.what());
        }
    }

    // 6. a second detector curve: charge linear in vctl between the band's two, clamped beyond them; each
    // band its own curves and vctl, whatever the order of the rows; blocks.csv's det_vctl_v and det2_vctl_v
    // are not read
    {
        std::string d = copy_tables(synth, "detector2");
        {
            std::ifstream i(d + "/detector.csv");
            std::string line, out;
            std::getline(i, line);
            out = line + "\n";
            while (std::getline(i, line)) {     // the same phases at 0.40 V, twice the charge
                auto f = csv::split(line);
                char v[64];
                std::snprintf(v, sizeof v, "%.9e", 2 * std::atof(f[4].c_str()));
                out += f[0] + ",0.40," + f[2] + "," + f[3] + "," + v + "\n";
            }
            std::ofstream(d + "/detector2.csv") << out;
        }
        Tables t1 = load_tables(synth), t2 = load_tables(d);
        double q = t1.det_charge(9, 3, 0.2, 0.35), qm = t2.det_charge(9, 3, 0.2, 0.35);
        double qlo = t2.det_charge(9, 3, 0.2, 0.1), qhi = t2.det_charge(9, 3, 0.2, 0.6);
        std::snprintf(b, sizeof b, "band 9: q %.3e, with detector2 at 0.35 / 0.1 / 0.6 V: %.3e / %.3e / %.3e", q, qm,
                      qlo, qhi);
        check("second detector curve interpolated in vctl", q != 0 && std::fabs(qm / q - 1.5) < 1e-6 &&
              std::fabs(qlo / q - 1) < 1e-6 && std::fabs(qhi / q - 2) < 1e-6, b);

        // det_vctl_v and det2_vctl_v in blocks.csv, even at one value, change nothing
        std::string msg;
        std::ofstream(d + "/blocks.csv", std::ios::app) << "det_vctl_v,0.9\ndet2_vctl_v,0.9\n";
        bool loads = !throws_on(d, msg);
        double qk = loads ? load_tables(d).det_charge(9, 3, 0.2, 0.35) : NAN;
        std::snprintf(b, sizeof b, "loads %d, q at 0.35 V %.3e (without the keys %.3e)", loads, qk, qm);
        check("blocks.csv's det_vctl_v and det2_vctl_v are not read", loads && qk == qm, loads ? b : msg);

        // two bands: band 2 with k = 0.3 uA/rad at 0.30 V and 0.6 at 0.40 V, band 9 with 0.5 at 0.50 V and 1.5
        // at 0.20 V (below); known answers at pw 3 (k scaled by 1) and phase 0.2 (linear in phase: exact)
        const double ph = 0.2;
        auto want = [&](double k1, double v1, double k2, double v2, double v) {
            double w = std::clamp((v - v1) / (v2 - v1), 0.0, 1.0);
            return -(k1 + w * (k2 - k1)) * ph / 250e6;
        };
        for (int order = 0; order < 3; ++order) {
            const char* how[3] = {"band 2 first", "band 9 first", "rows interleaved"};
            DetBand b2{2, 0.30, 0.3e-6, 0.40, 0.6e-6}, b9{9, 0.50, 0.5e-6, 0.20, 1.5e-6};
            std::string db = copy_tables(synth, "two_bands");
            write_det(db, order == 1 ? std::vector<DetBand>{b9, b2} : std::vector<DetBand>{b2, b9}, order == 2);
            std::string got;
            bool ok = !throws_on(db, msg);
            if (ok) {
                Tables t = load_tables(db);
                for (double v : {0.1, 0.25, 0.30, 0.35, 0.40, 0.45, 0.50, 0.6}) {
                    double q2 = t.det_charge(2, 3, ph, v), q9 = t.det_charge(9, 3, ph, v);
                    double w2 = want(0.3e-6, 0.30, 0.6e-6, 0.40, v), w9 = want(0.5e-6, 0.50, 1.5e-6, 0.20, v);
                    char one[128];
                    std::snprintf(one, sizeof one, "%.2f V: band 2 %.4f aC (%.4f), band 9 %.4f aC (%.4f); ", v,
                                  q2 * 1e18, w2 * 1e18, q9 * 1e18, w9 * 1e18);
                    got += one;
                    ok = ok && std::fabs(q2 - w2) < 1e-9 * std::fabs(w2) && std::fabs(q9 - w9) < 1e-9 * std::fabs(w9);
                }
                // the other codes scale as (2 + pw) / 5 in their own band
                ok = ok && std::fabs(t.det_charge(9, 0, ph, 0.5) - 0.4 * t.det_charge(9, 3, ph, 0.5)) < 1e-25 &&
                     std::fabs(t.det_charge(2, 7, ph, 0.3) - 1.8 * t.det_charge(2, 3, ph, 0.3)) < 1e-25;
                // a band the tables lack throws, naming it
                std::string e;
                try {
                    t.det_charge(5, 3, ph, 0.35);
                } catch (const std::exception& x) {
                    e = x.what();
                }
                ok = ok && e == db + "/detector.csv: the loop runs band 5, which the detector's tables do not hold";
                got += e;
            }
            check(std::string("two bands, each its own curves and vctl (") + how[order] + ")", ok, got.empty() ? msg : got);
        }
    }

    // 7. the band search alone (--search): the band and pw of the full model's locked state (--state), on the
    // committed tables (their detector at every band the loop uses) and on their lean copies
    // (tests/cases/model/lean, one point a band at vmid); a lean copy without a band the search counts exits 3
    // naming it. A band on its count's threshold could differ between the two (the full model runs its first 2 ns before the
    // first reference edge with the logic's outputs still 0, which moves the ring's phase at the divider's
    // release); none is, with a 16-cycle window.
    {
        std::string full = cases + "/../tables", lean = cases + "/lean";
        for (const char* c : {"tt", "ss", "ff"}) {
            std::string all = full + "/" + c;
            for (int n = 16; n <= 20; ++n) {
                int st0, st1, st2;
                std::string ns = std::to_string(n);
                auto s0 = blumodel("--tables " + all + " --state " + ns, st0);
                auto s1 = blumodel("--tables " + full + "/" + c + " --search " + ns, st1);
                auto s2 = blumodel("--tables " + lean + "/" + c + " --search " + ns, st2);
                double want = s0["state_band"];
                bool ok = st0 == 0 && st1 == 0 && st2 == 0 && s1.count("search_band") && s2.count("search_band") &&
                          s1["search_band"] == want && s2["search_band"] == want &&
                          s1["search_pw"] == s0["state_pw"] && s2["search_pw"] == s0["state_pw"] &&
                          s1["search_cal_fail"] == 0 && s2["search_cal_fail"] == 0;
                std::snprintf(b, sizeof b, "%s N=%d: --state band %g pw %g; --search band %g pw %g, lean %g pw %g", c,
                              n, s0["state_band"], s0["state_pw"], s1["search_band"], s1["search_pw"],
                              s2["search_band"], s2["search_pw"]);
                check("search alone gives the locked codes", ok, b);
            }
        }
        // without a band the search counts (tt, N = 20: 7, 11, 9, 8): exit 3, need_band = 11
        std::string d = WORK + "/lean_no11";
        mkdir(WORK.c_str(), 0755);
        mkdir(d.c_str(), 0755);
        copy_file(lean + "/tt/blocks.csv", d + "/blocks.csv");
        {
            std::ifstream i(lean + "/tt/ring.csv");
            std::ofstream o(d + "/ring.csv");
            std::string line;
            while (std::getline(i, line))
                if (line.rfind("11,", 0) != 0) o << line << "\n";
        }
        int st;
        auto r = blumodel("--tables " + d + " --search 20", st);
        std::snprintf(b, sizeof b, "exit %d, need_band %g", st, r.count("need_band") ? r["need_band"] : -1.0);
        check("search without a band it counts exits 3 naming it", st == 3 && r.count("need_band") &&
              r["need_band"] == 11 && !r.count("search_band"), b);
        // a missing key and a garbled line fail
        replace_in(d + "/blocks.csv", "hold_ohm,", "hold,");
        r = blumodel("--tables " + d + " --search 20", st);
        std::snprintf(b, sizeof b, "exit %d", st);
        check("search tables without hold_ohm fail", st == 1 && !r.count("search_band") && !r.count("need_band"), b);
        copy_file(lean + "/tt/blocks.csv", d + "/blocks.csv");
        replace_in(d + "/ring.csv", "7,", "7,x");
        r = blumodel("--tables " + d + " --search 20", st);
        std::snprintf(b, sizeof b, "exit %d", st);
        check("search tables with a garbled ring line fail", st == 1 && !r.count("search_band"), b);
    }

    std::printf("%d passed, %d failed\n", passed, failed);
    return failed ? 1 : 0;
}
