// Lane measurement library
#include "lane_common.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>

namespace lane {

double parse_number(const std::string& text, const std::string& what) {
    const char* begin = text.c_str();
    char* end = nullptr;
    errno = 0;
    double value = std::strtod(begin, &end);
    if (end == begin || *end != '\0' || errno == ERANGE || !std::isfinite(value))
        throw InputError(what + ": '" + text + "' is not a number");
    return value;
}

const std::vector<double>& Table::column(const std::string& name) const {
    for (std::size_t i = 0; i < names.size(); ++i)
        if (names[i] == name) return columns[i];
    throw InputError("column '" + name + "' is missing");
}

Table read_table(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw InputError(path + ": cannot open");

    Table table;
    std::string line;
    std::size_t line_number = 0;

    // read the header
    while (std::getline(in, line)) {
        ++line_number;
        std::istringstream words(line);
        std::string word;
        while (words >> word) table.names.push_back(word);
        if (!table.names.empty()) break;
    }
    if (table.names.size() < 2) throw InputError(path + ": no header with a time column and data");
    table.columns.assign(table.names.size(), {});

    // read the rows
    while (std::getline(in, line)) {
        ++line_number;
        std::istringstream words(line);
        std::vector<std::string> fields;
        std::string word;
        while (words >> word) fields.push_back(word);
        if (fields.empty()) continue;
        if (fields.size() != table.names.size())
            throw InputError(path + ":" + std::to_string(line_number) + ": expected " +
                             std::to_string(table.names.size()) + " fields, found " +
                             std::to_string(fields.size()));
        for (std::size_t i = 0; i < fields.size(); ++i)
            table.columns[i].push_back(
                parse_number(fields[i], path + ":" + std::to_string(line_number)));
    }

    // check the time axis
    const auto& t = table.columns[0];
    if (t.size() < 2) throw InputError(path + ": fewer than two rows");
    for (std::size_t i = 1; i < t.size(); ++i)
        if (!(t[i] >= t[i - 1]))
            throw InputError(path + ": time goes backwards at row " + std::to_string(i + 1));
    return table;
}

double interpolate(const std::vector<double>& t, const std::vector<double>& v, double x) {
    if (t.empty() || x < t.front() || x > t.back())
        throw InputError("time " + std::to_string(x * 1e9) + " ns is outside the waveform");
    auto upper = std::upper_bound(t.begin(), t.end(), x);
    if (upper == t.end()) return v.back();
    std::size_t i = upper - t.begin();
    if (i == 0) return v.front();
    double span = t[i] - t[i - 1];
    if (span <= 0) return v[i];
    double fraction = (x - t[i - 1]) / span;
    return v[i - 1] + fraction * (v[i] - v[i - 1]);
}

std::vector<double> rising_crossings(const std::vector<double>& t, const std::vector<double>& v,
                                     double level) {
    std::vector<double> crossings;
    for (std::size_t i = 1; i < t.size(); ++i) {
        if (v[i - 1] < level && v[i] >= level) {
            double fraction = (level - v[i - 1]) / (v[i] - v[i - 1]);
            crossings.push_back(t[i - 1] + fraction * (t[i] - t[i - 1]));
        }
    }
    return crossings;
}

int gray_of_level(int level) {
    if (level < 0 || level > 3) throw std::invalid_argument("PAM4 level out of range");
    return level ^ (level >> 1);
}

int level_of_gray(int gray) {
    if (gray < 0 || gray > 3) throw std::invalid_argument("Gray code out of range");
    return gray ^ (gray >> 1);
}

Prbs::Prbs(int order, std::uint32_t seed) : order_(order) {
    // x^7 + x^6 + 1 and x^15 + x^14 + 1, both maximal length
    if (order == 7)
        tap_ = 6;
    else if (order == 15)
        tap_ = 14;
    else
        throw std::invalid_argument("PRBS order must be 7 or 15");
    std::uint32_t mask = (1u << order) - 1;
    state_ = seed & mask;
    if (state_ == 0) throw std::invalid_argument("PRBS seed must be non-zero");
}

int Prbs::next_bit() {
    int bit = ((state_ >> (order_ - 1)) ^ (state_ >> (tap_ - 1))) & 1;
    state_ = ((state_ << 1) | bit) & ((1u << order_) - 1);
    return bit;
}

int Prbs::next_symbol() {
    int high = next_bit();
    int low = next_bit();
    return level_of_gray((high << 1) | low);
}

SentList read_sent(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw InputError(path + ": cannot open");

    SentList sent;
    std::string line;
    std::size_t line_number = 0;
    while (std::getline(in, line)) {
        ++line_number;
        std::istringstream words(line);
        std::vector<std::string> fields;
        std::string word;
        while (words >> word) fields.push_back(word);
        if (fields.empty()) continue;
        std::string where = path + ":" + std::to_string(line_number);

        // header lines
        if (fields[0] == "#") {
            if (fields.size() == 3 && fields[1] == "ui") sent.ui = parse_number(fields[2], where);
            continue;
        }

        // symbol lines: index time level
        if (fields.size() != 3) throw InputError(where + ": expected index, time and level");
        double index = parse_number(fields[0], where);
        if (index != static_cast<double>(sent.levels.size()))
            throw InputError(where + ": symbol index out of sequence");
        double time = parse_number(fields[1], where);
        double level = parse_number(fields[2], where);
        if (level != 0 && level != 1 && level != 2 && level != 3)
            throw InputError(where + ": level must be 0 to 3");
        if (!sent.times.empty() && time <= sent.times.back())
            throw InputError(where + ": symbol times must rise");
        sent.times.push_back(time);
        sent.levels.push_back(static_cast<int>(level));
    }
    if (!(sent.ui > 0)) throw InputError(path + ": no '# ui' line");
    if (sent.levels.size() < 8) throw InputError(path + ": fewer than 8 symbols");
    return sent;
}

std::vector<PwlPoint> pwl_points(const std::vector<double>& values, double first_change,
                                 double period, double edge) {
    if (values.empty()) throw std::invalid_argument("no values for a PWL source");
    if (!(edge > 0) || !(period > edge) || !(first_change > edge / 2))
        throw std::invalid_argument("PWL edge must be shorter than the period and the first change");

    // hold the first value from time zero, then ramp at every change
    std::vector<PwlPoint> points{{0.0, values[0]}};
    for (std::size_t i = 1; i < values.size(); ++i) {
        if (values[i] == values[i - 1]) continue;
        double centre = first_change + (i - 1) * period;
        points.push_back({centre - edge / 2, values[i - 1]});
        points.push_back({centre + edge / 2, values[i]});
    }
    return points;
}

std::string Options::text(const std::string& key) const {
    auto found = values.find(key);
    if (found == values.end()) throw InputError("option --" + key + " is required");
    return found->second.back();
}

double Options::number(const std::string& key) const {
    return parse_number(text(key), "--" + key);
}

double Options::number(const std::string& key, double fallback) const {
    return has(key) ? number(key) : fallback;
}

const std::vector<std::string>& Options::all(const std::string& key) const {
    static const std::vector<std::string> none;
    auto found = values.find(key);
    return found == values.end() ? none : found->second;
}

Options parse_options(int argc, char** argv, const std::vector<std::string>& known) {
    Options options;
    for (int i = 1; i < argc; ++i) {
        std::string word = argv[i];
        if (word.rfind("--", 0) != 0) throw InputError("unexpected argument '" + word + "'");
        std::string key = word.substr(2);
        if (std::find(known.begin(), known.end(), key) == known.end())
            throw InputError("unknown option --" + key);
        if (i + 1 >= argc) throw InputError("option --" + key + " needs a value");
        options.values[key].push_back(argv[++i]);
    }
    return options;
}

}  // namespace lane
