// Runs of the whole model shared by blumodel, trimgen and the model cases: a cold lock from reset release
// with the logic's search and trim, a relock after a reference frequency step, and their timing.
#pragma once
#include <functional>
#include <memory>
#include <string>
#include <utility>
#include <vector>

#include "loop.h"
#include "measure.h"
#include "tables.h"
#include "sim.h"

namespace blu {

// Register addresses of blu_ctrl (doc/logic.md).
enum : unsigned { A_N = 0x01, A_BOVR = 0x04, A_POVR = 0x05, A_TRIM0 = 0x06, A_TRIM4 = 0x12, A_BTYP0 = 0x0a, A_CEXP16 = 0x0d,
                  A_CNT0 = 0x18 };
// Sequencer states the band search passes through (doc/logic.md).
enum : unsigned { ST_RESET = 0, ST_BIAS = 1, ST_SEARCH = 2, ST_TRIM = 3 };

struct Setup {
    int n = 20;
    uint64_t seed = 1;
    double iv_scale = 1, iz_scale = 1;       // pump currents scaled
    double div_delay = 0;                    // extra divider delay (R1)
    std::vector<std::pair<unsigned, unsigned>> regs;   // written after reset release, before N
    std::function<void(Sim&)> on_edge;       // lock_from_reset: called after each reference edge (a trace)
};

struct Run {
    std::unique_ptr<Sim> sim;
    Recorder rec;                            // one sample a reference edge
    double t_release = 0;
    double lock_s = 0;                       // reset release to lock (s); +inf if not locked
};

// Tolerance of the timing error: 10 % of a VCO period at N x f_ref.
inline double e_tol(int n, double f_ref) { return 0.1 / (n * f_ref); }

// Reset, release, registers, then run until lock has stayed high for `hold_s` (or until `cap_s`).
// The Run is held by pointer: the loop's per-edge hook records into it.
std::unique_ptr<Run> lock_from_reset(const std::string& tables, const Setup& s, double cap_s = 12e-6,
                                     double hold_s = 1.5e-6);

// Keep running until lock has been high for hold_s, at least min_s and at most cap_s from now.
void run_until_locked(Run& r, double min_s, double cap_s, double hold_s);

// Reference frequency stepped by frac: the first period at the new frequency starts at a reference edge
// where the divide-by-2 feeding the PFD rises (edge 0) or at the edge one reference period later (edge 1),
// so the step lands on either edge of a comparison. Returns the time from that edge until lock stays high
// and the timing error stays within 10 % of a VCO period of its final value (s; +inf if lock is low at the
// end). Throws if the PFD is held at the step.
double relock_after_step(Run& r, double frac, int edge, double cap_s = 6e-6, double hold_s = 1.5e-6);

// The worse of the two edges, each from a fresh lock (each[0], each[1]: edge 0 and edge 1; +inf where the
// first lock fails).
double relock_worst(const std::string& tables, const Setup& s, double frac, double each[2]);

// The logic's band search alone: reset release through the search and the trim, until the logic leaves
// them (for ALIGN, or FAIL) with band and pw set. With search_only the tables are load_search_tables'; a
// band they lack throws MissingBand. Throws if the logic releases the PFD or the pulser before it stops.
struct SearchResult {
    unsigned band = 0, pw = 0;
    bool cal_fail = false;
    std::vector<unsigned> bands, counts;     // each step's band and its divider count (CNT0..CNT3)
    double t_s = 0;                          // reset release to the end of the trim (s)
};
SearchResult search_from_reset(const std::string& tables, const Setup& s, bool search_only,
                               int max_ref_edges = 2000);

// The codes of LOCKED at a fixed band and pw, with the divider and the PFD held until the release_edge-th
// reference rising edge and released together there, as ALIGN releases them with PFD_DLY 0.
class LockedLogic : public Logic {
public:
    Codes c;
    int release_edge = 8;
    void eval(bool ref_clk, bool, bool, bool) override;
    Codes codes() const override { return c; }
private:
    bool ref_last_ = false;
    int edges_ = 0;
};

// A locked loop on the step's tables (load_step_tables; bench agree): the LOCKED codes at step_band and
// step_pw, vctl and the junction where that band runs at N f_ref, the ring's phase on the lock point at the
// first hold edge, the divider and PFD released at the eighth reference edge with div_out's first rise put on
// the reference divide-by-2's (to the nearest ring edge, as a settled frequency loop leaves it); then settle_s
// more. The loop throws if its pump turns on: the frequency loop stays silent in lock, or the step's tables
// do not serve.
struct StepRun {
    Tables tb;
    LockedLogic logic;
    std::unique_ptr<Loop> loop;
};
std::unique_ptr<StepRun> lock_on_step_tables(const std::string& tables, int n, uint64_t seed,
                                             double settle_s = 1.5e-6);

// I_v Rz K_v / 4N at the locked point (1/s): the FLL's decay rate (architecture section 2, S2).
double fll_decay(Sim& sim, double iv_scale);

// Pull-in from a phase error (review H17). On a locked loop, from the next reference edge on, every
// reference edge comes step_rad VCO radians later (positive: the ring leads, as bench loop starts) and the
// filter's two nodes move together so that the ring runs fast_frac fast. Records, at each later hold edge,
// the ring's phase from its lock point before the step (VCO radians, unwrapped; positive = early), for
// for_s seconds.
struct PullIn {
    std::vector<double> t, ph;               // time from the first stepped edge (s); phase (rad)
    std::vector<double> vctl;                // the control voltage after each edge (V)
    double f_vco = 0;                        // N x f_ref (Hz)
};
PullIn pull_in(Loop& L, double step_rad, double fast_frac, double for_s);

// The pull-in time: from t[0] until |ph - final| <= tol for good, final the mean of ph over the last tail
// seconds. +inf when the last sample is outside tol; throws on fewer than two samples, unequal lengths,
// times that do not rise, a non-finite value, or a tail not shorter than the record.
double pull_in_time(const std::vector<double>& t, const std::vector<double>& ph, double tol, double tail);

}  // namespace blu
