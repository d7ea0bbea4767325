// Forwarded clock launch and high time

#include "clock_input.hpp"

#include <cstdio>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace {

const char* const usage =
    "usage: clock_launch launch --name NAME --clock \"TIMES\" --data \"TIMES\"\n"
    "       clock_launch high --name NAME --rise \"TIMES\" --fall \"TIMES\"\n";

// Half the replica clock period
const double pair_window = 125e-12;

struct Options {
    std::string mode;
    std::map<std::string, std::string> values;

    const std::string& text(const std::string& key) const {
        auto found = values.find(key);
        if (found == values.end()) throw std::runtime_error("option --" + key + " is required");
        return found->second;
    }
};

// Read the mode and each option once
Options parse_options(int argc, char** argv) {
    Options options;
    options.mode = argv[1];
    const std::vector<std::string> known =
        options.mode == "launch" ? std::vector<std::string>{"name", "clock", "data"}
                                 : std::vector<std::string>{"name", "rise", "fall"};
    for (int i = 2; i < argc; ++i) {
        const std::string word = argv[i];
        if (word.rfind("--", 0) != 0) throw std::runtime_error("unexpected argument '" + word + "'");
        const std::string key = word.substr(2);
        bool is_known = false;
        for (const auto& name : known) is_known = is_known || name == key;
        if (!is_known) throw std::runtime_error("unknown option --" + key + " for " + options.mode);
        if (options.values.count(key)) throw std::runtime_error("option --" + key + " given twice");
        if (i + 1 >= argc) throw std::runtime_error("option --" + key + " needs a value");
        options.values[key] = argv[++i];
    }
    if (options.text("name").empty()) throw std::runtime_error("option --name is empty");
    return options;
}

// Split a list of times in seconds
std::vector<double> times(const Options& options, const std::string& key) {
    std::istringstream words(options.text(key));
    std::vector<double> list;
    std::string word;
    while (words >> word) {
        const clock_input::Entry entry{key, word, static_cast<int>(list.size()) + 1};
        try {
            list.push_back(clock_input::number(entry));
        } catch (const std::runtime_error&) {
            throw std::runtime_error("--" + key + " time " + std::to_string(entry.line) + " is not a number ('" + word + "')");
        }
    }
    if (list.empty()) throw std::runtime_error("--" + key + " has no times");
    return list;
}

// Average the clock less data offset over every pair within the window
double launch(const std::vector<double>& clock, const std::vector<double>& data, const std::string& name) {
    double sum = 0;
    int pairs = 0;
    for (double clock_edge : clock)
        for (double data_edge : data) {
            const double offset = clock_edge - data_edge;

            // Compare squared offsets, not magnitudes. A pair about 125 ps apart then lands on the same
            // side of the window as in the bench's former awk measure, so its figures do not move.
            if (offset * offset < pair_window * pair_window) {
                sum += offset;
                ++pairs;
            }
        }
    if (pairs < 3)
        throw std::runtime_error(name + " has " + std::to_string(pairs) + " clock and data pin edges paired, 3 needed");
    return sum / pairs;
}

// Average the time from each rise to the first later fall
double high_time(const std::vector<double>& rise, const std::vector<double>& fall, const std::string& name) {
    double sum = 0;
    int count = 0;
    for (double rise_edge : rise)
        for (double fall_edge : fall)
            if (fall_edge > rise_edge) {
                sum += fall_edge - rise_edge;
                ++count;
                break;
            }
    if (count == 0) throw std::runtime_error("no fall after a rise for " + name);
    return sum / count;
}

}  // namespace

int main(int argc, char** argv) {
    if (argc < 2 || (std::string(argv[1]) != "launch" && std::string(argv[1]) != "high")) {
        std::fprintf(stderr, "%s", usage);
        return 2;
    }

    try {
        const Options options = parse_options(argc, argv);
        const std::string& name = options.text("name");
        double value = 0;
        if (options.mode == "launch")
            value = launch(times(options, "clock"), times(options, "data"), name);
        else
            value = high_time(times(options, "rise"), times(options, "fall"), name);
        std::printf("%s = %.3f\n", name.c_str(), value * 1e12);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "clock_launch: %s\n", error.what());
        return 1;
    }
    return 0;
}
