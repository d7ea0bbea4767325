// Mux output edge jitter

#include "clock_input.hpp"

#include <cmath>
#include <cstdio>
#include <map>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

namespace {

// Edges closer than this to a slot boundary cannot be given a slot safely
const double boundary_guard = 0.08;

const int minimum_edges = 2;

struct Group {
    std::vector<double> offsets;
};

}  // namespace

int main(int argc, char** argv) {
    if (argc != 2) {
        std::fprintf(stderr, "usage: clock_mux_edges EDGES\n");
        return 2;
    }

    try {
        // read the slot timing and the edges
        double unit = 0, reference = 0;
        bool have_unit = false, have_reference = false;
        std::vector<std::pair<int, double>> edges;
        for (const auto& entry : clock_input::read_entries(argv[1])) {
            const double value = clock_input::number(entry);
            if (entry.key == "unit_interval_s") {
                if (have_unit) throw std::runtime_error("unit_interval_s given twice");
                if (value <= 0) throw std::runtime_error("unit_interval_s must be positive");
                unit = value;
                have_unit = true;
            } else if (entry.key == "slot0_open_s") {
                if (have_reference) throw std::runtime_error("slot0_open_s given twice");
                reference = value;
                have_reference = true;
            } else if (entry.key == "rise_s" || entry.key == "fall_s") {
                edges.emplace_back(entry.key == "rise_s" ? 1 : 0, value);
            } else {
                throw std::runtime_error("line " + std::to_string(entry.line) + ": unknown key '" + entry.key + "'");
            }
        }
        if (!have_unit) throw std::runtime_error("unit_interval_s is missing");
        if (!have_reference) throw std::runtime_error("slot0_open_s is missing");
        if (edges.empty()) throw std::runtime_error("no edges");

        // give every edge its slot and its offset from the slot's opening
        std::map<std::pair<int, int>, Group> groups;
        for (const auto& [rising, time] : edges) {
            const double position = (time - reference) / unit;
            const double whole = std::floor(position);
            const double fraction = position - whole;
            if (fraction < boundary_guard || fraction > 1 - boundary_guard)
                throw std::runtime_error("edge at " + std::to_string(time * 1e12) + " ps is " +
                                         std::to_string(fraction * unit * 1e12) +
                                         " ps into its slot, too near a boundary to tell the slot");
            const int slot = static_cast<int>(whole - 4 * std::floor(whole / 4));
            groups[{slot, rising}].offsets.push_back(fraction * unit);
        }

        if (groups.size() != 8)
            throw std::runtime_error("edges found in " + std::to_string(groups.size()) +
                                     " of the 8 slots and directions, the pattern is too short");

        // take the rms about the mean of each slot and direction
        double worst = -1;
        std::string worst_name, report;
        for (const auto& [key, group] : groups) {
            const std::string name = "slot " + std::to_string(key.first) + (key.second ? " rise" : " fall");
            const auto count = group.offsets.size();
            if (count < static_cast<size_t>(minimum_edges))
                throw std::runtime_error(name + " has " + std::to_string(count) + " edge, " +
                                         std::to_string(minimum_edges) + " needed");
            double mean = 0;
            for (double offset : group.offsets) mean += offset;
            mean /= count;
            double square = 0;
            for (double offset : group.offsets) square += (offset - mean) * (offset - mean);
            const double rms = std::sqrt(square / count);
            char line[160];
            std::snprintf(line, sizeof line, "clock_mux_edges: %s, %zu edges, mean %.3f ps after the opening, rms %.3f ps\n",
                          name.c_str(), count, mean * 1e12, rms * 1e12);
            report += line;
            if (rms > worst) {
                worst = rms;
                worst_name = name;
            }
        }
        std::printf("%s", report.c_str());
        std::printf("clock_mux_edges: worst is %s\n", worst_name.c_str());
        std::printf("mux_edge_jitter_ps = %.3f\n", worst * 1e12);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "clock_mux_edges: %s\n", error.what());
        return 1;
    }
    return 0;
}
