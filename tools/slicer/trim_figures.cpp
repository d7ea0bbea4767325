// Slicer trim figures from bisected trip points

#include <cstdio>
#include <exception>

#include "trim_measure.hpp"

int main(int argc, char** argv) {
    if (argc != 2) {
        std::fprintf(stderr, "usage: slicer_trim TRIPS\n");
        return 2;
    }
    try {
        std::vector<slicer::Trip> trips = slicer::read_trips(argv[1]);
        slicer::TrimFigures figures = slicer::summarize(trips);

        // list every carry, then the figures
        for (const slicer::Carry& carry : figures.carries)
            std::fprintf(stderr, "slicer_trim: %s code %d to %d moves the trip point by %+.3f mV%s\n", carry.threshold.c_str(),
                         carry.from, carry.from + 1, carry.step_mv, carry.step_mv < 0 ? ", reversed" : "");
        std::fprintf(stderr, "slicer_trim: top threshold reaches %.2f mV below and %.2f mV above code 32\n", figures.range_down_mv,
                     figures.range_up_mv);
        std::printf("slicer_trim_reversals = %d\n", figures.reversals);
        std::printf("slicer_trim_carry_step_min_mv = %.3f\n", figures.carry_step_min_mv);
        std::printf("slicer_trim_step_max_mv = %.3f\n", figures.step_max_mv);
        std::printf("slicer_trim_range_mv = %.2f\n", figures.range_mv);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "slicer_trim: %s\n", error.what());
        return 1;
    }
    return 0;
}
