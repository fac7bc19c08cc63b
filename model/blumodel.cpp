// blumodel: the model's figures from one corner's block tables (interfaces; specification, "How each figure
// is measured"). For each N it locks from reset release through the logic's search and trim (lock_us),
// modulates the reference's phase from 1 to 100 MHz (bw_mhz, peaking_db), and relocks after +1 % and -1 %
// reference steps on either edge of a comparison, each from a fresh lock (relock_ns, the worse edge),
// printing the FLL's decay rate beside them (S2), and the jitter from the noise tables; --no-jitter leaves
// the jitter out and reads no noise table (points where no row reads it). --search N
// runs the logic's band search and trim alone, on ring.csv and a few blocks.csv keys (bench loop's codes).
// --trace FILE writes the cold lock from reset (--state N, or the full mode with one --n) as a CSV, one row
// after each reference edge; it changes no printed figure.
#include <chrono>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <string>
#include <vector>

#include "harness.h"
#include "loop.h"
#include "noise.h"
#include "tables.h"

using namespace blu;

namespace {

void usage() {
    std::fprintf(stderr,
                 "usage: blumodel --tables DIR [--n N]... [--no-jitter] [--pump-scale IV IZ] [--seed S] [--trace FILE]\n"
                 "       blumodel --tables DIR --state N [--trace FILE]\n"
                 "       blumodel --tables DIR --search N\n"
                 "       blumodel --tables DIR --step N [--step-ps 10] [--at-ns 5] [--for-ns 150]\n"
                 "       blumodel --tables DIR --lean --state N | --step N [...]\n"
                 "       blumodel --tables DIR --pn N\n");
    std::exit(2);
}

void fig(const char* name, double v) {
    if (std::isinf(v)) std::printf("%s = inf\n", name);
    else if (std::isnan(v)) std::printf("%s = nan\n", name);
    else std::printf("%s = %.6g\n", name, v);
}

void fig_n(const char* name, int n, double v) {
    char b[64];
    std::snprintf(b, sizeof b, "%s_n%d", name, n);
    fig(b, v);
}

// From a locked loop: t = 0 on its next reference rising edge, the edges due from at_ns on step_ps later,
// and one line "e t_s e_s" after each reference edge until at_ns + for_ns.
void step_after_lock(Loop& L, double step_ps, double at_ns, double for_ns) {
    L.run_ref_edges(1, L.t + 2e-6);
    double t0 = L.t;
    L.tie_zero();
    L.ref_step_at = L.t_last_nom + at_ns * 1e-9;
    L.ref_step_s = step_ps * 1e-12;
    L.on_ref = [&] { std::printf("e %.6e %.6e\n", L.t - t0, L.e_last); };
    L.run_until(t0 + (at_ns + for_ns) * 1e-9 + 1e-12);
    L.on_ref = nullptr;
}

}  // namespace

int main(int argc, char** argv) {
    auto t_start = std::chrono::steady_clock::now();
    std::string tables, trace_path;
    std::vector<int> ns;
    int state_n = 0, step_n = 0, search_n = 0, pn_n = 0;
    bool lean = false, no_jitter = false;
    double step_ps = 10, at_ns = 5, for_ns = 150;
    Setup base;
    for (int i = 1; i < argc; ++i) {
        auto arg = [&](int k) -> const char* {
            if (i + k >= argc) usage();
            return argv[i + k];
        };
        if (!std::strcmp(argv[i], "--tables")) tables = arg(1), ++i;
        else if (!std::strcmp(argv[i], "--n")) ns.push_back(std::atoi(arg(1))), ++i;
        else if (!std::strcmp(argv[i], "--state")) state_n = std::atoi(arg(1)), ++i;
        else if (!std::strcmp(argv[i], "--search")) search_n = std::atoi(arg(1)), ++i;
        else if (!std::strcmp(argv[i], "--step")) step_n = std::atoi(arg(1)), ++i;
        else if (!std::strcmp(argv[i], "--pn")) pn_n = std::atoi(arg(1)), ++i;
        else if (!std::strcmp(argv[i], "--trace")) trace_path = arg(1), ++i;
        else if (!std::strcmp(argv[i], "--lean")) lean = true;
        else if (!std::strcmp(argv[i], "--no-jitter")) no_jitter = true;
        else if (!std::strcmp(argv[i], "--step-ps")) step_ps = std::atof(arg(1)), ++i;
        else if (!std::strcmp(argv[i], "--at-ns")) at_ns = std::atof(arg(1)), ++i;
        else if (!std::strcmp(argv[i], "--for-ns")) for_ns = std::atof(arg(1)), ++i;
        else if (!std::strcmp(argv[i], "--seed")) base.seed = std::strtoull(arg(1), nullptr, 10), ++i;
        else if (!std::strcmp(argv[i], "--pump-scale")) {
            base.iv_scale = std::atof(arg(1));
            base.iz_scale = std::atof(arg(2));
            i += 2;
        } else usage();
    }
    if (tables.empty()) usage();
    for (int n : ns)
        if (n < 16 || n > 20) usage();
    if (lean && (!!state_n == !!step_n || !ns.empty() || search_n || pn_n || !trace_path.empty())) usage();
    if (no_jitter && (state_n || step_n || search_n || pn_n || lean)) usage();
    if (ns.empty()) ns = {16, 17, 18, 19, 20};
    if (search_n && (search_n < 16 || search_n > 20 || state_n || step_n)) usage();
    // a trace is of one cold lock: --state N, or the full mode with exactly one N
    if (!trace_path.empty() && (search_n || step_n || pn_n || (!state_n && ns.size() != 1))) usage();
    FILE* trace = nullptr;
    if (!trace_path.empty()) {
        trace = std::fopen(trace_path.c_str(), "w");
        if (!trace) {
            std::fprintf(stderr, "blumodel: cannot write %s\n", trace_path.c_str());
            return 1;
        }
        std::fprintf(trace, "t_s,state,band,pw,vctl_v,lock\n");
        base.on_edge = [trace](Sim& m) {
            std::fprintf(trace, "%.6e,%u,%u,%u,%.6f,%d\n", m.now(), m.state(), m.band(), m.pw(), m.vctl(),
                         m.lock() ? 1 : 0);
        };
    }
    struct Closer {
        FILE* f;
        ~Closer() {
            if (f) std::fclose(f);
        }
    } closer{trace};
    auto runtime = [&] {
        return std::chrono::duration<double>(std::chrono::steady_clock::now() - t_start).count();
    };

    if (search_n) {                          // the band search alone; exit 3 names a band the table lacks
        try {
            load_search_tables(tables);
            Setup s = base;
            s.n = search_n;
            SearchResult r = search_from_reset(tables, s, true);
            fig("search_band", r.band);
            fig("search_pw", r.pw);
            fig("search_cal_fail", r.cal_fail ? 1 : 0);
            fig("search_steps", r.bands.size());
            for (size_t i = 0; i < r.bands.size(); ++i) {
                char b[64];
                std::snprintf(b, sizeof b, "search_band_step%zu", i + 1);
                fig(b, r.bands[i]);
                std::snprintf(b, sizeof b, "search_count_step%zu", i + 1);
                fig(b, r.counts[i]);
            }
            fig("search_us", r.t_s * 1e6);
        } catch (const MissingBand& e) {
            fig("need_band", e.band);
            std::printf("runtime_s = %.2f\n", runtime());
            return 3;
        } catch (const std::exception& e) {
            std::fprintf(stderr, "blumodel: %s\n", e.what());
            return 1;
        }
        std::printf("runtime_s = %.2f\n", runtime());
        return 0;
    }

    if (lean) {                              // the step's own tables: a locked loop, no search or FLL
        try {
            auto r = lock_on_step_tables(tables, state_n ? state_n : step_n, base.seed);
            Loop& L = *r->loop;
            if (step_n) {
                step_after_lock(L, step_ps, at_ns, for_ns);
                return 0;
            }
            fig("state_band", L.c.band);
            fig("state_pw", L.c.pw);
            fig("state_vctl_v", L.vctl);
            fig("state_vz_v", L.vz);
            fig("state_f_hz", L.f_vco());
            fig("state_phase_rad", L.ph_last);
        } catch (const std::exception& e) {
            std::fprintf(stderr, "blumodel: %s\n", e.what());
            return 1;
        }
        return 0;
    }

    try {
        Tables tb = load_tables(tables);     // fails here, before any run, on a missing or garbled table

        if (state_n) {                       // the locked state after the model's search
            Setup s = base;
            s.n = state_n;
            auto r = lock_from_reset(tables, s);
            if (std::isinf(r->lock_s)) throw std::runtime_error("no lock at N = " + std::to_string(state_n));
            Sim& m = *r->sim;
            fig("state_band", m.band());
            fig("state_pw", m.pw());
            fig("state_vctl_v", m.vctl());
            fig("state_vz_v", m.vz());
            fig("state_f_hz", m.f_vco());
            fig("state_phase_rad", m.phase_error_rad());
            if (trace && (std::fflush(trace) != 0 || std::ferror(trace))) throw std::runtime_error("trace: write failed");
            return 0;
        }

        if (pn_n) {                          // the output's phase noise by source after lock at N
            NoiseTables nt = load_noise_tables(tables);
            RingNoise rn = ring_noise(nt);
            DetNoise dn = det_noise(nt);
            Setup s = base;
            s.n = pn_n;
            auto r = lock_from_reset(tables, s);
            if (std::isinf(r->lock_s)) throw std::runtime_error("no lock at N = " + std::to_string(pn_n));
            Sim& m = *r->sim;
            LoopPoint lp = loop_point(m.tables(), pn_n, m.band(), m.pw(), m.vctl());
            std::printf("# f_hz ring_free ring det rz ref (SSB, dBc/Hz; band %u, pw %u)\n", m.band(), m.pw());
            for (int i = 0; i <= 80; ++i) {
                double f = 1e4 * std::pow(10.0, i / 20.0), o[4];
                loop_terms(lp, rn, dn, -150, f, o);
                std::printf("pn %.6e %.3f %.3f %.3f %.3f %.3f\n", f, 10 * std::log10(rn.L(f, pn_n * lp.f_ref)),
                            10 * std::log10(o[0]), 10 * std::log10(o[1]), 10 * std::log10(o[2]),
                            10 * std::log10(o[3]));
            }
            return 0;
        }

        if (step_n) {                        // output timing error after a reference phase step
            Setup s = base;
            s.n = step_n;
            auto r = lock_from_reset(tables, s);
            if (std::isinf(r->lock_s)) throw std::runtime_error("no lock at N = " + std::to_string(step_n));
            step_after_lock(r->sim->loop(), step_ps, at_ns, for_ns);
            return 0;
        }

        // jitter (noise.h): the noise tables fail the run here, before any lock, when missing or garbled
        RingNoise rn;
        DetNoise dn;
        if (!no_jitter) {
            NoiseTables nt = load_noise_tables(tables);
            rn = ring_noise(nt);
            dn = det_noise(nt);
            std::printf("# jitter: estimates from simulated sensitivities (the ring's ISF from charge kicks) and "
                        "device noise (.noise at bias points through the cycle), not from a noise transient\n");
            fig("ring_gamma_rms", rn.gamma_rms);
            fig("ring_gamma_dc", rn.gamma_dc);
            fig("ring_flicker_corner_hz", rn.corner_hz());
            fig("ring_l1m_dbc", 10 * std::log10(rn.L(1e6, rn.f_osc)));
        } else {
            std::printf("# jitter: not measured here (--no-jitter)\n");
        }

        fig("dz_flag_min_up_ps", tb.dz_flag_min_up * 1e12);
        fig("dz_flag_min_dn_ps", tb.dz_flag_min_dn * 1e12);
        for (int n : ns) {
            Setup s = base;
            s.n = n;
            // cold lock, then bandwidth and peaking on the locked loop
            auto r = lock_from_reset(tables, s);
            Sim& m = *r->sim;
            double bw = NAN, pk = NAN;
            bool held = false;                 // lock still high after the modulation sweep
            if (!std::isinf(r->lock_s)) {
                BwResult b = bandwidth(m.loop());
                bw = b.bw_hz > 0 ? b.bw_hz * 1e-6 : NAN;
                pk = b.peak_db;
                held = m.lock();
            }
            fig("bw_mhz", bw);
            fig("peaking_db", pk);
            fig("lock_us", r->lock_s * 1e6);
            double decay = std::isinf(r->lock_s) ? NAN : fll_decay(m, s.iv_scale);
            int band = m.band(), pw = m.pw();
            Jitter jt;
            jt.total_ps = jt.ring_ps = jt.det_ps = jt.rz_ps = jt.ref_ps = jt.h_bw_hz = NAN;
            if (!no_jitter && !std::isinf(r->lock_s))
                jt = loop_jitter(loop_point(m.tables(), n, band, pw, m.vctl()), rn, dn);
            if (!no_jitter) fig("jitter_ps", jt.total_ps);
            // relock each way, the worse of a step on either edge of a comparison, each from a fresh lock
            double rel[2], edge[2][2];
            Setup s_relock = s;
            s_relock.on_edge = nullptr;      // the trace is of the cold lock above only
            for (int k = 0; k < 2; ++k) {
                rel[k] = relock_worst(tables, s_relock, k == 0 ? 0.01 : -0.01, edge[k]);
                fig("relock_ns", rel[k] * 1e9);
            }
            fig_n("bw_mhz", n, bw);
            fig_n("peaking_db", n, pk);
            fig_n("lock_us", n, r->lock_s * 1e6);
            fig_n("relock_up_ns", n, rel[0] * 1e9);
            fig_n("relock_dn_ns", n, rel[1] * 1e9);
            fig_n("relock_up_r2rise_ns", n, edge[0][0] * 1e9);
            fig_n("relock_up_r2fall_ns", n, edge[0][1] * 1e9);
            fig_n("relock_dn_r2rise_ns", n, edge[1][0] * 1e9);
            fig_n("relock_dn_r2fall_ns", n, edge[1][1] * 1e9);
            fig_n("band", n, band);
            fig_n("pw", n, pw);
            fig_n("lock_held_bw", n, held ? 1 : 0);
            fig_n("fll_decay_per_us", n, decay * 1e-6);
            if (no_jitter) continue;
            fig_n("jitter_ps", n, jt.total_ps);
            fig_n("jitter_ring_ps", n, jt.ring_ps);
            fig_n("jitter_det_ps", n, jt.det_ps);
            fig_n("jitter_rz_ps", n, jt.rz_ps);
            fig_n("jitter_ref_ps", n, jt.ref_ps);
            fig_n("jitter_h_bw_mhz", n, jt.h_bw_hz * 1e-6);
        }
        if (trace && (std::fflush(trace) != 0 || std::ferror(trace))) throw std::runtime_error("trace: write failed");
    } catch (const std::exception& e) {
        std::fprintf(stderr, "blumodel: %s\n", e.what());
        return 1;
    }
    std::printf("runtime_s = %.2f\n", runtime());
    return 0;
}
