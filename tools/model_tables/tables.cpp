// Model table post-processing
#include "tables.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <set>
#include <sstream>
#include <utility>

namespace model_tables {

namespace {

bool to_number(const std::string& text, double& value) {
    const char* begin = text.c_str();
    char* end = nullptr;
    errno = 0;
    value = std::strtod(begin, &end);
    return end != begin && *end == '\0' && errno != ERANGE && std::isfinite(value);
}

std::string where(const std::string& path, std::size_t line) {
    return path + ":" + std::to_string(line);
}

// linear interpolation on a rising time axis
double sample(const std::vector<double>& time, const std::vector<double>& value, double at) {
    auto upper = std::upper_bound(time.begin(), time.end(), at);
    if (upper == time.begin()) return value.front();
    if (upper == time.end()) return value.back();
    std::size_t high = upper - time.begin();
    std::size_t low = high - 1;
    double span = time[high] - time[low];
    if (span <= 0) return value[high];
    return value[low] + (at - time[low]) * (value[high] - value[low]) / span;
}

}  // namespace

std::size_t Table::column(const std::string& name) const {
    for (std::size_t i = 0; i < names.size(); ++i)
        if (names[i] == name) return i;
    throw InputError(path + ": no column '" + name + "'");
}

Table read_table(const std::string& path, std::size_t columns) {
    std::ifstream in(path);
    if (!in) throw InputError(path + ": cannot open");

    Table table;
    table.path = path;
    std::string line;
    std::size_t number = 0;
    while (std::getline(in, line)) {
        ++number;
        std::istringstream stream(line);
        std::vector<std::string> words;
        std::string word;
        while (stream >> word) words.push_back(word);
        if (words.empty() || words[0][0] == '#') continue;
        if (words.size() != columns)
            throw InputError(where(path, number) + ": expected " + std::to_string(columns) + " fields, found " +
                             std::to_string(words.size()));

        // take the names, then numbers only
        if (table.names.empty()) {
            double value;
            if (to_number(words[0], value)) throw InputError(where(path, number) + ": no header line");
            table.names = words;
            continue;
        }
        std::vector<double> row;
        for (const auto& text : words) {
            double value;
            if (!to_number(text, value))
                throw InputError(where(path, number) + ": '" + text + "' is not a number");
            row.push_back(value);
        }
        table.rows.push_back(row);
    }
    if (table.names.empty()) throw InputError(path + ": empty");
    if (table.rows.empty()) throw InputError(path + ": no rows");
    return table;
}

PulseRun pulse_run(const Table& table) {
    if (table.names.size() != 3) throw InputError(table.path + ": expected time, input and output columns");
    PulseRun run;
    run.path = table.path;
    for (std::size_t i = 0; i < table.rows.size(); ++i) {
        const auto& row = table.rows[i];

        // ngspice can repeat a time point at a breakpoint; keep the later sample
        if (!run.time.empty() && row[0] == run.time.back()) {
            run.input.back() = row[1];
            run.output.back() = row[2];
            continue;
        }
        if (!run.time.empty() && row[0] < run.time.back())
            throw InputError(table.path + ": time runs backwards at row " + std::to_string(i + 1));
        run.time.push_back(row[0]);
        run.input.push_back(row[1]);
        run.output.push_back(row[2]);
    }
    if (run.time.size() < 3) throw InputError(table.path + ": fewer than three time points");
    return run;
}

Launch find_launch(const PulseRun& run, double vdd) {
    if (!(vdd > 0)) throw InputError("vdd must be positive");
    double start = run.input.front();
    Launch launch;
    if (std::fabs(start) < 0.1 * vdd)
        launch.rising = true;
    else if (std::fabs(start - vdd) < 0.1 * vdd)
        launch.rising = false;
    else
        throw InputError(run.path + ": the input starts between the rails");

    double half = vdd / 2;
    for (std::size_t i = 1; i < run.time.size(); ++i) {
        double a = run.input[i - 1] - half;
        double b = run.input[i] - half;
        bool crossed = launch.rising ? (a < 0 && b >= 0) : (a > 0 && b <= 0);
        if (crossed) {
            launch.time = run.time[i - 1] + a / (a - b) * (run.time[i] - run.time[i - 1]);
            return launch;
        }
    }
    throw InputError(run.path + ": the input never crosses vdd/2");
}

double input_width(const PulseRun& run, double vdd) {
    Launch launch = find_launch(run, vdd);
    double half = vdd / 2;
    for (std::size_t i = 1; i < run.time.size(); ++i) {
        if (run.time[i - 1] < launch.time) continue;
        double a = run.input[i - 1] - half;
        double b = run.input[i] - half;
        bool crossed = launch.rising ? (a > 0 && b <= 0) : (a < 0 && b >= 0);
        if (crossed) return run.time[i - 1] + a / (a - b) * (run.time[i] - run.time[i - 1]) - launch.time;
    }
    throw InputError(run.path + ": the input does not return after the launch");
}

std::vector<double> step_response(const PulseRun& run, double launch, double step, std::size_t count) {
    if (!(step > 0) || count < 2) throw InputError("step and count must be positive");
    if (launch < run.time.front() || launch > run.time.back()) throw InputError(run.path + ": launch outside the run");
    double end = launch + (count - 1) * step;
    if (end > run.time.back() + 1e-3 * step)
        throw InputError(run.path + ": the run stops " + std::to_string((end - run.time.back()) * 1e12) +
                         " ps short of the hold");

    double before = sample(run.time, run.output, launch);
    std::vector<double> response(count);
    for (std::size_t k = 0; k < count; ++k) response[k] = sample(run.time, run.output, launch + k * step) - before;
    return response;
}

Superposition superposition(const std::vector<double>& first, const std::vector<double>& second,
                            const std::vector<double>& together) {
    if (first.size() != together.size() || second.size() != together.size() || together.empty())
        throw InputError("superposition needs three responses of one length");
    Superposition result;
    for (std::size_t k = 0; k < together.size(); ++k) {
        double error = first[k] + second[k] - together[k];
        result.error_v = std::max(result.error_v, std::fabs(error));
        if (std::fabs(together[k]) > result.peak_v) {
            result.peak_v = std::fabs(together[k]);
            result.error_at_peak_v = error;
        }
    }
    return result;
}

std::vector<double> fill_codes(const std::vector<int>& codes, const std::vector<double>& volts, int last) {
    if (codes.size() != volts.size() || codes.size() < 2) throw InputError("need at least two sampled codes");
    if (codes.front() != 0 || codes.back() != last)
        throw InputError("the sampled codes must include 0 and " + std::to_string(last));
    for (std::size_t i = 1; i < codes.size(); ++i)
        if (codes[i] <= codes[i - 1])
            throw InputError("code " + std::to_string(codes[i]) + " is out of order or repeated");

    std::vector<double> filled(last + 1);
    for (std::size_t i = 1; i < codes.size(); ++i) {
        int low = codes[i - 1], high = codes[i];
        for (int code = low; code <= high; ++code)
            filled[code] = volts[i - 1] + (volts[i] - volts[i - 1]) * (code - low) / double(high - low);
    }
    return filled;
}

double trim_step(int low_code, double low_offset, int high_code, double high_offset) {
    if (high_code <= low_code) throw InputError("the trim codes must rise");
    double step = (high_offset - low_offset) / (high_code - low_code);
    if (!(step > 0)) throw InputError("the trip point does not rise with the trim code");
    return step;
}

double centre_offset(int low_code, double low_offset, int high_code, double high_offset, int centre) {
    return low_offset + (centre - low_code) * trim_step(low_code, low_offset, high_code, high_offset);
}

double sample_sigma(const std::vector<double>& values) {
    if (values.size() < 2) throw InputError("a sigma needs at least two samples");
    double mean = 0;
    for (double value : values) mean += value;
    mean /= values.size();
    double sum = 0;
    for (double value : values) sum += (value - mean) * (value - mean);
    return std::sqrt(sum / (values.size() - 1));
}

ClockFigures clock_figures(const std::vector<double>& rises, const std::vector<double>& falls) {
    if (rises.size() < 3 || falls.size() != rises.size())
        throw InputError("need at least three rises, each with its fall");

    // each fall lies between its rise and the next
    for (std::size_t k = 0; k < rises.size(); ++k) {
        if (!(falls[k] > rises[k])) throw InputError("fall " + std::to_string(k) + " is not after its rise");
        if (k + 1 < rises.size() && !(rises[k + 1] > falls[k]))
            throw InputError("rise " + std::to_string(k + 1) + " is not after fall " + std::to_string(k));
    }

    // periods of both edges, the high time and the spread
    ClockFigures figures;
    double low = 1e9, high = -1e9;
    for (std::size_t k = 1; k < rises.size(); ++k) {
        for (double period : {rises[k] - rises[k - 1], falls[k] - falls[k - 1]}) {
            low = std::min(low, period);
            high = std::max(high, period);
        }
    }
    figures.period = (rises.back() - rises.front()) / (rises.size() - 1);
    for (std::size_t k = 0; k < rises.size(); ++k) figures.high += falls[k] - rises[k];
    figures.high /= rises.size();
    figures.duty_error = figures.high - 0.5 * figures.period;
    figures.period_jitter = high - low;
    return figures;
}

std::vector<double> stretch_delays(const std::vector<int>& codes, const std::vector<double>& delays,
                                   std::size_t count) {
    if (codes.size() != delays.size() || codes.size() < 2 || count < 2)
        throw InputError("need at least two delays");
    for (std::size_t i = 0; i < codes.size(); ++i) {
        if (codes[i] != static_cast<int>(i)) throw InputError("code " + std::to_string(i) + " is out of sequence");
        if (i > 0 && !(delays[i] > delays[i - 1]))
            throw InputError("delay does not rise at code " + std::to_string(i));
    }
    if (codes.size() == count) return delays;

    std::vector<double> stretched(count);
    double scale = double(codes.size() - 1) / double(count - 1);
    for (std::size_t code = 0; code < count; ++code) {
        double position = code * scale;
        std::size_t low = std::min<std::size_t>(static_cast<std::size_t>(position), codes.size() - 2);
        double fraction = position - low;
        stretched[code] = delays[low] + fraction * (delays[low + 1] - delays[low]);
    }
    return stretched;
}

double supply_sensitivity(const StageDelays& stage, double step) {
    if (!(step > 0)) throw InputError("the supply step must be positive");
    for (double delay : {stage.rise_low, stage.rise_high, stage.fall_low, stage.fall_high})
        if (!(delay > 0)) throw InputError("a stage delay is not positive");
    double rise = (stage.rise_high - stage.rise_low) / (2 * step);
    double fall = (stage.fall_high - stage.fall_low) / (2 * step);
    return std::max(std::fabs(rise), std::fabs(fall));
}

double supply_jitter(const std::vector<StageDelays>& stages, double step, double rms) {
    if (stages.empty()) throw InputError("no stages");
    if (!(rms > 0)) throw InputError("the supply noise must be positive");
    double sum = 0;
    for (const auto& stage : stages) sum += supply_sensitivity(stage, step) * rms;
    return sum;
}

void check_levels(const std::vector<LevelRow>& rows) {
    if (rows.empty()) throw InputError("no level rows");
    std::set<std::pair<int, int>> seen;
    bool neutral = false;
    for (const auto& row : rows) {
        std::string name = "codes " + std::to_string(row.weight_code) + " " + std::to_string(row.pull_code);
        if (row.weight_code < 0 || row.weight_code > 15 || row.pull_code < 0 || row.pull_code > 15)
            throw InputError(name + ": out of range");
        if (row.weight_code != 8 && row.pull_code != 8) throw InputError(name + ": one field must be 8");
        if (!seen.insert({row.weight_code, row.pull_code}).second) throw InputError(name + ": given twice");
        for (int level = 1; level < 4; ++level)
            if (!(row.level[level] > row.level[level - 1]))
                throw InputError(name + ": level " + std::to_string(level) + " is not above the one below");
        if (row.weight_code == 8 && row.pull_code == 8) neutral = true;
    }
    if (!neutral) throw InputError("the row with both fields at 8 is missing");
}

}  // namespace model_tables
