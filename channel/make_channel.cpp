// Package channel netlist generator

#include <array>
#include <cmath>
#include <complex>
#include <cstdio>
#include <fstream>
#include <iostream>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace {

using Complex = std::complex<double>;
constexpr double pi = 3.14159265358979323846;

// Line geometry and targets
constexpr int sections = 40;
constexpr double length_mm = 20.0;
constexpr double impedance = 50.0;
constexpr double delay_per_mm = 6.7e-12;
constexpr double target_loss_db = 5.0;
constexpr double target_frequency = 4e9;

// Conductor and dielectric
constexpr double dc_resistance_per_mm = 0.35;
constexpr double loss_tangent = 0.015;

// Coupling to each neighbour, as fractions of the self terms.
// Keep the two close, because far-end crosstalk follows their difference.
constexpr double inductive_coupling = 0.025;
constexpr double capacitive_coupling = 0.0225;

// Pole frequencies of the branch networks, one decade apart
const std::array<double, 3> skin_poles = {0.3e9, 3e9, 30e9};
const std::array<double, 3> dielectric_poles = {0.5e9, 5e9, 50e9};
constexpr double skin_fit_low = 0.1e9;
constexpr double dielectric_fit_low = 0.3e9;
constexpr double fit_high = 32e9;
constexpr int fit_points = 200;

struct Line {
    std::string name;
    int neighbours;
};

const std::array<Line, 3> lines = {{{"a", 1}, {"v", 2}, {"b", 1}}};

struct Section {
    double inductance = 0;
    double resistance = 0;
    std::array<double, 3> skin_resistance{};
    std::array<double, 3> skin_inductance{};
    double mutual_inductance = 0;
    double mutual_capacitance = 0;
    double nominal_capacitance = 0;
};

struct Shunt {
    double capacitance = 0;
    std::array<double, 3> branch_resistance{};
    std::array<double, 3> branch_capacitance{};
};

double section_length() { return length_mm / sections; }

// Solve a small dense system by Gaussian elimination with pivoting
std::vector<double> solve(std::vector<std::vector<double>> matrix, std::vector<double> rhs)
{
    const size_t n = rhs.size();
    for (size_t col = 0; col < n; ++col) {
        size_t pivot = col;
        for (size_t row = col + 1; row < n; ++row)
            if (std::fabs(matrix[row][col]) > std::fabs(matrix[pivot][col]))
                pivot = row;
        if (std::fabs(matrix[pivot][col]) < 1e-300)
            throw std::runtime_error("singular fit matrix");
        std::swap(matrix[col], matrix[pivot]);
        std::swap(rhs[col], rhs[pivot]);
        for (size_t row = col + 1; row < n; ++row) {
            const double factor = matrix[row][col] / matrix[col][col];
            for (size_t k = col; k < n; ++k)
                matrix[row][k] -= factor * matrix[col][k];
            rhs[row] -= factor * rhs[col];
        }
    }
    std::vector<double> x(n);
    for (size_t row = n; row-- > 0;) {
        double sum = rhs[row];
        for (size_t k = row + 1; k < n; ++k)
            sum -= matrix[row][k] * x[k];
        x[row] = sum / matrix[row][row];
    }
    return x;
}

// Least squares on relative error over log-spaced frequencies
std::array<double, 3> fit(const std::vector<std::vector<double>> &basis, const std::vector<double> &target)
{
    std::vector<std::vector<double>> normal(3, std::vector<double>(3, 0.0));
    std::vector<double> rhs(3, 0.0);
    for (size_t row = 0; row < target.size(); ++row) {
        for (int i = 0; i < 3; ++i) {
            for (int j = 0; j < 3; ++j)
                normal[i][j] += basis[row][i] * basis[row][j];
            rhs[i] += basis[row][i] * target[row];
        }
    }
    const std::vector<double> x = solve(normal, rhs);
    for (double value : x)
        if (!(value > 0))
            throw std::runtime_error("branch fit gave a value that is not positive");
    return {x[0], x[1], x[2]};
}

double fit_frequency(double low, int i)
{
    return low * std::pow(fit_high / low, double(i) / (fit_points - 1));
}

// Fit R-L branches to (1 + j) sqrt(f / 1 GHz) ohm
std::array<double, 3> fit_skin()
{
    std::vector<std::vector<double>> basis;
    std::vector<double> target;
    for (int i = 0; i < fit_points; ++i) {
        const double f = fit_frequency(skin_fit_low, i);
        const double magnitude = std::sqrt(f / 1e9) * std::sqrt(2.0);
        std::vector<double> real_row, imag_row;
        for (double pole : skin_poles) {
            const double x = f / pole;
            real_row.push_back(x * x / (1 + x * x) / magnitude);
            imag_row.push_back(x / (1 + x * x) / magnitude);
        }
        basis.push_back(real_row);
        target.push_back(std::sqrt(f / 1e9) / magnitude);
        basis.push_back(imag_row);
        target.push_back(std::sqrt(f / 1e9) / magnitude);
    }
    return fit(basis, target);
}

// Fit R-C branches to a conductance of omega times one farad
std::array<double, 3> fit_dielectric()
{
    std::vector<std::vector<double>> basis;
    std::vector<double> target;
    for (int i = 0; i < fit_points; ++i) {
        const double f = fit_frequency(dielectric_fit_low, i);
        std::vector<double> row;
        for (double pole : dielectric_poles) {
            const double x = f / pole;
            row.push_back(x / (1 + x * x));
        }
        basis.push_back(row);
        target.push_back(1.0);
    }
    return fit(basis, target);
}

Complex skin_impedance(const Section &section, double f)
{
    Complex z = section.resistance;
    for (int k = 0; k < 3; ++k) {
        const Complex jwl(0, 2 * pi * f * section.skin_inductance[k]);
        z += section.skin_resistance[k] * jwl / (section.skin_resistance[k] + jwl);
    }
    return z;
}

Complex branch_admittance(const Shunt &shunt, double f, double share)
{
    Complex y(0, 2 * pi * f * shunt.capacitance * share);
    for (int k = 0; k < 3; ++k) {
        const double c = shunt.branch_capacitance[k] * share;
        const double r = shunt.branch_resistance[k] / share;
        const Complex jwc(0, 2 * pi * f * c);
        y += jwc / (1.0 + jwc * r);
    }
    return y;
}

// Build one series section for a given skin coefficient (ohm per mm at 1 GHz)
Section make_section(double skin_coefficient, const std::array<double, 3> &skin_fit)
{
    const double dl = section_length();
    const double nominal_inductance = impedance * delay_per_mm * dl;
    Section section;
    section.resistance = dc_resistance_per_mm * dl;
    for (int k = 0; k < 3; ++k) {
        section.skin_resistance[k] = skin_fit[k] * skin_coefficient * dl;
        section.skin_inductance[k] = section.skin_resistance[k] / (2 * pi * skin_poles[k]);
    }

    // Trim the external inductance so the total is nominal at 4 GHz
    const double internal = skin_impedance(section, target_frequency).imag() / (2 * pi * target_frequency);
    section.inductance = nominal_inductance - internal;
    section.mutual_inductance = inductive_coupling * nominal_inductance;
    section.nominal_capacitance = delay_per_mm * dl / impedance;
    section.mutual_capacitance = capacitive_coupling * section.nominal_capacitance;
    return section;
}

// Build the shunt to ground of an inner node of one line
Shunt make_shunt(const Section &section, int neighbours, const std::array<double, 3> &dielectric_fit)
{
    const double ground = section.nominal_capacitance - neighbours * section.mutual_capacitance;
    Shunt shunt;
    for (int k = 0; k < 3; ++k) {
        shunt.branch_capacitance[k] = dielectric_fit[k] * loss_tangent * ground;
        shunt.branch_resistance[k] = 1.0 / (2 * pi * dielectric_poles[k] * shunt.branch_capacitance[k]);
    }

    // Trim the bare capacitor so the total is nominal at 4 GHz
    shunt.capacitance = 1.0;
    const Complex total = branch_admittance(shunt, target_frequency, 1.0);
    const double extra = total.imag() / (2 * pi * target_frequency) - 1.0;
    shunt.capacitance = ground - extra;
    return shunt;
}

// Victim S21 between 50 ohm ports with the neighbours taken as quiet
double victim_loss_db(const Section &section, const Shunt &shunt, double f)
{
    const Complex series = skin_impedance(section, f) + Complex(0, 2 * pi * f * section.inductance);
    const Complex mutual(0, 2 * pi * f * 2 * section.mutual_capacitance);
    Complex a = 1, b = 0, c = 0, d = 1;
    auto shunt_step = [&](double share) {
        const Complex y = branch_admittance(shunt, f, share) + mutual * share;
        c += d * y;
        a += b * y;
    };
    auto series_step = [&]() {
        b += a * series;
        d += c * series;
    };
    shunt_step(0.5);
    for (int i = 0; i < sections; ++i) {
        series_step();
        shunt_step(i == sections - 1 ? 0.5 : 1.0);
    }
    const Complex s21 = 2.0 / (a + b / impedance + c * impedance + d);
    return -20 * std::log10(std::abs(s21));
}

std::string format(double value)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.6g", value);
    return text;
}

std::string node(const std::string &line, int index)
{
    if (index == 0)
        return line + "_near";
    if (index == sections)
        return line + "_far";
    return line + std::to_string(index);
}

std::string netlist(const Section &section, const std::array<Shunt, 3> &shunts, double skin_coefficient,
                    double loss_db)
{
    std::ostringstream out;
    const double inductance_ratio = section.mutual_inductance / section.inductance;
    const int internal_nodes = 3 * ((sections + 1) * 4 + sections * 4) - 6;
    out << "* Generated by build/bin/make_channel (make channel-netlist), do not edit\n"
        << "* Three coupled 20 mm package lines, 50 ohm, 6.7 ps/mm, " << sections << " sections\n"
        << "* DC " << format(dc_resistance_per_mm * length_mm) << " ohm, skin " << format(skin_coefficient)
        << " ohm/mm at 1 GHz, tan delta " << format(loss_tangent) << ", victim loss " << format(loss_db)
        << " dB at 4 GHz\n"
        << "* " << internal_nodes << " internal nodes\n\n"
        << ".subckt channel3 a_near a_far v_near v_far b_near b_far gnd\n";

    for (int line_index = 0; line_index < 3; ++line_index) {
        const std::string &name = lines[line_index].name;
        const Shunt &shunt = shunts[line_index];
        out << "\n* line " << name << "\n";

        // Shunt elements, halved at the ends
        for (int j = 0; j <= sections; ++j) {
            const double share = (j == 0 || j == sections) ? 0.5 : 1.0;
            const std::string here = node(name, j);
            const std::string tag = name + std::to_string(j);
            out << "C" << tag << " " << here << " gnd " << format(shunt.capacitance * share) << "\n";
            for (int k = 0; k < 3; ++k) {
                const std::string inner = tag + "d" + std::to_string(k + 1);
                out << "RD" << inner << " " << here << " " << inner << " "
                    << format(shunt.branch_resistance[k] / share) << "\n"
                    << "CD" << inner << " " << inner << " gnd " << format(shunt.branch_capacitance[k] * share)
                    << "\n";
            }
        }

        // Series elements
        for (int i = 1; i <= sections; ++i) {
            const std::string tag = name + std::to_string(i);
            std::string previous = tag + "l";
            out << "L" << tag << " " << node(name, i - 1) << " " << previous << " " << format(section.inductance)
                << "\n";
            for (int k = 0; k < 3; ++k) {
                const std::string next = tag + "s" + std::to_string(k + 1);
                out << "RS" << next << " " << previous << " " << next << " " << format(section.skin_resistance[k])
                    << "\n"
                    << "LS" << next << " " << previous << " " << next << " " << format(section.skin_inductance[k])
                    << "\n";
                previous = next;
            }
            out << "R" << tag << " " << previous << " " << node(name, i) << " " << format(section.resistance)
                << "\n";
        }
    }

    // Coupling between neighbours
    out << "\n* coupling\n";
    for (const std::string pair : {"av", "vb"}) {
        const std::string first(1, pair[0]), second(1, pair[1]);
        for (int j = 0; j <= sections; ++j) {
            const double share = (j == 0 || j == sections) ? 0.5 : 1.0;
            out << "CM" << pair << j << " " << node(first, j) << " " << node(second, j) << " "
                << format(section.mutual_capacitance * share) << "\n";
        }
        for (int i = 1; i <= sections; ++i)
            out << "K" << pair << i << " L" << first << i << " L" << second << i << " "
                << format(inductance_ratio) << "\n";
    }
    out << "\n.ends channel3\n";
    return out.str();
}

} // namespace

int main(int argc, char **argv)
{
    if (argc > 2) {
        std::cerr << "usage: make_channel [OUTPUT]\n";
        return 2;
    }
    try {
        // Fit the branch networks
        const std::array<double, 3> skin_fit = fit_skin();
        const std::array<double, 3> dielectric_fit = fit_dielectric();
        std::cerr << "make_channel: skin fit " << format(skin_fit[0]) << " " << format(skin_fit[1]) << " "
                  << format(skin_fit[2]) << ", dielectric fit " << format(dielectric_fit[0]) << " "
                  << format(dielectric_fit[1]) << " " << format(dielectric_fit[2]) << "\n";

        // Find the skin coefficient that gives the target loss
        double low = 0, high = 10;
        auto loss_at = [&](double coefficient) {
            const Section section = make_section(coefficient, skin_fit);
            return victim_loss_db(section, make_shunt(section, 2, dielectric_fit), target_frequency);
        };
        if (loss_at(low) > target_loss_db || loss_at(high) < target_loss_db)
            throw std::runtime_error("target loss is outside the search range");
        for (int iteration = 0; iteration < 60; ++iteration) {
            const double middle = 0.5 * (low + high);
            (loss_at(middle) < target_loss_db ? low : high) = middle;
        }
        const double coefficient = 0.5 * (low + high);
        const Section section = make_section(coefficient, skin_fit);
        std::array<Shunt, 3> shunts;
        for (int i = 0; i < 3; ++i)
            shunts[i] = make_shunt(section, lines[i].neighbours, dielectric_fit);
        const double loss = loss_at(coefficient);
        std::cerr << "make_channel: skin coefficient " << format(coefficient) << " ohm/mm at 1 GHz, loss "
                  << format(loss) << " dB at 4 GHz\n";
        if (!(section.inductance > 0) || !(shunts[1].capacitance > 0))
            throw std::runtime_error("trimmed inductance or capacitance is not positive");

        // Write the subcircuit
        const std::string text = netlist(section, shunts, coefficient, loss);
        if (argc == 2) {
            std::ofstream file(argv[1]);
            file << text;
            if (!file)
                throw std::runtime_error(std::string("cannot write ") + argv[1]);
            std::cerr << "make_channel: wrote " << argv[1] << "\n";
        } else {
            std::cout << text;
        }
    } catch (const std::exception &error) {
        std::cerr << "make_channel: " << error.what() << "\n";
        return 1;
    }
    return 0;
}
