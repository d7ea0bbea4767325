// Quadrature and duty error at the mux clock pins

#include "clock_input.hpp"

#include <algorithm>
#include <array>
#include <cmath>
#include <cstdio>
#include <map>
#include <string>

namespace {

const std::array<std::string, 4> phases = {"ck0", "ck90", "ck180", "ck270"};

}  // namespace

int main(int argc, char** argv) {
    if (argc != 2) {
        std::fprintf(stderr, "usage: clock_quadrature EDGES\n");
        return 2;
    }

    try {
        // read the period and one rise and one fall per phase
        std::map<std::string, double> values;
        for (const auto& entry : clock_input::read_entries(argv[1])) {
            bool known = entry.key == "period_s";
            for (const auto& phase : phases)
                known = known || entry.key == phase + "_rise_s" || entry.key == phase + "_fall_s";
            if (!known) throw std::runtime_error("line " + std::to_string(entry.line) + ": unknown key '" + entry.key + "'");
            if (values.count(entry.key)) throw std::runtime_error(entry.key + " given twice");
            values[entry.key] = clock_input::number(entry);
        }
        auto get = [&](const std::string& key) {
            auto found = values.find(key);
            if (found == values.end()) throw std::runtime_error(key + " is missing");
            return found->second;
        };
        const double period = get("period_s");
        if (period <= 0) throw std::runtime_error("period_s must be positive");
        const double quarter = period / 4;

        // Move every edge by whole periods to where quadrature expects it, counted from the rise of ck0.
        // An edge that still lands more than an eighth of a period away means swapped or missing phases.
        const double origin = get("ck0_rise_s");
        auto place = [&](double time, double expected, const std::string& what) {
            double moved = time + std::round((expected - time) / period) * period;
            if (std::fabs(moved - expected) > period / 8)
                throw std::runtime_error(what + " is " + std::to_string((moved - expected) * 1e12) +
                                         " ps from its quadrature position");
            return moved;
        };
        std::array<double, 4> rise{}, fall{};
        for (int k = 0; k < 4; ++k) {
            rise[k] = place(get(phases[k] + "_rise_s"), origin + k * quarter, phases[k] + " rise");
            fall[k] = place(get(phases[k] + "_fall_s"), origin + k * quarter + period / 2, phases[k] + " fall");
        }

        // Slot i opens on the rise of phase i and the slot before it closes on the fall of phase i-2.
        std::array<std::array<double, 2>, 5> boundary{};
        for (int i = 0; i < 4; ++i)
            boundary[i] = {rise[i], place(fall[(i + 2) % 4], origin + i * quarter, phases[(i + 2) % 4] + " fall")};
        boundary[4] = {boundary[0][0] + period, boundary[0][1] + period};

        // take the worst pairing between consecutive boundaries
        double quadrature = 0;
        for (int i = 0; i < 4; ++i)
            for (double from : boundary[i])
                for (double to : boundary[i + 1]) quadrature = std::max(quadrature, std::fabs(to - from - quarter));

        // take the worst high time
        double duty = 0;
        for (int k = 0; k < 4; ++k) duty = std::max(duty, std::fabs(fall[k] - rise[k] - period / 2));

        for (int i = 0; i < 4; ++i)
            std::printf("boundary %d: %s rise %.3f ps, %s fall %.3f ps\n", i, phases[i].c_str(), (boundary[i][0] - origin) * 1e12,
                        phases[(i + 2) % 4].c_str(), (boundary[i][1] - origin) * 1e12);
        std::printf("quadrature_nominal_ps = %.4f\n", quadrature * 1e12);
        std::printf("duty_error_ps = %.4f\n", duty * 1e12);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "clock_quadrature: %s\n", error.what());
        return 1;
    }
    return 0;
}
