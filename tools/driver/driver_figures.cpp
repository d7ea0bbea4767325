// Driver bench figures from its runs

#include <cstdio>
#include <cstdlib>
#include <exception>
#include <string>
#include <vector>

#include "driver_measure.hpp"

int main(int argc, char** argv) {
    if (argc < 6) {
        std::fprintf(stderr, "usage: driver_figures LEVEL_POINTS START_S UI_S WAVE_CODE0 WAVE_CODE1 ...\n");
        return 2;
    }
    try {
        // levels at trim code 8 on both fields
        std::vector<driver::LevelPoint> points = driver::read_level_points(argv[1]);
        const driver::LevelPoint& neutral = driver::find_point(points, driver::neutral_code, driver::neutral_code);
        double start = std::stod(argv[2]);
        double unit_interval = std::stod(argv[3]);
        std::vector<double> volts;
        double supply = 0;
        for (int i = 0; i < 4; ++i) {
            std::printf("level%d_mv = %.2f\n", i, 1e3 * neutral.volts[i]);
            volts.push_back(neutral.volts[i]);
            supply += neutral.supply_amps[i] / 4;
        }
        std::printf("rlm_untrimmed = %.4f\n", driver::level_mismatch(volts));
        std::printf("driver_supply_ma = %.3f\n", 1e3 * supply);

        // measure every post code
        std::vector<double> deemphasis;
        for (int i = 4; i < argc; ++i) {
            driver::Swing swing = driver::measure_deemphasis(driver::read_waveform(argv[i]), start, unit_interval);
            std::printf("deemphasis_code%02d_db = %.3f\n", i - 4, swing.deemphasis_db);
            deemphasis.push_back(swing.deemphasis_db);
        }
        driver::CodeSweep sweep = driver::summarize(deemphasis);
        std::printf("deemphasis_min_db = %.3f\n", sweep.min_db);
        std::printf("deemphasis_max_db = %.3f\n", sweep.max_db);
        std::printf("deemphasis_step_db = %.3f\n", sweep.step_db);
        std::printf("deemphasis_reversals = %d\n", sweep.reversals);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "driver_figures: %s\n", error.what());
        return 1;
    }
    return 0;
}
