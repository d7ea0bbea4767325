// Sizing equations
#pragma once

#include <string>

namespace gorva {

// Threshold mismatch of one fin, 25 mV over the square root of the fin count.
constexpr double sigma_vt_mv = 25.0;

struct Rounded {
    int value;
    double raw;
    std::string rule;
};

Rounded round_up(double raw);
Rounded round_nearest(double raw);
Rounded round_down(double raw);

// Stage ratio from alpha (ln alpha - 1) = gamma.
double alpha_from_gamma(double gamma);

// Self-loading ratio from the unloaded and the fanout-of-four delay.
double gamma_from_delays(double unloaded_ps, double fo4_ps);

// Raw stage count ln(load / input) / ln(alpha).
double stage_count(double load, double input, double alpha);

// Input-referred offset sigma of a pair of equal devices.
double pair_offset_mv(double nfin);

// Fins of each pair device for an offset sigma at most the target.
double pair_fins_for_offset(double sigma_mv);

// Edge shift of an offset against the slew at the crossing.
double edge_shift_ps(double offset_mv, double slew_mv_per_ps);

std::string number(double value, int digits = 3);

}
