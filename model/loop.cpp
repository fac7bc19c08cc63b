// The analog loop between blu_ctrl's edges (loop.h).
#include "loop.h"

#include <algorithm>
#include <cmath>
#include <stdexcept>
#include <string>

namespace blu {

namespace {
double unit_random(uint64_t seed) {             // splitmix64, one draw in [0, 1)
    uint64_t z = seed + 0x9e3779b97f4a7c15ULL;
    z = (z ^ (z >> 30)) * 0xbf58476d1ce4e5b9ULL;
    z = (z ^ (z >> 27)) * 0x94d049bb133111ebULL;
    z ^= z >> 31;
    return (z >> 11) * (1.0 / 9007199254740992.0);
}
}  // namespace

Loop::Loop(const Tables& t, double fr, uint64_t seed, double v_start)
    : f_ref(fr), f_ref_next(fr), tb(t), vctl(v_start), vz(v_start) {
    phi = unit_random(seed);
    t_nom_next_ = 0.5 / f_ref;
    push(t_nom_next_, REF_RISE);
}

void Loop::attach(Logic* l) {
    logic_ = l;
    logic_eval();
}

double Loop::ring_f(double v) const {
    if (force_hz > 0) return force_hz;
    return std::max(0.0, tb.ring_hz(c.band, v) * ring_scale * (1 + temp_drift));
}

void Loop::tie_zero() { tie_set = false; }

double Loop::next_ref_time() const {
    double tn = t_nom_next_ + ref_delay;
    if (t_nom_next_ >= ref_step_at - 1e-15) tn += ref_step_s;
    if (mod_amp != 0) tn += mod_amp * std::sin(2 * M_PI * mod_hz * (t_nom_next_ - mod_t0));
    return std::max(tn, t);
}

// Filter: Cp dv/dt = Iv - (v - z)/Rz;  Cz dz/dt = Iz + (v - z)/Rz [- (z - vmid)/Rhold while hold].
// Solved exactly for currents constant over h.
static void filter_step(const Tables& tb, bool hold, double h, double Iv, double Iz, double& v, double& z) {
    const double Rz = tb.rz, Cp = tb.cp, Cz = tb.cz;
    if (!hold) {
        // total charge and the voltage across Rz
        double Q = Cp * v + Cz * z + (Iv + Iz) * h;
        double a = (1 / Cp + 1 / Cz) / Rz;
        double dinf = (Iv / Cp - Iz / Cz) / a;
        double d = dinf + (v - z - dinf) * std::exp(-a * h);
        v = (Q + Cz * d) / (Cp + Cz);
        z = v - d;
        return;
    }
    const double Rh = tb.hold_ohm;
    double ze = tb.vmid + (Iv + Iz) * Rh, ve = ze + Iv * Rz;     // equilibrium
    double a11 = -1 / (Rz * Cp), a12 = 1 / (Rz * Cp);
    double a21 = 1 / (Rz * Cz), a22 = -1 / (Rz * Cz) - 1 / (Rh * Cz);
    double tr = a11 + a22, det = a11 * a22 - a12 * a21;
    double disc = std::sqrt(tr * tr / 4 - det);
    double l1 = tr / 2 + disc, l2 = tr / 2 - disc;
    double e1 = std::exp(l1 * h), e2 = std::exp(l2 * h);
    double c0 = (l1 * e2 - l2 * e1) / (l1 - l2), c1 = (e1 - e2) / (l1 - l2);
    double x = v - ve, y = z - ze;
    v = ve + c0 * x + c1 * (a11 * x + a12 * y);
    z = ze + c0 * y + c1 * (a21 * x + a22 * y);
}

// Pump: idle, its idle currents flow; while a passed pulse lasts, the DC currents of pump.csv (vctl's at
// vctl, the junction's at z); as it ends, pump_set adds the excess charge of pumpq.csv at once.
void Loop::step(double h) {
    double Iv = i_pul_, Iz = 0;
    if (pump_enable) {
        if (pump_ > 0) {
            Iv += iv_scale * tb.i_up.at(vctl);
            Iz += iz_scale * tb.i_up_z.at(vz);
        } else if (pump_ < 0) {
            Iv -= iv_scale * tb.i_dn.at(vctl);
            Iz -= iz_scale * tb.i_dn_z.at(vz);
        } else if (!tb.search_only) {            // the search's tables hold no pump: it is idle and held
            Iv += iv_scale * tb.i_idle_v.at(vctl);
            Iz += iz_scale * tb.i_idle_z.at(vz);
        }
    }
    double f0 = ring_f(vctl);
    filter_step(tb, c.hold, h / 2, Iv, Iz, vctl, vz);
    double fm = ring_f(vctl);
    filter_step(tb, c.hold, h / 2, Iv, Iz, vctl, vz);
    double f1 = ring_f(vctl);
    phi += h / 6 * (f0 + 4 * fm + f1);                   // Simpson
    t += h;
}

void Loop::advance(double t_end) {
    while (t < t_end) {
        double hmax = pump_ != 0 ? 5e-12 : (i_pul_ != 0 ? 10e-12 : 50e-12);
        double h = std::min(t_end - t, hmax);
        if (div_run_) {
            double f = ring_f(vctl);
            if (f > 0) h = std::min(h, std::max((div_target_ - phi) / f, 1e-16));
        }
        step(h);
        if (div_run_ && phi >= div_target_ - 1e-7) {
            // the ring edge that makes div_out rise (interpolated back when overshot)
            double f = ring_f(vctl);
            double tc = t - (f > 0 ? std::max(0.0, phi - div_target_) / f : 0.0);
            double d = div_first_ ? tb.div_first_extra : tb.div_delay;
            push(tc + d + div_extra, DIV_RISE, div_gen_);
            div_first_ = false;
            div_target_ += 2.0 * N();
            if (tc + d + div_extra < t_end) return;
        }
    }
}

void Loop::pump_set(int p) {
    if (p == pump_) return;
    if (pump_ != 0) {
        // a pulse of width w ends: Q(w) - I w, the inner nodes' charge, into each node at once
        double w = t - t_pump_on_;
        pump_on_time += w;
        if (pump_enable) {
            bool up = pump_ > 0;
            double s = up ? 1.0 : -1.0;
            vctl += s * iv_scale * tb.pump_excess(up, false, w, v_on_) / tb.cp;
            vz += s * iz_scale * tb.pump_excess(up, true, w, z_on_) / tb.cz;
        }
    }
    if (p != 0) {
        if (tb.step_only)
            throw std::runtime_error("the frequency loop's pump turned on at " + std::to_string(t * 1e9) +
                                     " ns: the step's tables (" + tb.dir + ") hold no pump charge");
        ++pump_events;
        t_pump_on_ = t;
        v_on_ = vctl;
        z_on_ = vz;
        ++pump_gen_;
        double m = flag_min(p);
        if (m > 0) push(t + m, DZ_FLAG, pump_gen_);
        else if (p > 0) aup = true;                      // set dominates the clear
        else adn = true;
    }
    pump_ = p;
}

void Loop::pfd_edge(int which) {
    if (pfd_ == -which) {                                // both high: reset
        pfd_ = 0;
        ++pfd_gen_;
        pump_set(0);
    } else if (pfd_ == 0) {
        pfd_ = which;
        ++pfd_gen_;
        double t_dz = !c.narrow ? tb.dz_wide : which > 0 ? tb.dz_narrow : tb.dz_narrow_dn;
        push(t + t_dz, DZ_ON, pfd_gen_);
    }
}

void Loop::apply(const Codes& nc) {
    if (nc.pfd_rst && !c.pfd_rst) {                      // PFD and reference divide-by-2 held
        pfd_ = 0;
        ++pfd_gen_;
        pump_set(0);
        r2_ = false;
        ++pfd_rst_gen_;
    }
    if (nc.dz_clr && !c.dz_clr) {                        // clear pulse at clr's rising edge
        bool held = pump_ != 0 && t - t_pump_on_ >= flag_min(pump_);
        aup = pump_ > 0 && held;
        adn = pump_ < 0 && held;
    }
    if (nc.div_rst && !c.div_rst) {
        div_count_last = div_rises - div_rises_at_release_;
        div_run_ = false;
        ++div_gen_;
        div_clk_ = false;
    }
    if (!nc.div_rst && c.div_rst) {                      // count ring edges from the release
        div_run_ = true;
        div_first_ = true;
        ++div_gen_;
        div_target_ = std::floor(phi) + tb.div_first_edges;
        div_rises_at_release_ = div_rises;
    }
    c = nc;
}

void Loop::logic_eval() {
    if (!logic_) return;
    for (int i = 0; i < 4; ++i) {
        logic_->eval(ref_clk_, div_clk_, aup, adn);
        bool before = div_clk_;
        apply(logic_->codes());
        if (div_clk_ == before) break;
    }
}

void Loop::run_until(double t_end) { run_ref_edges(-1, t_end); }

void Loop::run_ref_edges(int n, double t_max) {
    uint64_t target = n < 0 ? UINT64_MAX : refs_done_ + (uint64_t)n;
    while (refs_done_ < target) {
        double tn = q_.empty() ? t_max : std::min(q_.top().t, t_max);
        if (tn > t) {
            advance(tn);
            continue;                                    // a divider edge may have been scheduled
        }
        if (!q_.empty() && q_.top().t <= t) {
            Event ev = q_.top();
            q_.pop();
            switch (ev.e) {
            case REF_RISE: {
                ++k;
                psi += N();
                double tn_this = t_nom_next_;
                f_ref = f_ref_next;
                t_nom_next_ = tn_this + 1 / f_ref;
                push(next_ref_time(), REF_RISE);
                if (skip > 0) {
                    --skip;
                    break;
                }
                if (ref_stopped) break;
                // hold edge: the ring's phase from the lock point, and the output's timing error
                t_last_ref = t;
                t_last_nom = tn_this;
                double e_raw = phi - psi;
                if (!tie_set) {
                    tie_off = std::round(e_raw);
                    tie_set = true;
                }
                e_last = -(e_raw - tie_off) / (N() * f_ref);
                ph_last = 2 * M_PI * std::remainder(phi, 1.0);
                if (c.pul_en) {
                    double w = (2 + c.pw) * tb.t_inv;
                    double q = tb.det_charge(c.band, c.pw, ph_last, vctl);
                    push(t + tb.pul_start, PUL_ON, 0);
                    pul_pending_ = q / w;
                    pul_w_ = w;
                }
                if (!c.pfd_rst) {
                    r2_ = !r2_;
                    if (r2_) push(t + tb.r2_delay, R2_RISE, pfd_rst_gen_);
                }
                ref_clk_ = true;
                logic_eval();
                push(t + 0.5 / f_ref, REF_FALL);
                ++refs_done_;
                if (on_ref) on_ref();
                break;
            }
            case REF_FALL:
                ref_clk_ = false;
                logic_eval();
                break;
            case PUL_ON:
                i_pul_ = pul_pending_;
                push(t + pul_w_, PUL_OFF);
                break;
            case PUL_OFF:
                i_pul_ = 0;
                break;
            case R2_RISE:
                if (!c.pfd_rst && ev.gen == pfd_rst_gen_) {
                    t_r2_last = t;
                    if (t_div_last >= 0 && t - t_div_last < 1 / f_ref) pfd_e = t_div_last - t;
                    pfd_edge(+1);
                }
                break;
            case DIV_RISE:
                if (ev.gen != div_gen_) break;
                ++div_rises;
                t_div_last = t;
                if (t_r2_last >= 0 && t - t_r2_last < 1 / f_ref) pfd_e = t - t_r2_last;
                if (!c.pfd_rst) pfd_edge(-1);
                div_clk_ = true;
                logic_eval();
                {
                    double f = ring_f(vctl);
                    push(t + (f > 0 ? N() / f : 0.5 / f_ref), DIV_FALL, div_gen_);
                }
                break;
            case DIV_FALL:
                if (ev.gen != div_gen_) break;
                div_clk_ = false;
                logic_eval();
                break;
            case DZ_ON:
                if (ev.gen == pfd_gen_ && pfd_ != 0) pump_set(pfd_);
                break;
            case DZ_FLAG:                                    // the passed pulse is long enough to set the flag
                if (ev.gen == pump_gen_ && pump_ > 0) aup = true;
                if (ev.gen == pump_gen_ && pump_ < 0) adn = true;
                break;
            }
            continue;
        }
        if (t >= t_max) break;
    }
}

}  // namespace blu
