// Lane measurement library
#pragma once

#include <cstdint>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace lane {

struct InputError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// Waveform table with one header line of names and one column per name
struct Table {
    std::vector<std::string> names;
    std::vector<std::vector<double>> columns;

    const std::vector<double>& column(const std::string& name) const;
    const std::vector<double>& time() const { return columns.at(0); }
    std::size_t rows() const { return columns.empty() ? 0 : columns[0].size(); }
};

Table read_table(const std::string& path);

double interpolate(const std::vector<double>& t, const std::vector<double>& v, double x);
std::vector<double> rising_crossings(const std::vector<double>& t, const std::vector<double>& v,
                                     double level);

// PAM4 symbols and Gray code
int gray_of_level(int level);
int level_of_gray(int gray);
inline int msb_of_level(int level) { return (level >> 1) & 1; }
inline int lsb_of_level(int level) { return level & 1; }

class Prbs {
public:
    Prbs(int order, std::uint32_t seed);
    int next_bit();
    int next_symbol();

private:
    int order_;
    int tap_;
    std::uint32_t state_;
};

struct SentList {
    double ui = 0;
    std::vector<double> times;
    std::vector<int> levels;
};

SentList read_sent(const std::string& path);

// Piecewise-linear source points for a sequence of values held for one period each
struct PwlPoint {
    double time;
    double value;
};

std::vector<PwlPoint> pwl_points(const std::vector<double>& values, double first_change,
                                 double period, double edge);

// Command line
struct Options {
    std::map<std::string, std::vector<std::string>> values;

    bool has(const std::string& key) const { return values.count(key) != 0; }
    std::string text(const std::string& key) const;
    double number(const std::string& key) const;
    double number(const std::string& key, double fallback) const;
    const std::vector<std::string>& all(const std::string& key) const;
};

Options parse_options(int argc, char** argv, const std::vector<std::string>& known);
double parse_number(const std::string& text, const std::string& what);

}  // namespace lane
