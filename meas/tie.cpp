// tie.cpp -- see tie.h.
#include "tie.h"

#include <algorithm>
#include <cmath>
#include <stdexcept>
#include <string>

namespace blumeas {

namespace {
const double kPi = 3.14159265358979323846;
}

Tie tie_fit(const std::vector<double>& edges, double period) {
    const std::size_t n = edges.size();
    if (n < 2) throw std::runtime_error("need at least 2 edges for a timing error, found " + std::to_string(n));
    if (!(period > 0.0)) throw std::runtime_error("PERIOD must be positive");
    Tie r;
    // Residuals from the first edge keep their precision; the offset is their mean.
    std::vector<double> res(n);
    double mean = 0.0;
    for (std::size_t k = 0; k < n; ++k) {
        res[k] = (edges[k] - edges[0]) - static_cast<double>(k) * period;
        mean += res[k];
    }
    mean /= static_cast<double>(n);
    r.offset = edges[0] + mean;
    r.err.resize(n);
    double ss = 0.0;
    for (std::size_t k = 0; k < n; ++k) {
        r.err[k] = res[k] - mean;
        ss += r.err[k] * r.err[k];
    }
    const auto mm = std::minmax_element(r.err.begin(), r.err.end());
    r.pp = *mm.second - *mm.first;
    r.rms = std::sqrt(ss / static_cast<double>(n));
    return r;
}

std::size_t whole_cycle_edges(std::size_t nedges, double period, double fmod) {
    if (!(period > 0.0) || !(fmod > 0.0)) throw std::runtime_error("PERIOD and FREF must be positive");
    const double ratio = 1.0 / (fmod * period);
    const double per = std::round(ratio);
    if (per < 1.0 || std::fabs(ratio - per) > 1e-3 * per)
        throw std::runtime_error("1 / (" + std::to_string(fmod) + " Hz x PERIOD) = " + std::to_string(ratio) +
                                 " is not a whole number of edges per modulation cycle");
    const std::size_t m = static_cast<std::size_t>(per);
    const std::size_t k = (nedges / m) * m;
    if (k == 0)
        throw std::runtime_error("a whole cycle at " + std::to_string(fmod) + " Hz needs " + std::to_string(m) +
                                 " edges, found " + std::to_string(nedges));
    return k;
}

double pm_index(const std::vector<double>& edges, const std::vector<double>& err, double period, double fmod,
                std::size_t k) {
    if (k == 0 || k > edges.size() || k > err.size()) throw std::runtime_error("bad DFT length");
    double re = 0.0, im = 0.0;
    for (std::size_t i = 0; i < k; ++i) {
        const double phi = 2.0 * kPi * err[i] / period;
        // Time from the first edge: the magnitude does not depend on the origin.
        const double arg = -2.0 * kPi * fmod * (edges[i] - edges[0]);
        re += phi * std::cos(arg);
        im += phi * std::sin(arg);
    }
    return 2.0 / static_cast<double>(k) * std::hypot(re, im);
}

double spur_dbc(double beta) { return 20.0 * std::log10(beta / 2.0); }

}  // namespace blumeas
