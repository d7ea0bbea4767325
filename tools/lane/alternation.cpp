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
    "                        [--name FIGURE] [--true-name FIGURE]\n";

void check_count(const std::vector<double>& edges, const std::string& which) {
    if (edges.size() < 3) throw lane::InputError("fewer than three " + which + " edges in the window");
}

void print_figure(const std::string& name, double rise, double fall) {
    std::printf("%s_rise = %.3f\n", name.c_str(), rise * 1e12);
    std::printf("%s_fall = %.3f\n", name.c_str(), fall * 1e12);
    std::printf("%s = %.3f\n", name.c_str(), std::max(rise, fall) * 1e12);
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
        auto options = lane::parse_options(argc, argv, {"table", "column", "vdd", "from", "to", "name", "true-name"});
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

        check_count(rises, "rising");
        check_count(falls, "falling");
        print_figure(name, gorva::period_alternation(rises), gorva::period_alternation(falls));

        // true alternation, mean even period less mean odd period
        if (options.has("true-name"))
            print_figure(options.text("true-name"), gorva::mean_period_alternation(rises),
                         gorva::mean_period_alternation(falls));
        return 0;
    } catch (const std::exception& error) {
        std::cerr << "lane_alternation: " << error.what() << "\n" << usage;
        return 2;
    }
}
