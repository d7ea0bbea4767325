// Lane energy per bit
#include "lane_common.hpp"

#include <cstdio>
#include <iostream>

namespace {

const char* const usage =
    "usage: lane_energy --table FILE --vdd V --from SECONDS --to SECONDS --bitrate BPS\n"
    "                   --group NAME=WEIGHT...\n";

// Average of a waveform over a window, by the trapezoid rule
double average(const std::vector<double>& t, const std::vector<double>& v, double from, double to) {
    double area = 0;
    double last_time = from, last_value = lane::interpolate(t, v, from);
    for (std::size_t i = 0; i < t.size(); ++i) {
        if (t[i] <= from) continue;
        if (t[i] >= to) break;
        area += 0.5 * (v[i] + last_value) * (t[i] - last_time);
        last_time = t[i];
        last_value = v[i];
    }
    area += 0.5 * (lane::interpolate(t, v, to) + last_value) * (to - last_time);
    return area / (to - from);
}

}  // namespace

int main(int argc, char** argv) {
    try {
        auto options =
            lane::parse_options(argc, argv, {"table", "vdd", "from", "to", "bitrate", "group"});
        lane::Table table = lane::read_table(options.text("table"));
        double vdd = options.number("vdd");
        double from = options.number("from");
        double to = options.number("to");
        double bitrate = options.number("bitrate");
        if (!(vdd > 0.3 && vdd < 1.0)) throw lane::InputError("--vdd out of range");
        if (!(to > from) || from < table.time().front() || to > table.time().back())
            throw lane::InputError("the window is not inside the waveform");
        if (!(bitrate > 0)) throw lane::InputError("--bitrate must be positive");
        if (options.all("group").empty()) throw lane::InputError("no --group given");

        // average each group's supply current
        double total = 0;
        for (const auto& group : options.all("group")) {
            auto split = group.find('=');
            if (split == std::string::npos || split == 0)
                throw lane::InputError("--group must be NAME=WEIGHT");
            std::string name = group.substr(0, split);
            double weight = lane::parse_number(group.substr(split + 1), "--group " + name);
            if (weight < 0 || weight > 1) throw lane::InputError("--group weight must be 0 to 1");

            double power = vdd * average(table.time(), table.column("i_" + name), from, to);
            if (power < 0)
                throw lane::InputError("group " + name + " returns power to its supply");
            std::printf("power_%s_mw = %.4f\n", name.c_str(), power * 1e3);
            total += weight * power;
        }

        std::printf("power_counted_mw = %.4f\n", total * 1e3);
        std::printf("energy_pj_per_bit = %.4f\n", total / bitrate * 1e12);
        return 0;
    } catch (const std::exception& error) {
        std::cerr << "lane_energy: " << error.what() << "\n" << usage;
        return 2;
    }
}
