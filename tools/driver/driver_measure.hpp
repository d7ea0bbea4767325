// Driver bench measurements
#pragma once

#include <string>
#include <vector>

namespace driver {

struct Sample {
    double time;
    double value;
};

struct Swing {
    double transition;
    double steady;
    double deemphasis_db;
    double edge_time;
};

struct CodeSweep {
    double min_db;
    double max_db;
    double step_db;
    int reversals;
};

struct StaticLevel {
    double volts;
    double supply_amps;
};

std::vector<Sample> read_waveform(const std::string& path);
std::vector<StaticLevel> read_levels(const std::string& path);

// The pattern starts at start_time with two symbols of level 0, two of level 3 and two of
// level 0, and the post tap sees it one symbol later.
Swing measure_deemphasis(const std::vector<Sample>& wave, double start_time,
                         double unit_interval);

CodeSweep summarize(const std::vector<double>& deemphasis_by_code);

double level_mismatch(const std::vector<double>& levels);

double unit_segments(const std::string& level_path, const std::string& slice_path,
                     const std::string& level_name);

}  // namespace driver
