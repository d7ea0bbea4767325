// Driver bench measurements

#include "driver_measure.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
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

// Read a whitespace table of exactly columns numbers a line, skipping blank and '#' lines.
std::vector<std::vector<double>> read_columns(const std::string& path, size_t columns) {
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error("cannot open " + path);
    std::vector<std::vector<double>> rows;
    std::string line;
    int line_number = 0;
    while (std::getline(file, line)) {
        ++line_number;
        size_t first = line.find_first_not_of(" \t\r");
        if (first == std::string::npos || line[first] == '#')
            continue;
        std::vector<double> values = numbers_on_line(line, path, line_number);
        if (values.size() != columns)
            throw std::runtime_error(path + " line " + std::to_string(line_number) + ": expected "
                                     + std::to_string(columns) + " columns, found " + std::to_string(values.size()));
        rows.push_back(values);
    }
    if (rows.empty())
        throw std::runtime_error(path + ": no data");
    return rows;
}

int whole_code(double value, int highest, const std::string& what) {
    if (value != std::floor(value) || value < 0 || value > highest)
        throw std::runtime_error(what + " " + std::to_string(value) + " is not a whole number from 0 to "
                                 + std::to_string(highest));
    return static_cast<int>(value);
}

// time of the first rising crossing of level after start_time
double first_rise(const std::vector<Sample>& wave, double level, double start_time) {
    for (size_t i = 1; i < wave.size(); ++i) {
        if (wave[i - 1].time < start_time)
            continue;
        if (wave[i - 1].value < level && wave[i].value >= level) {
            double fraction = (level - wave[i - 1].value) / (wave[i].value - wave[i - 1].value);
            return wave[i - 1].time + fraction * (wave[i].time - wave[i - 1].time);
        }
    }
    throw std::runtime_error("no rising crossing of " + std::to_string(level) + " V");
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

    // default units of the trim legs, from whichever file defines them
    double default_units = -1;
    for (const std::string& path : {slice_path, level_path}) {
        for (const std::string& line : spice_lines(path)) {
            std::vector<std::string> tokens = tokens_of(line);
            if (tokens.size() < 2 || lower(tokens[0]) != ".subckt" || lower(tokens[1]) != "driver_trim")
                continue;
            for (const std::string& token : tokens)
                if (lower(token).rfind("units=", 0) == 0)
                    default_units = parse_number(token.substr(6), "units in " + path);
        }
    }

    // sum m times count times weight over the slices of the level, and the trim units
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
        if (cell != "driver_slice" && cell != "driver_trim")
            continue;
        double multiplier = params.count("m") ? parse_number(params["m"], "m of " + tokens[0]) : 1.0;
        if (cell == "driver_trim") {
            double trim_units = params.count("units") ? parse_number(params["units"], "units of " + tokens[0])
                                                      : default_units;
            if (multiplier <= 0 || trim_units <= 0)
                throw std::runtime_error(tokens[0] + ": driver_trim needs positive m and units");
            units += multiplier * trim_units;
            continue;
        }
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

std::vector<LevelPoint> read_level_points(const std::string& path) {
    std::vector<LevelPoint> points;
    std::map<std::pair<int, int>, std::vector<int>> seen;
    for (const std::vector<double>& row : read_columns(path, 5)) {
        int weight = whole_code(row[0], 15, "weight code");
        int pull = whole_code(row[1], 15, "pull code");
        int symbol = whole_code(row[2], 3, "symbol");
        std::vector<int>& symbols = seen[{weight, pull}];
        if (symbols.empty()) {
            symbols.assign(4, 0);
            points.push_back({weight, pull, {0, 0, 0, 0}, {0, 0, 0, 0}});
        }
        if (symbols[symbol]++)
            throw std::runtime_error(path + ": symbol " + std::to_string(symbol) + " repeated at codes "
                                     + std::to_string(weight) + " " + std::to_string(pull));
        for (LevelPoint& point : points) {
            if (point.weight_code == weight && point.pull_code == pull) {
                point.volts[symbol] = row[3];
                point.supply_amps[symbol] = row[4];
            }
        }
    }
    for (const auto& [codes, symbols] : seen)
        for (int symbol = 0; symbol < 4; ++symbol)
            if (!symbols[symbol])
                throw std::runtime_error(path + ": symbol " + std::to_string(symbol) + " missing at codes "
                                         + std::to_string(codes.first) + " " + std::to_string(codes.second));
    return points;
}

const LevelPoint& find_point(const std::vector<LevelPoint>& points, int weight_code, int pull_code) {
    for (const LevelPoint& point : points)
        if (point.weight_code == weight_code && point.pull_code == pull_code)
            return point;
    throw std::runtime_error("no levels at weight code " + std::to_string(weight_code) + ", pull code "
                             + std::to_string(pull_code));
}

void write_level_table(const std::vector<LevelPoint>& points, const std::string& path) {
    // every weight code with pull 8, then every other pull code with weight 8
    std::vector<const LevelPoint*> rows;
    for (int code = 0; code < 16; ++code)
        rows.push_back(&find_point(points, code, neutral_code));
    for (int code = 0; code < 16; ++code)
        if (code != neutral_code)
            rows.push_back(&find_point(points, neutral_code, code));

    std::ofstream file(path);
    if (!file)
        throw std::runtime_error("cannot write " + path);
    file << "# static levels of the data driver at the far-end pad core, DC into 50 ohm, post code 0, volts\n";
    file << "weight_code pull_code level0 level1 level2 level3\n";
    char text[160];
    for (const LevelPoint* row : rows) {
        std::snprintf(text, sizeof text, "%d %d %.7e %.7e %.7e %.7e\n", row->weight_code, row->pull_code,
                      row->volts[0], row->volts[1], row->volts[2], row->volts[3]);
        file << text;
    }
    if (!file)
        throw std::runtime_error("cannot write " + path);
}

TrimCode read_level_trim(const std::string& path) {
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error("cannot open " + path);
    std::string line;
    int found = 0;
    double value = -1;
    while (std::getline(file, line)) {
        std::istringstream stream(line);
        std::string name, equals, number, extra;
        if (!(stream >> name) || name != "level_trim")
            continue;
        if (!(stream >> equals >> number) || equals != "=" || (stream >> extra))
            throw std::runtime_error(path + ": cannot read '" + line + "'");
        value = parse_number(number, "level_trim in " + path);
        ++found;
    }
    if (found != 1)
        throw std::runtime_error(path + ": expected one level_trim line, found " + std::to_string(found));
    int code = whole_code(value, 255, "level_trim");
    return {code & 15, code >> 4};
}

MergedComparison compare_merged(const LevelPoint& full, const LevelPoint& merged, const std::string& wave_path,
                                double start_time, double unit_interval) {
    MergedComparison result{0, 0, 0, 0, 0};
    for (int symbol = 0; symbol < 4; ++symbol)
        result.level_error = std::max(result.level_error, std::fabs(full.volts[symbol] - merged.volts[symbol]));

    // split the waveform columns
    std::vector<Sample> waves[4];
    for (const std::vector<double>& row : read_columns(wave_path, 5)) {
        for (int column = 0; column < 4; ++column) {
            if (!waves[column].empty() && row[0] <= waves[column].back().time)
                throw std::runtime_error(wave_path + ": time does not increase");
            waves[column].push_back({row[0], row[column + 1]});
        }
    }

    // de-emphasis of both data drivers
    result.deemphasis_full_db = measure_deemphasis(waves[0], start_time, unit_interval).deemphasis_db;
    result.deemphasis_merged_db = measure_deemphasis(waves[1], start_time, unit_interval).deemphasis_db;

    // clock drivers, sample by sample and at the first rise
    double top = 0;
    for (size_t i = 0; i < waves[2].size(); ++i) {
        result.clock_wave_error = std::max(result.clock_wave_error, std::fabs(waves[2][i].value - waves[3][i].value));
        top = std::max(top, waves[2][i].value);
    }
    if (top <= 0)
        throw std::runtime_error(wave_path + ": the clock driver never rises");
    result.clock_edge_error = first_rise(waves[3], 0.5 * top, start_time) - first_rise(waves[2], 0.5 * top, start_time);
    return result;
}

}  // namespace driver
