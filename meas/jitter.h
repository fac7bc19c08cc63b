// jitter.h -- rms jitter from a single-sideband phase-noise table.
#pragma once

#include <string>
#include <vector>

namespace blumeas {

struct PnPoint {
    double f_hz;       // offset from the carrier
    double l_dbc_hz;   // L(f), single sideband
};

// Reads lines "offset_hz dbc_per_hz"; '#' starts a comment, blank lines are skipped.
// Offsets must be positive and strictly increasing; at least 2 points.
std::vector<PnPoint> read_pn_table(const std::string& path);

// Integral of 10^(L/10) df from f1 to f2, with L interpolated linearly in log f
// (a power law between table points), done in closed form for each segment.
double integrate_pn(const std::vector<PnPoint>& table, double f1, double f2);

// rms jitter in seconds: sqrt(2 * integral) / (2 pi fcarrier), both sidebands.
double jitter_rms(const std::vector<PnPoint>& table, double fcarrier, double f1, double f2);

}  // namespace blumeas
