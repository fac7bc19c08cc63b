// CSV reading shared by the block tables and the noise tables: a file, one header line, comma-separated
// fields; any missing file, wrong header, short row or non-finite number throws with file and line.
#pragma once
#include <string>
#include <utility>
#include <vector>

namespace blu::csv {

[[noreturn]] void fail(const std::string& file, int line, const std::string& what);
std::string trim(const std::string& s);
std::vector<std::string> split(const std::string& s);
double number(const std::string& file, int line, const std::string& text);
// rows (line number, fields) of a CSV file whose header must equal `header` exactly
std::vector<std::pair<int, std::vector<std::string>>> read_csv(const std::string& path, const std::string& header);

}  // namespace blu::csv
