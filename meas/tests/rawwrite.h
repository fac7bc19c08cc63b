// rawwrite.h -- writes small ngspice-style raw files for the tests, in the layout
// ngspice 45 uses: text header, then "Binary:" (doubles, point-major) or "Values:".
#pragma once

#include <cstdio>
#include <stdexcept>
#include <string>
#include <vector>

namespace rawwrite {

struct Plot {
    std::string plotname = "Transient Analysis";
    std::string flags = "real";
    std::vector<std::string> names;         // first is "time" for a transient
    std::vector<std::string> types;
    std::vector<std::vector<double>> data;  // data[vector][point]
    long declared_points = -1;              // "No. Points"; -1 writes the true count
};

inline std::string header(const Plot& p, bool binary) {
    const std::size_t n = p.data.empty() ? 0 : p.data[0].size();
    const long declared = p.declared_points < 0 ? static_cast<long>(n) : p.declared_points;
    std::string h = "Title: meas test\nDate: Thu Jan  1 00:00:00  1970\nCommand: meas tests\n";
    h += "Plotname: " + p.plotname + "\nFlags: " + p.flags + "\n";
    h += "No. Variables: " + std::to_string(p.names.size()) + "\n";
    h += "No. Points: " + std::to_string(declared) + "       \n";
    h += "Variables:\n";
    for (std::size_t i = 0; i < p.names.size(); ++i)
        h += "\t" + std::to_string(i) + "\t" + p.names[i] + "\t" + p.types[i] + "\n";
    h += binary ? "Binary:\n" : "Values:\n";
    return h;
}

inline std::string body_binary(const Plot& p) {
    const std::size_t n = p.data.empty() ? 0 : p.data[0].size();
    std::string b;
    b.reserve(n * p.data.size() * 8);
    for (std::size_t k = 0; k < n; ++k)
        for (const auto& v : p.data) b.append(reinterpret_cast<const char*>(&v[k]), 8);
    return b;
}

inline std::string body_ascii(const Plot& p) {
    const std::size_t n = p.data.empty() ? 0 : p.data[0].size();
    std::string b;
    char buf[64];
    for (std::size_t k = 0; k < n; ++k) {
        b += std::to_string(k);
        for (std::size_t v = 0; v < p.data.size(); ++v) {
            std::snprintf(buf, sizeof buf, "%s%.15e\n", v == 0 ? "\t" : "\t", p.data[v][k]);
            b += buf;
        }
    }
    return b;
}

inline std::string render(const std::vector<Plot>& plots, bool binary) {
    std::string s;
    for (const Plot& p : plots) s += header(p, binary) + (binary ? body_binary(p) : body_ascii(p));
    return s;
}

inline void write_file(const std::string& path, const std::string& bytes) {
    FILE* f = std::fopen(path.c_str(), "wb");
    if (!f) throw std::runtime_error("cannot write " + path);
    std::fwrite(bytes.data(), 1, bytes.size(), f);
    std::fclose(f);
}

}  // namespace rawwrite
