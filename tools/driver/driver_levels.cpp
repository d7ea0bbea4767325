// Driver level table, trim code and merged-driver figures

#include <cstdio>
#include <exception>
#include <stdexcept>
#include <string>
#include <vector>

#include "driver_measure.hpp"

namespace {

int usage() {
    std::fprintf(stderr,
                 "usage: driver_levels table LEVEL_POINTS LEVELS_TXT\n"
                 "       driver_levels code MODEL_OUTPUT\n"
                 "       driver_levels rlm LEVEL_POINTS WEIGHT_CODE PULL_CODE\n"
                 "       driver_levels merged FULL_POINTS MERGED_POINTS MERGED_WAVE START_S UI_S\n");
    return 2;
}

int code_argument(const std::string& text) {
    size_t used = 0;
    int code = std::stoi(text, &used);
    if (used != text.size() || code < 0 || code > 15)
        throw std::runtime_error("trim code '" + text + "' is not 0 to 15");
    return code;
}

}  // namespace

int main(int argc, char** argv) {
    if (argc < 3)
        return usage();
    std::string mode = argv[1];
    try {
        if (mode == "table" && argc == 4) {
            // write the table for the model
            std::vector<driver::LevelPoint> points = driver::read_level_points(argv[2]);
            driver::write_level_table(points, argv[3]);
            return 0;
        }
        if (mode == "code" && argc == 3) {
            driver::TrimCode code = driver::read_level_trim(argv[2]);
            std::printf("%d %d\n", code.weight_code, code.pull_code);
            return 0;
        }
        if (mode == "rlm" && argc == 5) {
            std::vector<driver::LevelPoint> points = driver::read_level_points(argv[2]);
            int weight = code_argument(argv[3]);
            int pull = code_argument(argv[4]);
            const driver::LevelPoint& point = driver::find_point(points, weight, pull);
            std::vector<double> volts(point.volts, point.volts + 4);
            std::printf("level_trim = %d\n", 16 * pull + weight);
            for (int i = 0; i < 4; ++i)
                std::printf("trimmed_level%d_mv = %.2f\n", i, 1e3 * volts[i]);
            std::printf("rlm = %.4f\n", driver::level_mismatch(volts));
            return 0;
        }
        if (mode == "merged" && argc == 7) {
            // compare at trim code 8 on both fields
            std::vector<driver::LevelPoint> full = driver::read_level_points(argv[2]);
            std::vector<driver::LevelPoint> merged = driver::read_level_points(argv[3]);
            driver::MergedComparison result = driver::compare_merged(
                driver::find_point(full, driver::neutral_code, driver::neutral_code),
                driver::find_point(merged, driver::neutral_code, driver::neutral_code), argv[4], std::stod(argv[5]),
                std::stod(argv[6]));
            std::printf("merged_level_error_mv = %.3f\n", 1e3 * result.level_error);
            std::printf("full_deemphasis_code04_db = %.4f\n", result.deemphasis_full_db);
            std::printf("merged_deemphasis_code04_db = %.4f\n", result.deemphasis_merged_db);
            std::printf("merged_deemphasis_error_db = %.4f\n",
                        result.deemphasis_merged_db - result.deemphasis_full_db);
            std::printf("clock_wave_error_mv = %.3f\n", 1e3 * result.clock_wave_error);
            std::printf("clock_edge_error_ps = %.2f\n", 1e12 * result.clock_edge_error);
            return 0;
        }
    } catch (const std::exception& error) {
        std::fprintf(stderr, "driver_levels: %s\n", error.what());
        return 1;
    }
    return usage();
}
