// Slicer trim measurement tests

#include <cmath>
#include <cstdio>
#include <functional>
#include <string>

#include "trim_measure.hpp"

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
    std::printf("%s %s: %.4f, expected %.4f\n", close ? "pass" : "FAIL", name.c_str(), value, expected);
    if (!close)
        ++failures;
}

void check_throws(const std::function<void()>& action, const std::string& name) {
    try {
        action();
    } catch (const slicer::TrimError& error) {
        std::printf("pass %s (%s)\n", name.c_str(), error.what());
        return;
    }
    std::printf("FAIL %s: no error\n", name.c_str());
    ++failures;
}

slicer::TrimFigures figures_of(const std::string& name) {
    return slicer::summarize(slicer::read_trips(cases + name));
}

}  // namespace

int main(int argc, char** argv) {
    if (argc > 1)
        cases = std::string(argv[1]) + "/";

    // known trip points, four carries, none reversed
    std::printf("known trim\n");
    slicer::TrimFigures known = figures_of("slicer_trim_known.txt");
    check(known.carries.size() == 4, "four carries found");
    check(known.reversals == 0, "no reversal");
    check_near(known.carry_step_min_mv, 1.5, 1e-9, "smallest carry step, top 1 to 2");
    check_near(known.step_max_mv, 12.0, 1e-9, "largest top step, 62 to 63, last in the file");
    check_near(known.range_down_mv, 50.6, 1e-9, "reach below code 32");
    check_near(known.range_up_mv, 71.4, 1e-9, "reach above code 32");
    check_near(known.range_mv, 50.6, 1e-9, "range is the shorter side, here below");

    // the worst step and the shorter side in the other order
    std::printf("worst first\n");
    slicer::TrimFigures first = figures_of("slicer_trim_step_first.txt");
    check_near(first.step_max_mv, 20.0, 1e-9, "largest top step, 0 to 1, first in the file");
    check_near(first.range_mv, 29.4, 1e-9, "range is the shorter side, here above");

    // a carry that moves the wrong way, at either threshold
    std::printf("reversals\n");
    slicer::TrimFigures bottom = figures_of("slicer_trim_reversed_bottom.txt");
    check(bottom.reversals == 1, "bottom 31 to 32 reversed");
    check_near(bottom.carry_step_min_mv, -1.0, 1e-9, "reversed step is negative");
    slicer::TrimFigures top = figures_of("slicer_trim_reversed_top.txt");
    check(top.reversals == 1, "top 1 to 2 reversed");
    check_near(top.carry_step_min_mv, -0.2, 1e-9, "reversed top step");

    // inputs that must fail
    std::printf("refused inputs\n");
    check_throws([] { figures_of("slicer_trim_absent.txt"); }, "missing file fails");
    check_throws([] { figures_of("slicer_trim_garbled.txt"); }, "garbled value fails");
    check_throws([] { figures_of("slicer_trim_header.txt"); }, "wrong header fails");
    check_throws([] { figures_of("slicer_trim_edge.txt"); }, "trip point at the window edge fails");
    check_throws([] { figures_of("slicer_trim_repeated.txt"); }, "repeated code fails");
    check_throws([] { figures_of("slicer_trim_no_centre.txt"); }, "top without code 32 fails");
    check_throws([] { figures_of("slicer_trim_top_only.txt"); }, "no carry at the bottom threshold fails");

    std::printf("test_slicer_trim: %d failed\n", failures);
    return failures == 0 ? 0 : 1;
}
