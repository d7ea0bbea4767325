// Clock period alternation
#include "alternation.hpp"
#include "lane_common.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <iostream>

namespace {

const char* const usage =
    "usage: lane_alternation --table FILE --column NAME --vdd V --from SECONDS [--to SECONDS]\n"
    "                        [--name FIGURE]\n";

// Half the largest difference between consecutive periods of one edge
double alternation(const std::vector<double>& edges, const std::string& which) {
    if (edges.size() < 3)
        throw lane::InputError("fewer than three " + which + " edges in the window");
    return gorva::period_alternation(edges);
}

std::vector<double> inside(const std::vector<double>& edges, double from, double to) {
    std::vector<double> kept;
    for (double edge : edges)
        if (edge >= from && edge <= to) kept.push_back(edge);
    return kept;
}

}  // namespace

int main(int argc, char** argv) {
    try {
        auto options = lane::parse_options(argc, argv, {"table", "column", "vdd", "from", "to", "name"});
        lane::Table table = lane::read_table(options.text("table"));
        const auto& t = table.time();
        const auto& clock = table.column(options.text("column"));
        double vdd = options.number("vdd");
        double from = options.number("from");
        double to = options.number("to", t.back());
        std::string name = options.has("name") ? options.text("name") : "alternation_ps";
        if (!(vdd > 0.3 && vdd < 1.0)) throw lane::InputError("--vdd out of range");
        if (!(to > from)) throw lane::InputError("--to must follow --from");

        // time both edges at half the supply
        std::vector<double> inverted(clock.size());
        for (std::size_t i = 0; i < clock.size(); ++i) inverted[i] = -clock[i];
        auto rises = inside(lane::rising_crossings(t, clock, vdd / 2), from, to);
        auto falls = inside(lane::rising_crossings(t, inverted, -vdd / 2), from, to);

        double rise = alternation(rises, "rising");
        double fall = alternation(falls, "falling");
        std::printf("%s_rise = %.3f\n", name.c_str(), rise * 1e12);
        std::printf("%s_fall = %.3f\n", name.c_str(), fall * 1e12);
        std::printf("%s = %.3f\n", name.c_str(), std::max(rise, fall) * 1e12);
        return 0;
    } catch (const std::exception& error) {
        std::cerr << "lane_alternation: " << error.what() << "\n" << usage;
        return 2;
    }
}
