// Model table unit tests
#include <cmath>
#include <cstdio>
#include <fstream>
#include <functional>
#include <string>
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

// A 20 ps input edge from 100 ps and a triangle at the output peaking 300 ps after the launch
PulseRun triangle_run(double vdd, bool falling, double stop) {
    PulseRun run;
    run.path = "triangle";
    for (double t = 0; t <= stop + 1e-15; t += 0.5e-12) {
        double ramp = std::min(1.0, std::max(0.0, (t - 100e-12) / 20e-12));
        run.time.push_back(t);
        run.input.push_back(vdd * (falling ? 1 - ramp : ramp));
        double x = t - 110e-12;
        double shape = x <= 100e-12 ? 0 : x <= 300e-12 ? (x - 100e-12) / 200e-12 : x <= 500e-12 ? (500e-12 - x) / 200e-12 : 0;
        run.output.push_back(0.0015 + 0.2 * shape);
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
    std::printf("test_model_tables: pulse alignment\n");
    {
        PulseRun run = triangle_run(0.7, false, 2.5e-9);
        Launch launch = find_launch(run, 0.7);
        check(launch.rising && std::fabs(launch.time - 110e-12) < 0.01e-12, "rising launch at 110 ps");
        auto response = pulse_response(run, find_launch(run, 0.7).time, 1e-12, 2001);
        check(std::fabs(response[0]) < 1e-9, "no response at the launch, baseline removed");
        check(std::fabs(response[300] - 0.2) < 1e-4, "peak of 0.2 V 300 ps after the launch");
        check(std::fabs(response[200] - 0.1) < 1e-4, "half the peak 200 ps after the launch");
        check(std::fabs(response[2000]) < 1e-9, "settled 2 ns after the launch");
        auto late = pulse_response(run, 120e-12, 1e-12, 2001);
        check(std::fabs(late[290] - 0.2) < 1e-4, "a later launch moves the peak earlier in the table");
    }
    {
        // a mux start-up glitch at 40 ps and a settling step on both runs, the pulse on one only
        PulseRun quiet, run = triangle_run(0.7, false, 2.5e-9);
        quiet.path = "quiet";
        for (std::size_t i = 0; i < run.time.size(); ++i) {
            double t = run.time[i];
            double glitch = t > 40e-12 && t < 60e-12 ? 0.7 : 0.0;
            double settling = 0.05 * (1 - std::exp(-t / 400e-12));
            quiet.time.push_back(t);
            quiet.input.push_back(glitch);
            quiet.output.push_back(0.0015 + settling);
            run.input[i] += glitch;
            run.output[i] += settling;
        }
        PulseRun clean = less_quiet(run, quiet);
        Launch launch = find_launch(clean, 0.7);
        check(launch.rising && std::fabs(launch.time - 110e-12) < 0.01e-12, "launch found past the glitch");
        auto response = pulse_response(clean, launch.time, 1e-12, 2001);
        check(std::fabs(response[300] - 0.2) < 1e-4 && std::fabs(response[2000]) < 1e-9,
              "the quiet run's settling drops out");
        check(find_launch(run, 0.7).time < 100e-12, "without the quiet run the glitch is taken as the launch");
        quiet.time.resize(100);
        refuses([&] { less_quiet(run, quiet); }, "a quiet run shorter than the pulse run");
    }
    {
        PulseRun run = triangle_run(0.7, true, 2.5e-9);
        Launch launch = find_launch(run, 0.7);
        check(!launch.rising && std::fabs(launch.time - 110e-12) < 0.01e-12, "falling launch at 110 ps");
        auto response = pulse_response(run, find_launch(run, 0.7).time, 1e-12, 2001);
        check(std::fabs(response[300] - 0.2) < 1e-4, "falling launch gives the same peak");
    }
    {
        // a 125 ps input pulse, 20 ps edges at 100 ps and 225 ps
        PulseRun run = triangle_run(0.7, false, 2.5e-9);
        for (std::size_t i = 0; i < run.time.size(); ++i)
            if (run.time[i] > 225e-12) run.input[i] = 0.7 * std::max(0.0, 1 - (run.time[i] - 225e-12) / 20e-12);
        check(std::fabs(input_width(run, 0.7) - 125e-12) < 0.01e-12, "input pulse 125 ps wide");
    }
    refuses([] { input_width(triangle_run(0.7, false, 2.5e-9), 0.7); }, "input that never returns");
    refuses([] { pulse_response(triangle_run(0.7, false, 1.5e-9), 110e-12, 1e-12, 2001); }, "run shorter than the span");
    refuses([] {
        PulseRun run = triangle_run(0.7, false, 2.5e-9);
        for (auto& value : run.input) value = 0.35;
        find_launch(run, 0.7);
    }, "input that starts between the rails");
    refuses([] {
        PulseRun run = triangle_run(0.7, false, 2.5e-9);
        for (auto& value : run.input) value = 0;
        find_launch(run, 0.7);
    }, "input that never switches");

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
