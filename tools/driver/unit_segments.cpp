// Unit-equivalent count of the driver

#include <cstdio>
#include <exception>

#include "driver_measure.hpp"

int main(int argc, char** argv) {
    if (argc != 4) {
        std::fprintf(stderr, "usage: unit_segments LEVEL.sp SLICE.sp SUBCKT\n");
        return 2;
    }
    try {
        double units = driver::unit_segments(argv[1], argv[2], argv[3]);
        std::printf("unit_segments = %g\n", units);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "unit_segments: %s\n", error.what());
        return 1;
    }
    return 0;
}
