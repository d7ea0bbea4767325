// Slicer trim measurement

#pragma once

#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace slicer {

struct TrimError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// a bisected trip point, as offsets from the threshold in mV
struct Trip {
    std::string threshold;
    int code = 0;
    double low_mv = 0;
    double high_mv = 0;

    double mv() const { return (low_mv + high_mv) / 2; }
};

struct Carry {
    std::string threshold;
    int from = 0;
    double step_mv = 0;
};

struct TrimFigures {
    std::vector<Carry> carries;
    int reversals = 0;
    double carry_step_min_mv = 0;
    double step_max_mv = 0;
    double range_down_mv = 0;
    double range_up_mv = 0;
    double range_mv = 0;
};

const int codes = 64;
const int centre = 32;

std::vector<Trip> read_trips(const std::string& path);
TrimFigures summarize(const std::vector<Trip>& trips);

}  // namespace slicer
