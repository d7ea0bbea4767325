// Model table post-processing
#pragma once

#include <stdexcept>
#include <string>
#include <vector>

namespace model_tables {

struct InputError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// A numeric table with named columns, as ngspice wrdata writes it
struct Table {
    std::vector<std::string> names;
    std::vector<std::vector<double>> rows;
    std::string path;

    std::size_t column(const std::string& name) const;
};

Table read_table(const std::string& path, std::size_t columns);

// One pulse run: time, the driving input and the slicer input
struct PulseRun {
    std::vector<double> time;
    std::vector<double> input;
    std::vector<double> output;
    std::string path;
};

PulseRun pulse_run(const Table& table);

struct Launch {
    double time = 0;
    bool rising = true;
};

// First crossing of vdd/2 on the input, which must start at a rail
Launch find_launch(const PulseRun& run, double vdd);

// Time from the launch to the input's return through vdd/2
double input_width(const PulseRun& run, double vdd);

// Step response from one launch: the output less its level at the launch, sampled every step
std::vector<double> step_response(const PulseRun& run, double launch, double step, std::size_t count);

struct Superposition {
    double error_v = 0;
    double peak_v = 0;
    double error_at_peak_v = 0;
};

Superposition superposition(const std::vector<double>& first, const std::vector<double>& second,
                            const std::vector<double>& together);

// Every code of 0 to last from a sampled subset, linear in between
std::vector<double> fill_codes(const std::vector<int>& codes, const std::vector<double>& volts, int last);

// Trim step per code from two trip offsets, positive when a higher code raises the trip point
double trim_step(int low_code, double low_offset, int high_code, double high_offset);

// Trip offset at the middle trim code, on the line through the two measured codes
double centre_offset(int low_code, double low_offset, int high_code, double high_offset, int centre);

// Sample standard deviation, n - 1 in the denominator
double sample_sigma(const std::vector<double>& values);

// Duty error and period jitter of a clock from its edges at mid-swing
struct ClockFigures {
    double period = 0;
    double high = 0;
    double duty_error = 0;
    double period_jitter = 0;
};

ClockFigures clock_figures(const std::vector<double>& rises, const std::vector<double>& falls);

// Delay against code, stretched onto count codes when the source has fewer
std::vector<double> stretch_delays(const std::vector<int>& codes, const std::vector<double>& delays,
                                   std::size_t count);

// Delays of one clock stage with the supply a step below and above nominal
struct StageDelays {
    double rise_low = 0;
    double rise_high = 0;
    double fall_low = 0;
    double fall_high = 0;
};

// Delay change per volt of one stage, the larger of its two edges
double supply_sensitivity(const StageDelays& stage, double step);

// Supply jitter of a clock path, every stage's sensitivity times the supply noise, added linearly
double supply_jitter(const std::vector<StageDelays>& stages, double step, double rms);

struct LevelRow {
    int weight_code = 8;
    int pull_code = 8;
    double level[4] = {0, 0, 0, 0};
};

void check_levels(const std::vector<LevelRow>& rows);

}  // namespace model_tables
