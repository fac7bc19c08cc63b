// edges.cpp -- see edges.h.
#include "edges.h"

#include <algorithm>
#include <stdexcept>
#include <string>

namespace blumeas {

std::vector<double> crossings(const std::vector<double>& t, const std::vector<double>& y, double level,
                              bool rising, double t0, double t1) {
    if (t.size() != y.size()) throw std::runtime_error("time and vector differ in length");
    std::vector<double> out;
    for (std::size_t k = 0; k + 1 < t.size(); ++k) {
        const double a = y[k] - level, b = y[k + 1] - level;
        const bool hit = rising ? (a < 0.0 && b >= 0.0) : (a > 0.0 && b <= 0.0);
        if (!hit) continue;
        // a and b have opposite signs (or b == 0), so a - b != 0.
        const double tc = t[k] + (t[k + 1] - t[k]) * a / (a - b);
        if (tc >= t0 && tc <= t1) out.push_back(tc);
    }
    return out;
}

double fit_period(const std::vector<double>& edges) {
    const std::size_t n = edges.size();
    if (n < 3) throw std::runtime_error("need at least 3 edges, found " + std::to_string(n));
    // Slope of t_k against k: sum((k - kbar)(t_k - tbar)) / sum((k - kbar)^2), with t taken
    // from the first edge so the sums keep their precision.
    const double kbar = 0.5 * static_cast<double>(n - 1);
    double tbar = 0.0;
    for (double e : edges) tbar += e - edges[0];
    tbar /= static_cast<double>(n);
    double sxy = 0.0, sxx = 0.0;
    for (std::size_t k = 0; k < n; ++k) {
        const double dk = static_cast<double>(k) - kbar;
        sxy += dk * (edges[k] - edges[0] - tbar);
        sxx += dk * dk;
    }
    const double slope = sxy / sxx;
    if (!(slope > 0.0)) throw std::runtime_error("edge times do not increase");
    return slope;
}

double value_at(const std::vector<double>& t, const std::vector<double>& y, double x) {
    auto it = std::upper_bound(t.begin(), t.end(), x);
    if (it == t.begin()) return y.front();
    if (it == t.end()) return y.back();
    const std::size_t k = static_cast<std::size_t>(it - t.begin());  // t[k-1] <= x < t[k]
    const double dt = t[k] - t[k - 1];
    if (dt <= 0.0) return y[k];
    return y[k - 1] + (y[k] - y[k - 1]) * (x - t[k - 1]) / dt;
}

double time_average(const std::vector<double>& t, const std::vector<double>& y, double t0, double t1) {
    if (t.size() != y.size() || t.size() < 2) throw std::runtime_error("too few points to average");
    if (!(t0 < t1)) throw std::runtime_error("average window needs T0 < T1");
    if (t0 < t.front() || t1 > t.back())
        throw std::runtime_error("average window lies outside the simulated time " + std::to_string(t.front()) +
                                 " .. " + std::to_string(t.back()) + " s");
    // Points strictly inside the window, bounded by the interpolated ends.
    double area = 0.0;
    double tp = t0, yp = value_at(t, y, t0);
    for (std::size_t k = 0; k < t.size(); ++k) {
        if (t[k] <= t0) continue;
        if (t[k] >= t1) break;
        area += 0.5 * (yp + y[k]) * (t[k] - tp);
        tp = t[k];
        yp = y[k];
    }
    area += 0.5 * (yp + value_at(t, y, t1)) * (t1 - tp);
    return area / (t1 - t0);
}

}  // namespace blumeas
