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

// Counts m * count * weight over the driver_slice instances of the level and m * units over its
// driver_trim instances.
double unit_segments(const std::string& level_path, const std::string& slice_path,
                     const std::string& level_name);

// Static levels at one pair of trim codes, symbols 0 to 3.
struct LevelPoint {
    int weight_code;
    int pull_code;
    double volts[4];
    double supply_amps[4];
};

const int neutral_code = 8;

// Lines "weight pull symbol volts amps". Every code pair must hold all four symbols once.
std::vector<LevelPoint> read_level_points(const std::string& path);
const LevelPoint& find_point(const std::vector<LevelPoint>& points, int weight_code, int pull_code);

// The model's table: every code of each field with the other at 8.
void write_level_table(const std::vector<LevelPoint>& points, const std::string& path);

struct TrimCode {
    int weight_code;
    int pull_code;
};

// The model prints "level_trim = N", N = 16 * pull + weight.
TrimCode read_level_trim(const std::string& path);

struct MergedComparison {
    double level_error;
    double deemphasis_full_db;
    double deemphasis_merged_db;
    double clock_wave_error;
    double clock_edge_error;
};

// Levels of both data drivers at trim code 8, waveform lines "time full merged clock_full
// clock_merged".
MergedComparison compare_merged(const LevelPoint& full, const LevelPoint& merged, const std::string& wave_path,
                                double start_time, double unit_interval);

}  // namespace driver
