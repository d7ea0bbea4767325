// Block-run tables
#pragma once

#include <array>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace gorva {

struct TableError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct PulseTable {
    double step = 0;
    std::vector<double> msb, lsb, post, xtalk;
};

struct LevelRow {
    int weight_code = 0;
    int pull_code = 0;
    std::array<double, 4> level{};
};

struct SlicerRow {
    double threshold = 0;
    double trim_step = 0;
    double offset_sigma = 0;
};

struct LinkTables {
    PulseTable pulse;
    std::vector<LevelRow> levels;
    std::vector<double> dac;
    std::vector<SlicerRow> slicer;
    std::vector<double> rx_delay;
    double rj = 0;
    double dj = 0;
    double supply_rms = 0;
    std::array<double, 16> skew{};

    // the four levels at one trim code, the fields taken as independent
    std::array<double, 4> levels_at(int level_trim) const;
    double dac_volts(int code) const;
    double trim_step(double threshold) const;
    double offset_sigma(double threshold) const;
    double delay(int code) const { return rx_delay.at(code & 63); }
};

// Numeric rows of a whitespace table after its header line of names
std::vector<std::vector<double>> read_columns(const std::string& path,
                                              const std::vector<std::string>& names);
std::map<std::string, double> read_settings(const std::string& path);

LinkTables read_tables(const std::string& directory);

}  // namespace gorva
