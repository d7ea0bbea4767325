// Driver measurement tests

#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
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

    // trim legs in the segment count
    std::printf("trim segments\n");
    check_near(driver::unit_segments(cases + "driver_level_trim.sp", cases + "driver_slice_case.sp", "tx_driver"), 48, 1e-9,
               "trim units, given and default, counted with the slices");
    check_throws([] { driver::unit_segments(cases + "driver_level_trim_nounits.sp", cases + "driver_slice_case.sp", "tx_driver"); },
                 "trim legs without units fail");

    // level points at two code pairs, symbols out of order
    std::printf("level points\n");
    std::vector<driver::LevelPoint> points = driver::read_level_points(cases + "driver_points_known.txt");
    check(points.size() == 2, "two code pairs");
    const driver::LevelPoint& trimmed = driver::find_point(points, 3, 12);
    check_near(trimmed.volts[1], 0.118, 1e-12, "level 1 at weight 3, pull 12");
    check_near(trimmed.volts[2], 0.230, 1e-12, "level 2 at weight 3, pull 12");
    check_near(trimmed.supply_amps[3], 3.7e-3, 1e-12, "supply at level 3");
    std::vector<double> trimmed_volts(trimmed.volts, trimmed.volts + 4);
    check_near(driver::level_mismatch(trimmed_volts), 3 * 0.112 / 0.351, 1e-9, "ratio at weight 3, pull 12");
    const driver::LevelPoint& neutral = driver::find_point(points, 8, 8);
    std::vector<double> neutral_volts(neutral.volts, neutral.volts + 4);
    check_near(driver::level_mismatch(neutral_volts), 3 * 0.110 / 0.350, 1e-9, "ratio at code 8");
    check_throws([&] { driver::find_point(points, 12, 3); }, "swapped codes are not found");
    check_throws([] { driver::read_level_points(cases + "driver_points_missing.txt"); }, "missing symbol fails");
    check_throws([] { driver::read_level_points(cases + "driver_points_repeated.txt"); }, "repeated symbol fails");
    check_throws([] { driver::read_level_points(cases + "driver_points_garbled.txt"); }, "garbled level fails");
    check_throws([] { driver::read_level_points(cases + "driver_points_range.txt"); }, "code 16 fails");
    check_throws([] { driver::read_level_points(cases + "driver_points_absent.txt"); }, "missing points fail");

    // level table, 31 rows in the model's order
    std::printf("level table\n");
    std::vector<driver::LevelPoint> sweep;
    for (int code = 0; code < 16; ++code) {
        sweep.push_back({code, 8, {0, 0.1 + 0.001 * code, 0.2, 0.3}, {0, 0, 0, 0}});
        if (code != 8)
            sweep.push_back({8, code, {0, 0.1, 0.2 + 0.001 * code, 0.3}, {0, 0, 0, 0}});
    }
    std::string table = (std::filesystem::temp_directory_path() / "gorva_test_driver_levels.txt").string();
    driver::write_level_table(sweep, table);
    std::ifstream written(table);
    std::string line;
    int rows = 0, comments = 0;
    std::string header, first_row, last_row;
    while (std::getline(written, line)) {
        if (line.rfind("#", 0) == 0) {
            ++comments;
            continue;
        }
        if (header.empty()) {
            header = line;
            continue;
        }
        if (rows == 0)
            first_row = line;
        last_row = line;
        ++rows;
    }
    std::remove(table.c_str());
    check(comments == 1 && header == "weight_code pull_code level0 level1 level2 level3", "comment and column names");
    check(rows == 31, "31 rows");
    check(first_row.rfind("0 8 ", 0) == 0, "first row is weight 0, pull 8");
    check(last_row.rfind("8 15 ", 0) == 0 && last_row.find("2.1500000e-01") != std::string::npos,
          "last row is weight 8, pull 15 with its own level 2");
    sweep.pop_back();
    check_throws([&] { driver::write_level_table(sweep, table); }, "a table without weight 8, pull 15 fails");

    // trim code from the model
    std::printf("trim code\n");
    driver::TrimCode code = driver::read_level_trim(cases + "driver_trim_known.txt");
    check(code.weight_code == 9 && code.pull_code == 8, "level_trim 137 is weight 9, pull 8");
    check_throws([] { driver::read_level_trim(cases + "driver_trim_twice.txt"); }, "two codes fail");
    check_throws([] { driver::read_level_trim(cases + "driver_trim_garbled.txt"); }, "garbled code fails");
    check_throws([] { driver::read_level_trim(cases + "driver_trim_range.txt"); }, "code 256 fails");
    check_throws([] { driver::read_level_trim(cases + "driver_trim_none.txt"); }, "no code fails");
    check_throws([] { driver::read_level_trim(cases + "driver_trim_absent.txt"); }, "missing model output fails");

    // merged drivers against tx_driver
    std::printf("merged drivers\n");
    driver::LevelPoint full_point{8, 8, {0, 0.110, 0.233, 0.350}, {0, 0, 0, 0}};
    driver::LevelPoint merged_point{8, 8, {0, 0.1104, 0.233, 0.3497}, {0, 0, 0, 0}};
    driver::MergedComparison merged =
        driver::compare_merged(full_point, merged_point, cases + "driver_merged_wave.txt", start, unit_interval);
    check_near(merged.level_error * 1e3, 0.4, 1e-6, "largest level difference, mV");
    check_near(merged.deemphasis_full_db, 20 * std::log10(1.4), 1e-3, "tx_driver de-emphasis");
    check_near(merged.deemphasis_merged_db, 20 * std::log10(1.44), 1e-3, "merged de-emphasis from its own column");
    check_near(merged.clock_edge_error * 1e12, 2.0, 0.05, "merged clock 2 ps late is positive");
    check_near(merged.clock_wave_error * 1e3, 30.0, 1.0, "clock difference on a 15 mV/ps edge, mV");
    check_throws([&] { driver::compare_merged(full_point, merged_point, cases + "driver_wave_known.txt", start, unit_interval); },
                 "two-column waveform fails");
    check_throws([&] { driver::compare_merged(full_point, merged_point, cases + "driver_wave_absent.txt", start, unit_interval); },
                 "missing waveform fails");

    std::printf("%s: %d failure(s)\n", failures ? "driver tests FAILED" : "driver tests passed", failures);
    return failures ? 1 : 0;
}
