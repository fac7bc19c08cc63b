// Model cases of the design review on one corner's tables (architecture section 7): R1 divider-delay sweep,
// R5 forced residual, R9 missing reference edge, S1 search count, S2 FLL speed and relock, R7/S3 cold lock
// then warm-up with the band kept, H17 pull-in from 0.6 rad. Usage: cases --tables DIR [--only NAME]. One line a check, closing with
// "N passed, M failed"; exits non-zero on any failure.
#include <chrono>
#include <cmath>
#include <cstdio>
#include <cstring>
#include <filesystem>
#include <fstream>
#include <string>
#include <sys/stat.h>

#include "harness.h"
#include "loop.h"
#include "tables.h"

using namespace blu;

namespace {
int passed = 0, failed = 0;

// A copy of a corner's loop tables with every band's and code's detector curves (both vctl) replaced by
// clamp(K_q (theta - theta_0), -K_q theta_lin, K_q theta_lin): the small-signal gain kept, the large-signal
// charge set by theta_lin. Written under build/test-scratch/.
std::string linearised(const std::string& dir, const Tables& tb, double th_lin) {
    char name[64];
    std::snprintf(name, sizeof name, "h17-%s-%.2f", tb.corner.c_str(), th_lin);
    std::string out = std::string("build/test-scratch/") + name;
    mkdir("build", 0755);
    mkdir("build/test-scratch", 0755);
    mkdir(out.c_str(), 0755);
    // every table but the detector's, so a table the loader gains later comes along
    for (const auto& e : std::filesystem::directory_iterator(dir)) {
        std::string f = e.path().filename().string();
        if (e.path().extension() != ".csv" || f == "detector.csv" || f == "detector2.csv") continue;
        std::ifstream i(e.path());
        std::ofstream o(out + "/" + f);
        if (!i || !(o << i.rdbuf())) throw std::runtime_error("h17: cannot copy " + e.path().string());
    }
    for (int which = 0; which < 2; ++which) {
        std::ofstream o(out + (which ? "/detector2.csv" : "/detector.csv"));
        o << "band,vctl_v,pw,phase_rad,charge_c\n";
        for (int band = 0; band < 16; ++band)
            for (int pw = 0; pw < 8; ++pw) {
                const Curve& cv = which ? tb.det2[band][pw] : tb.det[band][pw];
                if (cv.x.empty()) continue;      // a code the tables lack stays lacking
                char vctl[32];                   // the band's vctl to the last bit
                std::snprintf(vctl, sizeof vctl, "%.17g", which ? tb.det2_vctl[band] : tb.det_vctl[band]);
                double th0 = 0;                  // the falling zero nearest 0
                for (size_t i = 0; i + 1 < cv.x.size(); ++i)
                    if (cv.y[i] > 0 && cv.y[i + 1] <= 0 && std::fabs(cv.x[i]) < 1.0)
                        th0 = cv.x[i] - cv.y[i] * (cv.x[i + 1] - cv.x[i]) / (cv.y[i + 1] - cv.y[i]);
                double kq = cv.slope(th0), qm = std::fabs(kq) * th_lin;
                for (int i = 0; i <= 400; ++i) {
                    double th = -M_PI + 2 * M_PI * i / 400;
                    o << band << "," << vctl << "," << pw << "," << th << "," << std::max(-qm, std::min(qm, kq * (th - th0)))
                      << "\n";
                }
            }
        if (!o) throw std::runtime_error("h17: cannot write " + out);
    }
    return out;
}

void check(const std::string& name, bool ok, const char* detail) {
    std::printf("%s %s: %s\n", ok ? "PASS" : "FAIL", name.c_str(), detail);
    (ok ? passed : failed)++;
}
}  // namespace

int main(int argc, char** argv) {
    auto t_start = std::chrono::steady_clock::now();
    std::string tables, only;
    for (int i = 1; i + 1 < argc; i += 2) {
        if (!std::strcmp(argv[i], "--tables")) tables = argv[i + 1];
        else if (!std::strcmp(argv[i], "--only")) only = argv[i + 1];
    }
    if (tables.empty()) {
        std::fprintf(stderr, "usage: cases --tables DIR [--only r1|r5|r9|s1|s2|r7|h17]\n");
        return 2;
    }
    auto want = [&](const char* n) { return only.empty() || only == n; };
    char b[512];
    try {
        Tables tb = load_tables(tables);
        const double f_ref = tb.f_ref;

        // R1: an added divider delay swept over one VCO period; each run ends quiet, inside the window, locked
        if (want("r1"))
            for (int n = 16; n <= 20; ++n) {
                int bad = 0;
                double worst_margin = 1;
                for (int k = 0; k < 8; ++k) {
                    Setup s;
                    s.n = n;
                    s.div_delay = k / 8.0 / (n * f_ref);
                    auto r = lock_from_reset(tables, s, 12e-6, 1.0e-6);
                    Loop& L = r->sim->loop();
                    uint64_t ev = L.pump_events;
                    r->sim->run(1e-6);
                    bool quiet = L.pump_events == ev;
                    double e = L.pfd_e, margin = tb.dz_wide - 50e-12 - std::fabs(e);
                    bool ok = r->sim->lock() && quiet && margin >= 0 && !std::isinf(r->lock_s);
                    worst_margin = std::min(worst_margin, margin);
                    if (!ok) {
                        ++bad;
                        std::printf("  R1 N=%d delay %.1f ps: lock %d, pump events in the last us %llu, e %.1f ps\n", n,
                                    s.div_delay * 1e12, r->sim->lock(), (unsigned long long)(L.pump_events - ev),
                                    e * 1e12);
                    }
                }
                std::snprintf(b, sizeof b, "N=%d, 8 delays over one VCO period: %d failing, least margin to t_dz - 50 ps %.1f ps",
                              n, bad, worst_margin * 1e12);
                check("R1 divider-delay sweep", bad == 0, b);
            }

        // R5: the ring forced 0.3 % off N x f_ref never raises lock
        if (want("r5"))
            for (int n : {16, 20})
                for (double sgn : {1.0, -1.0}) {
                    SimOptions o;
                    o.tables = tables;
                    Sim m(o);
                    m.force_ring_hz(n * f_ref * (1 + 0.003 * sgn));
                    m.set_rst_n(false);
                    m.run(10e-9);
                    m.set_rst_n(true);
                    m.run_ref_edges(3);
                    if (n != 20) m.write_reg(A_N, n);
                    double t_high = 0;
                    bool ever = false;
                    for (int i = 0; i < 500; ++i) {
                        m.run(10e-9);
                        if (m.lock()) ever = true, t_high += 10e-9;
                    }
                    std::snprintf(b, sizeof b, "N=%d, ring %+.1f %%: lock ever high %d over 5 us (%.0f ns)", n, 0.3 * sgn,
                                  ever, t_high * 1e9);
                    check("R5 forced residual", !ever, b);
                }

        // R9: one missing reference edge in lock; recovery time
        if (want("r9"))
            for (int n : {16, 20}) {
                Setup s;
                s.n = n;
                auto r = lock_from_reset(tables, s);
                Sim& m = *r->sim;
                m.run_ref_edges(1);
                double t0 = m.now();
                m.tie_zero();
                size_t mark = r->rec.s.size();
                m.skip_ref_edges(1);
                run_until_locked(*r, 1.5e-6, 6e-6, 1.5e-6);
                Recorder after;
                after.s.assign(r->rec.s.begin() + mark, r->rec.s.end());
                double rec = after.settle(t0, e_tol(n, f_ref));
                std::snprintf(b, sizeof b, "N=%d: recovery %.1f ns after the missing edge", n, rec * 1e9);
                check("R9 missing reference edge", !std::isinf(rec), b);
            }

        // S1: the logic's count at each search step equals the divider's rises in its window, and the band
        // chosen is the lowest whose count reaches the expected count
        if (want("s1"))
            for (int n = 16; n <= 20; ++n) {
                SimOptions o;
                o.tables = tables;
                Sim m(o);
                Loop& L = m.loop();
                int steps = 0, agree = 0;
                unsigned logic_cnt[5] = {}, model_cnt[5] = {}, bands[5] = {};
                bool div_was = true, armed = false;     // a window released during the search
                L.on_ref = [&] {
                    if (m.state() == 2 && !m.div_rst() && div_was) armed = true;
                    if (armed && m.div_rst() && !div_was && steps < 5) {
                        model_cnt[steps] = (unsigned)L.div_count_last;
                        bands[steps] = m.band();
                        ++steps;
                        armed = false;
                    }
                    div_was = m.div_rst();
                };
                m.set_rst_n(false);
                m.run(10e-9);
                m.set_rst_n(true);
                m.run_ref_edges(3);
                if (n != 20) m.write_reg(A_N, n);
                for (int i = 0; i < 60 && m.state() <= 2; ++i) m.run(20e-9);
                L.on_ref = nullptr;
                for (int k = 0; k < steps && k < 5; ++k) {
                    logic_cnt[k] = m.read_reg(0x18 + k);
                    agree += logic_cnt[k] == model_cnt[k];
                }
                unsigned cexp = m.read_reg(A_CEXP16 + (n - 16));
                unsigned win = m.read_reg(0x1d) >> 4;   // the search window in reference cycles (0 = 16)
                if (win == 0) win = 16;
                // lowest band fast enough at vmid by the divider's count rule
                int ideal = -1;
                for (int band = 0; band < 16 && ideal < 0; ++band) {
                    double f = tb.ring_hz(band, tb.vmid);
                    int c = 0;
                    for (int j = 0; j < 64; ++j)
                        if ((tb.div_first_edges - 0.5 + 2.0 * n * j) / f + tb.div_first_extra < win / f_ref) ++c;
                    if (c >= (int)cexp) ideal = band;
                }
                std::string steps_txt;
                for (int k = 0; k < steps; ++k) {
                    char t[64];
                    std::snprintf(t, sizeof t, " b%u:%u/%u", bands[k], logic_cnt[k], model_cnt[k]);
                    steps_txt += t;
                }
                std::snprintf(b, sizeof b, "N=%d: band %u chosen, lowest fast enough %d, expected count %u in %u cycles; steps (band:logic/divider)%s",
                              n, m.band(), ideal, cexp, win, steps_txt.c_str());
                check("S1 search count", steps >= 4 && agree == steps && (int)m.band() == ideal, b);
            }

        // S2: the FLL's decay rate beside the relock time, N = 16 and 20, both signs
        if (want("s2"))
            for (int n : {16, 20})
                for (double fr : {0.01, -0.01}) {
                    Setup s;
                    s.n = n;
                    auto r = lock_from_reset(tables, s);
                    double decay = fll_decay(*r->sim, 1.0);
                    double each[2];
                    double rel = relock_worst(tables, s, fr, each);
                    std::snprintf(b, sizeof b, "N=%d, %+.0f %%: decay I_v Rz K_v / 4N = %.1f per us, relock %.1f ns "
                                  "(step where r2 rises %.1f, one period later %.1f)", n, fr * 100, decay * 1e-6,
                                  rel * 1e9, each[0] * 1e9, each[1] * 1e9);
                    check("S2 FLL speed and relock", rel <= 200e-9, b);
                }

        // R7/S3: locked cold, then the ring slows 9 % (0 to 105 C) over 20 us with the band kept; outage
        if (want("r7"))
            for (int n : {16, 20}) {
                Setup s;
                s.n = n;
                auto r = lock_from_reset(tables, s);
                Sim& m = *r->sim;
                Loop& L = m.loop();
                unsigned band0 = m.band();
                double t0 = m.now(), ramp = 20e-6, out = 0, t_prev = t0;
                int drops = 0;
                bool was = m.lock();
                auto rec = L.on_ref;
                L.on_ref = [&] {
                    rec();
                    L.temp_drift = -0.09 * std::min(1.0, (L.t - t0) / ramp);
                    if (!m.lock()) out += L.t - t_prev;
                    if (was && !m.lock()) ++drops;
                    was = m.lock();
                    t_prev = L.t;
                };
                m.run(ramp + 3e-6);
                L.on_ref = rec;
                std::snprintf(b, sizeof b, "N=%d: band %u -> %u, %d lock drops, outage %.0f ns over the 20 us warm-up, locked at the end %d",
                              n, band0, m.band(), drops, out * 1e9, m.lock());
                check("R7/S3 warm-up with the band kept", m.lock(), b);
            }

        // H17: a 0.6 rad phase error (both signs) pulled into 0.1 rad of the final phase within 30 ns, at every
        // N with the code the trim picks; then, ungated, bench loop's start (0.63 rad, 5e-4 fast) at its N, the
        // charge a cycle against phase at the locked point, and the same pull-ins with the detector's curves
        // clamped-linear (K_q kept) at three linear ranges
        if (want("h17")) {
            const double tol = 0.1, tail = 100e-9, rec = 300e-9, gate = 30e-9;
            auto t_in = [&](const std::string& dir, int n, double step, double fast, unsigned& band, unsigned& pw) {
                Setup s;
                s.n = n;
                auto r = lock_from_reset(dir, s);
                if (std::isinf(r->lock_s)) throw std::runtime_error("h17: no lock at N = " + std::to_string(n));
                band = r->sim->band();
                pw = r->sim->pw();
                PullIn p = pull_in(r->sim->loop(), step, fast, rec);
                return pull_in_time(p.t, p.ph, tol, tail);
            };
            unsigned band = 0, pw = 0;
            for (int n = 16; n <= 20; ++n) {
                double up = t_in(tables, n, 0.6, 0, band, pw), dn = t_in(tables, n, -0.6, 0, band, pw);
                std::snprintf(b, sizeof b, "N=%d, band %u, pw %u: pull-in to 0.1 rad from +0.6 rad %.0f ns, from -0.6 rad "
                              "%.0f ns (gate 30 ns)", n, band, pw, up * 1e9, dn * 1e9);
                check("H17 pull-in from 0.6 rad", up <= gate && dn <= gate, b);
            }
            const int nb = tb.corner == "ff" ? 16 : 20;      // bench loop's N
            const double step_b = 2 * M_PI * 25e-12 * nb * f_ref;
            double tb_start = t_in(tables, nb, step_b, 5e-4, band, pw);
            {
                Setup s;
                s.n = nb;
                auto r = lock_from_reset(tables, s);
                PullIn p = pull_in(r->sim->loop(), step_b, 5e-4, 144e-9);
                std::printf("  H17 %s N=%d bench loop's start, phase (rad) every two reference periods from the first stepped edge:",
                            tb.corner.c_str(), nb);
                for (size_t i = 0; i < p.t.size(); i += 2) std::printf(" %+.3f", p.ph[i]);
                std::printf("\n");
            }
            {
                Setup s;
                s.n = nb;
                auto r = lock_from_reset(tables, s);
                const Tables& t = r->sim->tables();
                double v = r->sim->vctl();
                double kq = (t.det_charge(band, pw, 0.01, v) - t.det_charge(band, pw, -0.01, v)) / 0.02;
                std::printf("  H17 %s N=%d band %u pw %u vctl %.4f V: charge a cycle (aC) at -0.6 -0.4 -0.2 0 +0.2 +0.4 +0.6 rad:",
                            tb.corner.c_str(), nb, band, pw, v);
                for (double th : {-0.6, -0.4, -0.2, 0.0, 0.2, 0.4, 0.6}) std::printf(" %+.0f", t.det_charge(band, pw, th, v) * 1e18);
                std::printf("; K_q %.0f aC/rad; Q(+0.6)/K_q %.3f rad, Q(-0.6)/K_q %.3f rad; K_v %.3f GHz/V\n", kq * 1e18,
                            t.det_charge(band, pw, 0.6, v) / kq, t.det_charge(band, pw, -0.6, v) / kq, t.ring[band].slope(v) * 1e-9);
            }
            std::printf("  H17 %s N=%d bench loop's start (%.3f rad, 5e-4 fast): pull-in %.0f ns\n", tb.corner.c_str(), nb,
                        step_b, tb_start * 1e9);
            for (double th : {0.09, 0.2, 0.3}) {
                std::string d = linearised(tables, tb, th);
                unsigned bl, pl;
                double up = t_in(d, nb, 0.6, 0, bl, pl), dn = t_in(d, nb, -0.6, 0, bl, pl), st = t_in(d, nb, step_b, 5e-4, bl, pl);
                std::printf("  H17 %s N=%d detector clamped-linear at %.2f rad (K_q kept), band %u pw %u: pull-in from +0.6 "
                            "%.0f ns, -0.6 %.0f ns, bench start %.0f ns\n", tb.corner.c_str(), nb, th, bl, pl, up * 1e9,
                            dn * 1e9, st * 1e9);
            }
        }
    } catch (const std::exception& e) {
        std::fprintf(stderr, "cases: %s\n", e.what());
        std::printf("%d passed, %d failed\n", passed, failed + 1);
        return 1;
    }
    double rt = std::chrono::duration<double>(std::chrono::steady_clock::now() - t_start).count();
    std::printf("runtime_s = %.1f\n%d passed, %d failed\n", rt, passed, failed);
    return failed ? 1 : 0;
}
