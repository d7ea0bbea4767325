// Eye and bathtub at the slicer input
#pragma once

#include "analog_lane.hpp"
#include "lane_common.hpp"

#include <array>
#include <map>
#include <string>
#include <vector>

namespace gorva {

struct EyeFigures {
    std::array<double, 3> height{};
    std::array<double, 3> width{};
    double smallest_height = 0;
    double smallest_width = 0;
    double centre_delay = 0;
    int symbols = 0;
};

// Slicer input at every table step, with no clock jitter, for symbols launched one UI apart
std::vector<double> slicer_waveform(const LinkTables& tables, const LaneCodes& codes,
                                    const std::vector<Symbol>& symbols);

// Eye of the waveform through the lane bench's own measurement (tools/lane/eye.cpp).
// Sample m is taken at times[m] + delay; the delay is swept over delay_min to delay_max.
EyeFigures lane_bench_eye(const std::vector<double>& wave, double step, double start,
                          const std::vector<double>& times, const std::vector<int>& levels,
                          double from, double to, double delay_min, double delay_max);

// Eye of a lane's symbol stream, the first symbols left out while the ISI fills
EyeFigures symbol_eye(const LinkTables& tables, const LaneCodes& codes,
                      const std::vector<Symbol>& symbols);

// Eye over the lane bench's sent symbols (tools/lane/stimulus.cpp), with its two data neighbours.
// A window bound given as NaN is taken from the pulse length and the end of the list.
EyeFigures sent_list_eye(const LinkTables& tables, const LaneCodes& codes, const lane::SentList& sent,
                         int neighbour_seed_a, int neighbour_seed_b, double from, double to);

// Post-tap code with the highest smallest eye over a PRBS7 run with crosstalk, the lower code on a tie
int choose_post_tap(const LinkTables& tables, int level_trim, std::vector<double>* heights = nullptr);

// The smaller figure of two, so a lane figure is the worst of its lanes
EyeFigures worse_eye(const EyeFigures& a, const EyeFigures& b);

struct Bathtub {
    std::vector<double> offset_ui;
    std::vector<double> ber;
    double margin_ui = 0;
};

// Dual-Dirac bathtub: eye width without clock jitter, closed by the sampling clock's deterministic
// jitter (two Diracs dj apart) and Gaussian random jitter
Bathtub bathtub(double width_ui, double rj_ui, double dj_ui, double target_ber);

double q_function(double x);

}  // namespace gorva
