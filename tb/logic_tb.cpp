// Self-checking bench of blu_ctrl in the closed loop of model/sim.h, one corner's block tables at a time.
// Each check prints one PASS or FAIL line; a case that cannot run (missing tables, a model error) fails.
// Usage: logic_tb [--tables ROOT] [--corners tt,ss,ff] [--cov DIR]; prints bench_failures and bench_checks.
#include <cmath>
#include <cstdarg>
#include <cstdio>
#include <cstdlib>
#include <functional>
#include <memory>
#include <set>
#include <sstream>
#include <stdexcept>
#include <string>
#include <sys/stat.h>
#include <vector>

#include "loop.h"
#include "sim.h"
#include "tables.h"
#include "verilated.h"
#include "verilated_cov.h"

namespace {

constexpr double F_REF = 250e6;

// state codes (rtl/blu_seq.sv, doc/logic.md)
enum : unsigned { S_RESET = 0, S_BIAS, S_SEARCH, S_TRIM, S_ACQ_F, S_ACQ_S, S_LOCKED, S_RELOCK_F,
                  S_RELOCK_S, S_NEIGHBOR, S_FAIL, S_PDOWN, S_ALIGN };
// registers
enum : unsigned { A_STATUS = 0x00, A_N = 0x01, A_CODES = 0x02, A_CTRL = 0x03, A_BOVR = 0x04,
                  A_POVR = 0x05, A_CEXP16 = 0x0d, A_NQACQ = 0x13, A_NQREL = 0x14, A_WQ = 0x15,
                  A_PERS = 0x16, A_LOCKTO = 0x17, A_CNT0 = 0x18, A_TIMING = 0x1d, A_RUNS = 0x1e,
                  A_ID = 0x1f };
constexpr int WIN = 16;                      // the search's count window in reference cycles (H4)

int g_fails = 0, g_checks = 0;
std::string g_cov_dir;
int g_cov_n = 0;

void check(bool ok, const std::string& name, const std::string& detail) {
    ++g_checks;
    if (!ok) ++g_fails;
    std::printf("%s %s: %s\n", ok ? "PASS" : "FAIL", name.c_str(), detail.c_str());
    std::fflush(stdout);
}

std::string fmt(const char* f, ...) __attribute__((format(printf, 1, 2)));
std::string fmt(const char* f, ...) {
    char buf[512];
    va_list ap;
    va_start(ap, f);
    std::vsnprintf(buf, sizeof buf, f, ap);
    va_end(ap);
    return buf;
}

// seconds to microseconds; -1 for a time that never came (-1 s)
double us(double t) { return t < 0 ? -1 : t * 1e6; }

bool file_exists(const std::string& p) {
    struct stat s;
    return stat(p.c_str(), &s) == 0;
}

// One closed loop: the model's Sim, its Verilator context (for the coverage file) and the tables.
struct Run {
    std::unique_ptr<blu::Sim> sim;
    VerilatedContext* ctx = nullptr;
    const blu::Tables* tb = nullptr;
    std::string corner;
    double t_rel = 0;

    Run(const std::string& dir, const std::string& c, uint64_t seed, double v_start) : corner(c) {
        blu::SimOptions o;
        o.tables = dir;
        o.f_ref = F_REF;
        o.seed = seed;
        o.v_start = v_start;
        sim.reset(new blu::Sim(o));
        ctx = Verilated::threadContextp();   // the context the Sim just constructed
        tb = &sim->tables();
    }
    ~Run() {
        if (!g_cov_dir.empty() && ctx) {
            std::string f = g_cov_dir + "/cov_" + std::to_string(g_cov_n++) + ".dat";
            ctx->coveragep()->write(f.c_str());
        }
    }
    blu::Sim& s() { return *sim; }
    double target() { return sim->n() * F_REF; }

    // reset held 20 ns, then released; optionally N written first
    void start(unsigned n) {
        sim->set_rst_n(false);
        sim->run(20e-9);
        sim->set_rst_n(true);
        t_rel = sim->now();
        sim->run(16e-9);                         // the ref domain leaves reset on its third edge
        if (n != 20) sim->write_reg(A_N, n);
    }
    // run until pred() or t_max more seconds; returns the time spent, or -1
    double until(const std::function<bool()>& pred, double t_max, double dt = 4e-9) {
        double t0 = sim->now();
        while (sim->now() - t0 < t_max) {
            if (pred()) return sim->now() - t0;
            sim->run(dt);
        }
        return pred() ? sim->now() - t0 : -1;
    }
    // lock high within t_max and staying high for t_hold; returns the simulated time it rose, or -1.
    // tie_pp: the output timing error's peak-to-peak over the held time, in VCO periods. A slip or a
    // frequency error moves it by a whole period; the sampler's capture just after lock by up to half.
    double lock_and_hold(double t_max, double t_hold, bool& held, double& tie_pp) {
        double tl = until([&] { return sim->lock(); }, t_max, 2e-9);
        held = false;
        tie_pp = -1;                             // no figure: never locked
        if (tl < 0) return -1;
        tl = sim->now();
        held = true;
        double t0 = sim->now(), lo = 1e9, hi = -1e9;
        while (sim->now() - t0 < t_hold) {
            sim->run(8e-9);
            if (!sim->lock()) held = false;
            lo = std::min(lo, sim->tie());
            hi = std::max(hi, sim->tie());
        }
        tie_pp = (hi - lo) * target();
        return tl;
    }
    // the band the search settles on (state leaves SEARCH)
    int search_band(double t_max = 2e-6) {
        double t = until([&] { unsigned s = sim->state(); return s != S_SEARCH && s != S_BIAS &&
                                                                   s != S_RESET; }, t_max, 4e-9);
        if (t < 0) return -1;
        return (int)sim->band();
    }
};

// The count the search reads for a ring at f (Hz) at vmid: rises at (E - frac + 2N k)/f + delay, counted
// while they fall before the 16th reference edge. Min and max over the ring's phase at the release.
void predict_count(const blu::Tables& tb, double f, unsigned n, int& cmin, int& cmax, int win = WIN) {
    const double W = win / F_REF;
    auto count = [&](double frac) {
        int c = 0;
        for (int k = 0; k < 64; ++k) {
            double t = (tb.div_first_edges - frac + 2.0 * n * k) / f + (k == 0 ? tb.div_first_extra
                                                                            : tb.div_delay);
            if (t < W) ++c;
        }
        return c;
    };
    cmin = count(0.0);
    cmax = count(0.999);
}

// bands the search may pick for a ring scaled by k: the lowest band counted fast enough, for either end
// of the phase uncertainty; 16 means none
std::set<int> predict_bands(const blu::Tables& tb, double k, unsigned n, int cnt_exp, int win = WIN) {
    std::set<int> r;
    for (int end = 0; end < 2; ++end) {
        int pick = 16;
        for (int b = 0; b < 16; ++b) {
            int cmin, cmax;
            predict_count(tb, tb.ring_hz(b, tb.vmid) * k, n, cmin, cmax, win);
            if ((end ? cmax : cmin) >= cnt_exp) {
                pick = b;
                break;
            }
        }
        r.insert(pick);
    }
    return r;
}

std::string set_str(const std::set<int>& s) {
    std::string r;
    for (int v : s) r += (r.empty() ? "" : "/") + std::to_string(v);
    return r;
}

// ---- cases ----------------------------------------------------------------------------------------

void case_lock(const std::string& dir, const std::string& c, unsigned n) {
    Run r(dir, c, 10 + n, 0.0);
    r.start(n);
    int cexp = (int)r.s().read_reg(A_CEXP16 + (n - 16));
    int band = r.search_band();
    std::set<int> pb = predict_bands(*r.tb, 1.0, n, cexp);
    bool none = pb.count(16) > 0;
    // no band fast enough: the search ends at band 15 (the pump decides later)
    if (none) pb.insert(15);
    check(pb.count(band) > 0 && !r.s().cal_fail(), fmt("%s lock N=%u search band", c.c_str(), n),
          fmt("band %d, predicted %s (count %d expected in %d cycles)%s, cal_fail after the search %s", band,
              set_str(pb).c_str(), cexp, WIN, none ? " (none fast enough)" : "",
              r.s().cal_fail() ? "SET" : "clear"));
    bool held;
    double tpp;
    double tl = r.lock_and_hold(4e-6, 1e-6, held, tpp);
    check(tl >= 0 && held && tpp < 1.0 && !r.s().cal_fail(),
          fmt("%s lock N=%u", c.c_str(), n),
          fmt("lock %.3f us after reset release, held 1 us: %s, tie pp %.3f VCO periods, band %u pw %u, "
              "vctl %.3f V, neighbour tries %u", tl < 0 ? -1 : (tl - r.t_rel) * 1e6, held ? "yes" : "no",
              tpp, r.s().band(), r.s().pw(), r.s().vctl(), r.s().read_reg(A_RUNS) >> 4));
}

// The search's threshold in frequency for N: the middle of the band where the count reaches cnt_exp for some
// of the ring's phases at the release and not for others (about 0.35 % wide); its width in `width`.
double threshold_hz(const blu::Tables& tb, unsigned n, int cexp, double& width) {
    double f_end[2];
    for (int end = 0; end < 2; ++end) {
        double lo = 0.5 * n * F_REF, hi = 1.5 * n * F_REF;
        for (int i = 0; i < 60; ++i) {
            double m = 0.5 * (lo + hi);
            int cmin, cmax;
            predict_count(tb, m, n, cmin, cmax);
            ((end ? cmax : cmin) >= cexp ? hi : lo) = m;
        }
        f_end[end] = hi;
    }
    width = f_end[0] / f_end[1] - 1;
    return std::sqrt(f_end[0] * f_end[1]);
}

// R6, H7: band 7 at vmid placed (set_ring_scale) on the count's threshold +-0.3 % and +-1 %; the search must
// pick the band the count predicts and the loop must lock on it.
void case_search_boundary(const std::string& dir, const std::string& c, unsigned n) {
    blu::Tables tb = blu::load_tables(dir);
    const int b = 7;
    Run r0(dir, c, 3, 0.0);
    r0.start(n);
    int cexp = (int)r0.s().read_reg(A_CEXP16 + (n - 16));
    double width;
    const double f_thr = threshold_hz(tb, n, cexp, width);
    const double fb = tb.ring_hz(b, tb.vmid);
    struct Pt { const char* what; double f; };
    const Pt pts[] = {{"threshold+0.3%", f_thr * 1.003}, {"threshold-0.3%", f_thr * 0.997},
                      {"threshold+1%", f_thr * 1.01},    {"threshold-1%", f_thr * 0.99}};
    int seed = 40;
    for (const Pt& p : pts) {
        double k = p.f / fb;
        Run r(dir, c, seed++, 0.0);
        r.s().set_ring_scale(k);
        r.start(n);
        int got = r.search_band();
        std::set<int> pb = predict_bands(tb, k, n, cexp);
        bool held;
        double tpp;
        double tl = r.lock_and_hold(4e-6, 0.5e-6, held, tpp);
        check(pb.size() == 1 && pb.count(got) > 0 && got == (int)r.s().band() && tl >= 0 && held && tpp < 1.0,
              fmt("%s search N=%u, band at vmid on %s", c.c_str(), n, p.what),
              fmt("threshold %.4f of N f_ref (phase band %.2f %%); band %d scaled %.4f, searched band %d (predicted "
                  "%s), lock %s %.3f us after release, band at lock %u, tie pp %.3f VCO periods",
                  f_thr / (n * F_REF), width * 100, b, k,
                  got, set_str(pb).c_str(), held ? "held" : "not held", tl < 0 ? -1 : (tl - r.t_rel) * 1e6,
                  r.s().band(), tpp));
    }
}

// H4: an end band just able to reach the target is the search's answer and locks with no flag: band 15 at
// vmid 1 % above N f_ref, and band 0 at vmid 1 % below it. cal_fail is watched from reset release on.
void case_end_band(const std::string& dir, const std::string& c, unsigned n) {
    blu::Tables tb = blu::load_tables(dir);
    const double tgt = n * F_REF;
    for (int end : {15, 0}) {
        double k = (end == 15 ? 1.01 : 0.99) * tgt / tb.ring_hz(end, tb.vmid);
        Run r(dir, c, 45 + end, 0.0);
        r.s().set_ring_scale(k);
        r.start(n);
        bool flag = false;
        int got = -1;
        unsigned st_after = 0;
        for (int e = 0; e < 500 && got < 0; ++e) {       // every reference edge: each state is seen
            r.s().run_ref_edges(1);
            flag = flag || r.s().cal_fail();
            unsigned st = r.s().state();
            if (st != S_SEARCH && st != S_BIAS && st != S_RESET) {
                got = (int)r.s().band();
                st_after = st;
            }
        }
        bool held = false;
        double tpp = -1;
        double tl = r.until([&] { flag = flag || r.s().cal_fail(); return r.s().lock(); }, 4e-6, 2e-9);
        double t_lock = r.s().now();
        if (tl >= 0) {
            double t0 = r.s().now();
            held = true;
            double lo = 1e9, hi = -1e9;
            while (r.s().now() - t0 < 1e-6) {
                r.s().run(8e-9);
                flag = flag || r.s().cal_fail();
                if (!r.s().lock()) held = false;
                lo = std::min(lo, r.s().tie());
                hi = std::max(hi, r.s().tie());
            }
            tpp = (hi - lo) * tgt;
        }
        check(got == end && st_after == S_TRIM && tl >= 0 && held && tpp < 1.0 && !flag &&
                  (int)r.s().band() == end,
              fmt("%s end band N=%u, band %d at vmid %s1 %%", c.c_str(), n, end, end == 15 ? "+" : "-"),
              fmt("searched band %d, then state %u (TRIM %u), lock %s %.3f us after release, band at lock %u, "
                  "vctl %.3f V, tie pp %.3f VCO periods, cal_fail %s", got, st_after, S_TRIM,
                  held ? "held 1 us" : "not held", tl < 0 ? -1 : (t_lock - r.t_rel) * 1e6,
                  r.s().band(), r.s().vctl(), tpp, flag ? "SET at some point" : "never set"));
    }
}

// G5: band 7's count in the search's first step, after reset, after a restart and after a second reset,
// equals the rises the divider made in that window (none lost in the divider domain's reset synchroniser),
// within the count the tables predict for either end of the ring's phase.
void case_g5(const std::string& dir, const std::string& c) {
    Run r(dir, c, 7, 0.0);
    blu::Loop& L = r.s().loop();
    // the divider's rises in the first window of the next search, then the logic's count of it
    auto first_step = [&](unsigned& logic, unsigned& divider) {
        divider = 1000;
        bool prev = r.s().div_rst(), released = false;
        for (int e = 0; e < 400 && divider == 1000; ++e) {
            r.s().run_ref_edges(1);
            bool d = r.s().div_rst();
            if (r.s().state() == S_SEARCH && prev && !d) released = true;
            if (released && !prev && d) divider = (unsigned)L.div_count_last;
            prev = d;
        }
        r.search_band();
        logic = r.s().read_reg(A_CNT0);
    };
    unsigned l[3], d[3];
    r.start(20);
    first_step(l[0], d[0]);
    r.s().write_reg(A_N, 20);                    // restart at SEARCH
    first_step(l[1], d[1]);
    r.start(20);                                 // and from a second reset
    first_step(l[2], d[2]);
    int cmin, cmax;
    predict_count(*r.tb, r.tb->ring_hz(7, r.tb->vmid), 20, cmin, cmax);
    bool ok = true;
    for (int i = 0; i < 3; ++i) ok = ok && l[i] == d[i] && (int)l[i] >= cmin && (int)l[i] <= cmax;
    check(ok, fmt("%s G5 band 7 counted from reset and again", c.c_str()),
          fmt("logic / divider counts %u/%u (first after reset), %u/%u (after a restart), %u/%u (after a second "
              "reset); tables %d..%d", l[0], d[0], l[1], d[1], l[2], d[2], cmin, cmax));
}

// R5, H5: a ring forced 0.3 % off N f_ref never raises lock. The band is forced (BAND_OVR, the band a clean
// search takes), and the persistence and the time-out are at their longest (PERSIST = LOCK_TO = 255, 8.2 us),
// so that only the lock counts stand between the forced ring and lock: ACQ_F (from reset) or RELOCK_F (after
// a lock) must be entered, FAIL must not, and lock must never rise. Every nanosecond is watched. A tri-state
// PFD sees the forced ring's phase pass the lock point only if it starts on the other side, so each sign runs
// from reset with the PFD released with the divider (PFD_DLY 0: the divider's first rise lags ref/2's) and a
// cycle after it (PFD_DLY 1: it leads), and after lock with the reference stepped 500 ps the other way (beyond
// the wide window and the lock point's offset from the PFD's centre, so lock must fall within 50 ns).
struct Watch {
    bool lock = false, acq_f = false, relock_f = false, fail = false;
    void see(blu::Sim& s) {
        lock = lock || s.lock();
        unsigned st = s.state();
        acq_f = acq_f || st == S_ACQ_F;
        relock_f = relock_f || st == S_RELOCK_F;
        fail = fail || st == S_FAIL || s.cal_fail();
    }
    std::string str() const {
        return fmt("ACQ_F %s, RELOCK_F %s, FAIL %s, lock %s", acq_f ? "entered" : "never", relock_f ? "entered" : "never",
                   fail ? "ENTERED" : "never", lock ? "ROSE" : "never rose");
    }
};

void case_r5(const std::string& dir, const std::string& c) {
    int band;
    {
        Run r0(dir, c, 20, 0.0);
        r0.start(20);
        band = r0.search_band();
    }
    auto setup = [&](Run& r, unsigned pfd_dly) {
        r.start(20);
        r.s().write_reg(A_PERS, 255);
        r.s().write_reg(A_LOCKTO, 255);
        r.s().write_reg(A_TIMING, pfd_dly);
        r.s().write_reg(A_BOVR, 0x80 | (unsigned)band);
    };
    for (double d : {+0.003, -0.003})
        for (unsigned dly : {0u, 1u}) {
            Run r(dir, c, 21, 0.0);
            r.s().force_ring_hz(20 * F_REF * (1 + d));
            setup(r, dly);
            Watch w;
            r.until([&] { w.see(r.s()); return false; }, 6e-6, 1e-9);
            check(w.acq_f && !w.fail && !w.lock,
                  fmt("%s R5 ring forced %+.1f%% from reset, band %d forced, PFD_DLY %u", c.c_str(), d * 100, band, dly),
                  fmt("6 us from reset release: %s (band %u, state %u at the end)", w.str().c_str(), r.s().band(),
                      r.s().state()));
        }
    for (double d : {+0.003, -0.003}) {
        Run r(dir, c, 22, 0.0);
        setup(r, 0);
        bool held;
        double tpp;
        if (r.lock_and_hold(4e-6, 0.2e-6, held, tpp) < 0) {
            check(false, fmt("%s R5 ring forced %+.1f%% after lock", c.c_str(), d * 100), "no first lock");
            continue;
        }
        r.s().force_ring_hz(20 * F_REF * (1 + d));
        r.s().set_ref_delay(d > 0 ? -500e-12 : 500e-12);
        double tdrop = r.until([&] { return !r.s().lock(); }, 2e-6, 1e-9);
        Watch w;
        r.until([&] { w.see(r.s()); return false; }, 5e-6, 1e-9);
        check(tdrop >= 0 && tdrop <= 50e-9 && w.relock_f && !w.fail && !w.lock,
              fmt("%s R5 ring forced %+.1f%% after lock, reference %+.0f ps, band %d forced", c.c_str(), d * 100,
                  d > 0 ? -500.0 : 500.0, band),
              fmt("lock fell after %.0f ns (limit 50); the next 5 us: %s", tdrop * 1e9, w.str().c_str()));
    }
}

// H8: reference edges until the PFD is released (pfd_rst falls). The divided phase at that edge is the ring's
// phase since the divider's last release (ring cycles; 2N make one divider period): 0 when both restart at the
// same edge. Also the first divider rise minus the first reference divide-by-2 rise after it (s).
struct Release {
    bool found = false, div_seen = false;
    double cycles = 0, off = 0;
    std::string str() const {
        if (!found) return "no PFD release";
        if (!div_seen) return "PFD released, but the divider was not released since the loss";
        return fmt("divided phase at the PFD's release %.2f ring cycles, first divider rise %.3f ns after "
                   "ref/2's", cycles, off * 1e9);
    }
    bool ok() const { return found && div_seen && std::fabs(cycles) < 0.5; }
};

Release pfd_release(Run& r, int max_edges) {
    Release out;
    blu::Loop& L = r.s().loop();
    double phi_div = 0;
    bool div_prev = r.s().div_rst();
    for (int e = 0; e < max_edges; ++e) {
        r.s().run_ref_edges(1);                  // the loop stands at this edge, its codes applied
        if (div_prev && !r.s().div_rst()) {
            phi_div = L.phi;
            out.div_seen = true;
        }
        div_prev = r.s().div_rst();
        if (r.s().pfd_rst()) continue;
        double t_rel = r.s().t_last_ref();
        out.found = true;
        out.cycles = L.phi - phi_div;
        uint64_t d0 = L.div_rises;
        double t_div = -1, t_r2 = -1;
        while (r.s().now() - t_rel < 40e-9 && (t_div < 0 || t_r2 < 0)) {
            r.s().run(0.25e-9);
            if (t_div < 0 && L.div_rises != d0) t_div = L.t_div_last;
            if (t_r2 < 0 && L.t_r2_last > t_rel) t_r2 = L.t_r2_last;
        }
        out.off = t_div - t_r2;
        return out;
    }
    return out;
}

// R9, H6, H8: a stopped reference drops lock within 4 divider periods of its last edge (either parity of that
// edge against the divider), and when it returns the divider and the PFD restart together as at start-up;
// one missing edge never trips the watchdog (ref_lost, seen as pfd_rst or STATUS[4], or ALIGN), and the loop
// relocks with the band kept and no full search.
void case_r9(const std::string& dir, const std::string& c) {
    for (int parity : {1, 2}) {
        Run r(dir, c, 31, 0.0);
        r.start(20);
        Release rs = pfd_release(r, 400);          // the start-up release, for comparison
        bool held;
        double tpp;
        if (r.lock_and_hold(4e-6, 0.2e-6, held, tpp) < 0) {
            check(false, fmt("%s R9 stopped reference (parity %d)", c.c_str(), parity), "no first lock");
            continue;
        }
        unsigned band = r.s().band();
        r.s().run_ref_edges(parity);
        double t_edge = r.s().t_last_ref();
        r.s().stop_ref(true);
        // divider rises from the last one before the edge on: periods counted on the divider itself, which
        // slows as the PFD pumps down until it is held
        blu::Loop& L = r.s().loop();
        std::vector<double> rises = {L.t_div_last};
        uint64_t nr = L.div_rises;
        auto track = [&] {
            if (L.div_rises != nr) {
                rises.push_back(L.t_div_last);
                nr = L.div_rises;
            }
        };
        double tdrop = r.until([&] { track(); return !r.s().lock(); }, 1e-6, 0.25e-9);
        double t_drop = r.s().now(), drop_s = t_drop - t_edge;
        bool low = true;
        double v0 = r.s().vctl();
        for (int i = 0; i < 400; ++i) {
            r.s().run(2.5e-9);
            track();
            if (r.s().lock()) low = false;
        }
        double dv = r.s().vctl() - v0;
        auto pos = [&](double t) {               // divider periods since rises[0]
            for (size_t i = 0; i + 1 < rises.size(); ++i)
                if (t < rises[i + 1]) return i + (t - rises[i]) / (rises[i + 1] - rises[i]);
            return 1e9;
        };
        double periods = pos(t_drop) - pos(t_edge);
        check(tdrop >= 0 && periods <= 4.0 && low, fmt("%s R9 stopped reference (parity %d)", c.c_str(), parity),
              fmt("lock fell %.2f ns (%.2f divider periods, limit 4) after the last reference edge, %s for 1 us; "
                  "vctl %.3f V, moved %+.1f mV in that 1 us (PFD held)", drop_s * 1e9, periods,
                  low ? "stayed low" : "rose again", r.s().vctl(), dv * 1e3));
        r.s().stop_ref(false);
        double t0 = r.s().now();
        Release rl = pfd_release(r, 100);
        check(rs.ok() && rl.ok(), fmt("%s R9 restart after the reference returns (parity %d)", c.c_str(), parity),
              fmt("start-up: %s; after the loss: %s", rs.str().c_str(), rl.str().c_str()));
        double tl = r.lock_and_hold(4e-6, 0.2e-6, held, tpp);
        tl = tl < 0 ? -1 : tl - t0;
        check(tl >= 0 && held && r.s().band() == band,
              fmt("%s R9 relock after the reference returns (parity %d)", c.c_str(), parity),
              fmt("lock after %.3f us, band %u (was %u), tie pp %.3f VCO periods", us(tl), r.s().band(), band,
                  tpp));
    }
    for (int parity : {1, 2}) {
        Run r(dir, c, 32, 0.0);
        r.start(20);
        bool held;
        double tpp;
        if (r.lock_and_hold(4e-6, 0.2e-6, held, tpp) < 0) {
            check(false, fmt("%s R9 one missing reference edge (parity %d)", c.c_str(), parity), "no first lock");
            continue;
        }
        unsigned band = r.s().band();
        unsigned runs0 = r.s().read_reg(A_RUNS);
        r.s().run_ref_edges(parity);
        r.s().skip_ref_edges(1);
        bool tripped = false, fell = false;
        double t0 = r.s().now();
        while (r.s().now() - t0 < 0.3e-6) {
            r.s().run(0.5e-9);
            fell = fell || !r.s().lock();
            tripped = tripped || r.s().pfd_rst() || (r.s().peek_reg(A_STATUS) & 0x10) || r.s().state() == S_ALIGN;
        }
        check(!tripped, fmt("%s R9 one missing reference edge: watchdog (parity %d)", c.c_str(), parity),
              tripped ? "the watchdog TRIPPED (pfd_rst, STATUS ref lost or ALIGN seen)"
                      : "never tripped in 300 ns (pfd_rst low, STATUS ref lost clear, no ALIGN)");
        t0 = r.s().now();
        double tl = fell ? r.lock_and_hold(4e-6, 0.3e-6, held, tpp) : -1;
        tl = tl < 0 ? -1 : tl - t0;
        unsigned runs1 = r.s().read_reg(A_RUNS);
        check(fell && tl >= 0 && held && r.s().band() == band && (runs1 & 15) == (runs0 & 15),
              fmt("%s R9 one missing reference edge (parity %d)", c.c_str(), parity),
              fmt("lock %s, relocked %.3f us after 300 ns, band %u (was %u), full searches %u -> %u",
                  fell ? "fell" : "did NOT fall", us(tl), r.s().band(), band, runs0 & 15, runs1 & 15));
    }
}

// A ring that cannot reach the target: calibration fails, cal_fail rises and lock never does. Too slow:
// band 15 at vdd 10 % short of N x f_ref; too fast: band 0 at vmid 1.5x and at 0 V 1.1x N x f_ref. The
// search ends at the end band and the flag comes from its pump persisting in acquisition (H4).
void case_cal_fail(const std::string& dir, const std::string& c) {
    blu::Tables tb = blu::load_tables(dir);
    const double tgt = 20 * F_REF;
    const double k_slow = 0.9 * tgt / tb.ring_hz(15, tb.vdd);
    const double k_fast = std::max(1.5 * tgt / tb.ring_hz(0, tb.vmid), 1.1 * tgt / tb.ring_hz(0, 0.0));
    for (double k : {k_slow, k_fast}) {
        Run r(dir, c, 51, 0.0);
        r.s().set_ring_scale(k);
        r.start(20);
        bool acq = false;
        double tf = r.until([&] {
            acq = acq || r.s().state() == S_ACQ_F || r.s().state() == S_RELOCK_F;
            return r.s().cal_fail();
        }, 6e-6, 2e-9);
        bool never = r.until([&] { return r.s().lock(); }, 3e-6, 4e-9) < 0;
        unsigned endband = r.s().band();
        check(tf >= 0 && acq && never && r.s().cal_fail() && r.s().state() == S_FAIL &&
                  endband == (k == k_slow ? 15u : 0u),
              fmt("%s cal_fail, ring too %s", c.c_str(), k == k_slow ? "slow" : "fast"),
              fmt("ring x%.2f: cal_fail %s (after %.3f us, %s), band %u, state %u, lock %s", k,
                  r.s().cal_fail() ? "set" : "clear", us(tf),
                  acq ? "after acquisition began" : "NOT from acquisition", endband, r.s().state(),
                  never ? "never rose" : "rose"));
        // a restart clears the flag and searches again
        r.s().write_reg(A_CTRL, 0x03);
        bool cleared = !r.s().cal_fail();
        double tf2 = r.until([&] { return r.s().cal_fail(); }, 6e-6);
        check(cleared && tf2 >= 0, fmt("%s cal_fail, ring too %s, restart", c.c_str(),
                                       k == k_slow ? "slow" : "fast"),
              fmt("flag %s by the restart, set again after %.3f us", cleared ? "cleared" : "kept",
                  us(tf2)));
    }
}

// A ring held 8 % fast whatever vctl: the search ends at band 0, whose pump then stays down with no lower
// band to try: calibration failure.
void case_cal_fail_pump(const std::string& dir, const std::string& c) {
    Run r(dir, c, 52, 0.0);
    r.s().force_ring_hz(20 * F_REF * 1.08);
    r.start(20);
    double tf = r.until([&] { return r.s().cal_fail(); }, 6e-6);
    bool never = r.until([&] { return r.s().lock(); }, 2e-6, 4e-9) < 0;
    check(tf >= 0 && never && r.s().band() == 0 && r.s().state() == S_FAIL,
          fmt("%s cal_fail, band 0 pumping down", c.c_str()),
          fmt("cal_fail %s after %.3f us, band %u, state %u, lock %s", r.s().cal_fail() ? "set" : "clear",
              us(tf), r.s().band(), r.s().state(), never ? "never rose" : "rose"));
}

// An N outside 16..20 is refused and flagged; N and lock stay; a valid N clears the flag and relocks.
void case_n_err(const std::string& dir, const std::string& c) {
    Run r(dir, c, 61, 0.0);
    r.start(20);
    bool held;
    double tpp;
    if (r.lock_and_hold(4e-6, 0.1e-6, held, tpp) < 0) {
        check(false, fmt("%s N refused", c.c_str()), "no first lock");
        return;
    }
    for (unsigned bad : {21u, 15u, 0u, 255u}) {
        r.s().write_reg(A_N, bad);
        r.s().run(40e-9);
        unsigned nr = r.s().read_reg(A_N);
        check(r.s().n_err() && nr == 20 && r.s().n() == 20 && r.s().lock() &&
                  (r.s().read_reg(A_STATUS) & 0x20),
              fmt("%s N=%u refused", c.c_str(), bad),
              fmt("n_err %d, N read %u, nsel N %u, lock %d", r.s().n_err(), nr, r.s().n(), r.s().lock()));
    }
    r.s().write_reg(A_N, 18);
    bool cleared = !r.s().n_err() && !r.s().lock();
    double t0 = r.s().now();
    double tl = r.lock_and_hold(4e-6, 0.2e-6, held, tpp);
    tl = tl < 0 ? -1 : tl - t0;
    check(cleared && tl >= 0 && held && r.s().n() == 18,
          fmt("%s N=18 after a refusal", c.c_str()),
          fmt("n_err %s, lock after %.3f us at N %u", cleared ? "cleared, lock dropped" : "kept",
              us(tl), r.s().n()));
}

// Reset in the middle of a search: reset values at once, then a clean search and lock with the same band.
void case_reset_mid(const std::string& dir, const std::string& c) {
    Run ref(dir, c, 71, 0.0);
    ref.start(20);
    int b_clean = ref.search_band();
    Run r(dir, c, 71, 0.0);
    r.start(20);
    r.until([&] { return r.s().state() == S_SEARCH; }, 1e-6);
    r.s().run(150e-9);                           // inside the second step
    r.s().set_rst_n(false);
    bool rv = r.s().state() == S_RESET && r.s().hold() && r.s().div_rst() && r.s().pfd_rst() &&
              !r.s().lock() && !r.s().pul_en();
    r.s().run(30e-9);
    r.s().set_rst_n(true);
    int b = r.search_band();
    bool held;
    double tpp;
    double tl = r.lock_and_hold(4e-6, 0.3e-6, held, tpp);
    tl = tl < 0 ? -1 : tl - r.t_rel;
    check(rv && b == b_clean && tl >= 0 && held, fmt("%s reset mid-search", c.c_str()),
          fmt("reset values %s at once, band %d (clean run %d), lock after %.3f us", rv ? "taken" : "NOT taken",
              b, b_clean, tl < 0 ? -1 : us(tl)));
}

// Relock after a +-1 % reference step keeps the band and needs no search.
void case_relock(const std::string& dir, const std::string& c, unsigned n) {
    for (double d : {+0.01, -0.01}) {
        Run r(dir, c, 81, 0.0);
        r.start(n);
        bool held;
        double tpp;
        if (r.lock_and_hold(4e-6, 0.3e-6, held, tpp) < 0) {
            check(false, fmt("%s relock N=%u %+.0f%%", c.c_str(), n, d * 100), "no first lock");
            continue;
        }
        unsigned band = r.s().band(), runs0 = r.s().read_reg(A_RUNS);
        r.s().set_f_ref(F_REF * (1 + d));
        double t_step = r.s().now();
        double tdrop = r.until([&] { return !r.s().lock(); }, 0.5e-6, 1e-9);
        double tl = r.lock_and_hold(3e-6, 0.4e-6, held, tpp);
        unsigned runs1 = r.s().read_reg(A_RUNS);
        check(tdrop >= 0 && tl >= 0 && held && tpp < 1.0 && r.s().band() == band &&
                  (runs1 & 15) == (runs0 & 15),
              fmt("%s relock N=%u %+.0f%%", c.c_str(), n, d * 100),
              fmt("lock fell after %.0f ns, back %.0f ns from the step, band %u (was %u), tie pp %.3f VCO "
                  "periods, full searches %u -> %u", tdrop * 1e9, (tl - t_step) * 1e9, r.s().band(), band,
                  tpp, runs0 & 15, runs1 & 15));
    }
}

// The narrow count of RELOCK_F (doc/relock.md). The ring is forced to N x f_ref so that the bench sets each
// comparison's lead through its reference edge's delay: 500 ps for a long run of events (from lock: loss,
// then RELOCK_F), none for a quiet comparison on the narrow window's centre, 40 ps (either side) for a
// narrow event. After a
// long run the count starts from none: RELOCK_S 5 comparisons after the last event (4 quiet readings and the
// reading's 8 ns). A run of one to three events begun from a quiet reading counts as the first reading of the
// next span, so RELOCK_S comes one comparison sooner; a run of four does not count.
void case_narrow_count(const std::string& dir, const std::string& c) {
    for (int run : {0, 1, 2, 3, 4}) {
        std::string name = fmt("%s narrow count, a run of %d event%s from a quiet reading", c.c_str(), run,
                               run == 1 ? "" : "s");
        if (run == 0) name = fmt("%s narrow count after a long run of events", c.c_str());
        Run r(dir, c, 23, 0.0);
        r.start(20);
        r.s().write_reg(A_PERS, 255);
        r.s().write_reg(A_LOCKTO, 255);
        bool held;
        double tpp;
        if (r.lock_and_hold(4e-6, 0.2e-6, held, tpp) < 0) {
            check(false, name, "no first lock");
            continue;
        }
        blu::Loop& L = r.s().loop();
        r.s().force_ring_hz(20 * F_REF);
        do r.s().run_ref_edges(1);
        while (!L.r2());                         // just after an A edge: the next edge is a B edge
        r.s().run_ref_edges(2);
        // quiet comparisons on the narrow window's centre, not on the lock point, which may lie near an edge
        double base = L.pfd_e - 0.5 * (r.tb->dz_narrow - r.tb->dz_narrow_dn);
        r.s().set_ref_delay(base);
        r.s().run_ref_edges(2);
        // one comparison: the next A edge d later, the edges after it on the base
        auto cmp = [&](double d) {
            r.s().set_ref_delay(base + d);
            r.s().run_ref_edges(1);
            r.s().set_ref_delay(base);
            r.s().run_ref_edges(1);
        };
        bool entered = false;
        for (int i = 0; i < 10; ++i) {
            cmp(500e-12);
            entered = entered || r.s().state() == S_RELOCK_F;
        }
        cmp(0);                                  // quiet, on the lock point
        bool early = r.s().state() != S_RELOCK_F;
        if (run > 0) {
            cmp(0);                              // a counted quiet reading
            for (int i = 0; i < run; ++i) cmp(run == 2 && i == 1 ? -40e-12 : 40e-12);
        }
        int k = run == 0 ? 1 : 0;                // comparisons since the last event
        while (k < 12 && r.s().state() == S_RELOCK_F) {
            cmp(0);
            ++k;
            early = early || r.s().lock();
        }
        double lead = L.pfd_e;                   // the last quiet comparison but one
        int want = (run >= 1 && run <= 3) ? 4 : 5;
        check(entered && !early && r.s().state() == S_RELOCK_S && k == want, name,
              fmt("RELOCK_F %s, quiet lead %.1f ps, RELOCK_S %d comparisons after the last event "
                  "(expected %d), state %u", entered ? "entered" : "NOT entered", lead * 1e12, k, want,
                  r.s().state()));
    }
}

// R7: a drift that leaves the band's reach (half a band step short even with vctl at a rail): the first
// move is to the neighbouring band in the pump's direction, and the loop locks again.
// The case runs at the largest N whose band has a neighbour in the drift's direction: at ss N = 20 takes
// band 15, which has no band above it.
void case_neighbour(const std::string& dir, const std::string& c) {
    for (int dirn : {+1, -1}) {
        std::unique_ptr<Run> rp;
        bool held = false, first_lock = false;
        double tpp;
        for (unsigned n = 20; n >= 16 && !first_lock; --n) {
            rp.reset(new Run(dir, c, 91, 0.0));
            rp->start(n);
            if (rp->lock_and_hold(4e-6, 0.2e-6, held, tpp) < 0) break;
            unsigned b = rp->s().band();
            first_lock = dirn > 0 ? b < 15 : b > 0;
        }
        if (!first_lock) {
            check(false, fmt("%s neighbour band %s", c.c_str(), dirn > 0 ? "up" : "down"),
                  "no first lock with a neighbouring band at N = 16..20");
            continue;
        }
        Run& r = *rp;
        const blu::Tables& tb = *r.tb;
        unsigned band = r.s().band();
        double drift;
        if (dirn > 0) {
            double step = band < 15 ? tb.ring_hz(band + 1, tb.vdd) / tb.ring_hz(band, tb.vdd) : 1.05;
            drift = r.target() / (std::sqrt(step) * tb.ring_hz(band, tb.vdd)) - 1;
        } else {
            double step = band > 0 ? tb.ring_hz(band, 0.0) / tb.ring_hz(band - 1, 0.0) : 1.05;
            drift = std::sqrt(step) * r.target() / tb.ring_hz(band, 0.0) - 1;
        }
        unsigned runs0 = r.s().read_reg(A_RUNS);
        r.s().set_temp_drift(drift);
        double t0 = r.s().now();
        int first = -1;                          // band of the first neighbour step
        double tdrop = r.until([&] { return !r.s().lock(); }, 1e-6, 2e-9);
        r.until([&] {
            if (first < 0 && r.s().state() == S_NEIGHBOR) first = (int)r.s().band();
            return first >= 0 || r.s().state() == S_SEARCH;
        }, 4e-6, 4e-9);
        double t2 = r.lock_and_hold(8e-6, 0.3e-6, held, tpp);
        unsigned runs1 = r.s().read_reg(A_RUNS);
        check(tdrop >= 0 && first == (int)band + dirn && t2 >= 0 && held,
              fmt("%s neighbour band %s", c.c_str(), dirn > 0 ? "up" : "down"),
              fmt("ring drift %+.1f%%: lock fell, first neighbour step to band %d (from %u), lock again "
                  "%.3f us after the drift at band %u, neighbour tries %u -> %u, full searches %u -> %u",
                  drift * 100, first, band, t2 < 0 ? -1 : (t2 - t0) * 1e6, r.s().band(), runs0 >> 4,
                  runs1 >> 4, runs0 & 15, runs1 & 15));
    }
}

// Register block: identity, overrides, power-down.
void case_registers(const std::string& dir, const std::string& c) {
    Run r(dir, c, 101, 0.0);
    r.start(20);
    check(r.s().read_reg(A_ID) == 0xb5, fmt("%s register ID", c.c_str()),
          fmt("read 0x%02x", r.s().read_reg(A_ID)));
    bool held;
    double tpp;
    r.lock_and_hold(4e-6, 0.1e-6, held, tpp);
    unsigned b0 = r.s().band();
    // band override to the band the search found, pw override: restart, no count, lock
    r.s().write_reg(A_POVR, 0x80 | 5);
    r.s().write_reg(A_BOVR, 0x80 | b0);
    double t0 = r.s().now();
    double tl = r.lock_and_hold(4e-6, 0.2e-6, held, tpp);
    tl = tl < 0 ? -1 : tl - t0;
    check(tl >= 0 && held && r.s().band() == b0 && r.s().pw() == 5,
          fmt("%s band and pw overrides", c.c_str()),
          fmt("band %u (override %u), pw %u (override 5), lock after %.3f us", r.s().band(), b0, r.s().pw(),
              us(tl)));
    r.s().write_reg(A_BOVR, 0);
    r.s().write_reg(A_POVR, 0);
    // configuration registers read back what was written, then their reset values again
    int bad = 0;
    std::string which;
    for (unsigned a = 0x06; a <= 0x1d; ++a) {
        if (a >= 0x18 && a <= 0x1c) continue;    // the search's counts, read only
        unsigned mask = ((a >= 0x06 && a <= 0x09) || a == 0x12) ? 0x77 : a == 0x0c ? 0x0f : a == 0x1d ? 0x07 : 0xff;
        unsigned v0 = r.s().read_reg(a);
        unsigned v1 = (v0 ^ 0x5a) & mask;
        r.s().write_reg(a, v1);
        unsigned got = r.s().read_reg(a);
        r.s().write_reg(a, v0);
        unsigned back = r.s().read_reg(a);
        if (got != v1 || back != v0) {
            ++bad;
            which += fmt(" 0x%02x(%02x/%02x %02x/%02x)", a, got, v1, back, v0);
        }
    }
    check(bad == 0, fmt("%s configuration registers read back", c.c_str()),
          bad == 0 ? "0x06..0x17 and 0x1d read back a written pattern and their reset values"
                   : "mismatch:" + which);
    unsigned codes = r.s().read_reg(A_CODES);
    check((codes & 15) == r.s().band() && ((codes >> 4) & 7) == r.s().pw(), fmt("%s CODES register", c.c_str()),
          fmt("read 0x%02x, band %u pw %u", codes, r.s().band(), r.s().pw()));
    // power-down and back
    r.s().write_reg(A_CTRL, 0x00);
    r.s().run(20e-9);
    bool pd = r.s().state() == S_PDOWN && !r.s().lock() && r.s().hold();
    r.s().write_reg(A_CTRL, 0x01);
    t0 = r.s().now();
    tl = r.lock_and_hold(4e-6, 0.1e-6, held, tpp);
    tl = tl < 0 ? -1 : tl - t0;
    check(pd && tl >= 0 && held, fmt("%s power-down and back", c.c_str()),
          fmt("power-down state %s, lock after %.3f us on power-up", pd ? "taken" : "NOT taken", us(tl)));
}

void run_corner(const std::string& root, const std::string& c) {
    const std::string dir = root + "/" + c;
    for (const char* f : {"ring.csv", "detector.csv", "pump.csv", "pumpq.csv", "pumpidle.csv", "blocks.csv"}) {
        if (!file_exists(dir + "/" + f)) {
            check(false, c + " tables", "missing " + dir + "/" + f + ": every case of this corner fails");
            return;
        }
    }
    std::printf("== corner %s, tables %s\n", c.c_str(), dir.c_str());
    auto guard = [&](const std::string& name, const std::function<void()>& fn) {
        try {
            fn();
        } catch (const std::exception& e) {
            check(false, c + " " + name, std::string("could not run: ") + e.what());
        }
    };
    for (unsigned n = 16; n <= 20; ++n) guard(fmt("lock N=%u", n), [&] { case_lock(dir, c, n); });
    for (unsigned n = 16; n <= 20; ++n)
        guard(fmt("search boundary N=%u", n), [&] { case_search_boundary(dir, c, n); });
    for (unsigned n : {20u, 16u}) guard(fmt("end band N=%u", n), [&] { case_end_band(dir, c, n); });
    guard("G5", [&] { case_g5(dir, c); });
    guard("R5", [&] { case_r5(dir, c); });
    guard("R9", [&] { case_r9(dir, c); });
    guard("cal_fail", [&] { case_cal_fail(dir, c); });
    guard("cal_fail pump", [&] { case_cal_fail_pump(dir, c); });
    guard("N refused", [&] { case_n_err(dir, c); });
    guard("reset mid-search", [&] { case_reset_mid(dir, c); });
    guard("relock N=20", [&] { case_relock(dir, c, 20); });
    guard("relock N=16", [&] { case_relock(dir, c, 16); });
    guard("narrow count", [&] { case_narrow_count(dir, c); });
    guard("neighbour", [&] { case_neighbour(dir, c); });
    guard("registers", [&] { case_registers(dir, c); });
}

}  // namespace

int main(int argc, char** argv) {
    std::string root = "tests/cases/tables";
    std::string corners = "tt,ss,ff";
    for (int i = 1; i < argc; ++i) {
        std::string a = argv[i];
        if (a == "--tables" && i + 1 < argc) root = argv[++i];
        else if (a == "--corners" && i + 1 < argc) corners = argv[++i];
        else if (a == "--cov" && i + 1 < argc) g_cov_dir = argv[++i];
        else {
            std::fprintf(stderr, "usage: logic_tb [--tables ROOT] [--corners tt,ss,ff] [--cov DIR]\n");
            return 2;
        }
    }
    std::stringstream ss(corners);
    std::string c;
    while (std::getline(ss, c, ',')) run_corner(root, c);
    std::printf("bench_checks = %d\n", g_checks);
    std::printf("bench_failures = %d\n", g_fails);
    return 0;
}
