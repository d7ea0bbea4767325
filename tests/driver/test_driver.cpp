// Driver measurement tests

#include <cmath>
#include <cstdio>
#include <functional>
#include <string>
#include <vector>

#include "driver_measure.hpp"

namespace {

int failures = 0;
std::string cases = "tests/cases/";

void check(bool condition, const std::string& name) {
    std::printf("%s %s\n", condition ? "pass" : "FAIL", name.c_str());
    if (!condition)
        ++failures;
}

void check_near(double value, double expected, double tolerance, const std::string& name) {
    bool close = std::fabs(value - expected) <= tolerance;
    std::printf("%s %s: %.5f, expected %.5f\n", close ? "pass" : "FAIL", name.c_str(), value, expected);
    if (!close)
        ++failures;
}

void check_throws(const std::function<void()>& action, const std::string& name) {
    bool threw = false;
    try {
        action();
    } catch (const std::exception& error) {
        threw = true;
        std::printf("pass %s (%s)\n", name.c_str(), error.what());
    }
    if (!threw) {
        std::printf("FAIL %s: no error\n", name.c_str());
        ++failures;
    }
}

const double start = 200e-12;
const double unit_interval = 125e-12;

}  // namespace

int main(int argc, char** argv) {
    if (argc > 1)
        cases = std::string(argv[1]) + "/";

    // de-emphasis of a known waveform
    std::printf("de-emphasis\n");
    driver::Swing swing = driver::measure_deemphasis(driver::read_waveform(cases + "driver_wave_known.txt"), start, unit_interval);
    check_near(swing.transition, 0.35, 1e-6, "transition swing");
    check_near(swing.steady, 0.25, 1e-6, "steady swing");
    check_near(swing.deemphasis_db, 20 * std::log10(1.4), 1e-3, "known de-emphasis 2.923 dB");
    check_near(swing.edge_time * 1e12, (start + 2 * unit_interval) * 1e12 + 30 + 20 * 0.125 / 0.3, 0.5, "edge where the first rise crosses the mid level, ps");
    check_throws([] { driver::measure_deemphasis(driver::read_waveform(cases + "driver_wave_inverted.txt"), start, unit_interval); },
                 "inverted waveform fails");
    check_throws([] { driver::measure_deemphasis(driver::read_waveform(cases + "driver_wave_late.txt"), start, unit_interval); },
                 "waveform two symbols late fails");
    check_throws([] { driver::read_waveform(cases + "driver_wave_garbled.txt"); }, "garbled waveform fails");
    check_throws([] { driver::measure_deemphasis(driver::read_waveform(cases + "driver_wave_short.txt"), start, unit_interval); },
                 "short waveform fails");
    check_throws([] { driver::read_waveform(cases + "driver_wave_absent.txt"); }, "missing waveform fails");

    // code sweep, the worst step in either place
    std::printf("code sweep\n");
    driver::CodeSweep early = driver::summarize({0.0, 0.7, 1.0, 1.3});
    driver::CodeSweep late = driver::summarize({0.0, 0.3, 0.6, 1.3});
    check_near(early.step_db, 0.7, 1e-9, "largest step first");
    check_near(late.step_db, 0.7, 1e-9, "largest step last");
    check_near(early.min_db, 0.0, 1e-9, "minimum is code 0");
    check_near(late.max_db, 1.3, 1e-9, "maximum");
    check(early.reversals == 0 && late.reversals == 0, "monotonic sweeps have no reversal");
    check(driver::summarize({0.0, 0.5, 0.4, 0.9}).reversals == 1, "a falling step is a reversal");
    check(driver::summarize({0.0, 0.5, 0.5, 0.9}).reversals == 1, "a flat step is a reversal");
    check(driver::summarize({0.9, 0.5, 0.4, 0.0}).reversals == 3, "a falling sweep reverses at every step");
    check_near(driver::summarize({1.0, 0.5, 2.0}).max_db, 2.0, 1e-9, "maximum need not be the last code");
    check_throws([] { driver::summarize({0.0}); }, "one code fails");

    // level mismatch, the smallest step in either place
    std::printf("levels\n");
    std::vector<driver::StaticLevel> levels = driver::read_levels(cases + "driver_levels_known.txt");
    std::vector<double> volts;
    for (const driver::StaticLevel& level : levels)
        volts.push_back(level.volts);
    check_near(driver::level_mismatch(volts), 3 * 0.110 / 0.350, 1e-9, "known level mismatch");
    check_near(levels[3].supply_amps, 3.5e-3, 1e-12, "supply current column");
    check_near(driver::level_mismatch({0.0, 0.10, 0.20, 0.35}), 3 * 0.10 / 0.35, 1e-9, "smallest step first");
    check_near(driver::level_mismatch({0.0, 0.15, 0.25, 0.35}), 3 * 0.10 / 0.35, 1e-9, "smallest step last");
    check_near(driver::level_mismatch({0.0, 0.1, 0.2, 0.3}), 1.0, 1e-9, "equal steps give 1");
    check_throws([] { driver::level_mismatch({0.35, 0.2, 0.1, 0.0}); }, "upside-down levels fail");
    check_throws([] { driver::read_levels(cases + "driver_levels_three.txt"); }, "three levels fail");
    check_throws([] { driver::read_levels(cases + "driver_levels_absent.txt"); }, "missing levels fail");

    // segment count from a netlist
    std::printf("segments\n");
    check_near(driver::unit_segments(cases + "driver_level_known.sp", cases + "driver_slice_case.sp", "tx_driver"), 48, 1e-9,
               "m, count, weight and defaults counted");
    check_near(driver::unit_segments(cases + "driver_level_known.sp", cases + "driver_slice_case.sp", "other"), 5, 1e-9,
               "only the named level is counted");
    check_throws([] { driver::unit_segments(cases + "driver_level_garbled.sp", cases + "driver_slice_case.sp", "tx_driver"); },
                 "garbled count fails");
    check_throws([] { driver::unit_segments(cases + "driver_level_empty.sp", cases + "driver_slice_case.sp", "tx_driver"); },
                 "level without slices fails");
    check_throws([] { driver::unit_segments(cases + "driver_level_known.sp", cases + "driver_slice_case.sp", "tx_lane"); },
                 "missing level fails");
    check_throws([] { driver::unit_segments(cases + "driver_level_absent.sp", cases + "driver_slice_case.sp", "tx_driver"); },
                 "missing netlist fails");
    check_throws([] { driver::unit_segments(cases + "driver_level_known.sp", cases + "driver_level_empty.sp", "tx_driver"); },
                 "slice file without a default weight fails");

    std::printf("%s: %d failure(s)\n", failures ? "driver tests FAILED" : "driver tests passed", failures);
    return failures ? 1 : 0;
}
