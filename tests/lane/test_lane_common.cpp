// Lane library tests
#include "lane_common.hpp"

#include <cmath>
#include <cstdio>
#include <functional>
#include <string>

namespace {

int passed = 0, failed = 0;

void check(const std::string& name, bool condition) {
    std::printf("%s %s\n", condition ? "pass" : "FAIL", name.c_str());
    (condition ? passed : failed)++;
}

bool throws(const std::function<void()>& action) {
    try {
        action();
    } catch (const std::exception&) {
        return true;
    }
    return false;
}

// Period and ones in a full period of an LFSR sequence
std::pair<int, int> period_and_ones(int order, std::uint32_t seed) {
    lane::Prbs first(order, seed);
    std::vector<int> bits;
    int limit = (1 << order) + 4;
    for (int i = 0; i < 2 * limit; ++i) bits.push_back(first.next_bit());
    for (int period = 1; period < limit; ++period) {
        bool repeats = true;
        for (int i = 0; i + period < static_cast<int>(bits.size()) && repeats; ++i)
            repeats = bits[i] == bits[i + period];
        if (repeats) {
            int ones = 0;
            for (int i = 0; i < period; ++i) ones += bits[i];
            return {period, ones};
        }
    }
    return {0, 0};
}

}  // namespace

int main() {
    std::printf("lane library tests\n");

    // check both PRBS orders are maximal length
    auto prbs7 = period_and_ones(7, 127);
    check("PRBS7 period is 127", prbs7.first == 127);
    check("PRBS7 has 64 ones a period", prbs7.second == 64);
    auto prbs15 = period_and_ones(15, 1);
    check("PRBS15 period is 32767", prbs15.first == 32767);
    check("PRBS15 has 16384 ones a period", prbs15.second == 16384);
    check("zero seed is refused", throws([] { lane::Prbs(7, 0); }));
    check("order 9 is refused", throws([] { lane::Prbs(9, 1); }));

    // check the first bits from all ones, where x^7 + x^6 + 1 feeds back zeros for six clocks
    lane::Prbs known(7, 127);
    std::string first;
    for (int i = 0; i < 10; ++i) first += static_cast<char>('0' + known.next_bit());
    check("PRBS7 from all ones starts 0000001000", first == "0000001000");

    // check the Gray map and the driver planes
    const int gray[4] = {0, 1, 3, 2};
    bool gray_ok = true, planes_ok = true;
    for (int level = 0; level < 4; ++level) {
        gray_ok &= lane::gray_of_level(level) == gray[level];
        gray_ok &= lane::level_of_gray(gray[level]) == level;
        int g1 = gray[level] >> 1, g0 = gray[level] & 1;
        planes_ok &= lane::msb_of_level(level) == g1;
        planes_ok &= lane::lsb_of_level(level) == (g1 ^ g0);
    }
    check("Gray code is 00 01 11 10 from level 0", gray_ok);
    check("MSB plane is the Gray MSB and LSB plane their XOR", planes_ok);

    // check that the symbols of a PRBS7 run visit every level about equally
    lane::Prbs symbols(7, 127);
    int count[4] = {};
    for (int i = 0; i < 127; ++i) ++count[symbols.next_symbol()];
    check("PRBS7 symbols: 127 of them cover four levels",
          count[0] + count[1] + count[2] + count[3] == 127 && count[0] >= 31 && count[1] >= 31 &&
              count[2] >= 31 && count[3] >= 31);

    // check PWL points hold each value one period and ramp at the change
    auto points = lane::pwl_points({0, 0.7, 0.7, 0}, 100e-12, 500e-12, 20e-12);
    std::vector<double> t, v;
    for (const auto& point : points) {
        t.push_back(point.time);
        v.push_back(point.value);
    }
    check("PWL holds the first value up to the first change",
          std::fabs(lane::interpolate(t, v, 89e-12)) < 1e-12);
    check("PWL is halfway at the change", std::fabs(lane::interpolate(t, v, 100e-12) - 0.35) < 1e-9);
    check("PWL holds the second value through two periods",
          std::fabs(lane::interpolate(t, v, 1050e-12) - 0.7) < 1e-12 &&
              std::fabs(lane::interpolate(t, v, 120e-12) - 0.7) < 1e-12);
    check("PWL falls at the third change", std::fabs(lane::interpolate(t, v, 1110e-12)) < 1e-12);
    check("PWL edge longer than the period is refused",
          throws([] { lane::pwl_points({0, 1}, 100e-12, 10e-12, 20e-12); }));

    // check crossings find rising edges only, with their interpolated time
    std::vector<double> ct{0, 1, 2, 3, 4, 5}, cv{0, 1, 0, 0.2, 0.6, 1};
    auto crossings = lane::rising_crossings(ct, cv, 0.5);
    check("one rising crossing per rise, falls ignored",
          crossings.size() == 2 && std::fabs(crossings[0] - 0.5) < 1e-12 &&
              std::fabs(crossings[1] - 3.75) < 1e-12);
    check("interpolation outside the waveform is refused",
          throws([&] { lane::interpolate(ct, cv, 5.5); }));

    // check number parsing rejects garbage
    check("numbers parse", lane::parse_number("1.5e-12", "x") == 1.5e-12);
    check("garbled number is refused", throws([] { lane::parse_number("1.5q", "x"); }));
    check("nan is refused", throws([] { lane::parse_number("nan", "x"); }));

    std::printf("%d passed, %d failed\n", passed, failed);
    return failed == 0 ? 0 : 1;
}
