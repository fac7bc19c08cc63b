// rawfile.h -- reader for ngspice raw files (binary or ascii, real data).
//
// A raw file holds one or more plots. Each plot is a text header
//   Title:, Date:, Command:, Plotname:, Flags:, No. Variables:, No. Points:,
//   Variables: (one line per vector: index name type)
// followed by "Binary:" (doubles, point-major) or "Values:" (ascii, one point
// after another: the point index, then one value per vector).
// Every fault (bad header, complex data, a run cut short) is thrown as
// std::runtime_error with a message that names it; nothing is guessed.
#pragma once

#include <cstddef>
#include <string>
#include <vector>

namespace blumeas {

struct Plot {
    std::string title;
    std::string plotname;
    std::string flags;
    bool complex_data = false;
    std::size_t npoints = 0;
    std::vector<std::string> names;           // as written, e.g. "v(out)", "i(vdd)"
    std::vector<std::string> types;           // "time", "voltage", "current", ...
    std::vector<std::vector<double>> data;    // data[vector][point]; empty when complex
};

// Every plot of the file, in file order.
std::vector<Plot> read_raw_plots(const std::string& path);

// The last transient plot of the file, whose first vector is time (real data only).
Plot read_transient(const std::string& path);

// Index of a vector, matched case-insensitively and with or without the
// v( ) wrapper; i(x) and x#branch name the same current. Throws when missing.
std::size_t find_vector(const Plot& plot, const std::string& name);

// The time vector (first vector, type time), checked to be finite and non-decreasing.
const std::vector<double>& time_vector(const Plot& plot);

// A named vector, checked to be finite.
const std::vector<double>& checked_vector(const Plot& plot, const std::string& name);

}  // namespace blumeas
