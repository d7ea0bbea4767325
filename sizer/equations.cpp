// Sizing equations

#include "equations.hpp"

#include <cmath>
#include <cstdio>
#include <stdexcept>

namespace gorva {

namespace {

void check_finite(double raw, const char* what)
{
    if (!std::isfinite(raw) || raw < 0)
        throw std::runtime_error(std::string(what) + ": bad value " + number(raw));
}

}

Rounded round_up(double raw)
{
    check_finite(raw, "round up");
    // Forgive the last bits of a division that lands on an integer.
    int value = static_cast<int>(std::ceil(raw - 1e-9));
    return {value < 1 ? 1 : value, raw, "round up"};
}

Rounded round_nearest(double raw)
{
    check_finite(raw, "round nearest");
    int value = static_cast<int>(std::floor(raw + 0.5));
    return {value < 1 ? 1 : value, raw, "nearest"};
}

Rounded round_down(double raw)
{
    check_finite(raw, "round down");
    int value = static_cast<int>(std::floor(raw + 1e-9));
    if (value < 1)
        throw std::runtime_error("round down of " + number(raw) + " leaves no fin");
    return {value, raw, "round down"};
}

double alpha_from_gamma(double gamma)
{
    if (!(gamma >= 0) || !std::isfinite(gamma))
        throw std::runtime_error("alpha: gamma must be zero or more, got " + number(gamma));

    // bisect, the left side rises with alpha above 1
    double low = std::exp(1.0), high = 1e4;
    for (int i = 0; i < 200; ++i) {
        double middle = 0.5 * (low + high);
        if (middle * (std::log(middle) - 1) < gamma)
            low = middle;
        else
            high = middle;
    }
    return 0.5 * (low + high);
}

double gamma_from_delays(double unloaded_ps, double fo4_ps)
{
    if (!(unloaded_ps > 0) || !(fo4_ps > unloaded_ps))
        throw std::runtime_error("gamma: need 0 < unloaded < FO4 delay, got " + number(unloaded_ps)
                                 + " and " + number(fo4_ps) + " ps");
    return 4 * unloaded_ps / (fo4_ps - unloaded_ps);
}

double stage_count(double load, double input, double alpha)
{
    if (!(load > 0) || !(input > 0) || !(alpha > 1))
        throw std::runtime_error("stage count: bad load, input or alpha");
    return std::log(load / input) / std::log(alpha);
}

double pair_offset_mv(double nfin)
{
    if (!(nfin > 0))
        throw std::runtime_error("pair offset: fin count must be positive");
    return std::sqrt(2.0) * sigma_vt_mv / std::sqrt(nfin);
}

double pair_fins_for_offset(double sigma_mv)
{
    if (!(sigma_mv > 0))
        throw std::runtime_error("pair fins: offset target must be positive");
    double ratio = sigma_vt_mv / sigma_mv;
    return 2 * ratio * ratio;
}

double edge_shift_ps(double offset_mv, double slew_mv_per_ps)
{
    if (!(slew_mv_per_ps > 0))
        throw std::runtime_error("edge shift: slew must be positive");
    return offset_mv / slew_mv_per_ps;
}

std::string number(double value, int digits)
{
    char text[64];
    if (std::fabs(value) >= 1000 && std::fabs(value) < 1e7)
        std::snprintf(text, sizeof text, "%.0f", value);
    else
        std::snprintf(text, sizeof text, "%.*g", digits, value);
    return text;
}

}
