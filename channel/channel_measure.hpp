// Package channel measurements

#pragma once

#include <complex>
#include <string>
#include <vector>

namespace channel {

using Complex = std::complex<double>;

// Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames
struct Table {
    std::vector<std::string> names;
    std::vector<std::vector<double>> columns;
};

struct Spectrum {
    std::vector<double> frequency;
    std::vector<Complex> response;
};

// Trapezoid from a source behind the channel (times in seconds, width at 50 %)
struct Pulse {
    double start = 0;
    double edge = 0;
    double width = 0;
    double amplitude = 0;
};

struct Window {
    double begin = 0;
    double end = 0;
};

struct Figures {
    double loss_4ghz_db = 0;
    double fext_a_pct = 0;
    double fext_b_pct = 0;
    double pulse_match_pct = 0;
};

Table read_table(const std::string &path, const std::vector<std::string> &expected_names);

Spectrum spectrum(const Table &table, size_t real_column);

// Insertion loss in dB of a response taken as far-end voltage over source voltage
double loss_db(const Spectrum &data, double frequency);

Complex pulse_spectrum(const Pulse &pulse, double frequency);

void fft(std::vector<Complex> &data, bool inverse);

// Far-end voltage for the pulse, by inverse FFT of the response times the pulse spectrum
std::vector<double> pulse_response(const Spectrum &data, const Pulse &pulse, const std::vector<double> &times);

// Largest difference as a percentage of the reference peak
double match_pct(const std::vector<double> &simulated, const std::vector<double> &reference);

// Peak victim noise as a percentage of the aggressor's far-end swing
double crosstalk_pct(const std::vector<double> &times, const std::vector<double> &victim,
                     const std::vector<double> &aggressor, const Window &baseline, const Window &settled);

// Names of the figures that break their limits
std::vector<std::string> failures(const Figures &figures);

} // namespace channel
