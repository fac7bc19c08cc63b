// Figures of the closed loop (specification, "How each figure is measured"): the phase transfer from the
// reference to the output, the -3 dB point and peaking, and the settling time to lock with the timing
// error within 10 % of a VCO period of its final value.
#pragma once
#include <complex>
#include <functional>
#include <vector>

#include "loop.h"

namespace blu {

// Output over input timing modulation at fm (= output phase over input phase x N), from a locked loop:
// the reference's edges move by amp*sin(2 pi fm t); after a settling time the response is fitted over
// whole periods. Leaves the modulation off.
std::complex<double> transfer(Loop& L, double fm, double amp = 2e-12, double settle_s = 400e-9);

struct BwResult {
    double bw_hz = 0;        // the -3 dB point (0 when |H| stays above it up to f_hi)
    double peak_db = 0;      // greatest gain
    double f_peak = 0;
    std::vector<std::pair<double, double>> curve;   // (fm, |H| dB) at the grid points
};
BwResult bandwidth(Loop& L, double f_lo = 1e6, double f_hi = 100e6, double settle_s = 400e-9);

// One reference edge's record: time, lock flag, output timing error.
struct Sample {
    double t;
    bool lock;
    double e;
};
class Recorder {
public:
    std::vector<Sample> s;
    void add(double t, bool lock, double e) { s.push_back({t, lock, e}); }
    // Time from t0 until lock is high for good and the timing error stays within tol of its final value
    // (the mean over the last `tail` seconds); +inf when lock is low at the end.
    double settle(double t0, double tol, double tail = 100e-9) const;
    double final_e(double tail = 100e-9) const;
};

// The worse (greater) of two times; nan if either is nan, so that an unmeasured case is never hidden.
double worst_of(double a, double b);

}  // namespace blu
