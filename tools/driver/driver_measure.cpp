// Driver bench measurements

#include "driver_measure.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <fstream>
#include <map>
#include <sstream>
#include <stdexcept>

namespace driver {

namespace {

std::string lower(std::string text) {
    std::transform(text.begin(), text.end(), text.begin(),
                   [](unsigned char c) { return static_cast<char>(std::tolower(c)); });
    return text;
}

double parse_number(const std::string& text, const std::string& what) {
    std::string body = text;
    if (body.size() >= 2 && body.front() == '{' && body.back() == '}')
        body = body.substr(1, body.size() - 2);
    if (body.empty())
        throw std::runtime_error("empty number for " + what);
    size_t used = 0;
    double value = 0;
    try {
        value = std::stod(body, &used);
    } catch (const std::exception&) {
        throw std::runtime_error("cannot read '" + text + "' as a number for " + what);
    }
    if (used != body.size() || !std::isfinite(value))
        throw std::runtime_error("cannot read '" + text + "' as a number for " + what);
    return value;
}

std::vector<double> numbers_on_line(const std::string& line, const std::string& path, int line_number) {
    std::istringstream stream(line);
    std::vector<double> values;
    std::string token;
    while (stream >> token)
        values.push_back(parse_number(token, path + " line " + std::to_string(line_number)));
    return values;
}

// Join SPICE continuation lines and drop comments.
std::vector<std::string> spice_lines(const std::string& path) {
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error("cannot open " + path);
    std::vector<std::string> lines;
    std::string line;
    while (std::getline(file, line)) {
        size_t inline_comment = line.find(" $ ");
        if (inline_comment != std::string::npos)
            line.erase(inline_comment);
        size_t first = line.find_first_not_of(" \t\r");
        if (first == std::string::npos || line[first] == '*')
            continue;
        line = line.substr(first);
        if (line[0] == '+') {
            if (lines.empty())
                throw std::runtime_error("continuation without a line in " + path);
            lines.back() += " " + line.substr(1);
        } else {
            lines.push_back(line);
        }
    }
    return lines;
}

std::vector<std::string> tokens_of(const std::string& line) {
    std::istringstream stream(line);
    std::vector<std::string> tokens;
    std::string token;
    while (stream >> token)
        tokens.push_back(token);
    return tokens;
}

double window_average(const std::vector<Sample>& wave, double centre, double half_width) {
    double sum = 0;
    int count = 0;
    for (const Sample& sample : wave) {
        if (sample.time >= centre - half_width && sample.time <= centre + half_width) {
            sum += sample.value;
            ++count;
        }
    }
    if (count < 2)
        throw std::runtime_error("too few samples near " + std::to_string(centre * 1e12) + " ps");
    return sum / count;
}

}  // namespace

std::vector<Sample> read_waveform(const std::string& path) {
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error("cannot open " + path);
    std::vector<Sample> wave;
    std::string line;
    int line_number = 0;
    while (std::getline(file, line)) {
        ++line_number;
        if (line.find_first_not_of(" \t\r") == std::string::npos)
            continue;
        std::vector<double> values = numbers_on_line(line, path, line_number);
        if (values.size() != 2)
            throw std::runtime_error(path + " line " + std::to_string(line_number) + ": expected time and value");
        if (!wave.empty() && values[0] <= wave.back().time)
            throw std::runtime_error(path + " line " + std::to_string(line_number) + ": time does not increase");
        wave.push_back({values[0], values[1]});
    }
    if (wave.size() < 10)
        throw std::runtime_error(path + ": too few samples");
    return wave;
}

std::vector<StaticLevel> read_levels(const std::string& path) {
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error("cannot open " + path);
    std::vector<StaticLevel> levels;
    std::string line;
    int line_number = 0;
    while (std::getline(file, line)) {
        ++line_number;
        if (line.find_first_not_of(" \t\r") == std::string::npos)
            continue;
        std::vector<double> values = numbers_on_line(line, path, line_number);
        if (values.size() != 2)
            throw std::runtime_error(path + " line " + std::to_string(line_number) + ": expected volts and amps");
        levels.push_back({values[0], values[1]});
    }
    if (levels.size() != 4)
        throw std::runtime_error(path + ": expected four levels, found " + std::to_string(levels.size()));
    return levels;
}

Swing measure_deemphasis(const std::vector<Sample>& wave, double start_time, double unit_interval) {
    if (unit_interval <= 0)
        throw std::runtime_error("unit interval must be positive");
    if (wave.empty() || wave.back().time < start_time + 6 * unit_interval)
        throw std::runtime_error("waveform ends before the pattern does");

    // find the mid level of the pattern
    double highest = -1e9, lowest = 1e9;
    for (const Sample& sample : wave) {
        if (sample.time < start_time)
            continue;
        highest = std::max(highest, sample.value);
        lowest = std::min(lowest, sample.value);
    }
    double mid = 0.5 * (highest + lowest);

    // The first rise must land within one symbol after the second boundary. A later one means a
    // swapped polarity or a lost symbol, so the run fails rather than sampling the wrong symbols.
    double edge = -1;
    for (size_t i = 1; i < wave.size(); ++i) {
        if (wave[i - 1].time < start_time + unit_interval)
            continue;
        if (wave[i - 1].value < mid && wave[i].value >= mid) {
            double fraction = (mid - wave[i - 1].value) / (wave[i].value - wave[i - 1].value);
            edge = wave[i - 1].time + fraction * (wave[i].time - wave[i - 1].time);
            break;
        }
    }
    double boundary = start_time + 2 * unit_interval;
    if (edge < boundary || edge > boundary + unit_interval)
        throw std::runtime_error("no rising edge within one symbol after " + std::to_string(boundary * 1e12) + " ps");

    // sample the symbol centres
    double half_width = 0.2 * unit_interval;
    auto centre = [&](int symbol) { return edge + (symbol + 0.5) * unit_interval; };
    double before = window_average(wave, centre(-1), half_width);
    double transition_high = window_average(wave, centre(0), half_width);
    double steady_high = window_average(wave, centre(1), half_width);
    double transition_low = window_average(wave, centre(2), half_width);
    double steady_low = window_average(wave, centre(3), half_width);
    if (before >= mid || transition_high <= mid || transition_low >= mid)
        throw std::runtime_error("pattern levels do not match 0, 3, 0 around the edge");

    Swing swing;
    swing.transition = transition_high - transition_low;
    swing.steady = steady_high - steady_low;
    swing.edge_time = edge;
    if (swing.steady <= 0)
        throw std::runtime_error("steady swing is not positive");
    swing.deemphasis_db = 20 * std::log10(swing.transition / swing.steady);
    return swing;
}

CodeSweep summarize(const std::vector<double>& deemphasis_by_code) {
    if (deemphasis_by_code.size() < 2)
        throw std::runtime_error("need at least two codes");
    CodeSweep sweep{deemphasis_by_code.front(), deemphasis_by_code.front(), 0.0, 0};
    for (size_t code = 1; code < deemphasis_by_code.size(); ++code) {
        double step = deemphasis_by_code[code] - deemphasis_by_code[code - 1];
        sweep.max_db = std::max(sweep.max_db, deemphasis_by_code[code]);
        sweep.step_db = std::max(sweep.step_db, std::fabs(step));
        if (step <= 0)
            ++sweep.reversals;
    }
    return sweep;
}

double level_mismatch(const std::vector<double>& levels) {
    if (levels.size() != 4)
        throw std::runtime_error("level mismatch needs four levels");
    double full = levels[3] - levels[0];
    if (full <= 0)
        throw std::runtime_error("top level is not above the bottom level");
    double smallest = std::min({levels[1] - levels[0], levels[2] - levels[1], levels[3] - levels[2]});
    return 3 * smallest / full;
}

double unit_segments(const std::string& level_path, const std::string& slice_path,
                     const std::string& level_name) {
    // default weight and count from the slice definition
    double default_weight = -1;
    double default_count = 1;
    for (const std::string& line : spice_lines(slice_path)) {
        std::vector<std::string> tokens = tokens_of(line);
        if (tokens.size() >= 2 && lower(tokens[0]) == ".subckt" && lower(tokens[1]) == "driver_slice") {
            for (const std::string& token : tokens) {
                std::string key = lower(token);
                if (key.rfind("weight=", 0) == 0)
                    default_weight = parse_number(token.substr(7), "weight in " + slice_path);
                if (key.rfind("count=", 0) == 0)
                    default_count = parse_number(token.substr(6), "count in " + slice_path);
            }
        }
    }
    if (default_weight <= 0)
        throw std::runtime_error(slice_path + ": no driver_slice with a default weight");

    // sum m times count times weight over the slices of the level
    bool inside = false, found_level = false;
    int instances = 0;
    double units = 0;
    for (const std::string& line : spice_lines(level_path)) {
        std::vector<std::string> tokens = tokens_of(line);
        std::string first = lower(tokens[0]);
        if (first == ".subckt") {
            inside = tokens.size() >= 2 && lower(tokens[1]) == lower(level_name);
            found_level = found_level || inside;
            continue;
        }
        if (first == ".ends") {
            inside = false;
            continue;
        }
        if (!inside || first[0] != 'x')
            continue;
        std::string cell;
        std::map<std::string, std::string> params;
        for (size_t i = 1; i < tokens.size(); ++i) {
            size_t equals = tokens[i].find('=');
            if (equals == std::string::npos)
                cell = lower(tokens[i]);
            else
                params[lower(tokens[i].substr(0, equals))] = tokens[i].substr(equals + 1);
        }
        if (cell != "driver_slice")
            continue;
        double multiplier = params.count("m") ? parse_number(params["m"], "m of " + tokens[0]) : 1.0;
        double weight = params.count("weight") ? parse_number(params["weight"], "weight of " + tokens[0]) : default_weight;
        double count = params.count("count") ? parse_number(params["count"], "count of " + tokens[0]) : default_count;
        if (multiplier <= 0 || weight <= 0 || count <= 0)
            throw std::runtime_error(tokens[0] + ": m, count and weight must be positive");
        units += multiplier * count * weight;
        ++instances;
    }
    if (!found_level)
        throw std::runtime_error(level_path + ": no subcircuit " + level_name);
    if (instances == 0)
        throw std::runtime_error(level_path + ": no driver_slice in " + level_name);
    return units;
}

}  // namespace driver
