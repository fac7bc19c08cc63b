// rawfile.cpp -- see rawfile.h for the format.
#include "rawfile.h"

#include <cctype>
#include <cmath>
#include <cstdlib>
#include <cstring>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace blumeas {

namespace {

std::string lower(std::string s) {
    for (char& c : s) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return s;
}

std::string trim(const std::string& s) {
    std::size_t a = 0, b = s.size();
    while (a < b && std::isspace(static_cast<unsigned char>(s[a]))) ++a;
    while (b > a && std::isspace(static_cast<unsigned char>(s[b - 1]))) --b;
    return s.substr(a, b - a);
}

[[noreturn]] void fail(const std::string& path, const std::string& what) {
    throw std::runtime_error(path + ": " + what);
}

// Parses a whole non-negative integer; false when the text is anything else.
bool parse_count(const std::string& text, std::size_t& out) {
    std::string s = trim(text);
    if (s.empty()) return false;
    for (char c : s)
        if (!std::isdigit(static_cast<unsigned char>(c))) return false;
    out = static_cast<std::size_t>(std::strtoull(s.c_str(), nullptr, 10));
    return true;
}

// The file read whole, with a cursor that hands out lines and tokens.
struct Cursor {
    const std::string& path;
    const std::string& buf;
    std::size_t pos = 0;
    std::size_t line_no = 1;

    bool at_end() const { return pos >= buf.size(); }

    std::string next_line() {
        std::size_t e = buf.find('\n', pos);
        std::string line;
        if (e == std::string::npos) {
            line = buf.substr(pos);
            pos = buf.size();
        } else {
            line = buf.substr(pos, e - pos);
            pos = e + 1;
        }
        ++line_no;
        if (!line.empty() && line.back() == '\r') line.pop_back();
        return line;
    }

    void skip_space() {
        while (pos < buf.size() && std::isspace(static_cast<unsigned char>(buf[pos]))) {
            if (buf[pos] == '\n') ++line_no;
            ++pos;
        }
    }

    bool starts_with(const char* s) const { return buf.compare(pos, std::strlen(s), s) == 0; }

    // Next whitespace-separated token; empty at end of file.
    std::string next_token() {
        skip_space();
        std::size_t a = pos;
        while (pos < buf.size() && !std::isspace(static_cast<unsigned char>(buf[pos]))) ++pos;
        return buf.substr(a, pos - a);
    }
};

// Reads one plot's header, up to and including the "Binary:" or "Values:" line.
// Returns true for binary data.
bool read_header(Cursor& c, Plot& p, std::size_t plot_index) {
    const std::string where = "plot " + std::to_string(plot_index + 1);
    bool have_nvars = false, have_npoints = false, have_flags = false, have_plotname = false;
    std::size_t nvars = 0;
    bool first = true;
    while (true) {
        if (c.at_end())
            fail(c.path, "malformed header (" + where + "): the file ends before \"Binary:\" or \"Values:\"");
        const std::size_t line_no = c.line_no;
        std::string line = c.next_line();
        if (trim(line).empty()) {
            if (first) continue;  // blank lines between plots
            fail(c.path, "malformed header (" + where + "): blank line " + std::to_string(line_no));
        }
        std::size_t colon = line.find(':');
        if (colon == std::string::npos)
            fail(c.path, "malformed header (" + where + ", line " + std::to_string(line_no) +
                             "): expected \"Key: value\", got \"" + line.substr(0, 60) + "\"");
        std::string key = lower(trim(line.substr(0, colon)));
        std::string value = trim(line.substr(colon + 1));
        if (first && key != "title")
            fail(c.path, "malformed header: not an ngspice raw file (line " + std::to_string(line_no) +
                             " is \"" + line.substr(0, 60) + "\", expected \"Title: ...\")");
        first = false;
        if (key == "title") {
            p.title = value;
        } else if (key == "plotname") {
            p.plotname = value;
            have_plotname = true;
        } else if (key == "flags") {
            p.flags = value;
            have_flags = true;
            std::istringstream fs(lower(value));
            std::string f;
            bool known = false;
            while (fs >> f) {
                if (f == "complex") { p.complex_data = true; known = true; }
                else if (f == "real") known = true;
            }
            if (!known)
                fail(c.path, "malformed header (" + where + "): flags \"" + value + "\" name neither real nor complex");
        } else if (key == "no. variables") {
            if (!parse_count(value, nvars) || nvars == 0)
                fail(c.path, "malformed header (" + where + "): bad \"No. Variables: " + value + "\"");
            have_nvars = true;
        } else if (key == "no. points") {
            if (!parse_count(value, p.npoints))
                fail(c.path, "malformed header (" + where + "): bad \"No. Points: " + value + "\"");
            have_npoints = true;
        } else if (key == "variables") {
            if (!have_nvars)
                fail(c.path, "malformed header (" + where + "): \"Variables:\" before \"No. Variables:\"");
            for (std::size_t i = 0; i < nvars; ++i) {
                std::string vline;
                if (i == 0 && !value.empty()) {
                    vline = value;  // spice3 style: first vector on the same line
                } else {
                    if (c.at_end())
                        fail(c.path, "malformed header (" + where + "): the file ends inside the vector list");
                    vline = c.next_line();
                }
                std::istringstream vs(vline);
                std::string idx, name, type;
                std::size_t k = 0;
                if (!(vs >> idx >> name >> type) || !parse_count(idx, k) || k != i)
                    fail(c.path, "malformed header (" + where + "): vector line " + std::to_string(i) +
                                     " is \"" + vline.substr(0, 60) + "\"");
                p.names.push_back(name);
                p.types.push_back(type);
            }
        } else if (key == "binary" || key == "values") {
            if (!have_plotname || !have_flags || !have_nvars || !have_npoints || p.names.size() != nvars)
                fail(c.path, "malformed header (" + where +
                                 "): data begins before Plotname, Flags, No. Variables, No. Points and Variables are all given");
            return key == "binary";
        }
        // Other keys (Date, Command, Option, Dimensions) carry nothing needed here.
    }
}

void read_binary(Cursor& c, Plot& p, std::size_t plot_index) {
    const std::size_t nv = p.names.size();
    const std::size_t width = p.complex_data ? 16 : 8;
    const std::size_t need = p.npoints * nv * width;
    const std::size_t have = c.buf.size() - c.pos;
    if (have < need)
        fail(c.path, "truncated: plot " + std::to_string(plot_index + 1) + " (" + p.plotname + ") declares " +
                         std::to_string(p.npoints) + " points (" + std::to_string(need) + " bytes) but only " +
                         std::to_string(have) + " bytes of data are present");
    if (!p.complex_data) {
        p.data.assign(nv, std::vector<double>(p.npoints));
        const char* src = c.buf.data() + c.pos;
        for (std::size_t k = 0; k < p.npoints; ++k)
            for (std::size_t v = 0; v < nv; ++v) {
                double x;
                std::memcpy(&x, src + (k * nv + v) * 8, 8);
                p.data[v][k] = x;
            }
    }
    c.pos += need;
    // What follows must be the next plot or nothing; ngspice killed mid-run leaves
    // "No. Points: 0" (or a stale count) with its data after it.
    if (!c.at_end() && !c.starts_with("Title:"))
        fail(c.path, "truncated: plot " + std::to_string(plot_index + 1) + " (" + p.plotname + ") declares " +
                         std::to_string(p.npoints) + " points but " + std::to_string(c.buf.size() - c.pos) +
                         " more bytes follow its data (a run cut short before it rewrote the header)");
}

void read_ascii(Cursor& c, Plot& p, std::size_t plot_index) {
    if (p.complex_data)
        fail(c.path, "plot " + std::to_string(plot_index + 1) + " (" + p.plotname +
                         ") holds complex data; only real data is read");
    const std::size_t nv = p.names.size();
    p.data.assign(nv, std::vector<double>(p.npoints));
    for (std::size_t k = 0; k < p.npoints; ++k) {
        c.skip_space();
        if (c.at_end() || c.starts_with("Title:"))
            fail(c.path, "truncated: plot " + std::to_string(plot_index + 1) + " (" + p.plotname + ") declares " +
                             std::to_string(p.npoints) + " points but holds " + std::to_string(k));
        std::string idx = c.next_token();
        std::size_t n = 0;
        if (!parse_count(idx, n) || n != k)
            fail(c.path, "unparsed data at line " + std::to_string(c.line_no) + ": expected point index " +
                             std::to_string(k) + ", got \"" + idx.substr(0, 40) + "\"");
        for (std::size_t v = 0; v < nv; ++v) {
            std::string tok = c.next_token();
            if (tok.empty())
                fail(c.path, "truncated: plot " + std::to_string(plot_index + 1) + " (" + p.plotname +
                                 ") ends inside point " + std::to_string(k));
            char* end = nullptr;
            double x = std::strtod(tok.c_str(), &end);
            if (end == tok.c_str() || *end != '\0')
                fail(c.path, "unparsed value \"" + tok.substr(0, 40) + "\" at line " + std::to_string(c.line_no));
            p.data[v][k] = x;
        }
    }
    c.skip_space();
    if (!c.at_end() && !c.starts_with("Title:"))
        fail(c.path, "truncated: plot " + std::to_string(plot_index + 1) + " (" + p.plotname + ") declares " +
                         std::to_string(p.npoints) + " points but more data follows them (a run cut short)");
}

// Canonical form of a vector name: lower case, v(x) -> x, i(x) -> x#branch.
std::string canonical(const std::string& name) {
    std::string s = lower(trim(name));
    if (s.size() > 3 && s.back() == ')' && s[1] == '(') {
        if (s[0] == 'v') return s.substr(2, s.size() - 3);
        if (s[0] == 'i') return s.substr(2, s.size() - 3) + "#branch";
    }
    return s;
}

}  // namespace

std::vector<Plot> read_raw_plots(const std::string& path) {
    std::ifstream in(path, std::ios::binary);
    if (!in) throw std::runtime_error(path + ": cannot open raw file");
    std::ostringstream ss;
    ss << in.rdbuf();
    const std::string buf = ss.str();
    if (buf.empty()) throw std::runtime_error(path + ": empty raw file");

    Cursor c{path, buf};
    std::vector<Plot> plots;
    while (true) {
        c.skip_space();
        if (c.at_end()) break;
        Plot p;
        bool binary = read_header(c, p, plots.size());
        if (binary) read_binary(c, p, plots.size());
        else read_ascii(c, p, plots.size());
        plots.push_back(std::move(p));
    }
    if (plots.empty()) throw std::runtime_error(path + ": no plot in raw file");
    return plots;
}

Plot read_transient(const std::string& path) {
    std::vector<Plot> plots = read_raw_plots(path);
    for (std::size_t i = plots.size(); i-- > 0;) {
        if (lower(plots[i].plotname).rfind("transient", 0) != 0) continue;
        Plot& p = plots[i];
        if (p.complex_data)
            throw std::runtime_error(path + ": transient plot holds complex data; only real data is read");
        if (lower(p.types[0]) != "time")
            throw std::runtime_error(path + ": transient plot's first vector is \"" + p.names[0] + "\", not time");
        return std::move(p);
    }
    std::string names;
    bool any_complex = false;
    for (const Plot& p : plots) {
        names += (names.empty() ? "\"" : ", \"") + p.plotname + "\"";
        any_complex = any_complex || p.complex_data;
    }
    throw std::runtime_error(path + ": no transient plot in raw file (plots: " + names + ")" +
                             (any_complex ? "; complex data is not read" : ""));
}

std::size_t find_vector(const Plot& plot, const std::string& name) {
    const std::string want = lower(trim(name));
    for (std::size_t i = 0; i < plot.names.size(); ++i)
        if (lower(plot.names[i]) == want) return i;
    const std::string cw = canonical(name);
    std::size_t found = plot.names.size();
    for (std::size_t i = 0; i < plot.names.size(); ++i) {
        if (canonical(plot.names[i]) != cw) continue;
        if (found != plot.names.size())
            throw std::runtime_error("vector \"" + name + "\" is ambiguous: \"" + plot.names[found] + "\" and \"" +
                                     plot.names[i] + "\"");
        found = i;
    }
    if (found == plot.names.size())
        throw std::runtime_error("missing vector \"" + name + "\" in plot \"" + plot.plotname + "\"");
    return found;
}

const std::vector<double>& time_vector(const Plot& plot) {
    const std::vector<double>& t = plot.data.at(0);
    for (std::size_t k = 0; k < t.size(); ++k) {
        if (!std::isfinite(t[k])) throw std::runtime_error("time is not finite at point " + std::to_string(k));
        if (k > 0 && t[k] < t[k - 1])
            throw std::runtime_error("time decreases at point " + std::to_string(k));
    }
    return t;
}

const std::vector<double>& checked_vector(const Plot& plot, const std::string& name) {
    const std::size_t i = find_vector(plot, name);
    const std::vector<double>& y = plot.data[i];
    for (std::size_t k = 0; k < y.size(); ++k)
        if (!std::isfinite(y[k]))
            throw std::runtime_error("vector \"" + plot.names[i] + "\" is not finite at point " + std::to_string(k));
    return y;
}

}  // namespace blumeas
