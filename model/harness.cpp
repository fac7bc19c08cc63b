// Cold lock and relock runs (harness.h).
#include "harness.h"

#include <cmath>
#include <limits>
#include <stdexcept>

#include "loop.h"
#include "tables.h"

namespace blu {

void run_until_locked(Run& r, double min_s, double cap_s, double hold_s) {
    Sim& s = *r.sim;
    double t_start = s.now(), t_high = -1;
    while (s.now() - t_start < cap_s) {
        s.run(20e-9);
        if (s.lock()) {
            if (t_high < 0) t_high = s.now();
        } else {
            t_high = -1;
        }
        if (s.now() - t_start >= min_s && t_high >= 0 && s.now() - t_high >= hold_s) break;
    }
}

std::unique_ptr<Run> lock_from_reset(const std::string& tables, const Setup& st, double cap_s, double hold_s) {
    std::unique_ptr<Run> rp(new Run);
    Run& r = *rp;
    SimOptions o;
    o.tables = tables;
    o.seed = st.seed;
    r.sim.reset(new Sim(o));
    Sim& s = *r.sim;
    s.set_pump_scale(st.iv_scale, st.iz_scale);
    s.set_div_delay(st.div_delay);
    Loop& L = s.loop();
    std::function<void(Sim&)> trace = st.on_edge;
    L.on_ref = [&r, &L, trace] {
        r.rec.add(L.t, r.sim->lock(), L.e_last);
        if (trace) trace(*r.sim);
    };
    s.set_rst_n(false);
    s.run(10e-9);
    s.set_rst_n(true);
    r.t_release = s.now();
    s.run_ref_edges(3);                      // the reference domain's reset synchroniser
    for (auto& w : st.regs) s.write_reg(w.first, w.second);
    if (st.n != 20) s.write_reg(A_N, st.n);
    run_until_locked(r, 0, cap_s, hold_s);
    r.lock_s = r.rec.settle(r.t_release, e_tol(st.n, L.f_ref));
    L.on_ref = [&r, &L] { r.rec.add(L.t, r.sim->lock(), L.e_last); };   // the trace covers the cold lock only
    return rp;
}

double relock_after_step(Run& r, double frac, int edge, double cap_s, double hold_s) {
    Sim& s = *r.sim;
    Loop& L = s.loop();
    if (s.pfd_rst()) throw std::runtime_error("relock: the PFD is held at the step");
    // after an edge r2 holds its new state: low means the next edge makes it rise
    s.run_ref_edges(1);
    if (L.r2() != (edge == 1)) s.run_ref_edges(1);
    double f0 = L.f_ref;
    s.set_f_ref(f0 * (1 + frac));
    s.tie_zero();                            // the timing error restarts near zero at the step
    double t0 = s.now() + 1 / f0;            // the first period at the new frequency starts here
    size_t mark = r.rec.s.size();
    s.run_ref_edges(1);
    if (std::fabs(L.t_last_ref - t0) > 1e-12 || L.r2() != (edge == 0))
        throw std::runtime_error("relock: the step missed its reference edge");
    run_until_locked(r, 1.5e-6, cap_s, hold_s);
    Recorder after;
    after.s.assign(r.rec.s.begin() + mark, r.rec.s.end());
    return after.settle(t0, e_tol(s.n(), f0 * (1 + frac)));
}

double relock_worst(const std::string& tables, const Setup& s, double frac, double each[2]) {
    for (int e = 0; e < 2; ++e) {
        auto q = lock_from_reset(tables, s);
        each[e] = std::isinf(q->lock_s) ? INFINITY : relock_after_step(*q, frac, e);
    }
    return worst_of(each[0], each[1]);
}

SearchResult search_from_reset(const std::string& tables, const Setup& st, bool search_only, int max_ref_edges) {
    SimOptions o;
    o.tables = tables;
    o.seed = st.seed;
    o.search_only = search_only;
    Sim s(o);
    s.set_rst_n(false);
    s.run(10e-9);
    s.set_rst_n(true);
    double t_release = s.now();
    s.run_ref_edges(3);                      // the reference domain's reset synchroniser
    for (auto& w : st.regs) s.write_reg(w.first, w.second);
    if (st.n != 20) s.write_reg(A_N, st.n);
    SearchResult r;
    bool searched = false;
    for (int k = 0;; ++k) {
        if (k >= max_ref_edges) throw std::runtime_error("the search did not end within " +
                                                         std::to_string(max_ref_edges) + " reference edges");
        unsigned q = s.state();
        if (q == ST_SEARCH) {
            searched = true;
            if (r.bands.empty() || r.bands.back() != s.band()) r.bands.push_back(s.band());
        } else if (searched && q != ST_TRIM) {
            break;                           // left the search and the trim
        } else if (q != ST_RESET && q != ST_BIAS && q != ST_TRIM) {
            throw std::runtime_error("state " + std::to_string(q) + " before the search");
        }
        if (!s.pfd_rst() || s.pul_en())
            throw std::runtime_error("the PFD or the pulser ran during the search (state " + std::to_string(q) + ")");
        s.run_ref_edges(1);
    }
    r.band = s.band();
    r.pw = s.pw();
    r.cal_fail = s.cal_fail();
    r.t_s = s.now() - t_release;
    for (size_t i = 0; i < r.bands.size(); ++i) r.counts.push_back(s.peek_reg(A_CNT0 + i));
    return r;
}

double fll_decay(Sim& sim, double iv_scale) {
    const Tables& tb = sim.tables();
    double v = sim.vctl();
    double iv = 0.5 * (tb.i_up.at(v) + tb.i_dn.at(v)) * iv_scale;
    double kv = tb.ring[sim.band()].slope(v);
    return iv * tb.rz * kv / (4.0 * sim.n());
}

}  // namespace blu
