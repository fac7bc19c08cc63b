// jitter.cpp -- see jitter.h.
#include "jitter.h"

#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace blumeas {

namespace {
const double kPi = 3.14159265358979323846;

// Integral of s1 * (f / f1)^a from fa to fb (f1 <= fa < fb), a power law.
// With u = a + 1: s1 f1 (fa/f1)^u (exp(u ln(fb/fa)) - 1) / u, or s1 f1 ln(fb/fa) at u = 0.
double power_law_integral(double f1, double s1, double a, double fa, double fb) {
    const double u = a + 1.0;
    const double span = std::log(fb / fa);
    if (u == 0.0) return s1 * f1 * span;
    return s1 * f1 * std::exp(u * std::log(fa / f1)) * std::expm1(u * span) / u;
}
}  // namespace

std::vector<PnPoint> read_pn_table(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error(path + ": cannot open phase-noise table");
    std::vector<PnPoint> t;
    std::string line;
    int line_no = 0;
    while (std::getline(in, line)) {
        ++line_no;
        const std::size_t hash = line.find('#');
        if (hash != std::string::npos) line.erase(hash);
        std::istringstream ls(line);
        std::string a, b, extra;
        if (!(ls >> a)) continue;  // blank or comment
        char* end = nullptr;
        PnPoint p{};
        bool ok = static_cast<bool>(ls >> b) && !(ls >> extra);
        if (ok) {
            p.f_hz = std::strtod(a.c_str(), &end);
            ok = *end == '\0';
        }
        if (ok) {
            p.l_dbc_hz = std::strtod(b.c_str(), &end);
            ok = *end == '\0';
        }
        if (!ok || !std::isfinite(p.f_hz) || !std::isfinite(p.l_dbc_hz))
            throw std::runtime_error(path + ": unparsed line " + std::to_string(line_no) + ": \"" + line + "\"");
        if (!(p.f_hz > 0.0))
            throw std::runtime_error(path + ": offset must be positive at line " + std::to_string(line_no));
        if (!t.empty() && !(p.f_hz > t.back().f_hz))
            throw std::runtime_error(path + ": offsets must increase (line " + std::to_string(line_no) + ")");
        t.push_back(p);
    }
    if (t.size() < 2) throw std::runtime_error(path + ": phase-noise table needs at least 2 points");
    return t;
}

double integrate_pn(const std::vector<PnPoint>& table, double f1, double f2) {
    if (table.size() < 2) throw std::runtime_error("phase-noise table needs at least 2 points");
    if (!(f1 > 0.0) || !(f1 < f2)) throw std::runtime_error("integration needs 0 < F1 < F2");
    if (f1 < table.front().f_hz || f2 > table.back().f_hz)
        throw std::runtime_error("integration range " + std::to_string(f1) + " .. " + std::to_string(f2) +
                                 " Hz is not inside the table's " + std::to_string(table.front().f_hz) + " .. " +
                                 std::to_string(table.back().f_hz) + " Hz");
    double total = 0.0;
    for (std::size_t i = 0; i + 1 < table.size(); ++i) {
        const double fl = table[i].f_hz, fh = table[i + 1].f_hz;
        const double fa = std::fmax(fl, f1), fb = std::fmin(fh, f2);
        if (!(fa < fb)) continue;
        // L(f) = L_i + slope * log10(f / f_i): S(f) = S_i (f / f_i)^a with a = slope / 10.
        const double slope = (table[i + 1].l_dbc_hz - table[i].l_dbc_hz) / std::log10(fh / fl);
        const double s1 = std::pow(10.0, table[i].l_dbc_hz / 10.0);
        total += power_law_integral(fl, s1, slope / 10.0, fa, fb);
    }
    return total;
}

double jitter_rms(const std::vector<PnPoint>& table, double fcarrier, double f1, double f2) {
    if (!(fcarrier > 0.0)) throw std::runtime_error("FCARRIER must be positive");
    return std::sqrt(2.0 * integrate_pn(table, f1, f2)) / (2.0 * kPi * fcarrier);
}

}  // namespace blumeas
