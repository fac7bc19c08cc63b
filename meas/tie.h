// tie.h -- timing error of edges against an ideal grid, and phase-modulation spurs.
#pragma once

#include <cstddef>
#include <vector>

namespace blumeas {

struct Tie {
    std::vector<double> err;  // t_k - (offset + k * period), seconds
    double offset = 0.0;      // fitted grid offset, seconds
    double pp = 0.0;          // max(err) - min(err)
    double rms = 0.0;         // sqrt(mean(err^2)); the mean is zero by the fit
};

// Fits t_k = offset + k * period in offset only (least squares: the mean of
// t_k - k * period) and returns each edge's timing error. Needs 2 edges.
Tie tie_fit(const std::vector<double>& edges, double period);

// Number of edges that make up whole cycles of a modulation at fmod:
// the largest multiple of round(1 / (fmod * period)) not above edges.size().
// Throws when 1 / (fmod * period) is not a whole number or no whole cycle fits.
std::size_t whole_cycle_edges(std::size_t nedges, double period, double fmod);

// Phase-modulation index at fmod from the first k edges:
// phi_k = 2 pi err_k / period, beta = |(2/K) sum phi_k exp(-j 2 pi fmod t_k)|.
double pm_index(const std::vector<double>& edges, const std::vector<double>& err, double period, double fmod,
                std::size_t k);

// Spur level of a modulation index: 20 log10(beta / 2), in dBc.
double spur_dbc(double beta);

}  // namespace blumeas
