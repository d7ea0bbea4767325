// Sampling clock high time over mismatch

#include <cmath>
#include <cstdint>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <map>
#include <random>
#include <set>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace {

const char* const usage =
    "usage: clock_sampling draw --seed N --sigma-mv S DEVICES\n"
    "       clock_sampling high --seeds N EDGES\n";

const double period = 250e-12;
const double target = 125e-12;
const int trim_codes = 16;

// Parse a whole field as a finite number
double to_number(const std::string& text, const std::string& where) {
    const char* begin = text.c_str();
    char* end = nullptr;
    const double value = std::strtod(begin, &end);
    if (text.empty() || end == begin || *end != '\0' || !std::isfinite(value))
        throw std::runtime_error(where + ": '" + text + "' is not a number");
    return value;
}

// Parse a whole field as a whole number
long to_whole(const std::string& text, const std::string& where) {
    const char* begin = text.c_str();
    char* end = nullptr;
    const long value = std::strtol(begin, &end, 10);
    if (text.empty() || end == begin || *end != '\0') throw std::runtime_error(where + ": '" + text + "' is not a whole number");
    return value;
}

// Read the lines of a file as fields, skipping blanks and # comments
std::vector<std::vector<std::string>> read_rows(const std::string& path) {
    std::ifstream file(path);
    if (!file) throw std::runtime_error("cannot open " + path);
    std::vector<std::vector<std::string>> rows;
    std::string raw;
    int number = 0;
    while (std::getline(file, raw)) {
        ++number;
        const auto hash = raw.find('#');
        if (hash != std::string::npos) raw.erase(hash);
        std::istringstream words(raw);
        std::vector<std::string> row{std::to_string(number)};
        std::string word;
        while (words >> word) row.push_back(word);
        if (row.size() > 1) rows.push_back(row);
    }
    if (rows.empty()) throw std::runtime_error(path + ": no data");
    return rows;
}

// Read a flag's value once
std::map<std::string, std::string> read_flags(int argc, char** argv, const std::vector<std::string>& known,
                                              std::vector<std::string>& files) {
    std::map<std::string, std::string> flags;
    for (int i = 2; i < argc; ++i) {
        const std::string word = argv[i];
        if (word.rfind("--", 0) != 0) {
            files.push_back(word);
            continue;
        }
        const std::string key = word.substr(2);
        bool is_known = false;
        for (const auto& name : known) is_known = is_known || name == key;
        if (!is_known) throw std::runtime_error("unknown option " + word);
        if (flags.count(key)) throw std::runtime_error("option " + word + " given twice");
        if (i + 1 >= argc) throw std::runtime_error("option " + word + " needs a value");
        flags[key] = argv[++i];
    }
    for (const auto& name : known)
        if (!flags.count(name)) throw std::runtime_error("option --" + name + " is required");
    if (files.size() != 1) throw std::runtime_error("exactly one input file is needed");
    return flags;
}

// Draw a threshold shift for every device, sigma over the root of its fins
int draw(int argc, char** argv) {
    std::vector<std::string> files;
    const auto flags = read_flags(argc, argv, {"seed", "sigma-mv"}, files);
    const long seed = to_whole(flags.at("seed"), "--seed");
    const double sigma = to_number(flags.at("sigma-mv"), "--sigma-mv") * 1e-3;
    if (seed < 0) throw std::runtime_error("--seed must not be negative");
    if (sigma <= 0) throw std::runtime_error("--sigma-mv must be positive");

    // read every device before printing any
    std::vector<std::pair<std::string, long>> devices;
    std::set<std::string> names;
    for (const auto& row : read_rows(files[0])) {
        const std::string where = files[0] + ":" + row[0];
        if (row.size() != 3) throw std::runtime_error(where + ": expected a device name and its fins");
        const long fins = to_whole(row[2], where);
        if (fins < 1) throw std::runtime_error(where + ": " + row[1] + " has " + row[2] + " fins");
        if (!names.insert(row[1]).second) throw std::runtime_error(where + ": " + row[1] + " is listed twice");
        devices.emplace_back(row[1], fins);
    }

    // The Box-Muller pairs come from the 32-bit Mersenne Twister, whose sequence the standard fixes, so every
    // platform draws the same shifts for a seed.
    std::mt19937 generator(static_cast<std::uint32_t>(seed));
    const double two_pi = 6.283185307179586;
    auto uniform = [&generator]() { return (generator() + 0.5) / 4294967296.0; };
    for (const auto& device : devices) {
        const double normal = std::sqrt(-2.0 * std::log(uniform())) * std::cos(two_pi * uniform());
        std::printf("%s %ld %.6e\n", device.first.c_str(), device.second, normal * sigma / std::sqrt(double(device.second)));
    }
    return 0;
}

struct Trial {
    int trim = 0;
    double high = 0;
};

struct Group {
    std::vector<double> nominal;
    std::map<long, double> span;
    std::map<long, std::vector<Trial>> seeds;
};

// One high time from a rise and the fall after it
double high_time(const std::string& rise_text, const std::string& fall_text, const std::string& where) {
    const double rise = to_number(rise_text, where);
    const double fall = to_number(fall_text, where);
    const double high = fall - rise;
    if (high <= 0 || high >= period) throw std::runtime_error(where + ": fall is not within a period after the rise");
    return high;
}

// Choose the trim code nearest the target and check that no other code could be nearer
Trial choose(const std::vector<Trial>& trials, const std::string& name) {
    std::map<int, double> by_code;
    for (const auto& trial : trials)
        if (!by_code.emplace(trial.trim, trial.high).second)
            throw std::runtime_error(name + " measures trim code " + std::to_string(trial.trim) + " twice");
    Trial best = trials.front();
    for (const auto& trial : trials)
        if (std::fabs(trial.high - target) < std::fabs(best.high - target)) best = trial;

    // A higher code gives a longer high time, so the code on the far side of the target must be
    // measured or the chosen code must be a range end. Closeness to the mean step is not enough,
    // because the steps are uneven.
    const double error = best.high - target;
    const int other = error < 0 ? best.trim + 1 : best.trim - 1;
    const bool at_end = other < 0 || other >= trim_codes;
    const bool bracketed = by_code.count(other) && (by_code.at(other) - target) * error <= 0;
    if (!(at_end || bracketed))
        throw std::runtime_error(name + " stops at trim code " + std::to_string(best.trim) + ", " +
                                 std::to_string(error * 1e12) + " ps from the target, with code " +
                                 std::to_string(other) + " not measured");
    return best;
}

// Nominal and per-seed high times, the trim chosen per seed and the worst seed
int high(int argc, char** argv) {
    std::vector<std::string> files;
    const auto flags = read_flags(argc, argv, {"seeds"}, files);
    const long seed_count = to_whole(flags.at("seeds"), "--seeds");
    if (seed_count < 1) throw std::runtime_error("--seeds must be at least 1");

    // collect the edges by phase code label
    std::map<std::string, Group> groups;
    std::vector<std::string> order;
    for (const auto& row : read_rows(files[0])) {
        const std::string where = files[0] + ":" + row[0];
        const std::string& kind = row[1];
        if (row.size() < 3) throw std::runtime_error(where + ": too few fields");
        if (!groups.count(row[2])) order.push_back(row[2]);
        Group& group = groups[row[2]];
        if (kind == "nominal" && row.size() == 5) {
            group.nominal.push_back(high_time(row[3], row[4], where));
        } else if (kind == "span" && row.size() == 6) {
            const long trim = to_whole(row[3], where);
            if (trim != 0 && trim != trim_codes - 1) throw std::runtime_error(where + ": span code " + row[3] + " is not a range end");
            if (!group.span.emplace(trim, high_time(row[4], row[5], where)).second)
                throw std::runtime_error(where + ": second span line for code " + row[3]);
        } else if (kind == "trial" && row.size() == 7) {
            const long seed = to_whole(row[3], where);
            const long trim = to_whole(row[4], where);
            if (trim < 0 || trim >= trim_codes) throw std::runtime_error(where + ": trim code " + row[4] + " out of range");
            group.seeds[seed].push_back({int(trim), high_time(row[5], row[6], where)});
        } else {
            throw std::runtime_error(where + ": cannot read '" + kind + "' with " + std::to_string(row.size() - 1) + " fields");
        }
    }

    // judge each phase code, holding the table until every seed has passed
    std::string table = "code    seed  trim   high_ps  trials\n";
    std::map<std::string, double> nominal, worst;
    for (const auto& label : order) {
        const Group& group = groups.at(label);
        if (group.nominal.size() < 2) throw std::runtime_error(label + " has fewer than two nominal periods");
        if (group.span.size() != 2) throw std::runtime_error(label + " has no nominal high time at both trim ends");
        const double step = (group.span.at(trim_codes - 1) - group.span.at(0)) / (trim_codes - 1);
        if (step <= 0) throw std::runtime_error(label + " has a trim that does not lengthen the high time");
        if (long(group.seeds.size()) != seed_count)
            throw std::runtime_error(label + " has " + std::to_string(group.seeds.size()) + " seeds, " +
                                     std::to_string(seed_count) + " expected");
        double sum = 0;
        for (double value : group.nominal) sum += value;
        nominal[label] = sum / group.nominal.size();

        bool first = true;
        for (const auto& entry : group.seeds) {
            const std::string name = label + " seed " + std::to_string(entry.first);
            const Trial best = choose(entry.second, name);
            char line[96];
            std::snprintf(line, sizeof line, "%-6s %5ld %5d %9.3f %7zu\n", label.c_str(), entry.first, best.trim,
                          best.high * 1e12, entry.second.size());
            table += line;
            if (first || std::fabs(best.high - target) > std::fabs(worst[label] - target)) worst[label] = best.high;
            first = false;
        }
    }

    // print each code, then the one farthest from the target
    std::printf("%s", table.c_str());
    double nominal_far = nominal[order.front()];
    double worst_far = worst[order.front()];
    for (const auto& label : order) {
        std::printf("sampling_high_time_%s_ps = %.3f\n", label.c_str(), nominal[label] * 1e12);
        std::printf("sampling_high_time_worst_%s_ps = %.3f\n", label.c_str(), worst[label] * 1e12);
        if (std::fabs(nominal[label] - target) > std::fabs(nominal_far - target)) nominal_far = nominal[label];
        if (std::fabs(worst[label] - target) > std::fabs(worst_far - target)) worst_far = worst[label];
    }
    std::printf("sampling_high_time_ps = %.3f\n", nominal_far * 1e12);
    std::printf("sampling_high_time_worst_ps = %.3f\n", worst_far * 1e12);
    return 0;
}

}  // namespace

int main(int argc, char** argv) {
    const std::string mode = argc > 1 ? argv[1] : "";
    if (mode != "draw" && mode != "high") {
        std::fprintf(stderr, "%s", usage);
        return 2;
    }
    try {
        return mode == "draw" ? draw(argc, argv) : high(argc, argv);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "clock_sampling: %s\n", error.what());
        return 1;
    }
}
