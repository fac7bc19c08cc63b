// CSV reading shared by the block tables and the noise tables (csv.h).
#include "csv.h"

#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace blu::csv {

[[noreturn]] void fail(const std::string& file, int line, const std::string& what) {
    std::ostringstream s;
    s << file;
    if (line > 0) s << ":" << line;
    s << ": " << what;
    throw std::runtime_error(s.str());
}

std::string trim(const std::string& s) {
    size_t a = s.find_first_not_of(" \t\r");
    size_t b = s.find_last_not_of(" \t\r");
    return a == std::string::npos ? "" : s.substr(a, b - a + 1);
}

std::vector<std::string> split(const std::string& s) {
    std::vector<std::string> f;
    std::string cur;
    std::istringstream in(s);
    while (std::getline(in, cur, ',')) f.push_back(trim(cur));
    if (!s.empty() && s.back() == ',') f.push_back("");
    return f;
}

double number(const std::string& file, int line, const std::string& text) {
    if (text.empty()) fail(file, line, "empty field");
    errno = 0;
    char* end = nullptr;
    double v = std::strtod(text.c_str(), &end);
    if (errno != 0 || end == text.c_str() || *end != '\0' || !std::isfinite(v))
        fail(file, line, "not a finite number: '" + text + "'");
    return v;
}

std::vector<std::pair<int, std::vector<std::string>>> read_csv(const std::string& path,
                                                             const std::string& header) {
    std::ifstream in(path);
    if (!in) fail(path, 0, "missing or unreadable table");
    std::string line;
    int n = 0;
    bool got_header = false;
    std::vector<std::pair<int, std::vector<std::string>>> rows;
    size_t ncol = split(header).size();
    while (std::getline(in, line)) {
        ++n;
        std::string t = trim(line);
        if (t.empty()) continue;
        if (!got_header) {
            if (t != header) fail(path, n, "header must be '" + header + "', got '" + t + "'");
            got_header = true;
            continue;
        }
        auto f = split(t);
        if (f.size() != ncol) fail(path, n, "expected " + std::to_string(ncol) + " fields");
        rows.emplace_back(n, f);
    }
    if (!got_header) fail(path, 0, "empty table");
    if (rows.empty()) fail(path, 0, "no data lines");
    return rows;
}

}  // namespace blu::csv
