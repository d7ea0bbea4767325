// Channel measurement tests

#include "../../channel/channel_measure.hpp"

#include <cmath>
#include <cstdio>
#include <functional>
#include <stdexcept>
#include <string>
#include <vector>

namespace {

constexpr double pi = 3.14159265358979323846;

int passed = 0;
int failed = 0;
std::string cases;

void expect(bool condition, const std::string &name, const std::string &detail = "")
{
    if (condition) {
        ++passed;
        std::printf("  ok    %s\n", name.c_str());
    } else {
        ++failed;
        std::printf("  FAIL  %s %s\n", name.c_str(), detail.c_str());
    }
}

void expect_throw(const std::function<void()> &action, const std::string &name)
{
    try {
        action();
    } catch (const std::exception &error) {
        expect(true, name + " (" + error.what() + ")");
        return;
    }
    expect(false, name, "did not fail");
}

std::string number(double value)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.6g", value);
    return text;
}

const std::vector<std::string> ac_names = {"frequency",    "v(thru_far)",  "v(thru_far)", "v(fexta_far)",
                                           "v(fexta_far)", "v(fextb_far)", "v(fextb_far)"};
const std::vector<std::string> tran_names = {"time",         "v(thru_far)",           "v(fexta_far)",
                                             "v(fexta_aggressor_far)", "v(fextb_far)", "v(fextb_aggressor_far)"};

// Same grid as the channel AC run
channel::Spectrum grid(const std::function<channel::Complex(double)> &response)
{
    channel::Spectrum data;
    for (int k = 0; k <= 1024; ++k) {
        const double f = k * 62.5e6;
        data.frequency.push_back(f);
        data.response.push_back(response(f));
    }
    return data;
}

// One-pole response to a unit ramp starting at zero
double ramp_response(double t, double tau)
{
    if (t <= 0)
        return 0;
    return t - tau * (1 - std::exp(-t / tau));
}

double exact_rc_pulse(double t, double tau, const channel::Pulse &pulse)
{
    const double rise = pulse.start;
    const double fall = pulse.start + pulse.width;
    return pulse.amplitude / pulse.edge *
           (ramp_response(t - rise, tau) - ramp_response(t - rise - pulse.edge, tau) - ramp_response(t - fall, tau) +
            ramp_response(t - fall - pulse.edge, tau));
}

void test_rc_pulse()
{
    std::printf("one-pole RC pulse response\n");
    const double tau = 40e-12;
    const channel::Pulse pulse = {100e-12, 20e-12, 125e-12, 0.5};
    auto rc = [&](double f) { return 1.0 / channel::Complex(1, 2 * pi * f * tau); };

    std::vector<double> times, exact;
    for (double t = 0; t < 3e-9; t += 0.37e-12) {
        times.push_back(t);
        exact.push_back(exact_rc_pulse(t, tau, pulse));
    }
    double exact_peak = 0;
    for (double value : exact)
        exact_peak = std::max(exact_peak, value);

    // Match the closed form
    const std::vector<double> response = channel::pulse_response(grid(rc), pulse, times);
    const double error = channel::match_pct(response, exact);
    expect(error < 0.2, "RC pulse matches closed form within 0.2 %", "got " + number(error) + " %");
    double peak = 0;
    for (double value : response)
        peak = std::max(peak, value);
    expect(std::fabs(peak / exact_peak - 1) < 0.002, "RC pulse peak", number(peak) + " vs " + number(exact_peak));
    expect(exact_peak > 0.45 && exact_peak < 0.5, "closed-form peak is near the amplitude", number(exact_peak));

    // Catch a factor of two and a sign error
    auto doubled = [&](double f) { return 2.0 * rc(f); };
    auto inverted = [&](double f) { return -rc(f); };
    const double doubled_error = channel::match_pct(channel::pulse_response(grid(doubled), pulse, times), exact);
    const double inverted_error = channel::match_pct(channel::pulse_response(grid(inverted), pulse, times), exact);
    expect(doubled_error > 90, "doubled RC is rejected", number(doubled_error) + " %");
    expect(inverted_error > 190, "inverted RC is rejected", number(inverted_error) + " %");

    // Catch a wrong time constant
    auto slow = [&](double f) { return 1.0 / channel::Complex(1, 2 * pi * f * 2 * tau); };
    const double slow_error = channel::match_pct(channel::pulse_response(grid(slow), pulse, times), exact);
    expect(slow_error > 10, "RC with twice the time constant is rejected", number(slow_error) + " %");
}

void test_delay_direction()
{
    std::printf("pure delay\n");
    const double delay = 400e-12;
    const channel::Pulse pulse = {100e-12, 20e-12, 125e-12, 1.0};
    auto late = [&](double f) { return std::exp(channel::Complex(0, -2 * pi * f * delay)); };
    const double centre = 172.5e-12;
    const std::vector<double> values =
        channel::pulse_response(grid(late), pulse, {centre, centre + delay, centre + delay + 150e-12});
    expect(std::fabs(values[0]) < 0.01, "nothing arrives before the delay", number(values[0]));
    expect(std::fabs(values[1] - 1) < 0.01, "pulse arrives after the delay", number(values[1]));
    expect(std::fabs(values[2]) < 0.01, "pulse has ended one width later", number(values[2]));
}

void test_pulse_input_checks()
{
    std::printf("pulse response input checks\n");
    const channel::Pulse pulse = {100e-12, 20e-12, 125e-12, 1.0};
    auto flat = [](double) { return channel::Complex(0.5, 0); };
    channel::Spectrum uneven = grid(flat);
    uneven.frequency[7] += 1e6;
    expect_throw([&] { channel::pulse_response(uneven, pulse, {1e-10}); }, "uneven grid fails");
    channel::Spectrum offset = grid(flat);
    for (double &f : offset.frequency)
        f += 1e6;
    expect_throw([&] { channel::pulse_response(offset, pulse, {1e-10}); }, "grid not starting at 0 Hz fails");
    expect_throw([&] { channel::pulse_response(grid(flat), pulse, {17e-9}); }, "time beyond one period fails");
    expect_throw([&] { channel::match_pct({1, 2}, {1, 2, 3}); }, "waveforms of unequal length fail");
}

void test_loss()
{
    std::printf("insertion loss\n");
    const double five_db = 0.5 * std::pow(10.0, -5.0 / 20);
    auto flat = [&](double) { return channel::Complex(0, five_db); };
    const double loss = channel::loss_db(grid(flat), 4e9);
    expect(std::fabs(loss - 5) < 1e-9, "5 dB response reads 5 dB", number(loss));
    auto doubled = [&](double) { return channel::Complex(0, 2 * five_db); };
    const double doubled_loss = channel::loss_db(grid(doubled), 4e9);
    expect(std::fabs(doubled_loss - (5 - 20 * std::log10(2.0))) < 1e-9, "doubled response reads 6 dB less",
           number(doubled_loss));
    auto matched = [&](double) { return channel::Complex(0.5, 0); };
    expect(std::fabs(channel::loss_db(grid(matched), 4e9)) < 1e-12, "half the source voltage is 0 dB");
    expect_throw([&] { channel::loss_db(grid(flat), 70e9); }, "frequency beyond the data fails");
}

void test_crosstalk()
{
    std::printf("far-end crosstalk\n");
    const channel::Window quiet = {0, 0.15e-9};
    const channel::Window settled = {3.7e-9, 4.15e-9};
    auto spike = [](double t, double at, double height) {
        const double x = (t - at) / 10e-12;
        return height * std::exp(-x * x);
    };

    std::vector<double> times, aggressor;
    for (double t = 0; t <= 5e-9; t += 1e-12) {
        times.push_back(t);
        aggressor.push_back(t < 0.3e-9 ? 0.0 : std::min(0.35, 0.35 * (t - 0.3e-9) / 20e-12));
    }
    auto victim = [&](double first, double second) {
        std::vector<double> values;
        for (double t : times)
            values.push_back(0.001 + spike(t, 0.5e-9, first) + spike(t, 2e-9, second));
        return values;
    };

    // Take the larger excursion in either order and sign
    const double expected = 100 * 0.003 / 0.35;
    const double pairs[4][2] = {{-0.002, 0.003}, {0.003, -0.002}, {0.002, -0.003}, {-0.003, 0.002}};
    for (const auto &pair : pairs) {
        const double value = channel::crosstalk_pct(times, victim(pair[0], pair[1]), aggressor, quiet, settled);
        expect(std::fabs(value - expected) < 1e-3,
               "peaks " + number(1e3 * pair[0]) + " then " + number(1e3 * pair[1]) + " mV",
               number(value) + " vs " + number(expected));
    }
    const std::vector<double> first_small = victim(-0.002, 0.003);

    // Refer to the far-end swing, whatever its sign
    std::vector<double> falling;
    for (double value : aggressor)
        falling.push_back(0.35 - value);
    const double c = channel::crosstalk_pct(times, first_small, falling, quiet, settled);
    expect(std::fabs(c - expected) < 1e-3, "falling aggressor", number(c));

    // Refuse a dead aggressor and a short run
    const std::vector<double> dead(times.size(), 0.2);
    expect_throw([&] { channel::crosstalk_pct(times, first_small, dead, quiet, settled); }, "no swing fails");
    const std::vector<double> short_times(times.begin(), times.begin() + 3000);
    const std::vector<double> short_victim(first_small.begin(), first_small.begin() + 3000);
    const std::vector<double> short_aggressor(aggressor.begin(), aggressor.begin() + 3000);
    expect_throw([&] { channel::crosstalk_pct(short_times, short_victim, short_aggressor, quiet, settled); },
                 "run ending before the settled window fails");
}

void test_limits()
{
    std::printf("limits\n");
    auto joined = [](const std::vector<std::string> &names) {
        std::string text;
        for (const std::string &name : names)
            text += name + " ";
        return text;
    };
    const channel::Figures good = {5.0, 0.6, 0.7, 0.1};
    expect(channel::failures(good).empty(), "nominal figures pass", joined(channel::failures(good)));
    expect(channel::failures({5.19, 0.6, 0.7, 0.1}).empty(), "loss 5.19 dB passes");
    expect(channel::failures({4.81, 0.6, 0.7, 0.1}).empty(), "loss 4.81 dB passes");
    expect(joined(channel::failures({5.21, 0.6, 0.7, 0.1})) == "loss_4ghz_db ", "loss 5.21 dB fails");
    expect(joined(channel::failures({4.79, 0.6, 0.7, 0.1})) == "loss_4ghz_db ", "loss 4.79 dB fails");
    expect(joined(channel::failures({5.0, 1.2, 0.5, 0.1})) == "fext_a_pct ", "neighbour a over 1 % fails alone");
    expect(joined(channel::failures({5.0, 0.5, 1.2, 0.1})) == "fext_b_pct ", "neighbour b over 1 % fails alone");
    expect(joined(channel::failures({5.0, 0.5, 0.5, 2.5})) == "pulse_match_pct ", "pulse mismatch fails");
    expect(channel::failures({NAN, NAN, NAN, NAN}).size() == 4, "missing figures fail");
}

void test_files()
{
    std::printf("input files\n");
    const channel::Table good = channel::read_table(cases + "/channel_good_ac.txt", ac_names);
    expect(good.columns.size() == 7 && good.columns[0].size() == 4, "good AC file reads");
    expect(std::fabs(good.columns[1][1] - 0.45998748) < 1e-9 && std::fabs(good.columns[2][1] + 0.0470420453) < 1e-9,
           "real and imaginary parts in order");
    const channel::Spectrum data = channel::spectrum(good, 1);
    expect(std::fabs(data.response[0].real() - 0.46728972) < 1e-9, "victim column chosen");

    const char *broken[] = {"channel_missing_ac.txt", "channel_garbled_ac.txt",  "channel_ragged_ac.txt",
                            "channel_nan_ac.txt",     "channel_swapped_ac.txt",  "channel_backwards_ac.txt",
                            "channel_empty_ac.txt",   "channel_header_only_ac.txt"};
    for (const char *name : broken)
        expect_throw([&] { channel::read_table(cases + "/" + name, ac_names); }, std::string(name) + " fails");
    expect_throw([&] { channel::read_table(cases + "/channel_truncated_tran.txt", tran_names); },
                 "channel_truncated_tran.txt fails");
}

} // namespace

int main(int argc, char **argv)
{
    if (argc != 2) {
        std::fprintf(stderr, "usage: test_channel_measure CASES_DIR\n");
        return 2;
    }
    cases = argv[1];
    try {
        test_rc_pulse();
        test_delay_direction();
        test_pulse_input_checks();
        test_loss();
        test_crosstalk();
        test_limits();
        test_files();
    } catch (const std::exception &error) {
        std::printf("  FAIL  unexpected error: %s\n", error.what());
        ++failed;
    }
    std::printf("test_channel_measure: %d passed, %d failed\n", passed, failed);
    return failed == 0 ? 0 : 1;
}
