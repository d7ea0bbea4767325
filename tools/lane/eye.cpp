// PAM4 eye at the slicer input
#include "lane_common.hpp"

#include <algorithm>
#include <array>
#include <cmath>
#include <cstdio>
#include <iostream>
#include <limits>

namespace {

const char* const usage =
    "usage: lane_eye --table FILE --column NAME --sent FILE --from SECONDS --to SECONDS\n"
    "                --delay-min SECONDS --delay-max SECONDS [--step SECONDS]\n";

struct Eyes {
    std::array<double, 3> height;
    std::array<double, 3> centre;
};

// Height and centre voltage of each eye when every symbol is sampled a delay after its launch
Eyes eye_heights(const lane::Table& table, const std::vector<double>& wave,
                                  const lane::SentList& sent, const std::vector<int>& used,
                                  double delay) {
    std::array<double, 4> lowest, highest;
    lowest.fill(std::numeric_limits<double>::infinity());
    highest.fill(-std::numeric_limits<double>::infinity());
    for (int m : used) {
        double v = lane::interpolate(table.time(), wave, sent.times[m] + delay);
        int level = sent.levels[m];
        lowest[level] = std::min(lowest[level], v);
        highest[level] = std::max(highest[level], v);
    }

    Eyes eyes;
    for (int k = 0; k < 3; ++k) {
        double above = std::numeric_limits<double>::infinity();
        double below = -std::numeric_limits<double>::infinity();
        for (int level = k + 1; level < 4; ++level) above = std::min(above, lowest[level]);
        for (int level = 0; level <= k; ++level) below = std::max(below, highest[level]);
        eyes.height[k] = above - below;
        eyes.centre[k] = 0.5 * (above + below);
    }
    return eyes;
}

}  // namespace

int main(int argc, char** argv) {
    try {
        auto options = lane::parse_options(
            argc, argv, {"table", "column", "sent", "from", "to", "delay-min", "delay-max", "step"});
        lane::Table table = lane::read_table(options.text("table"));
        const auto& wave = table.column(options.text("column"));
        lane::SentList sent = lane::read_sent(options.text("sent"));
        double from = options.number("from");
        double to = options.number("to");
        double delay_min = options.number("delay-min");
        double delay_max = options.number("delay-max");
        double step = options.number("step", 1e-12);
        double ui = sent.ui;
        if (!(to > from) || !(delay_max > delay_min + ui) || !(step > 0) || step > ui / 8)
            throw lane::InputError("window, delay range or step out of order");
        if (from < table.time().front() || to > table.time().back())
            throw lane::InputError("the window is not inside the waveform");

        // pick the symbols whose samples stay in the window at every delay
        std::vector<int> used;
        std::array<int, 4> count{};
        for (std::size_t m = 0; m < sent.levels.size(); ++m) {
            if (sent.times[m] + delay_min >= from && sent.times[m] + delay_max <= to) {
                used.push_back(static_cast<int>(m));
                ++count[sent.levels[m]];
            }
        }
        for (int level = 0; level < 4; ++level)
            if (count[level] == 0)
                throw lane::InputError("no symbol of level " + std::to_string(level) +
                                       " in the window");
        std::printf("eye_symbols = %zu\n", used.size());

        // sweep the delay
        int points = static_cast<int>(std::floor((delay_max - delay_min) / step)) + 1;
        std::vector<std::array<double, 3>> heights(points), centres(points);
        std::vector<double> smallest(points);
        int best = 0;
        for (int j = 0; j < points; ++j) {
            Eyes eyes = eye_heights(table, wave, sent, used, delay_min + j * step);
            heights[j] = eyes.height;
            centres[j] = eyes.centre;
            smallest[j] = *std::min_element(heights[j].begin(), heights[j].end());
            if (smallest[j] > smallest[best]) best = j;
        }

        // centre the phase window on the open span around the best delay
        int left = best, right = best;
        if (smallest[best] > 0) {
            while (left > 0 && smallest[left - 1] > 0) --left;
            while (right + 1 < points && smallest[right + 1] > 0) ++right;
        }
        double centre = delay_min + 0.5 * (left + right) * step;
        if (centre - ui / 2 < delay_min || centre + ui / 2 > delay_max)
            throw lane::InputError("the eye centre lies within half a UI of the delay range's end");

        // take each eye's best phase within one UI of the centre and its open span around it
        int window = static_cast<int>(std::lround(ui / step));
        std::array<double, 3> height, width, level;
        for (int k = 0; k < 3; ++k) {
            int peak = -1;
            for (int j = 0; j < points; ++j) {
                double phase = delay_min + j * step - centre;
                if (phase < -ui / 2 || phase >= ui / 2) continue;
                if (peak < 0 || heights[j][k] > heights[peak][k]) peak = j;
            }
            height[k] = heights[peak][k];
            level[k] = centres[peak][k];
            int open = 0;
            if (height[k] > 0) {
                int low = peak, high = peak;
                while (low > 0 && heights[low - 1][k] > 0) --low;
                while (high + 1 < points && heights[high + 1][k] > 0) ++high;
                open = std::min(high - low + 1, window);
            }
            width[k] = open * step / ui;
        }

        // report every eye and the smallest
        for (int k = 0; k < 3; ++k) {
            std::printf("eye%d_height_mv = %.2f\n", k, height[k] * 1e3);
            std::printf("eye%d_width_ui = %.3f\n", k, width[k]);
            std::printf("eye%d_centre_mv = %.2f\n", k, level[k] * 1e3);
        }
        std::printf("eye_height_mv = %.2f\n", *std::min_element(height.begin(), height.end()) * 1e3);
        std::printf("eye_width_ui = %.3f\n", *std::min_element(width.begin(), width.end()));
        std::printf("eye_centre_delay_ps = %.1f\n", centre * 1e12);
        return 0;
    } catch (const std::exception& error) {
        std::cerr << "lane_eye: " << error.what() << "\n" << usage;
        return 2;
    }
}
