// Transfer, bandwidth and settling (measure.h).
#include "measure.h"

#include <algorithm>
#include <cmath>
#include <limits>

namespace blu {

std::complex<double> transfer(Loop& L, double fm, double amp, double settle_s) {
    const double T = 1 / L.f_ref;
    double period = 1 / fm;
    // settle at least settle_s (400 ns: the zero's time constant is ~70 ns) and one period; fit whole periods
    int n_settle = (int)std::ceil(std::max(settle_s, period) / T);
    int periods = std::max(2, (int)std::ceil(400e-9 / period));
    int n_fit = (int)std::lround(periods * period / T);
    double base_delay = L.ref_delay;
    // the modulation starts at zero phase on the next edge, so the edges do not jump
    L.mod_hz = fm;
    L.mod_t0 = L.t_last_nom + T;
    L.mod_amp = amp;
    std::vector<double> tn, din, dout;
    bool rec = false;
    int count = 0;
    auto prev = L.on_ref;
    L.on_ref = [&] {
        if (prev) prev();
        if (!rec) return;
        double d = L.t_last_ref - L.t_last_nom - base_delay;   // input: the edge's delay
        tn.push_back(L.t_last_nom);
        din.push_back(d);
        dout.push_back(L.e_last + d);                          // output delay against the nominal grid
        ++count;
    };
    L.run_ref_edges(n_settle, 1e9);
    rec = true;
    L.run_ref_edges(n_fit, 1e9);
    L.on_ref = prev;
    L.mod_amp = 0;
    // least squares on [cos, sin, 1, t] for both
    auto fit = [&](const std::vector<double>& y) {
        double A[4][5] = {};
        double tm = tn[tn.size() / 2];
        for (size_t i = 0; i < y.size(); ++i) {
            double w = 2 * M_PI * fm * tn[i];
            double b[4] = {std::cos(w), std::sin(w), 1.0, (tn[i] - tm) * 1e7};
            for (int r = 0; r < 4; ++r) {
                for (int c = 0; c < 4; ++c) A[r][c] += b[r] * b[c];
                A[r][4] += b[r] * y[i];
            }
        }
        for (int c = 0; c < 4; ++c) {                          // Gauss-Jordan
            int p = c;
            for (int r = c + 1; r < 4; ++r)
                if (std::fabs(A[r][c]) > std::fabs(A[p][c])) p = r;
            for (int k = 0; k < 5; ++k) std::swap(A[c][k], A[p][k]);
            for (int r = 0; r < 4; ++r) {
                if (r == c) continue;
                double m = A[r][c] / A[c][c];
                for (int k = c; k < 5; ++k) A[r][k] -= m * A[c][k];
            }
        }
        return std::complex<double>(A[0][4] / A[0][0], -A[1][4] / A[1][1]);
    };
    return fit(dout) / fit(din);
}

BwResult bandwidth(Loop& L, double f_lo, double f_hi, double settle_s) {
    BwResult r;
    auto gain_db = [&](double f) { return 20 * std::log10(std::abs(transfer(L, f, 2e-12, settle_s))); };
    const int per_decade = 12;
    int n = (int)std::lround(per_decade * std::log10(f_hi / f_lo));
    std::vector<double> fs, gs;
    for (int i = 0; i <= n; ++i) {
        double f = f_lo * std::pow(f_hi / f_lo, (double)i / n);
        fs.push_back(f);
        gs.push_back(gain_db(f));
        r.curve.emplace_back(f, gs.back());
    }
    // peaking: the greatest grid gain, refined by golden section around it
    size_t im = std::max_element(gs.begin(), gs.end()) - gs.begin();
    r.peak_db = gs[im];
    r.f_peak = fs[im];
    if (im > 0 && im + 1 < fs.size()) {
        double a = std::log(fs[im - 1]), b = std::log(fs[im + 1]);
        const double g = 0.6180339887;
        double x1 = b - g * (b - a), x2 = a + g * (b - a);
        double g1 = gain_db(std::exp(x1)), g2 = gain_db(std::exp(x2));
        for (int it = 0; it < 6; ++it) {
            if (g1 > g2) { b = x2; x2 = x1; g2 = g1; x1 = b - g * (b - a); g1 = gain_db(std::exp(x1)); }
            else { a = x1; x1 = x2; g1 = g2; x2 = a + g * (b - a); g2 = gain_db(std::exp(x2)); }
        }
        if (std::max(g1, g2) > r.peak_db) {
            r.peak_db = std::max(g1, g2);
            r.f_peak = std::exp(g1 > g2 ? x1 : x2);
        }
    }
    // -3 dB: the first grid crossing after the peak, refined by bisection on log f
    for (size_t i = im; i + 1 < fs.size(); ++i) {
        if (gs[i] >= -3 && gs[i + 1] < -3) {
            double a = std::log(fs[i]), b = std::log(fs[i + 1]);
            for (int it = 0; it < 10; ++it) {
                double m = 0.5 * (a + b);
                (gain_db(std::exp(m)) >= -3 ? a : b) = m;
            }
            r.bw_hz = std::exp(0.5 * (a + b));
            break;
        }
    }
    return r;
}

double Recorder::final_e(double tail) const {
    if (s.empty()) return 0;
    double t_end = s.back().t, sum = 0;
    int n = 0;
    for (auto it = s.rbegin(); it != s.rend() && it->t >= t_end - tail; ++it) {
        sum += it->e;
        ++n;
    }
    return sum / n;
}

double Recorder::settle(double t0, double tol, double tail) const {
    const double inf = std::numeric_limits<double>::infinity();
    if (s.empty() || !s.back().lock) return inf;
    double ef = final_e(tail);
    double t_lock = t0, t_err = t0;
    for (size_t i = 0; i < s.size(); ++i) {
        if (s[i].t < t0) continue;
        if (!s[i].lock) t_lock = i + 1 < s.size() ? s[i + 1].t : inf;
        if (std::fabs(s[i].e - ef) > tol) t_err = i + 1 < s.size() ? s[i + 1].t : inf;
    }
    return std::max(t_lock, t_err) - t0;
}

double worst_of(double a, double b) {
    if (std::isnan(a) || std::isnan(b)) return std::nan("");
    return std::max(a, b);
}

}  // namespace blu
