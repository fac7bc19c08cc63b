// Phase noise and rms jitter of the locked loop (architecture section 7). The ring's free-running phase
// noise comes from its impulse sensitivity function (charge kicks in one transient, isf.csv) and its
// devices' noise currents at bias points through the cycle (.noise, ringnoise.csv): white noise through
// the ISF's rms, each device's 1/f noise through its cycle-weighted mean, after Hajimiri and Lee. The loop
// then shapes it: L_out = |1-H|^2 L_ring + |H|^2 N^2 L_ref + |H|^2 L_det + the filter resistor's term, with
// H from the model's own detector gain, ring gain and filter at the locked band, code and vctl; each term
// is integrated from 10 kHz to 100 MHz, both sidebands. These are estimates from simulated sensitivities
// and device noise, not a noise transient.
#pragma once
#include <complex>
#include <map>
#include <string>
#include <vector>

#include "tables.h"

namespace blu {

struct NoiseTables {
    std::string dir;
    struct Kick { double x, q, dphi; };                    // kick phase (rad), signed charge (C), phase step (rad)
    std::map<std::string, std::vector<Kick>> isf;           // isf.csv by kicked run: p1, p1x2, n1, vt
    struct Dev { std::string node; double x; std::string dev; double white, flicker; };
    std::vector<Dev> ring;                                  // ringnoise.csv
    std::vector<std::pair<double, double>> det;             // detnoise.csv: f_hz, s_a2hz
    std::map<std::string, double> op;                       // noiseop.csv (numbers)
    double key(const std::string& k) const;                 // throws if absent
};

// isf.csv, ringnoise.csv, detnoise.csv and noiseop.csv of dir; a missing file, a wrong header, a short,
// non-numeric or non-finite field, a kicked run with fewer than 8 kicks or a node with bias points that
// differ from the others' throws std::runtime_error naming the file and line.
NoiseTables load_noise_tables(const std::string& dir);

// y(x) on a period of 2 pi, linear between the points (x need not be sorted)
double periodic_interp(const std::vector<double>& x, const std::vector<double>& y, double at);

// The ring's free-running phase noise at the ISF's operating point, SSB: L(f) = a_w / f^2 + a_f / f^3.
struct RingNoise {
    double a_w = 0, a_f = 0;      // rad^2 Hz, rad^2 Hz^2
    double f_osc = 0;             // the ring's frequency at the kicks
    double q_max = 0;             // p1's capacitance times its swing
    double gamma_rms = 0, gamma_dc = 0;   // p1's ISF in Hajimiri-Lee normalisation (Gamma = q_max dphi/dq)
    double corner_hz() const { return a_f / a_w; }        // the 1/f^3 to 1/f^2 corner
    // at carrier fc: the band that carries another N runs the same current into a smaller capacitance,
    // so q_max falls as 1/f and L grows as f^2
    double L(double f, double fc) const { return (a_w / (f * f) + a_f / (f * f * f)) * (fc / f_osc) * (fc / f_osc); }
};
RingNoise ring_noise(const NoiseTables& nt);

// The gm cell's output noise during the pulse, fitted as s_w + s_f / f (weighted least squares over
// detnoise.csv), its transconductance and the hold capacitance (noiseop.csv gm_s, ch_f).
struct DetNoise {
    double s_w = 0, s_f = 0, gm = 0, ch = 0;
    double corner_hz() const { return s_f / s_w; }
};
DetNoise det_noise(const NoiseTables& nt);

// The loop at its locked point, as the model runs it.
struct LoopPoint {
    double n = 0, f_ref = 0;
    double kq = 0;                // detector charge per ring radian per reference cycle at lock (C/rad, < 0)
    double kv = 0;                // ring gain at the band and vctl (Hz/V)
    double rz = 0, cz = 0, cp = 0;
    double w = 0;                 // pulse width of the code (s)
    double delay = 0;             // reference edge to the middle of the pulse (s)
    double temp_c = 25;
};
// the locked point for N from the model's tables at band, pw and vctl (kq from the detector table at its
// falling zero near the lock point, kv from the ring table's slope)
LoopPoint loop_point(const Tables& t, unsigned n, unsigned band, unsigned pw, double vctl);

std::complex<double> open_loop(const LoopPoint& lp, double f);   // G(j 2 pi f)

struct Jitter {
    double total_ps = 0, ring_ps = 0, det_ps = 0, rz_ps = 0, ref_ps = 0;
    double h_bw_hz = 0;           // |H| = -3 dB
};
// output jitter, each source integrated from f1 to f2 (both sidebands) through meas/jitter's integrator;
// the reference at l_ref_dbc flat (at f_ref; N^2 at the output)
Jitter loop_jitter(const LoopPoint& lp, const RingNoise& rn, const DetNoise& dn, double l_ref_dbc = -150,
                   double f1 = 1e4, double f2 = 1e8);

// the four output terms of L (SSB, rad^2/Hz) at offset f: ring, detector, Rz, reference
void loop_terms(const LoopPoint& lp, const RingNoise& rn, const DetNoise& dn, double l_ref_dbc, double f,
                double out[4]);

}  // namespace blu
