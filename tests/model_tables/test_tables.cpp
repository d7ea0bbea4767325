// Model table unit tests
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <functional>
#include <string>
#include <utility>
#include <vector>

#include "tables.hpp"

using namespace model_tables;

namespace {

int failures = 0;

void check(bool condition, const std::string& what) {
    std::printf("%s %s\n", condition ? "pass" : "FAIL", what.c_str());
    if (!condition) ++failures;
}

void refuses(const std::function<void()>& action, const std::string& what) {
    try {
        action();
    } catch (const InputError& error) {
        std::printf("pass %s (refused: %s)\n", what.c_str(), error.what());
        return;
    }
    std::printf("FAIL %s: accepted\n", what.c_str());
    ++failures;
}

// A 20 ps input rise at 100 ps and fall a hold later, into RC steps of 0.2 V with their own time
// constants. The fall starts from the level the rise reached.
PulseRun rc_run(double vdd, double rise_tau, double fall_tau, double stop, double hold = 1e-9) {
    PulseRun run;
    run.path = "rc";
    double launch = 110e-12;
    for (double t = 0; t <= stop + 1e-15; t += 0.5e-12) {
        double up = std::min(1.0, std::max(0.0, (t - 100e-12) / 20e-12));
        double down = std::min(1.0, std::max(0.0, (t - 100e-12 - hold) / 20e-12));
        run.time.push_back(t);
        run.input.push_back(vdd * (up - down));
        double output = t > launch ? 0.2 * (1 - std::exp(-(t - launch) / rise_tau)) : 0.0;
        if (t > launch + hold) {
            double reached = 0.2 * (1 - std::exp(-hold / rise_tau));
            output = reached - 0.2 * (1 - std::exp(-(t - launch - hold) / fall_tau));
        }
        run.output.push_back(0.0015 + output);
    }
    return run;
}

std::string write_case(const std::string& name, const std::string& text) {
    std::string path = "/tmp/model_tables_unit_" + name + ".txt";
    std::ofstream(path) << text;
    return path;
}

}  // namespace

int main() {
    std::printf("test_model_tables: step responses\n");
    for (auto taus : {std::pair<double, double>{20e-12, 60e-12}, std::pair<double, double>{60e-12, 20e-12}}) {
        // RC edges whose fall is three times slower than the rise, then three times faster
        double rise_tau = taus.first, fall_tau = taus.second;
        std::string order = rise_tau < fall_tau ? " (fast rise, slow fall)" : " (slow rise, fast fall)";
        PulseRun run = rc_run(0.7, rise_tau, fall_tau, 2.2e-9);
        Launch launch = find_launch(run, 0.7);
        check(launch.rising && std::fabs(launch.time - 110e-12) < 0.01e-12, "rising launch at 110 ps" + order);
        check(std::fabs(input_width(run, 0.7) - 1e-9) < 0.01e-12, "input high for 1 ns" + order);
        auto rise = step_response(run, launch.time, 1e-12, 1000);
        auto fall = step_response(run, launch.time + 1e-9, 1e-12, 1000);
        check(std::fabs(rise[0]) < 1e-9 && std::fabs(fall[0]) < 1e-9, "both edges start at zero" + order);
        bool rise_ok = true, fall_ok = true;
        for (std::size_t k : {10, 20, 40, 100, 500, 999}) {
            double t = k * 1e-12;
            rise_ok = rise_ok && std::fabs(rise[k] - 0.2 * (1 - std::exp(-t / rise_tau))) < 2e-5;
            fall_ok = fall_ok && std::fabs(fall[k] + 0.2 * (1 - std::exp(-t / fall_tau))) < 2e-5;
        }
        check(rise_ok, "rise follows its own time constant" + order);
        check(fall_ok, "fall follows its own time constant, below the level before it" + order);
        auto late = step_response(run, launch.time + 20e-12, 1e-12, 1000);
        check(std::fabs(late[10] - (rise[30] - rise[20])) < 1e-9, "a later launch reads later" + order);
    }
    refuses([] { step_response(rc_run(0.7, 20e-12, 60e-12, 1.5e-9), 1110e-12, 1e-12, 1000); },
            "run that stops before the fall's hold");
    refuses([] { step_response(rc_run(0.7, 20e-12, 60e-12, 2.2e-9), 110e-12, 1e-12, 1); }, "a hold of one sample");
    refuses([] { input_width(rc_run(0.7, 20e-12, 60e-12, 2.2e-9, 3e-9), 0.7); }, "input that never falls");
    refuses([] {
        PulseRun run = rc_run(0.7, 20e-12, 60e-12, 2.2e-9);
        for (auto& value : run.input) value = 0.35;
        find_launch(run, 0.7);
    }, "input that starts between the rails");
    refuses([] {
        PulseRun run = rc_run(0.7, 20e-12, 60e-12, 2.2e-9);
        for (auto& value : run.input) value = 0;
        find_launch(run, 0.7);
    }, "input that never switches");
    {
        PulseRun run = rc_run(0.7, 20e-12, 60e-12, 2.2e-9);
        for (auto& value : run.input) value = 0.7 - value;
        Launch launch = find_launch(run, 0.7);
        check(!launch.rising && std::fabs(launch.time - 110e-12) < 0.01e-12, "a falling input is found as one");
    }

    std::printf("test_model_tables: superposition\n");
    {
        std::vector<double> msb = {0, 0.2, 0.1}, lsb = {0, 0.1, 0.05}, both = {0, 0.31, 0.15};
        Superposition result = superposition(msb, lsb, both);
        check(std::fabs(result.error_v - 0.01) < 1e-12 && std::fabs(result.peak_v - 0.31) < 1e-12,
              "error 10 mV on a 310 mV peak");
        check(std::fabs(result.error_at_peak_v + 0.01) < 1e-12, "sum 10 mV under the joint pulse at its peak");
        Superposition reversed = superposition(lsb, msb, both);
        check(std::fabs(reversed.error_v - 0.01) < 1e-12, "same error with the planes swapped");
    }
    refuses([] { superposition({0, 1}, {0, 1}, {0}); }, "responses of unequal length");

    std::printf("test_model_tables: DAC fill\n");
    {
        std::vector<int> codes;
        std::vector<double> volts;
        for (int code = 0; code < 511; code += 8) codes.push_back(code), volts.push_back(code * 1e-3);
        codes.push_back(511), volts.push_back(0.6);
        auto filled = fill_codes(codes, volts, 511);
        check(filled.size() == 512 && std::fabs(filled[100] - 0.1) < 1e-12, "code 100 between samples 96 and 104");
        check(std::fabs(filled[507] - (0.504 + 3 * (0.6 - 0.504) / 7)) < 1e-12, "last segment of 7 codes");
    }
    refuses([] { fill_codes({0, 16, 8, 511}, {0, 0.016, 0.008, 0.511}, 511); }, "DAC codes out of order");
    refuses([] { fill_codes({0, 8, 8, 511}, {0, 0.008, 0.008, 0.511}, 511); }, "DAC code repeated");
    refuses([] { fill_codes({0, 8, 504}, {0, 0.008, 0.504}, 511); }, "DAC sample of code 511 missing");

    std::printf("test_model_tables: trim step\n");
    check(std::fabs(trim_step(31, -1.5e-3, 33, 1.5e-3) - 1.5e-3) < 1e-12, "3 mV over two codes is 1.5 mV a code");
    check(std::fabs(centre_offset(16, -0.040, 48, 0.056, 32) - 0.008) < 1e-12, "offset at code 32 halfway along the line");
    check(std::fabs(centre_offset(16, -0.040, 48, 0.056, 16) + 0.040) < 1e-12, "offset at a measured code is its own");
    check(std::fabs(sample_sigma({0.002, 0.006, 0.010}) - 0.004) < 1e-12, "sigma of three seeds with n - 1");
    check(std::fabs(sample_sigma({0.010, 0.006, 0.002}) - 0.004) < 1e-12, "same sigma in the other order");
    refuses([] { sample_sigma({0.002}); }, "a sigma of one seed");
    {
        // 250 ps periods with one 2 ps long, 120 ps high
        std::vector<double> rises = {1000e-12, 1250e-12, 1502e-12, 1752e-12, 2002e-12}, falls;
        for (double rise : rises) falls.push_back(rise + 120e-12);
        ClockFigures figures = clock_figures(rises, falls);
        check(std::fabs(figures.duty_error + 5.25e-12) < 1e-16, "duty error of a 120 ps high time on 250.5 ps periods");
        check(std::fabs(figures.period_jitter - 2e-12) < 1e-16, "period jitter from the long period");
        refuses([&] { clock_figures(falls, rises); }, "falls taken as rises");
        refuses([&] { clock_figures({1e-9, 1.25e-9}, {1.1e-9, 1.35e-9}); }, "two rises only");
    }
    refuses([] { trim_step(31, 1.5e-3, 33, -1.5e-3); }, "trip point falling with the code");
    refuses([] { trim_step(33, -1.5e-3, 31, 1.5e-3); }, "codes given high first");

    std::printf("test_model_tables: supply jitter\n");
    {
        // 100 ps/V on the rise of the first stage, 150 ps/V on the rise of the second, falling with supply
        StageDelays first{10e-12, 12e-12, 10e-12, 11e-12};
        StageDelays second{20e-12, 17e-12, 20e-12, 19.5e-12};
        check(std::fabs(supply_sensitivity(first, 0.01) - 100e-12) < 1e-20, "rise of 2 ps over 20 mV");
        check(std::fabs(supply_sensitivity(second, 0.01) - 150e-12) < 1e-20, "a delay falling with supply counts by size");
        check(std::fabs(supply_jitter({first, second}, 0.01, 0.002) - 0.5e-12) < 1e-20, "two stages added linearly");
        check(std::fabs(supply_jitter({second, first}, 0.01, 0.002) - 0.5e-12) < 1e-20, "the same in the other order");
        StageDelays swapped{first.fall_low, first.fall_high, first.rise_low, first.rise_high};
        check(std::fabs(supply_sensitivity(swapped, 0.01) - 100e-12) < 1e-20, "the larger edge wins when it is the fall");
        check(std::fabs(supply_jitter({first}, 0.02, 0.002) - 0.1e-12) < 1e-20, "a step twice as large halves it");
        refuses([&] { supply_jitter({}, 0.01, 0.002); }, "no stages");
        refuses([&] { supply_jitter({first}, 0, 0.002); }, "a zero supply step");
        refuses([&] { supply_jitter({first}, 0.01, 0); }, "no supply noise");
        refuses([&] { supply_jitter({{10e-12, -1, 10e-12, 11e-12}}, 0.01, 0.002); }, "a negative delay");
    }

    std::printf("test_model_tables: receive delay\n");
    {
        std::vector<int> codes;
        std::vector<double> delays;
        for (int code = 0; code < 32; ++code) codes.push_back(code), delays.push_back(300e-12 + code * 4e-12);
        auto stretched = stretch_delays(codes, delays, 64);
        check(stretched.size() == 64 && std::fabs(stretched[0] - 300e-12) < 1e-18 &&
                  std::fabs(stretched[63] - 424e-12) < 1e-18,
              "32 codes stretched onto 64 keep both ends");
        check(std::fabs(stretched[21] - (300e-12 + 21 * 31.0 / 63 * 4e-12)) < 1e-18, "code 21 interpolated");
        refuses([&] {
            auto bent = delays;
            bent[10] = bent[9];
            stretch_delays(codes, bent, 64);
        }, "delay that stops rising");
        refuses([&] {
            auto skipped = codes;
            skipped[5] = 6;
            stretch_delays(skipped, delays, 64);
        }, "code out of sequence");
    }

    std::printf("test_model_tables: levels\n");
    {
        LevelRow neutral{8, 8, {0.0, 0.115, 0.231, 0.347}};
        LevelRow low_weight{0, 8, {0.0, 0.110, 0.236, 0.347}};
        check_levels({neutral, low_weight});
        check(true, "neutral and one trim row accepted");
        refuses([&] {
            LevelRow swapped = neutral;
            std::swap(swapped.level[1], swapped.level[2]);
            check_levels({swapped});
        }, "levels 1 and 2 swapped");
        refuses([&] { check_levels({low_weight}); }, "row with both at 8 missing");
        refuses([&] { check_levels({neutral, neutral}); }, "row given twice");
        refuses([&] { check_levels({neutral, LevelRow{0, 0, {0, 0.1, 0.2, 0.3}}}); }, "both fields away from 8");
    }

    std::printf("test_model_tables: table reader\n");
    {
        Table table = read_table(write_case("good", "# note\n time v(a) v(b)\n0 1 2\n1e-12 3 4\n"), 3);
        check(table.rows.size() == 2 && table.names[1] == "v(a)" && table.rows[1][2] == 4, "wrdata table read");
    }
    refuses([] { read_table(write_case("garbled", "time a b\n0 1 2\n1e-12 x 4\n"), 3); }, "garbled number");
    refuses([] { read_table(write_case("noheader", "0 1 2\n1e-12 3 4\n"), 3); }, "no header line");
    refuses([] { read_table(write_case("short", "time a b\n0 1 2\n1e-12 3\n"), 3); }, "short row");
    refuses([] { read_table(write_case("empty", ""), 3); }, "empty file");
    refuses([] { read_table("/nonexistent/model_tables_run.txt", 3); }, "missing file");
    refuses([] { read_table(write_case("nan", "time a b\n0 1 2\n1e-12 nan 4\n"), 3); }, "not a number");
    refuses([] { pulse_run(read_table(write_case("backwards", "time a b\n0 0 0\n2e-12 0 0\n1e-12 0 0\n3e-12 0 0\n"), 3)); },
            "time running backwards");

    if (failures) {
        std::printf("test_model_tables: %d failed\n", failures);
        return 1;
    }
    std::printf("test_model_tables: all passed\n");
    return 0;
}
