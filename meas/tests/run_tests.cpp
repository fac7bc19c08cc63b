// run_tests.cpp -- known-answer tests of the blumeas library and command line.
//
// usage: run_tests ./blumeas
// Writes its raw files, decks and tables in a fresh folder under /tmp/meas-work/,
// prints one line per case and closes with "N passed, M failed"; exits non-zero on
// any failure. A case that cannot run (no ngspice, a missing file) fails.
#include <sys/stat.h>
#include <sys/wait.h>
#include <unistd.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <random>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "edges.h"
#include "jitter.h"
#include "rawfile.h"
#include "rawwrite.h"
#include "tie.h"

namespace {

const double kPi = 3.14159265358979323846;
const double kPs = 1e-12;

std::string g_dir;   // work folder of this run
std::string g_tool;  // path of blumeas

struct Failure : std::runtime_error {
    using std::runtime_error::runtime_error;
};

void check(bool ok, const std::string& what) {
    if (!ok) throw Failure(what);
}

std::string fmt(double x) {
    char b[64];
    std::snprintf(b, sizeof b, "%.9g", x);
    return b;
}

std::string path(const std::string& name) { return g_dir + "/" + name; }

std::string slurp(const std::string& p) {
    std::ifstream in(p, std::ios::binary);
    std::ostringstream ss;
    ss << in.rdbuf();
    return ss.str();
}

struct Run {
    int rc = -1;
    std::string out, err;
};

// Runs blumeas with the given arguments (already quoted for the shell).
Run blumeas(const std::string& args) {
    const std::string o = path("stdout.txt"), e = path("stderr.txt");
    const std::string cmd = g_tool + " " + args + " >" + o + " 2>" + e;
    const int st = std::system(cmd.c_str());
    Run r;
    r.rc = (st != -1 && WIFEXITED(st)) ? WEXITSTATUS(st) : -1;
    r.out = slurp(o);
    r.err = slurp(e);
    return r;
}

// The value of a "name = number" line; fails the case when absent or unparsed.
double value_of(const Run& r, const std::string& name) {
    check(r.rc == 0, "blumeas exit " + std::to_string(r.rc) + ": " + r.err);
    std::istringstream ss(r.out);
    std::string line;
    while (std::getline(ss, line)) {
        const std::string head = name + " = ";
        if (line.compare(0, head.size(), head) != 0) continue;
        char* end = nullptr;
        const double x = std::strtod(line.c_str() + head.size(), &end);
        check(end != line.c_str() + head.size() && *end == '\0', "unparsed line \"" + line + "\"");
        return x;
    }
    throw Failure("no \"" + name + " = \" line in output \"" + r.out + "\"");
}

std::vector<double> numbers(const Run& r) {
    check(r.rc == 0, "blumeas exit " + std::to_string(r.rc) + ": " + r.err);
    std::vector<double> v;
    std::istringstream ss(r.out);
    std::string line;
    while (std::getline(ss, line)) {
        char* end = nullptr;
        const double x = std::strtod(line.c_str(), &end);
        check(end != line.c_str() && *end == '\0', "unparsed line \"" + line + "\"");
        v.push_back(x);
    }
    return v;
}

// Every number of every line (columns of sweep and table), in order; fails on anything unparsed.
std::vector<double> all_numbers(const Run& r) {
    check(r.rc == 0, "blumeas exit " + std::to_string(r.rc) + ": " + r.err);
    std::vector<double> v;
    std::istringstream ss(r.out);
    std::string word;
    while (ss >> word) {
        char* end = nullptr;
        const double x = std::strtod(word.c_str(), &end);
        check(end != word.c_str() && *end == '\0', "unparsed word \"" + word + "\"");
        v.push_back(x);
    }
    return v;
}

// Largest |a_k - b_k|; fails when the lengths differ.
double max_diff(const std::vector<double>& a, const std::vector<double>& b) {
    check(a.size() == b.size(), "found " + std::to_string(a.size()) + " edges, expected " + std::to_string(b.size()));
    double m = 0.0;
    for (std::size_t k = 0; k < a.size(); ++k) m = std::fmax(m, std::fabs(a[k] - b[k]));
    return m;
}

// An error case: exit code 2, nothing on stdout, the keyword in the message.
void expect_error(const Run& r, const std::string& keyword) {
    check(r.rc == 2, "exit code " + std::to_string(r.rc) + ", expected 2 (stdout \"" + r.out + "\")");
    check(r.out.empty(), "printed \"" + r.out + "\" on an error");
    check(r.err.find(keyword) != std::string::npos, "message \"" + r.err + "\" lacks \"" + keyword + "\"");
}

// ---- waveforms with known crossings ----

// A 0..1 clock of straight ramps (tr wide) whose 0.5 crossings are exactly the given
// rising and falling times; each ramp and each flat part carries points at uneven,
// seeded steps, so the crossing segment is never evenly placed.
rawwrite::Plot clock_plot(const std::vector<double>& rises, const std::vector<double>& falls, double tr,
                          unsigned seed) {
    std::mt19937 rng(seed);
    std::uniform_real_distribution<double> u(0.05, 0.95);
    std::vector<std::pair<double, double>> pts;  // (t, y)
    std::vector<std::pair<double, bool>> ev;     // crossing time, rising
    for (double r : rises) ev.push_back({r, true});
    for (double f : falls) ev.push_back({f, false});
    std::sort(ev.begin(), ev.end());
    pts.push_back({0.0, ev.front().second ? 0.0 : 1.0});
    for (std::size_t i = 0; i < ev.size(); ++i) {
        const double tc = ev[i].first;
        const bool up = ev[i].second;
        const double a = tc - tr / 2, b = tc + tr / 2;
        const double lo = up ? 0.0 : 1.0, hi = up ? 1.0 : 0.0;
        // flat stretch before the ramp, at uneven steps
        const double prev = pts.back().first;
        for (int j = 0; j < 3; ++j) {
            const double t = prev + (a - prev) * (j + u(rng)) / 4.0;
            if (t > prev && t < a) pts.push_back({t, lo});
        }
        pts.push_back({a, lo});
        std::vector<double> fr = {u(rng), u(rng), u(rng)};
        std::sort(fr.begin(), fr.end());
        for (double f : fr) pts.push_back({a + f * tr, lo + (hi - lo) * f});
        pts.push_back({b, hi});
    }
    pts.push_back({pts.back().first + 50 * kPs, pts.back().second});
    rawwrite::Plot p;
    p.names = {"time", "v(clk)", "v(ramp)", "i(vdd)"};
    p.types = {"time", "voltage", "voltage", "current"};
    p.data.assign(4, {});
    for (const auto& q : pts) {
        p.data[0].push_back(q.first);
        p.data[1].push_back(q.second);
        p.data[2].push_back(q.first * 1e9);  // a straight line: its average is known
        p.data[3].push_back(-1e-3);
    }
    return p;
}

rawwrite::Plot op_plot() {
    rawwrite::Plot p;
    p.plotname = "Operating Point";
    p.names = {"v(clk)", "i(vdd)"};
    p.types = {"voltage", "current"};
    p.data = {{0.35}, {-1e-3}};
    return p;
}

// A plain clock: period T, rising at t0 + k T (+ dt_k), falling half a period later.
void clock_times(double t0, double T, int n, const std::vector<double>& dt, std::vector<double>& rises,
                 std::vector<double>& falls) {
    rises.clear();
    falls.clear();
    for (int k = 0; k < n; ++k) {
        const double r = t0 + k * T + (dt.empty() ? 0.0 : dt[k % dt.size()]);
        rises.push_back(r);
        falls.push_back(t0 + k * T + T / 2);
    }
}

// Edges t_k = t0 + k T + sum_i A_i sin(2 pi f_i t_k), solved by fixed-point iteration.
std::vector<double> pm_edges(double t0, double T, int n, const std::vector<double>& amp,
                             const std::vector<double>& fm) {
    std::vector<double> e(n);
    for (int k = 0; k < n; ++k) {
        const double base = t0 + k * T;
        double t = base;
        for (int it = 0; it < 50; ++it) {
            double d = 0.0;
            for (std::size_t i = 0; i < amp.size(); ++i) d += amp[i] * std::sin(2 * kPi * fm[i] * t);
            t = base + d;
        }
        e[k] = t;
    }
    return e;
}

// Amplitude of timing modulation that gives the spur level dbc at period T.
double amp_for(double dbc, double T) { return 2.0 * std::pow(10.0, dbc / 20.0) * T / (2 * kPi); }

// ---- ngspice ----

// Runs a deck in the work folder with one thread; fails when ngspice fails or writes nothing.
std::string ngspice(const std::string& name, const std::string& deck) {
    rawwrite::write_file(path(".spiceinit"), "set num_threads=1\n");
    rawwrite::write_file(path(name + ".sp"), deck);
    const std::string raw = path(name + ".raw");
    const std::string cmd = "cd " + g_dir + " && SPICE_USERINIT_DIR=" + g_dir + " ngspice -b " + name + ".sp -r " +
                            raw + " >" + path(name + ".log") + " 2>&1";
    const int st = std::system(cmd.c_str());
    const int rc = (st != -1 && WIFEXITED(st)) ? WEXITSTATUS(st) : -1;
    check(rc == 0, "ngspice exit " + std::to_string(rc) + " (see " + path(name + ".log") + ")");
    const std::string log = slurp(path(name + ".log"));
    check(log.find("rror") == std::string::npos, "ngspice log reports an error: " + path(name + ".log"));
    struct stat sb;
    check(stat(raw.c_str(), &sb) == 0 && sb.st_size > 0, "ngspice wrote no raw file");
    return raw;
}

const char* kPulseDeck =
    "pulse clock for meas tests, binary, two plots\n"
    "V1 clk 0 PULSE(0 1 100p 20p 20p 80p 200p)\n"
    "R1 clk out 1k\n"
    "C1 out 0 10f\n"
    ".op\n"
    ".tran 1p 2n\n"
    ".end\n";

const char* kSinDeck =
    "sine for meas tests, ascii, two plots\n"
    "V1 s 0 SIN(0 1 1G)\n"
    "R1 s 0 1k\n"
    ".op\n"
    ".tran 0.5p 10n 0 0.5p\n"
    ".control\n"
    "set filetype=ascii\n"
    ".endc\n"
    ".end\n";

// ---- cases ----

void case_binary_edges_lib() {
    std::vector<double> r, f;
    clock_times(1e-9 + 3.7 * kPs, 200 * kPs, 40, {0.0, 1.3 * kPs, -0.9 * kPs}, r, f);
    rawwrite::write_file(path("clk.raw"), rawwrite::render({clock_plot(r, f, 25 * kPs, 1)}, true));
    const blumeas::Plot p = blumeas::read_transient(path("clk.raw"));
    const auto& t = blumeas::time_vector(p);
    const auto& y = blumeas::checked_vector(p, "clk");
    const double er = max_diff(blumeas::crossings(t, y, 0.5, true, -1, 1), r);
    const double ef = max_diff(blumeas::crossings(t, y, 0.5, false, -1, 1), f);
    check(er < 0.01 * kPs && ef < 0.01 * kPs, "rise error " + fmt(er / kPs) + " ps, fall " + fmt(ef / kPs) + " ps");
}

void case_binary_edges_cli() {
    std::vector<double> r, f;
    clock_times(0.5e-9 + 11.1 * kPs, 250 * kPs, 30, {0.4 * kPs, -0.2 * kPs}, r, f);
    rawwrite::write_file(path("clk2.raw"), rawwrite::render({op_plot(), clock_plot(r, f, 30 * kPs, 2)}, true));
    // window 2 ns .. 6 ns
    std::vector<double> want;
    for (double x : r)
        if (x >= 2e-9 && x <= 6e-9) want.push_back(x);
    const double e = max_diff(numbers(blumeas("edges " + path("clk2.raw") + " 'V(CLK)' 0.5 rise 2n 6e-9")), want);
    check(e < 0.01 * kPs, "error " + fmt(e / kPs) + " ps");
    const Run v = blumeas("vectors " + path("clk2.raw"));
    check(v.rc == 0 && v.out == "time\nv(clk)\nv(ramp)\ni(vdd)\n", "vectors printed \"" + v.out + "\"");
}

void case_ascii_sine_edges() {
    // sin(2 pi f t + ph) at uneven steps of 0.3 to 1.5 ps, after an operating-point plot
    const double fs = 1e9, ph = 0.4, level = 0.3;
    std::mt19937 rng(7);
    std::uniform_real_distribution<double> u(0.3 * kPs, 1.5 * kPs);
    rawwrite::Plot p;
    p.names = {"time", "v(sin)"};
    p.types = {"time", "voltage"};
    p.data.assign(2, {});
    for (double t = 0; t < 5e-9; t += u(rng)) {
        p.data[0].push_back(t);
        p.data[1].push_back(std::sin(2 * kPi * fs * t + ph));
    }
    rawwrite::write_file(path("sin.raw"), rawwrite::render({op_plot(), p}, false));
    std::vector<double> want;
    for (int m = 0; m < 8; ++m) {
        const double t = (std::asin(level) - ph + 2 * kPi * m) / (2 * kPi * fs);
        if (t > 0 && t < p.data[0].back()) want.push_back(t);
    }
    const double e = max_diff(numbers(blumeas("edges " + path("sin.raw") + " SIN 0.3 rise")), want);
    check(e < 0.01 * kPs, "error " + fmt(e / kPs) + " ps");
}

void case_freq_and_avg() {
    std::vector<double> r, f;
    clock_times(1e-9, 200 * kPs, 60, {}, r, f);
    rawwrite::write_file(path("clk3.raw"), rawwrite::render({clock_plot(r, f, 25 * kPs, 3)}, true));
    const double fr = value_of(blumeas("freq " + path("clk3.raw") + " clk 0.5 2n 10n"), "freq_hz");
    check(std::fabs(fr / 5e9 - 1) < 1e-9, "freq_hz = " + fmt(fr) + ", expected 5e9");
    // v(ramp) = t * 1e9: its average over [T0, T1] is (T0 + T1) / 2 * 1e9
    const double t0 = 2.0123e-9, t1 = 9.8765e-9;
    const double av = value_of(blumeas("avg " + path("clk3.raw") + " ramp 2.0123n 9.8765e-9"), "avg");
    check(std::fabs(av - (t0 + t1) / 2 * 1e9) < 1e-9, "avg = " + fmt(av) + ", expected " + fmt((t0 + t1) / 2 * 1e9));
}

void case_ngspice_pulse_edges() {
    const std::string raw = ngspice("pulse", kPulseDeck);
    std::vector<double> r, f;
    for (int k = 0; k < 10; ++k) r.push_back(110 * kPs + k * 200 * kPs);  // last at 1.91 ns
    for (int k = 0; k < 9; ++k) f.push_back(210 * kPs + k * 200 * kPs);   // last at 1.81 ns
    const double er = max_diff(numbers(blumeas("edges " + raw + " clk 0.5 rise")), r);
    const double ef = max_diff(numbers(blumeas("edges " + raw + " 'v(clk)' 0.5 fall")), f);
    check(er < 0.01 * kPs && ef < 0.01 * kPs, "rise error " + fmt(er / kPs) + " ps, fall " + fmt(ef / kPs) + " ps");
}

// A DC sweep through ngspice: blumeas sweep gives the swept node and a branch current exactly
// (a 1 kOhm resistor: i = -v/1k through the source), and span/table on the pulse deck's transient.
const char* kDcDeck =
    "dc sweep for meas tests\n"
    "V1 a 0 0\n"
    "R1 a 0 1k\n"
    ".dc V1 0 1 0.25\n"
    ".end\n";

void case_ngspice_dc_sweep_span_table() {
    const std::string raw = ngspice("dc", kDcDeck);
    const std::vector<double> col = all_numbers(blumeas("sweep " + raw + " a 'i(v1)'"));
    check(col.size() == 10, "sweep printed " + std::to_string(col.size()) + " numbers, expected 10");
    for (int k = 0; k < 5; ++k) {
        check(std::fabs(col[2 * k] - 0.25 * k) < 1e-12, "swept value " + fmt(col[2 * k]));
        check(std::fabs(col[2 * k + 1] + 0.25e-3 * k) < 1e-12, "branch current " + fmt(col[2 * k + 1]));
    }
    expect_error(blumeas("sweep " + raw + " nosuch"), "missing vector");
    const std::string tr = ngspice("pulse2", kPulseDeck);
    const double t_last = value_of(blumeas("span " + tr), "t_last");
    check(std::fabs(t_last - 2e-9) < 1e-15, "t_last = " + fmt(t_last) + ", expected the deck's 2 ns");
    const std::vector<double> tab = all_numbers(blumeas("table " + tr + " clk"));
    const double pts = value_of(blumeas("span " + tr), "points");
    check(tab.size() == 2 * static_cast<std::size_t>(pts), "table printed " + std::to_string(tab.size()) +
                                                               " numbers for " + fmt(pts) + " points");
    expect_error(blumeas("sweep " + tr + " clk"), "no DC");
}

void case_ngspice_sine_ascii() {
    const std::string raw = ngspice("sine", kSinDeck);
    std::vector<double> want;
    for (int k = 1; k < 10; ++k) want.push_back(k * 1e-9);  // rising zero crossings
    const double e = max_diff(numbers(blumeas("edges " + raw + " s 0 rise 0.5n 9.5n")), want);
    check(e < 0.01 * kPs, "error " + fmt(e / kPs) + " ps");
    const double fr = value_of(blumeas("freq " + raw + " s 0 0.5n 9.5n"), "freq_hz");
    check(std::fabs(fr / 1e9 - 1) < 1e-6, "freq_hz = " + fmt(fr) + ", expected 1e9");
}

void case_ngspice_truncated() {
    const std::string raw = ngspice("pulse", kPulseDeck);
    const std::string whole = slurp(raw);
    rawwrite::write_file(path("cut.raw"), whole.substr(0, whole.size() / 2 + 3));
    expect_error(blumeas("edges " + path("cut.raw") + " clk 0.5 rise"), "truncated");
}

// Spur of a single tone, from exact edge times through the library.
void spur_case(double fm, bool at_half) {
    const double T = 200 * kPs, fref = 250e6;
    const std::vector<double> e = pm_edges(0.3e-9, T, 800, {amp_for(-40, T)}, {fm});
    const blumeas::Tie r = blumeas::tie_fit(e, T);
    const double s1 = blumeas::spur_dbc(blumeas::pm_index(e, r.err, T, fref, blumeas::whole_cycle_edges(e.size(), T, fref)));
    const double s2 =
        blumeas::spur_dbc(blumeas::pm_index(e, r.err, T, fref / 2, blumeas::whole_cycle_edges(e.size(), T, fref / 2)));
    const double on = at_half ? s2 : s1, off = at_half ? s1 : s2;
    check(std::fabs(on + 40) < 0.1 && off < -90, "spur_dbc = " + fmt(s1) + ", spur_half_dbc = " + fmt(s2));
}
void case_spur_250() { spur_case(250e6, false); }
void case_spur_125() { spur_case(125e6, true); }

void case_spur_cli_both() {
    // both tones at once, through a raw file: -40 dBc at 250 MHz, -47 dBc at 125 MHz
    const double T = 200 * kPs;
    const std::vector<double> r = pm_edges(0.41e-9, T, 700, {amp_for(-40, T), amp_for(-47, T)}, {250e6, 125e6});
    std::vector<double> f;
    for (double x : r) f.push_back(x + T / 2);
    rawwrite::write_file(path("pm.raw"), rawwrite::render({clock_plot(r, f, 20 * kPs, 4)}, true));
    const Run o = blumeas("tie " + path("pm.raw") + " clk 0.5 200p 250meg 10n 130n");
    const double s1 = value_of(o, "spur_dbc"), s2 = value_of(o, "spur_half_dbc");
    check(std::fabs(s1 + 40) < 0.1 && std::fabs(s2 + 47) < 0.1,
          "spur_dbc = " + fmt(s1) + ", spur_half_dbc = " + fmt(s2));
}

void case_tie_pp_exact() {
    // timing error pattern (ps) on a 200 ps grid: pp = 1.5 - (-2.0) = 3.5 ps
    const std::vector<double> pat = {1.5, -0.5, 0.0, -2.0, 0.75, 0.25, -1.25, 1.0};
    std::vector<double> dt;
    for (double x : pat) dt.push_back(x * kPs);
    std::vector<double> r, f;
    const int n = 160;
    clock_times(1.07e-9, 200 * kPs, n, dt, r, f);
    rawwrite::write_file(path("tie.raw"), rawwrite::render({clock_plot(r, f, 20 * kPs, 5)}, true));
    const std::string dump = path("tie.txt");
    const Run o = blumeas("tie " + path("tie.raw") + " clk 0.5 200p 250meg 0 33n --dump " + dump);
    double mean = 0, ss = 0;
    for (int k = 0; k < n; ++k) mean += pat[k % pat.size()] / n;
    for (int k = 0; k < n; ++k) ss += std::pow(pat[k % pat.size()] - mean, 2) / n;
    const double pp = value_of(o, "tie_pp_ps"), rms = value_of(o, "tie_rms_ps"), ne = value_of(o, "edges");
    check(std::fabs(pp - 3.5) < 1e-6, "tie_pp_ps = " + fmt(pp) + ", expected 3.5");
    check(std::fabs(rms - std::sqrt(ss)) < 1e-6, "tie_rms_ps = " + fmt(rms) + ", expected " + fmt(std::sqrt(ss)));
    check(ne == n, "edges = " + fmt(ne));
    std::ifstream in(dump);
    std::string line;
    int rows = 0;
    while (std::getline(in, line))
        if (!line.empty() && line[0] != '#') ++rows;
    check(rows == n, "dump holds " + std::to_string(rows) + " rows");
}

// Phase-noise tables and their analytic integrals.
void jitter_case(const std::string& name, const std::string& table, double expect_integral) {
    rawwrite::write_file(path(name + ".pn"), table);
    const double want = std::sqrt(2 * expect_integral) / (2 * kPi * 5e9) / kPs;
    const double got = value_of(blumeas("jitter " + path(name + ".pn") + " 5e9 10k 100meg"), "jitter_ps");
    check(std::fabs(got / want - 1) < 0.01, "jitter_ps = " + fmt(got) + ", expected " + fmt(want));
}
void case_jitter_flat() {
    // -110 dBc/Hz flat, 10 kHz .. 100 MHz: 1e-11 * (1e8 - 1e4); table wider than the range
    jitter_case("flat", "# flat\n1e3 -110\n\n1e9 -110  # end\n", 1e-11 * (1e8 - 1e4));
}
void case_jitter_f2() {
    // -20 dB/decade, L(1 kHz) = -60: S = 1 / f^2, integral 1/1e4 - 1/1e8
    jitter_case("f2", "1e3 -60\n1e9 -180\n", 1e-4 - 1e-8);
}
void case_jitter_f2_then_flat() {
    // 1/f^2 from 10 kHz (-80) to 1 MHz (-120), then flat -120 to 100 MHz
    jitter_case("f2flat", "1e4 -80\n1e6 -120\n1e8 -120\n", (1e-4 - 1e-6) + 1e-12 * (1e8 - 1e6));
}
void case_jitter_f1() {
    // -10 dB/decade from -90 at 10 kHz: S = 1e-9 * 1e4 / f, integral 1e-5 ln(1e4)
    jitter_case("f1", "1e4 -90\n1e8 -130\n", 1e-5 * std::log(1e4));
}
void case_jitter_outside() {
    rawwrite::write_file(path("short.pn"), "1e5 -100\n1e8 -120\n");
    expect_error(blumeas("jitter " + path("short.pn") + " 5e9 10k 100meg"), "not inside");
}
void case_jitter_bad_line() {
    rawwrite::write_file(path("bad.pn"), "1e4 -100\n1e6 minus120\n1e8 -120\n");
    expect_error(blumeas("jitter " + path("bad.pn") + " 5e9 10k 100meg"), "unparsed");
}

void case_err_bad_header() {
    std::vector<double> r, f;
    clock_times(1e-9, 200 * kPs, 10, {}, r, f);
    std::string s = rawwrite::render({clock_plot(r, f, 20 * kPs, 6)}, true);
    const std::size_t at = s.find("No. Variables:");
    s.replace(at, 14, "No Variables");  // the colon is gone
    rawwrite::write_file(path("badhdr.raw"), s);
    expect_error(blumeas("edges " + path("badhdr.raw") + " clk 0.5 rise"), "malformed header");
    rawwrite::write_file(path("text.raw"), "time v(clk)\n0 0\n1e-12 1\n");
    expect_error(blumeas("edges " + path("text.raw") + " clk 0.5 rise"), "malformed header");
}

void case_err_truncated_binary() {
    std::vector<double> r, f;
    clock_times(1e-9, 200 * kPs, 20, {}, r, f);
    const std::string s = rawwrite::render({clock_plot(r, f, 20 * kPs, 7)}, true);
    rawwrite::write_file(path("trunc.raw"), s.substr(0, s.size() - 8 * 4 * 5 - 3));  // cut mid-point
    expect_error(blumeas("edges " + path("trunc.raw") + " clk 0.5 rise"), "truncated");
    // a run cut short before ngspice rewrote "No. Points": 0 declared, data present
    rawwrite::Plot p = clock_plot(r, f, 20 * kPs, 7);
    p.declared_points = 0;
    rawwrite::write_file(path("unfinished.raw"), rawwrite::render({p}, true));
    expect_error(blumeas("freq " + path("unfinished.raw") + " clk 0.5 0 1"), "truncated");
}

void case_err_truncated_ascii() {
    std::vector<double> r, f;
    clock_times(1e-9, 200 * kPs, 20, {}, r, f);
    const std::string s = rawwrite::render({clock_plot(r, f, 20 * kPs, 8)}, false);
    const std::size_t cut = s.rfind("\n", s.size() * 2 / 3);  // at a line end inside the data
    rawwrite::write_file(path("trunc_a.raw"), s.substr(0, cut + 1));
    expect_error(blumeas("edges " + path("trunc_a.raw") + " clk 0.5 rise"), "truncated");
}

void case_err_missing_vector() {
    std::vector<double> r, f;
    clock_times(1e-9, 200 * kPs, 10, {}, r, f);
    rawwrite::write_file(path("mv.raw"), rawwrite::render({clock_plot(r, f, 20 * kPs, 9)}, true));
    expect_error(blumeas("edges " + path("mv.raw") + " 'v(nosuch)' 0.5 rise"), "missing vector");
    expect_error(blumeas("tie " + path("mv.raw") + " nosuch 0.5 200p 250meg 0 1"), "missing vector");
}

void case_err_complex() {
    rawwrite::Plot p;
    p.plotname = "AC Analysis";
    p.flags = "complex";
    p.names = {"frequency", "v(out)"};
    p.types = {"frequency", "voltage"};
    p.data = {{1e6, 0.0, 2e6, 0.0}, {1.0, 0.0, 0.5, 0.1}};  // two complex points as four doubles
    std::string s = rawwrite::render({p}, true);
    s.replace(s.find("No. Points: 4"), 13, "No. Points: 2");
    rawwrite::write_file(path("ac.raw"), s);
    expect_error(blumeas("vectors " + path("ac.raw")), "complex");
    s.replace(s.find("AC Analysis"), 11, "Transient Analysis");
    rawwrite::write_file(path("ctran.raw"), s);
    expect_error(blumeas("edges " + path("ctran.raw") + " out 0.5 rise"), "complex");
}

void case_err_few_edges() {
    std::vector<double> r, f;
    clock_times(1e-9, 200 * kPs, 10, {}, r, f);
    rawwrite::write_file(path("few.raw"), rawwrite::render({clock_plot(r, f, 20 * kPs, 10)}, true));
    expect_error(blumeas("freq " + path("few.raw") + " clk 0.5 1n 1.3n"), "at least 3");
    // 10 edges do not make a pair of reference cycles (40 edges)
    expect_error(blumeas("tie " + path("few.raw") + " clk 0.5 200p 250meg 1n 2.5n"), "whole cycle");
    expect_error(blumeas("freq " + path("few.raw") + " clk 0.5 1x 2n"), "not a number");
}

// A window that reaches past the end of the run (a transient that stopped early) is an error, not a
// measurement of the shorter run.
void case_err_window_outside() {
    std::vector<double> r, f;
    clock_times(1e-9, 200 * kPs, 10, {}, r, f);
    rawwrite::write_file(path("short.raw"), rawwrite::render({clock_plot(r, f, 20 * kPs, 10)}, true));
    expect_error(blumeas("tie " + path("short.raw") + " clk 0.5 200p 250meg 1n 1"), "outside the run");
    expect_error(blumeas("freq " + path("short.raw") + " clk 0.5 1n 1"), "outside the run");
    expect_error(blumeas("avg " + path("short.raw") + " clk 1n 1"), "outside the run");
}

struct Case {
    const char* name;
    void (*fn)();
};

const Case kCases[] = {
    {"edges: binary raw, PWL clock, uneven steps (library)", case_binary_edges_lib},
    {"edges: binary raw after an op plot, window, V(CLK) (cli)", case_binary_edges_cli},
    {"edges: ascii raw after an op plot, sampled sine, uneven steps", case_ascii_sine_edges},
    {"freq and avg: binary raw", case_freq_and_avg},
    {"edges: ngspice PULSE deck, binary raw, op + tran", case_ngspice_pulse_edges},
    {"edges and freq: ngspice SIN deck, ascii raw, op + tran", case_ngspice_sine_ascii},
    {"error: ngspice raw cut mid-data", case_ngspice_truncated},
    {"spur: -40 dBc at fref (250 MHz)", case_spur_250},
    {"spur: -40 dBc at fref/2 (125 MHz)", case_spur_125},
    {"spur: -40 and -47 dBc together through blumeas tie", case_spur_cli_both},
    {"tie: known pattern, pp exact, rms, dump", case_tie_pp_exact},
    {"jitter: flat -110 dBc/Hz at 5 GHz", case_jitter_flat},
    {"jitter: 1/f^2", case_jitter_f2},
    {"jitter: 1/f^2 then flat", case_jitter_f2_then_flat},
    {"jitter: 1/f", case_jitter_f1},
    {"error: jitter range outside the table", case_jitter_outside},
    {"error: measurement window beyond the end of the run", case_err_window_outside},
    {"ngspice: DC sweep columns, transient span and table", case_ngspice_dc_sweep_span_table},
    {"error: jitter table with an unparsed line", case_jitter_bad_line},
    {"error: malformed raw header", case_err_bad_header},
    {"error: truncated binary raw", case_err_truncated_binary},
    {"error: truncated ascii raw", case_err_truncated_ascii},
    {"error: missing vector", case_err_missing_vector},
    {"error: complex raw", case_err_complex},
    {"error: too few edges, bad number", case_err_few_edges},
};

}  // namespace

int main(int argc, char** argv) {
    if (argc != 2) {
        std::fprintf(stderr, "usage: run_tests PATH_TO_BLUMEAS\n");
        return 2;
    }
    g_tool = std::filesystem::absolute(argv[1]).string();
    std::filesystem::create_directories("/tmp/meas-work");
    char tmpl[] = "/tmp/meas-work/test-XXXXXX";
    if (!mkdtemp(tmpl)) {
        std::fprintf(stderr, "run_tests: cannot make a work folder under /tmp/meas-work\n");
        return 2;
    }
    g_dir = tmpl;
    int passed = 0, failed = 0;
    for (const Case& c : kCases) {
        std::string why;
        try {
            c.fn();
        } catch (const std::exception& e) {
            why = e.what();
            if (why.empty()) why = "failed";
        }
        if (why.empty()) {
            ++passed;
            std::printf("PASS  %s\n", c.name);
        } else {
            ++failed;
            std::printf("FAIL  %s: %s\n", c.name, why.c_str());
        }
        std::fflush(stdout);
    }
    if (failed == 0) std::filesystem::remove_all(g_dir);
    else std::printf("work files kept in %s\n", g_dir.c_str());
    std::printf("%d passed, %d failed\n", passed, failed);
    return failed == 0 ? 0 : 1;
}
