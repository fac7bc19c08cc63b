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

void LockedLogic::eval(bool ref_clk, bool, bool, bool) {
    if (ref_clk && !ref_last_ && ++edges_ == release_edge) {
        c.div_rst = false;
        c.pfd_rst = false;
    }
    ref_last_ = ref_clk;
}

std::unique_ptr<StepRun> lock_on_step_tables(const std::string& tables, int n, uint64_t seed, double settle_s) {
    std::unique_ptr<StepRun> r(new StepRun);
    r->tb = load_step_tables(tables);
    const Tables& tb = r->tb;
    unsigned band = (unsigned)tb.key("step_band"), pw = (unsigned)tb.key("step_pw");
    if (n < 16 || n > 23) throw std::runtime_error("lock on the step's tables: N outside 16..23");
    // vctl where the band runs at N f_ref (the ring rises with vctl)
    const Curve& ring = tb.ring[band];
    double f_lock = n * tb.f_ref, lo = ring.x.front(), hi = ring.x.back();
    if (!(ring.at(lo) < f_lock && f_lock < ring.at(hi)))
        throw std::runtime_error(tables + "/ring.csv: band " + std::to_string(band) + " does not reach N f_ref");
    for (int i = 0; i < 60; ++i) {
        double m = 0.5 * (lo + hi);
        (ring.at(m) < f_lock ? lo : hi) = m;
    }
    double v = 0.5 * (lo + hi);
    r->loop.reset(new Loop(tb, tb.f_ref, seed, v));
    Loop& L = *r->loop;
    // the ring on its lock point at the first hold edge (0.5 / f_ref)
    double turns = ring.at(v) * 0.5 / tb.f_ref;
    L.phi = std::ceil(turns) - turns;
    Codes& c = r->logic.c;
    c.band = band;
    c.pw = pw;
    c.nsel = n - 16;
    c.pul_en = true;
    c.hold = false;
    c.div_rst = c.pfd_rst = true;
    c.narrow = false;
    c.dz_clr = false;
    L.attach(&r->logic);
    L.run_ref_edges(r->logic.release_edge, 1.0);
    if (L.c.div_rst || L.c.pfd_rst) throw std::runtime_error("lock on the step's tables: divider not released");
    // div_out's first rise onto the reference divide-by-2's first, which comes one reference period later
    double f = L.f_vco(), t_r2 = 1 / tb.f_ref + tb.r2_delay;
    double k = std::round(L.phi + f * (t_r2 - tb.div_first_extra)) - std::floor(L.phi);
    if (k < 1) throw std::runtime_error("lock on the step's tables: the divider's first edge lies in the past");
    L.set_div_next((uint64_t)k);
    L.run_until(L.t + settle_s);
    return r;
}

double fll_decay(Sim& sim, double iv_scale) {
    const Tables& tb = sim.tables();
    double v = sim.vctl();
    double iv = 0.5 * (tb.i_up.at(v) + tb.i_dn.at(v)) * iv_scale;
    double kv = tb.ring[sim.band()].slope(v);
    return iv * tb.rz * kv / (4.0 * sim.n());
}

PullIn pull_in(Loop& L, double step_rad, double fast_frac, double for_s) {
    PullIn p;
    p.f_vco = L.N() * L.f_ref;
    L.run_ref_edges(1, 1e9);
    double e0 = L.e_last;
    // the next edge is already queued: the step starts at the one after it
    L.ref_delay += step_rad / (2 * M_PI * p.f_vco);
    L.run_ref_edges(1, 1e9);
    e0 = 0.5 * (e0 + L.e_last);              // the lock point: the mean of the last two unstepped edges
    // the filter's charge moved so that the ring runs fast_frac fast
    double dv = fast_frac * L.f_vco() / L.tb.ring[L.c.band].slope(L.vctl);
    L.vctl += dv;
    L.vz += dv;
    double t0 = -1;
    auto prev = L.on_ref;
    L.on_ref = [&] {
        if (prev) prev();
        if (t0 < 0) t0 = L.t;
        p.t.push_back(L.t - t0);
        p.ph.push_back(-2 * M_PI * p.f_vco * (L.e_last - e0));
        p.vctl.push_back(L.vctl);
    };
    while (t0 < 0 || L.t - t0 < for_s) L.run_ref_edges(1, 1e9);
    L.on_ref = prev;
    return p;
}

double pull_in_time(const std::vector<double>& t, const std::vector<double>& ph, double tol, double tail) {
    if (t.size() < 2 || t.size() != ph.size()) throw std::runtime_error("pull-in: fewer than two samples or unequal lengths");
    for (size_t i = 0; i < t.size(); ++i) {
        if (!std::isfinite(t[i]) || !std::isfinite(ph[i])) throw std::runtime_error("pull-in: a non-finite sample");
        if (i && t[i] <= t[i - 1]) throw std::runtime_error("pull-in: times do not rise");
    }
    if (!(tail > 0) || tail >= t.back() - t.front()) throw std::runtime_error("pull-in: tail not shorter than the record");
    double sum = 0;
    int n = 0;
    for (size_t i = 0; i < t.size(); ++i)
        if (t[i] >= t.back() - tail) sum += ph[i], ++n;
    double fin = sum / n;
    for (size_t i = t.size(); i-- > 0;)
        if (std::fabs(ph[i] - fin) > tol) return i + 1 == t.size() ? INFINITY : t[i + 1] - t.front();
    return 0;
}

}  // namespace blu
