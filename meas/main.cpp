// main.cpp -- blumeas, the measurement tool of the benches.
//
//   blumeas vectors RAW
//   blumeas edges RAW VEC LEVEL rise|fall [T0 T1]
//   blumeas freq RAW VEC LEVEL T0 T1
//   blumeas avg RAW VEC T0 T1
//   blumeas tie RAW VEC LEVEL PERIOD FREF T0 T1 [--dump FILE]
//   blumeas jitter TABLE FCARRIER F1 F2
//   blumeas sweep RAW VEC [VEC ...]
//   blumeas span RAW
//   blumeas table RAW VEC [VEC ...]
//
// Results go to stdout as "name = number" lines (vectors and edges: one item a line).
// Any fault goes to stderr and exits with code 2; no number is printed then.
#include <cctype>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <limits>
#include <stdexcept>
#include <string>
#include <vector>

#include "edges.h"
#include "jitter.h"
#include "rawfile.h"
#include "tie.h"

using namespace blumeas;

namespace {

const char* kUsage =
    "usage:\n"
    "  blumeas vectors RAW\n"
    "  blumeas edges RAW VEC LEVEL rise|fall [T0 T1]\n"
    "  blumeas freq RAW VEC LEVEL T0 T1\n"
    "  blumeas avg RAW VEC T0 T1\n"
    "  blumeas tie RAW VEC LEVEL PERIOD FREF T0 T1 [--dump FILE]\n"
    "  blumeas jitter TABLE FCARRIER F1 F2\n"
    "  blumeas sweep RAW VEC [VEC ...]        columns of the last DC sweep, one point a line\n"
    "  blumeas span RAW                       t_first and t_last of the transient (did it reach its end?)\n"
    "  blumeas table RAW VEC [VEC ...]        time and the vectors of the transient, one point a line\n"
    "numbers may carry a SPICE scale suffix (f p n u m k meg g t)\n";

struct UsageError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// A number, optionally with a SPICE scale suffix: 50n, 5g, 2.5meg.
double number(const std::string& text, const char* what) {
    const char* s = text.c_str();
    char* end = nullptr;
    double x = std::strtod(s, &end);
    if (end == s) throw UsageError(std::string(what) + ": \"" + text + "\" is not a number");
    std::string suf(end);
    for (char& c : suf) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    double scale = 1.0;
    if (suf.empty()) scale = 1.0;
    else if (suf == "f") scale = 1e-15;
    else if (suf == "p") scale = 1e-12;
    else if (suf == "n") scale = 1e-9;
    else if (suf == "u") scale = 1e-6;
    else if (suf == "m") scale = 1e-3;
    else if (suf == "k") scale = 1e3;
    else if (suf == "meg") scale = 1e6;
    else if (suf == "g") scale = 1e9;
    else if (suf == "t") scale = 1e12;
    else throw UsageError(std::string(what) + ": \"" + text + "\" is not a number");
    x *= scale;
    if (!std::isfinite(x)) throw UsageError(std::string(what) + ": \"" + text + "\" is not finite");
    return x;
}

void need_args(const std::vector<std::string>& a, std::size_t lo, std::size_t hi) {
    if (a.size() < lo || a.size() > hi) throw UsageError("wrong number of arguments for \"" + a[0] + "\"");
}

int cmd_vectors(const std::vector<std::string>& a) {
    need_args(a, 2, 2);
    const Plot p = read_transient(a[1]);
    for (const std::string& n : p.names) std::printf("%s\n", n.c_str());
    return 0;
}

int cmd_edges(const std::vector<std::string>& a) {
    need_args(a, 5, 7);
    if (a.size() == 6) throw UsageError("edges takes both T0 and T1, or neither");
    const double level = number(a[3], "LEVEL");
    bool rising;
    if (a[4] == "rise") rising = true;
    else if (a[4] == "fall") rising = false;
    else throw UsageError("direction must be rise or fall, got \"" + a[4] + "\"");
    double t0 = -std::numeric_limits<double>::infinity(), t1 = std::numeric_limits<double>::infinity();
    if (a.size() == 7) {
        t0 = number(a[5], "T0");
        t1 = number(a[6], "T1");
        if (!(t0 < t1)) throw UsageError("T0 must be below T1");
    }
    const Plot p = read_transient(a[1]);
    const std::vector<double>& t = time_vector(p);
    const std::vector<double>& y = checked_vector(p, a[2]);
    for (double e : crossings(t, y, level, rising, t0, t1)) std::printf("%.15e\n", e);
    return 0;
}

// A measurement window must lie inside the run: a run that stopped early is an error, never a shorter answer.
void window_inside(const std::vector<double>& t, double t0, double t1, const std::string& path) {
    // the run's own end time, written by ngspice, may differ from the caller's by rounding
    const double tol = t.empty() ? 0.0 : 1e-9 * (std::fabs(t.back()) + std::fabs(t1 - t0));
    if (!t.empty() && t0 >= t.front() - tol && t1 <= t.back() + tol) return;
    char msg[256];
    if (t.empty()) std::snprintf(msg, sizeof msg, ": window %.6g .. %.6g s, but the run has no points", t0, t1);
    else std::snprintf(msg, sizeof msg, ": window %.6g .. %.6g s reaches outside the run (%.6g .. %.6g s)",
                       t0, t1, t.front(), t.back());
    throw std::runtime_error(path + msg);
}

int cmd_freq(const std::vector<std::string>& a) {
    need_args(a, 6, 6);
    const double level = number(a[3], "LEVEL");
    const double t0 = number(a[4], "T0"), t1 = number(a[5], "T1");
    if (!(t0 < t1)) throw UsageError("T0 must be below T1");
    const Plot p = read_transient(a[1]);
    const std::vector<double>& y = checked_vector(p, a[2]);
    window_inside(time_vector(p), t0, t1, a[1]);
    const std::vector<double> e = crossings(time_vector(p), y, level, true, t0, t1);
    if (e.size() < 3)
        throw std::runtime_error("freq needs at least 3 rising edges of " + a[2] + " in the window, found " +
                                 std::to_string(e.size()));
    std::printf("freq_hz = %.12g\n", 1.0 / fit_period(e));
    return 0;
}

int cmd_avg(const std::vector<std::string>& a) {
    need_args(a, 5, 5);
    const double t0 = number(a[3], "T0"), t1 = number(a[4], "T1");
    const Plot p = read_transient(a[1]);
    const std::vector<double>& y = checked_vector(p, a[2]);
    window_inside(time_vector(p), t0, t1, a[1]);
    std::printf("avg = %.12g\n", time_average(time_vector(p), y, t0, t1));
    return 0;
}

int cmd_tie(std::vector<std::string> a) {
    std::string dump;
    for (std::size_t i = 1; i < a.size(); ++i) {
        if (a[i] != "--dump") continue;
        if (i + 1 >= a.size()) throw UsageError("--dump needs a file name");
        dump = a[i + 1];
        a.erase(a.begin() + static_cast<long>(i), a.begin() + static_cast<long>(i) + 2);
        break;
    }
    need_args(a, 8, 8);
    const double level = number(a[3], "LEVEL");
    const double period = number(a[4], "PERIOD");
    const double fref = number(a[5], "FREF");
    const double t0 = number(a[6], "T0"), t1 = number(a[7], "T1");
    if (!(t0 < t1)) throw UsageError("T0 must be below T1");
    if (!(period > 0.0) || !(fref > 0.0)) throw UsageError("PERIOD and FREF must be positive");
    const Plot p = read_transient(a[1]);
    const std::vector<double>& y = checked_vector(p, a[2]);
    window_inside(time_vector(p), t0, t1, a[1]);
    const std::vector<double> e = crossings(time_vector(p), y, level, true, t0, t1);
    const Tie r = tie_fit(e, period);
    const std::size_t k1 = whole_cycle_edges(e.size(), period, fref);
    const std::size_t k2 = whole_cycle_edges(e.size(), period, fref / 2.0);
    const double spur = spur_dbc(pm_index(e, r.err, period, fref, k1));
    const double spur_half = spur_dbc(pm_index(e, r.err, period, fref / 2.0, k2));
    if (!dump.empty()) {
        FILE* f = std::fopen(dump.c_str(), "w");
        if (!f) throw std::runtime_error(dump + ": cannot write");
        std::fprintf(f, "# t_s tie_s\n");
        for (std::size_t k = 0; k < e.size(); ++k) std::fprintf(f, "%.15e %.9e\n", e[k], r.err[k]);
        if (std::fclose(f) != 0) throw std::runtime_error(dump + ": write failed");
    }
    std::printf("tie_pp_ps = %.9g\n", r.pp * 1e12);
    std::printf("tie_rms_ps = %.9g\n", r.rms * 1e12);
    std::printf("edges = %zu\n", e.size());
    std::printf("spur_dbc = %.9g\n", spur);
    std::printf("spur_half_dbc = %.9g\n", spur_half);
    return 0;
}

int cmd_jitter(const std::vector<std::string>& a) {
    need_args(a, 5, 5);
    const double fc = number(a[2], "FCARRIER");
    const double f1 = number(a[3], "F1"), f2 = number(a[4], "F2");
    const std::vector<PnPoint> table = read_pn_table(a[1]);
    std::printf("jitter_ps = %.9g\n", jitter_rms(table, fc, f1, f2) * 1e12);
    return 0;
}

// The last DC-sweep plot's vectors as columns, one sweep point a line (%.9e), for DC benches.
int cmd_sweep(const std::vector<std::string>& a) {
    need_args(a, 3, 64);
    const std::vector<Plot> plots = read_raw_plots(a[1]);
    const Plot* dc = nullptr;
    for (const Plot& p : plots)
        if (p.plotname.find("DC transfer") != std::string::npos) dc = &p;
    if (dc == nullptr) throw std::runtime_error(a[1] + ": no DC transfer characteristic plot in raw file");
    if (dc->complex_data) throw std::runtime_error(a[1] + ": DC plot holds complex data");
    std::vector<const std::vector<double>*> cols;
    for (std::size_t i = 2; i < a.size(); ++i) cols.push_back(&checked_vector(*dc, a[i]));
    if (dc->npoints == 0) throw std::runtime_error(a[1] + ": DC plot has no points");
    for (std::size_t k = 0; k < dc->npoints; ++k) {
        for (std::size_t j = 0; j < cols.size(); ++j)
            std::printf(j ? " %.9e" : "%.9e", (*cols[j])[k]);
        std::printf("\n");
    }
    return 0;
}

// The transient's first and last time, so that a bench can tell a run that stopped early.
int cmd_span(const std::vector<std::string>& a) {
    need_args(a, 2, 2);
    const Plot p = read_transient(a[1]);
    const std::vector<double>& t = time_vector(p);
    if (t.empty()) throw std::runtime_error(a[1] + ": transient plot has no points");
    std::printf("t_first = %.15e\nt_last = %.15e\npoints = %zu\n", t.front(), t.back(), t.size());
    return 0;
}

// The transient's time and named vectors as columns (%.9e), for plots.
int cmd_table(const std::vector<std::string>& a) {
    need_args(a, 3, 64);
    const Plot p = read_transient(a[1]);
    const std::vector<double>& t = time_vector(p);
    std::vector<const std::vector<double>*> cols;
    for (std::size_t i = 2; i < a.size(); ++i) cols.push_back(&checked_vector(p, a[i]));
    for (std::size_t k = 0; k < t.size(); ++k) {
        std::printf("%.9e", t[k]);
        for (const std::vector<double>* c : cols) std::printf(" %.9e", (*c)[k]);
        std::printf("\n");
    }
    return 0;
}

}  // namespace

int main(int argc, char** argv) {
    std::vector<std::string> a(argv + 1, argv + argc);
    try {
        if (a.empty()) throw UsageError("no command");
        const std::string& c = a[0];
        if (c == "vectors") return cmd_vectors(a);
        if (c == "edges") return cmd_edges(a);
        if (c == "freq") return cmd_freq(a);
        if (c == "avg") return cmd_avg(a);
        if (c == "tie") return cmd_tie(a);
        if (c == "jitter") return cmd_jitter(a);
        if (c == "sweep") return cmd_sweep(a);
        if (c == "span") return cmd_span(a);
        if (c == "table") return cmd_table(a);
        if (c == "-h" || c == "--help" || c == "help") {
            std::fputs(kUsage, stdout);
            return 0;
        }
        throw UsageError("unknown command \"" + c + "\"");
    } catch (const UsageError& e) {
        std::fprintf(stderr, "blumeas: error: %s\n%s", e.what(), kUsage);
        return 2;
    } catch (const std::exception& e) {
        std::fprintf(stderr, "blumeas: error: %s\n", e.what());
        return 2;
    }
}
