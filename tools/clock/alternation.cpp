// Replica spacing and mux output alternation

#include "alternation.hpp"
#include "clock_input.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <map>
#include <string>
#include <vector>

namespace {

const std::vector<std::string> edge_keys = {"mux_rise_s", "mux_fall_s", "ck0_rise_s", "ck180_rise_s", "ck90_fall_s", "ck270_fall_s"};

// Return the spacing from each early edge to the next late edge less one clock period, worst magnitude kept with its sign.
double worst_spacing(const std::vector<double>& early, const std::vector<double>& late, double clock_period,
                     const std::string& what) {
    bool found = false;
    double worst = 0;
    for (double start : early) {
        auto next = std::upper_bound(late.begin(), late.end(), start);
        if (next == late.end()) continue;
        double deviation = *next - start - clock_period;
        if (std::fabs(deviation) > clock_period / 4)
            throw std::runtime_error(what + " spacing is " + std::to_string(deviation * 1e12) +
                                     " ps from one clock period, phases swapped or an edge missing");
        if (!found || std::fabs(deviation) > std::fabs(worst)) worst = deviation;
        found = true;
    }
    if (!found) throw std::runtime_error(what + " has no later edge to pair with");
    return worst;
}

// Return half the largest change between consecutive periods of one edge.
double alternation(const std::vector<double>& edges, double clock_period, const std::string& what) {
    if (edges.size() < 3) throw std::runtime_error(what + " needs at least 3 edges, has " + std::to_string(edges.size()));
    std::vector<double> periods;
    for (size_t k = 1; k < edges.size(); ++k) {
        double period = edges[k] - edges[k - 1];
        if (std::fabs(period - clock_period) > clock_period / 4)
            throw std::runtime_error(what + " period " + std::to_string(k) + " is " + std::to_string(period * 1e12) +
                                     " ps, an edge is missing or extra");
        periods.push_back(period);
    }
    std::printf("%s periods:", what.c_str());
    for (double period : periods) std::printf(" %.3f", period * 1e12);
    std::printf(" ps\n");
    return gorva::period_alternation(edges);
}

}  // namespace

int main(int argc, char** argv) {
    if (argc != 2) {
        std::fprintf(stderr, "usage: clock_alternation EDGES\n");
        return 2;
    }

    try {
        // read the clock period once and every edge list in time order
        double clock_period = 0;
        bool have_period = false;
        std::map<std::string, std::vector<double>> edges;
        for (const auto& entry : clock_input::read_entries(argv[1])) {
            const double value = clock_input::number(entry);
            if (entry.key == "clock_period_s") {
                if (have_period) throw std::runtime_error("clock_period_s given twice");
                clock_period = value;
                have_period = true;
                continue;
            }
            if (std::find(edge_keys.begin(), edge_keys.end(), entry.key) == edge_keys.end())
                throw std::runtime_error("line " + std::to_string(entry.line) + ": unknown key '" + entry.key + "'");
            auto& list = edges[entry.key];
            if (!list.empty() && value <= list.back())
                throw std::runtime_error("line " + std::to_string(entry.line) + ": " + entry.key + " is not after the one before");
            list.push_back(value);
        }
        if (!have_period) throw std::runtime_error("clock_period_s is missing");
        if (clock_period <= 0) throw std::runtime_error("clock_period_s must be positive");
        for (const auto& key : edge_keys)
            if (edges[key].empty()) throw std::runtime_error(key + " is missing");

        // measure the replica pins and the mux output
        const double spacing_rise = worst_spacing(edges["ck0_rise_s"], edges["ck180_rise_s"], clock_period, "ck0 to ck180 rise");
        const double spacing_fall = worst_spacing(edges["ck90_fall_s"], edges["ck270_fall_s"], clock_period, "ck90 to ck270 fall");
        const double rise = alternation(edges["mux_rise_s"], clock_period, "mux rise");
        const double fall = alternation(edges["mux_fall_s"], clock_period, "mux fall");

        std::printf("replica_spacing_0_180_ps = %.4f\n", spacing_rise * 1e12);
        std::printf("replica_spacing_90_270_ps = %.4f\n", spacing_fall * 1e12);
        std::printf("mux_alternation_ps = %.4f\n", std::max(rise, fall) * 1e12);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "clock_alternation: %s\n", error.what());
        return 1;
    }
    return 0;
}
