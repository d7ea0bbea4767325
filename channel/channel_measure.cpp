// Package channel measurements

#include "channel_measure.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace channel {

namespace {

constexpr double pi = 3.14159265358979323846;

// Limits of the package channel
constexpr double loss_target_db = 5.0;
constexpr double loss_tolerance_db = 0.2;
constexpr double fext_limit_pct = 1.0;
constexpr double pulse_match_limit_pct = 2.0;

// Finest time step of the inverse transform before interpolation
constexpr double transform_step = 0.5e-12;

double sinc(double x)
{
    if (x == 0)
        return 1.0;
    return std::sin(pi * x) / (pi * x);
}

double parse_number(const std::string &token, const std::string &where)
{
    errno = 0;
    char *end = nullptr;
    const double value = std::strtod(token.c_str(), &end);
    if (end == token.c_str() || *end != '\0' || errno == ERANGE || !std::isfinite(value))
        throw std::runtime_error(where + ": not a number: '" + token + "'");
    return value;
}

double mean(const std::vector<double> &times, const std::vector<double> &values, const Window &window)
{
    double sum = 0;
    int count = 0;
    for (size_t i = 0; i < times.size(); ++i) {
        if (times[i] >= window.begin && times[i] <= window.end) {
            sum += values[i];
            ++count;
        }
    }
    if (count < 2)
        throw std::runtime_error("too few samples in the averaging window");
    return sum / count;
}

} // namespace

Table read_table(const std::string &path, const std::vector<std::string> &expected_names)
{
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error(path + ": cannot open");

    // Check the header
    std::string line;
    if (!std::getline(file, line))
        throw std::runtime_error(path + ": empty file");
    Table table;
    std::istringstream header(line);
    for (std::string name; header >> name;)
        table.names.push_back(name);
    if (table.names != expected_names) {
        std::string expected;
        for (const std::string &name : expected_names)
            expected += " " + name;
        throw std::runtime_error(path + ": header is '" + line + "', expected" + expected);
    }

    // Read the rows
    table.columns.assign(expected_names.size(), {});
    int row = 1;
    while (std::getline(file, line)) {
        ++row;
        std::istringstream fields(line);
        std::vector<std::string> tokens;
        for (std::string token; fields >> token;)
            tokens.push_back(token);
        if (tokens.empty())
            continue;
        const std::string where = path + ":" + std::to_string(row);
        if (tokens.size() != expected_names.size())
            throw std::runtime_error(where + ": " + std::to_string(tokens.size()) + " columns, expected " +
                                     std::to_string(expected_names.size()));
        for (size_t i = 0; i < tokens.size(); ++i)
            table.columns[i].push_back(parse_number(tokens[i], where));
        const std::vector<double> &scale = table.columns[0];
        if (scale.size() > 1 && !(scale[scale.size() - 1] > scale[scale.size() - 2]))
            throw std::runtime_error(where + ": first column does not increase");
    }
    if (table.columns[0].size() < 2)
        throw std::runtime_error(path + ": fewer than two rows of data");
    return table;
}

Spectrum spectrum(const Table &table, size_t real_column)
{
    if (real_column == 0 || real_column + 1 >= table.columns.size())
        throw std::runtime_error("no such complex column");
    Spectrum data;
    data.frequency = table.columns[0];
    for (size_t i = 0; i < data.frequency.size(); ++i)
        data.response.emplace_back(table.columns[real_column][i], table.columns[real_column + 1][i]);
    return data;
}

double loss_db(const Spectrum &data, double frequency)
{
    const std::vector<double> &f = data.frequency;
    if (f.size() < 2 || frequency < f.front() || frequency > f.back())
        throw std::runtime_error("loss frequency is outside the data");
    const size_t upper = std::max<size_t>(1, std::lower_bound(f.begin(), f.end(), frequency) - f.begin());
    const double share = (frequency - f[upper - 1]) / (f[upper] - f[upper - 1]);
    const double magnitude =
        (1 - share) * std::abs(data.response[upper - 1]) + share * std::abs(data.response[upper]);
    if (!(magnitude > 0))
        throw std::runtime_error("response is zero at the loss frequency");

    // S21 between equal ports is twice the far-end over source voltage
    return -20 * std::log10(2 * magnitude);
}

Complex pulse_spectrum(const Pulse &pulse, double frequency)
{
    // Trapezoid as a rectangle of the 50 % width convolved with one of the edge time
    const double centre = pulse.start + 0.5 * pulse.edge + 0.5 * pulse.width;
    const double magnitude = pulse.amplitude * pulse.width * sinc(frequency * pulse.width) * sinc(frequency * pulse.edge);
    return magnitude * std::exp(Complex(0, -2 * pi * frequency * centre));
}

void fft(std::vector<Complex> &data, bool inverse)
{
    const size_t n = data.size();
    if (n == 0 || (n & (n - 1)) != 0)
        throw std::runtime_error("FFT size must be a power of two");

    // Reorder by bit reversal
    for (size_t i = 1, j = 0; i < n; ++i) {
        size_t bit = n >> 1;
        for (; j & bit; bit >>= 1)
            j ^= bit;
        j ^= bit;
        if (i < j)
            std::swap(data[i], data[j]);
    }

    // Combine butterflies
    const double sign = inverse ? 1.0 : -1.0;
    for (size_t length = 2; length <= n; length <<= 1) {
        const Complex step = std::exp(Complex(0, sign * 2 * pi / double(length)));
        for (size_t first = 0; first < n; first += length) {
            Complex twiddle = 1;
            for (size_t k = 0; k < length / 2; ++k) {
                const Complex even = data[first + k];
                const Complex odd = data[first + k + length / 2] * twiddle;
                data[first + k] = even + odd;
                data[first + k + length / 2] = even - odd;
                twiddle *= step;
            }
        }
    }
}

std::vector<double> pulse_response(const Spectrum &data, const Pulse &pulse, const std::vector<double> &times)
{
    const std::vector<double> &f = data.frequency;
    const size_t points = f.size();
    if (points < 4 || f[0] != 0)
        throw std::runtime_error("spectrum must start at 0 Hz and have at least four points");
    const double step = f[1] - f[0];
    for (size_t i = 1; i < points; ++i)
        if (std::fabs(f[i] - i * step) > 1e-6 * step)
            throw std::runtime_error("spectrum frequencies are not evenly spaced");
    if (!(pulse.width > pulse.edge) || !(pulse.edge > 0))
        throw std::runtime_error("pulse width must exceed its edge time");

    // Pad well beyond the data so the time step is fine enough for linear interpolation
    size_t size = 1;
    while (size < 2 * points || 1.0 / (size * step) > transform_step)
        size <<= 1;
    std::vector<Complex> bins(size, 0.0);
    for (size_t k = 0; k < points; ++k) {
        bins[k] = data.response[k] * pulse_spectrum(pulse, f[k]);
        if (k > 0)
            bins[size - k] = std::conj(bins[k]);
    }
    fft(bins, true);

    // Sample the periodic result at the requested times
    const double period = 1.0 / step;
    const double dt = period / size;
    std::vector<double> result;
    for (double t : times) {
        if (t < 0 || t >= period)
            throw std::runtime_error("time is outside one period of the spectrum grid");
        const double position = t / dt;
        const size_t index = size_t(position);
        const double share = position - index;
        const double here = bins[index].real();
        const double next = bins[(index + 1) % size].real();
        result.push_back(step * ((1 - share) * here + share * next));
    }
    return result;
}

double match_pct(const std::vector<double> &simulated, const std::vector<double> &reference)
{
    if (simulated.size() != reference.size() || reference.empty())
        throw std::runtime_error("waveforms to compare differ in length");
    double peak = 0, worst = 0;
    for (size_t i = 0; i < reference.size(); ++i) {
        peak = std::max(peak, std::fabs(reference[i]));
        worst = std::max(worst, std::fabs(simulated[i] - reference[i]));
    }
    if (!(peak > 0))
        throw std::runtime_error("reference waveform is zero");
    return 100 * worst / peak;
}

double crosstalk_pct(const std::vector<double> &times, const std::vector<double> &victim,
                     const std::vector<double> &aggressor, const Window &baseline, const Window &settled)
{
    if (victim.size() != times.size() || aggressor.size() != times.size())
        throw std::runtime_error("crosstalk waveforms differ in length");
    if (times.empty() || times.back() < settled.end)
        throw std::runtime_error("transient ends before the settled window");

    // Take the swing between the quiet and settled aggressor levels
    const double swing = mean(times, aggressor, settled) - mean(times, aggressor, baseline);
    if (!(std::fabs(swing) > 1e-6))
        throw std::runtime_error("aggressor has no far-end swing");

    // Take the largest victim excursion from its quiet level, either sign
    const double quiet = mean(times, victim, baseline);
    double peak = 0;
    for (double value : victim)
        peak = std::max(peak, std::fabs(value - quiet));
    return 100 * peak / std::fabs(swing);
}

std::vector<std::string> failures(const Figures &figures)
{
    std::vector<std::string> failed;
    if (!(std::fabs(figures.loss_4ghz_db - loss_target_db) <= loss_tolerance_db))
        failed.push_back("loss_4ghz_db");
    if (!(figures.fext_a_pct < fext_limit_pct))
        failed.push_back("fext_a_pct");
    if (!(figures.fext_b_pct < fext_limit_pct))
        failed.push_back("fext_b_pct");
    if (!(figures.pulse_match_pct < pulse_match_limit_pct))
        failed.push_back("pulse_match_pct");
    return failed;
}

} // namespace channel
