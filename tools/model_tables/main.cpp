// Model tables from block runs
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <iostream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include "tables.hpp"

using namespace model_tables;

namespace {

const char* usage =
    "usage: model_tables pulse --vdd V --hold S --fall-after S --step S --msb RUN --lsb RUN --post RUN --xtalk RUN\n"
    "                          [--both RUN]\n"
    "       model_tables levels --in RAW\n"
    "       model_tables dac --in RAW\n"
    "       model_tables slicer --in RAW [--seeds RAW]\n"
    "       model_tables rx-delay --in RAW --codes N [--stretch]\n"
    "       model_tables clock --in EDGES\n"
    "       model_tables supply --in DELAYS --step V --rms V\n"
    "       each also takes --out FILE and any number of --note TEXT, written as # lines first\n";

struct Options {
    std::map<std::string, std::string> values;
    std::vector<std::string> notes;
    bool stretch = false;

    const std::string& get(const std::string& name) const {
        auto found = values.find(name);
        if (found == values.end()) throw InputError("--" + name + " is missing");
        return found->second;
    }
    bool has(const std::string& name) const { return values.count(name) != 0; }
    void only(const std::vector<std::string>& known) const {
        for (const auto& entry : values)
            if (std::find(known.begin(), known.end(), entry.first) == known.end())
                throw InputError("--" + entry.first + " is not an option of this command");
    }
    double number(const std::string& name) const {
        const std::string& text = get(name);
        char* end = nullptr;
        double value = std::strtod(text.c_str(), &end);
        if (end == text.c_str() || *end != '\0' || !std::isfinite(value))
            throw InputError("--" + name + " '" + text + "' is not a number");
        return value;
    }
};

Options parse(int argc, char** argv) {
    Options options;
    for (int i = 2; i < argc; ++i) {
        std::string word = argv[i];
        if (word == "--stretch") {
            options.stretch = true;
            continue;
        }
        if (word.rfind("--", 0) != 0 || i + 1 >= argc) throw InputError("unexpected argument '" + word + "'");
        std::string name = word.substr(2);
        std::string value = argv[++i];
        if (name == "note")
            options.notes.push_back(value);
        else if (!options.values.emplace(name, value).second)
            throw InputError("--" + name + " is given twice");
    }
    return options;
}

int whole(double value, const std::string& what) {
    if (value != std::floor(value) || std::fabs(value) > 1e6) throw InputError(what + " is not a whole number");
    return static_cast<int>(value);
}

void check_names(const Table& table, const std::vector<std::string>& names) {
    if (table.names != names) {
        std::string expected;
        for (const auto& name : names) expected += (expected.empty() ? "" : " ") + name;
        throw InputError(table.path + ": expected the columns '" + expected + "'");
    }
}

// Write the notes, the header and the rows, then rename into place
void write_table(const Options& options, const std::string& header, const std::vector<std::string>& rows) {
    const std::string& path = options.get("out");
    std::string partial = path + ".partial";
    {
        std::ofstream out(partial);
        if (!out) throw InputError(partial + ": cannot write");
        for (const auto& note : options.notes) out << "# " << note << "\n";
        out << header << "\n";
        for (const auto& row : rows) out << row << "\n";
        if (!out) throw InputError(partial + ": write failed");
    }
    if (std::rename(partial.c_str(), path.c_str()) != 0) throw InputError(path + ": cannot rename into place");
}

std::string format(const char* pattern, double a, double b = 0, double c = 0, double d = 0, double e = 0,
                   double f = 0) {
    char buffer[256];
    std::snprintf(buffer, sizeof buffer, pattern, a, b, c, d, e, f);
    return buffer;
}

std::string millivolts(double volts) { return format("%.4f", volts * 1e3); }

// Rising and falling step responses of every input. Each run rises and falls once, and every run
// is read from the MSB run's rise.
int pulse(const Options& options) {
    options.only({"vdd", "hold", "fall-after", "step", "msb", "lsb", "post", "xtalk", "both", "out"});
    double vdd = options.number("vdd");
    double hold = options.number("hold");
    double fall_after = options.number("fall-after");
    double step = options.number("step");
    if (!(step > 0) || !(hold >= 2 * step)) throw InputError("--step and --hold must be positive");
    if (!(fall_after >= hold)) throw InputError("--fall-after must be at least the hold");
    std::size_t count = static_cast<std::size_t>(std::llround(hold / step));

    std::map<std::string, std::vector<double>> responses;
    double reference = 0;
    for (const std::string input : {"msb", "lsb", "post", "xtalk", "both"}) {
        if (input == "both" && !options.has("both")) continue;
        PulseRun run = pulse_run(read_table(options.get(input), 3));
        Launch launch = find_launch(run, vdd);
        if (!launch.rising) throw InputError(run.path + ": the input must rise first");
        if (input == "msb") reference = launch.time;

        // both edges must sit on the MSB run's slots
        double rise_offset = launch.time - reference;
        double fall_offset = launch.time + input_width(run, vdd) - reference - fall_after;
        for (double offset : {rise_offset, fall_offset})
            if (std::fabs(offset) > 20e-12)
                throw InputError(run.path + ": an input edge is " + format("%.1f", offset * 1e12) +
                                 " ps from its slot on the MSB run, more than 20 ps");
        responses[input + "_rise"] = step_response(run, reference, step, count);
        responses[input + "_fall"] = step_response(run, reference + fall_after, step, count);

        // where each edge switched, the level it reached and how far it still moved in its last 100 ps
        std::size_t last = count - 1;
        std::size_t before = last - std::min<std::size_t>(last, static_cast<std::size_t>(std::llround(100e-12 / step)));
        for (const char* edge : {"rise", "fall"}) {
            std::string name = input + "_" + edge;
            const auto& response = responses[name];
            double offset = std::string(edge) == "rise" ? rise_offset : fall_offset;
            std::cout << "edges_" << name << "_offset_ps = " << format("%.2f", offset * 1e12) << "\n";
            std::cout << "edges_" << name << "_mv = " << millivolts(response[last]) << "\n";
            std::cout << "edges_" << name << "_last_100ps_mv = " << millivolts(response[last] - response[before]) << "\n";
        }
    }

    // sum of the planes against both at once, over both edges
    if (responses.count("both_rise")) {
        Superposition rise = superposition(responses["msb_rise"], responses["lsb_rise"], responses["both_rise"]);
        Superposition fall = superposition(responses["msb_fall"], responses["lsb_fall"], responses["both_fall"]);
        const Superposition& worse = fall.error_v > rise.error_v ? fall : rise;
        std::cout << "superposition_error_mv = " << millivolts(worse.error_v) << "\n";
        std::cout << "superposition_error_at_peak_mv = " << millivolts(worse.error_at_peak_v) << "\n";
        std::cout << "superposition_error_pct = " << format("%.3f", 100 * worse.error_v / worse.peak_v) << "\n";
    }

    std::vector<std::string> rows;
    for (std::size_t k = 0; k < count; ++k) {
        std::string row = format("%.4e", k * step);
        for (const char* name : {"msb_rise", "msb_fall", "lsb_rise", "lsb_fall", "post_rise", "post_fall",
                                 "xtalk_rise", "xtalk_fall"})
            row += format(" %.6e", responses[name][k]);
        rows.push_back(row);
    }
    write_table(options, "time_s msb_rise msb_fall lsb_rise lsb_fall post_rise post_fall xtalk_rise xtalk_fall", rows);
    return 0;
}

int levels(const Options& options) {
    Table table = read_table(options.get("in"), 6);
    check_names(table, {"weight_code", "pull_code", "level0", "level1", "level2", "level3"});
    std::vector<LevelRow> levels;
    for (const auto& values : table.rows) {
        LevelRow row;
        row.weight_code = whole(values[0], "weight_code");
        row.pull_code = whole(values[1], "pull_code");
        for (int level = 0; level < 4; ++level) row.level[level] = values[2 + level];
        levels.push_back(row);
    }
    check_levels(levels);

    std::vector<std::string> rows;
    for (const auto& row : levels) {
        rows.push_back(std::to_string(row.weight_code) + " " + std::to_string(row.pull_code) +
                       format(" %.6e %.6e %.6e %.6e", row.level[0], row.level[1], row.level[2], row.level[3]));
        if (row.weight_code == 8 && row.pull_code == 8)
            for (int level = 0; level < 4; ++level)
                std::cout << "level" << level << "_mv = " << format("%.3f", row.level[level] * 1e3) << "\n";
    }
    std::cout << "level_rows = " << levels.size() << "\n";
    write_table(options, "weight_code pull_code level0 level1 level2 level3", rows);
    return 0;
}

int dac(const Options& options) {
    Table table = read_table(options.get("in"), 2);
    check_names(table, {"code", "volts"});
    std::vector<int> codes;
    std::vector<double> volts;
    for (const auto& row : table.rows) {
        codes.push_back(whole(row[0], "code"));
        volts.push_back(row[1]);
    }
    std::vector<double> filled = fill_codes(codes, volts, 511);
    std::cout << "dac_codes_simulated = " << codes.size() << "\n";
    std::cout << "dac_code0_mv = " << format("%.3f", filled.front() * 1e3) << "\n";
    std::cout << "dac_code511_mv = " << format("%.3f", filled.back() * 1e3) << "\n";

    std::vector<std::string> rows;
    for (std::size_t code = 0; code < filled.size(); ++code)
        rows.push_back(std::to_string(code) + format(" %.6e", filled[code]));
    write_table(options, "code volts", rows);
    return 0;
}

// Trim step and trip offset at code 32 of the nominal slicer, and the offset sigma over the seeds
int slicer(const Options& options) {
    options.only({"in", "seeds", "out"});
    Table table = read_table(options.get("in"), 5);
    check_names(table, {"threshold_v", "low_code", "low_offset_v", "high_code", "high_offset_v"});

    // offsets at code 32 of every seeded slicer, by threshold
    std::map<double, std::vector<double>> seeded;
    if (options.has("seeds")) {
        Table seeds = read_table(options.get("seeds"), 6);
        check_names(seeds, {"seed", "threshold_v", "low_code", "low_offset_v", "high_code", "high_offset_v"});
        for (const auto& row : seeds.rows)
            seeded[row[1]].push_back(
                centre_offset(whole(row[2], "low_code"), row[3], whole(row[4], "high_code"), row[5], 32));
    }

    std::vector<std::string> rows;
    double previous = -1;
    for (const auto& row : table.rows) {
        if (!(row[0] > previous)) throw InputError(table.path + ": thresholds must rise");
        previous = row[0];
        int low = whole(row[1], "low_code"), high = whole(row[3], "high_code");
        double step = trim_step(low, row[2], high, row[4]);
        double offset = centre_offset(low, row[2], high, row[4], 32);
        double sigma = 0;
        if (options.has("seeds")) {
            auto found = seeded.find(row[0]);
            if (found == seeded.end()) throw InputError(options.get("seeds") + ": no seed at threshold " + format("%g", row[0]));
            sigma = sample_sigma(found->second);
            seeded.erase(found);
        }
        std::string at = format("%.0f", row[0] * 1e3);
        std::cout << "trim_step_mv_at_" << at << "mv = " << format("%.4f", step * 1e3) << "\n";
        std::cout << "slicer_offset_mv_at_" << at << "mv = " << format("%.3f", offset * 1e3) << "\n";
        if (options.has("seeds"))
            std::cout << "slicer_offset_sigma_mv_at_" << at << "mv = " << format("%.3f", sigma * 1e3) << "\n";
        rows.push_back(format("%.6e %.6e %.6e %.6e", row[0], step, offset, sigma));
    }
    if (rows.size() < 2) throw InputError(table.path + ": needs the bottom and the top threshold");
    if (!seeded.empty()) throw InputError(options.get("seeds") + ": a threshold that the nominal run does not have");
    write_table(options, "threshold_v trim_step_v offset_v offset_sigma_v", rows);
    return 0;
}

// Duty error and period jitter of the slicer clock from its edges
int clock(const Options& options) {
    options.only({"in"});
    std::ifstream in(options.get("in"));
    if (!in) throw InputError(options.get("in") + ": cannot open");
    std::vector<double> rises, falls;
    std::string line;
    int number = 0;
    while (std::getline(in, line)) {
        ++number;
        std::istringstream words(line);
        std::string name, value, extra;
        if (!(words >> name)) continue;
        if (!(words >> value) || (words >> extra) || (name != "sclk_rise_s" && name != "sclk_fall_s"))
            throw InputError(options.get("in") + ":" + std::to_string(number) + ": expected 'sclk_rise_s T' or 'sclk_fall_s T'");
        char* end = nullptr;
        double time = std::strtod(value.c_str(), &end);
        if (end == value.c_str() || *end != '\0' || !std::isfinite(time) || time <= 0)
            throw InputError(options.get("in") + ":" + std::to_string(number) + ": '" + value + "' is not a time");
        (name == "sclk_rise_s" ? rises : falls).push_back(time);
    }
    ClockFigures figures = clock_figures(rises, falls);
    std::cout << "sclk_period_ps = " << format("%.3f", figures.period * 1e12) << "\n";
    std::cout << "sclk_high_ps = " << format("%.3f", figures.high * 1e12) << "\n";
    std::cout << "sclk_duty_error_ps = " << format("%.3f", figures.duty_error * 1e12) << "\n";
    std::cout << "sclk_period_jitter_ps = " << format("%.3f", figures.period_jitter * 1e12) << "\n";
    std::cout << "sclk_periods = " << rises.size() - 1 << "\n";
    return 0;
}

int rx_delay(const Options& options) {
    Table table = read_table(options.get("in"), 2);
    check_names(table, {"code", "delay_s"});
    std::vector<int> codes;
    std::vector<double> delays;
    for (const auto& row : table.rows) {
        codes.push_back(whole(row[0], "code"));
        delays.push_back(row[1]);
    }
    // the interpolator's code count, from its code pins
    int count = whole(options.number("codes"), "--codes");
    if (count < 16 || (count & (count - 1)) != 0) throw InputError("--codes must be a power of two from 16");
    if (!options.stretch && codes.size() != static_cast<std::size_t>(count))
        throw InputError(table.path + ": " + std::to_string(codes.size()) + " codes, the interpolator has " +
                         std::to_string(count));
    std::vector<double> stretched = stretch_delays(codes, delays, count);
    std::cout << "rx_delay_rows = " << codes.size() << "\n";
    std::cout << "rx_phase_codes = " << stretched.size() << "\n";
    std::cout << "rx_delay_min_ps = " << format("%.2f", stretched.front() * 1e12) << "\n";
    std::cout << "rx_delay_max_ps = " << format("%.2f", stretched.back() * 1e12) << "\n";

    std::vector<std::string> rows;
    for (std::size_t code = 0; code < stretched.size(); ++code)
        rows.push_back(std::to_string(code) + format(" %.6e", stretched[code]));
    write_table(options, "code delay_s", rows);
    return 0;
}

int supply(const Options& options) {
    options.only({"in", "step", "rms"});
    Table table = read_table(options.get("in"), 5);
    check_names(table, {"stage", "rise_low_s", "rise_high_s", "fall_low_s", "fall_high_s"});
    double step = options.number("step");
    double rms = options.number("rms");
    std::vector<StageDelays> stages;
    for (const auto& row : table.rows) {
        if (whole(row[0], "stage") != static_cast<int>(stages.size()) + 1)
            throw InputError(table.path + ": stages must be numbered from 1 in order");
        stages.push_back({row[1], row[2], row[3], row[4]});
    }
    double total = supply_jitter(stages, step, rms);
    for (std::size_t i = 0; i < stages.size(); ++i)
        std::cout << "stage " << i + 1 << " " << format("%.5f", supply_sensitivity(stages[i], step) * 1e9)
                  << " ps/mV\n";
    std::cout << "supply_stages = " << stages.size() << "\n";
    std::cout << "supply_jitter_ps = " << format("%.5f", total * 1e12) << "\n";
    return 0;
}

}  // namespace

int main(int argc, char** argv) {
    if (argc < 2) {
        std::cerr << usage;
        return 2;
    }
    std::string command = argv[1];
    try {
        Options options = parse(argc, argv);
        if (command == "pulse") return pulse(options);
        if (command == "levels") return levels(options);
        if (command == "dac") return dac(options);
        if (command == "slicer") return slicer(options);
        if (command == "rx-delay") return rx_delay(options);
        if (command == "clock") return clock(options);
        if (command == "supply") return supply(options);
        std::cerr << "model_tables: unknown command '" << command << "'\n" << usage;
        return 2;
    } catch (const std::exception& error) {
        std::cerr << "model_tables " << command << ": " << error.what() << "\n";
        return 1;
    }
}
