// edges.h -- level crossings, frequency from edge times, time average.
#pragma once

#include <vector>

namespace blumeas {

// Times at which y crosses level in the given direction, by linear interpolation
// between the two samples that straddle it. A rising crossing is a step from
// y < level to y >= level (falling: y > level to y <= level), so a sample that sits
// on the level is counted once. Only crossings with t0 <= t <= t1 are kept.
std::vector<double> crossings(const std::vector<double>& t, const std::vector<double>& y, double level,
                              bool rising, double t0, double t1);

// Least-squares slope of edge time against edge index: the mean period.
// Throws when fewer than 3 edges are given.
double fit_period(const std::vector<double>& edges);

// Value of y at time x, interpolated linearly (x inside [t.front(), t.back()]).
double value_at(const std::vector<double>& t, const std::vector<double>& y, double x);

// Trapezoidal time average of y over [t0, t1], interpolating at both ends.
// Throws unless t.front() <= t0 < t1 <= t.back().
double time_average(const std::vector<double>& t, const std::vector<double>& y, double t0, double t1);

}  // namespace blumeas
