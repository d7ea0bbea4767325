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

// Slicer-input step responses of one input, each less the level before its edge
struct EdgeResponse {
    std::vector<double> rise, fall;
};

struct EdgeTable {
    double step = 0;
    EdgeResponse msb, lsb, post, xtalk;
    std::size_t size() const { return msb.rise.size(); }
};

struct LevelRow {
    int weight_code = 0;
    int pull_code = 0;
    std::array<double, 4> level{};
};

struct SlicerRow {
    double threshold = 0;
    double trim_step = 0;
    double offset = 0;
    double offset_sigma = 0;
};

// One measured jitter term as jitter.txt names it
struct JitterTerm {
    std::string name;
    double value = 0;
};

struct LinkTables {
    EdgeTable edges;
    std::vector<LevelRow> levels;
    std::vector<double> dac;
    std::vector<SlicerRow> slicer;
    std::vector<double> rx_delay;
    std::array<double, 16> skew{};

    // sampling clock jitter from the measured terms
    double rj = 0;
    double dj = 0;
    double alternation = 0;
    double supply_rms = 0;
    bool random_terms = false;
    bool rx_random_included = false;
    std::vector<JitterTerm> jitter_terms;

    // the four levels at one trim code, the fields taken as independent
    std::array<double, 4> levels_at(int level_trim) const;
    double dac_volts(int code) const;
    double trim_step(double threshold) const;
    double systematic_offset(double threshold) const;
    double offset_sigma(double threshold) const;
    int phase_codes() const { return static_cast<int>(rx_delay.size()); }
    double delay(int code) const { return rx_delay.at(code); }
};

// Numeric rows of a whitespace table after its header line of names
std::vector<std::vector<double>> read_columns(const std::string& path,
                                              const std::vector<std::string>& names);
std::map<std::string, double> read_settings(const std::string& path);

LinkTables read_tables(const std::string& directory);

// Receive delay table: every code from 0, a power of two of them, rising
std::vector<double> read_rx_delay(const std::string& path);

// Sampling clock terms of jitter.txt into rj, dj and alternation
void read_jitter(const std::string& path, LinkTables& tables);

}  // namespace gorva
