// Block-run tables
#include "tables.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>

namespace gorva {

namespace {

double parse_number(const std::string& text, const std::string& where) {
    const char* begin = text.c_str();
    char* end = nullptr;
    errno = 0;
    double value = std::strtod(begin, &end);
    if (end == begin || *end != '\0' || errno == ERANGE || !std::isfinite(value))
        throw TableError(where + ": '" + text + "' is not a number");
    return value;
}

std::vector<std::string> words_of(const std::string& line) {
    std::vector<std::string> words;
    std::istringstream stream(line);
    std::string word;
    while (stream >> word) {
        if (word[0] == '#') break;
        words.push_back(word);
    }
    return words;
}

int whole(double value, const std::string& where) {
    if (value != std::floor(value) || std::fabs(value) > 1e6)
        throw TableError(where + ": expected a whole number");
    return static_cast<int>(value);
}

// Linear in between rows and held at the end rows, so a threshold past the table never gets a
// trim step that shrinks towards zero
double interpolate_rows(const std::vector<SlicerRow>& rows, double threshold, double SlicerRow::*field) {
    if (threshold <= rows.front().threshold) return rows.front().*field;
    for (std::size_t i = 1; i < rows.size(); ++i) {
        if (threshold <= rows[i].threshold) {
            const auto& a = rows[i - 1];
            const auto& b = rows[i];
            return a.*field + (threshold - a.threshold) * (b.*field - a.*field) / (b.threshold - a.threshold);
        }
    }
    return rows.back().*field;
}

}  // namespace

std::vector<std::vector<double>> read_columns(const std::string& path,
                                              const std::vector<std::string>& names) {
    std::ifstream in(path);
    if (!in) throw TableError(path + ": cannot open");

    std::vector<std::vector<double>> rows;
    std::string line;
    std::size_t number = 0;
    bool header = false;
    while (std::getline(in, line)) {
        ++number;
        auto words = words_of(line);
        if (words.empty()) continue;
        std::string where = path + ":" + std::to_string(number);

        // check the header against the expected names
        if (!header) {
            if (words != names) {
                std::string expected;
                for (const auto& name : names) expected += (expected.empty() ? "" : " ") + name;
                throw TableError(where + ": expected the header '" + expected + "'");
            }
            header = true;
            continue;
        }

        if (words.size() != names.size())
            throw TableError(where + ": expected " + std::to_string(names.size()) + " fields, found " +
                             std::to_string(words.size()));
        std::vector<double> row;
        for (const auto& word : words) row.push_back(parse_number(word, where));
        rows.push_back(row);
    }
    if (!header) throw TableError(path + ": no header line");
    if (rows.empty()) throw TableError(path + ": no rows");
    return rows;
}

std::map<std::string, double> read_settings(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw TableError(path + ": cannot open");

    std::map<std::string, double> settings;
    std::string line;
    std::size_t number = 0;
    while (std::getline(in, line)) {
        ++number;
        auto words = words_of(line);
        if (words.empty()) continue;
        std::string where = path + ":" + std::to_string(number);
        if (words.size() != 3 || words[1] != "=") throw TableError(where + ": expected 'name = value'");
        if (settings.count(words[0])) throw TableError(where + ": " + words[0] + " is given twice");
        settings[words[0]] = parse_number(words[2], where);
    }
    return settings;
}

std::array<double, 4> LinkTables::levels_at(int level_trim) const {
    int weight = level_trim & 15;
    int pull = (level_trim >> 4) & 15;
    const LevelRow *by_weight = nullptr, *by_pull = nullptr, *neutral = nullptr;
    for (const auto& row : levels) {
        if (row.pull_code == 8 && row.weight_code == weight) by_weight = &row;
        if (row.weight_code == 8 && row.pull_code == pull) by_pull = &row;
        if (row.weight_code == 8 && row.pull_code == 8) neutral = &row;
    }
    std::array<double, 4> result{};
    for (int level = 0; level < 4; ++level)
        result[level] = by_weight->level[level] + by_pull->level[level] - neutral->level[level];
    return result;
}

double LinkTables::dac_volts(int code) const {
    return dac.at(std::clamp(code, 0, static_cast<int>(dac.size()) - 1));
}

double LinkTables::trim_step(double threshold) const {
    return interpolate_rows(slicer, threshold, &SlicerRow::trim_step);
}

double LinkTables::systematic_offset(double threshold) const {
    return interpolate_rows(slicer, threshold, &SlicerRow::offset);
}

double LinkTables::offset_sigma(double threshold) const {
    return interpolate_rows(slicer, threshold, &SlicerRow::offset_sigma);
}

std::vector<double> read_rx_delay(const std::string& path) {
    auto rows = read_columns(path, {"code", "delay_s"});
    std::size_t count = rows.size();
    if (count < 16 || (count & (count - 1)) != 0)
        throw TableError(path + ": " + std::to_string(count) + " codes, expected a power of two from 16");
    std::vector<double> delays;
    for (std::size_t i = 0; i < count; ++i) {
        if (rows[i][0] != static_cast<double>(i))
            throw TableError(path + ": code " + std::to_string(i) + " is out of sequence");
        if (i > 0 && !(rows[i][1] > rows[i - 1][1]))
            throw TableError(path + ": delay must rise with the code (unwrapped)");
        delays.push_back(rows[i][1]);
    }
    return delays;
}

void read_jitter(const std::string& path, LinkTables& tables) {
    auto settings = read_settings(path);
    auto take = [&](const std::string& name) {
        if (!settings.count(name)) throw TableError(path + ": " + name + " is missing");
        tables.jitter_terms.push_back({name, settings[name]});
        return settings[name];
    };

    // The first model typed in rj_s and dj_s, which no run measured.
    for (const char* name : {"rj_s", "dj_s"})
        if (settings.count(name))
            throw TableError(path + ": " + name + " is an assumed figure, and the model takes measured terms only");

    // deterministic terms of the slicer clock
    tables.jitter_terms.clear();
    double duty = take("duty_error_s");
    double period = take("period_jitter_s");
    if (std::fabs(duty) > 50e-12) throw TableError(path + ": duty_error_s out of range");
    if (period < 0 || period > 50e-12) throw TableError(path + ": period_jitter_s out of range");
    tables.alternation = duty;
    tables.dj = period;

    // random terms in quadrature, supply terms linearly, or none for a noiseless comparison
    double flag = take("random_terms");
    const std::vector<std::string> random_names = {"rj_tx_s", "rj_rx_s", "supply_tx_s", "supply_rx_s", "supply_rms_v"};
    if (flag == 1) {
        // The receive path's random term may be left out, and the table must then say so and omit it.
        double rx_included = take("rx_random_jitter_included");
        if (rx_included != 0 && rx_included != 1) throw TableError(path + ": rx_random_jitter_included must be 0 or 1");
        std::map<std::string, double> value;
        for (const auto& name : random_names) {
            if (name == "rj_rx_s" && rx_included == 0) {
                if (settings.count(name)) throw TableError(path + ": rj_rx_s is given with rx_random_jitter_included = 0");
                value[name] = 0;
                continue;
            }
            value[name] = take(name);
            double limit = name == "supply_rms_v" ? 0.05 : 20e-12;
            if (value[name] < 0 || value[name] > limit) throw TableError(path + ": " + name + " out of range");
        }
        if (!(value["supply_rms_v"] > 0)) throw TableError(path + ": supply_rms_v must be positive");
        tables.rx_random_included = rx_included == 1;
        double supply = value["supply_tx_s"] + value["supply_rx_s"];
        tables.rj = std::sqrt(value["rj_tx_s"] * value["rj_tx_s"] + value["rj_rx_s"] * value["rj_rx_s"] + supply * supply);
        tables.supply_rms = value["supply_rms_v"];
        tables.random_terms = true;
    } else if (flag == 0) {
        for (const auto& name : random_names)
            if (settings.count(name)) throw TableError(path + ": " + name + " is given with random_terms = 0");
        if (settings.count("rx_random_jitter_included"))
            throw TableError(path + ": rx_random_jitter_included is given with random_terms = 0");
        tables.rj = 0;
        tables.supply_rms = 0;
        tables.random_terms = false;
    } else {
        throw TableError(path + ": random_terms must be 0 or 1");
    }

    // lane skew on the clock lines, where given
    for (int lane = 0; lane < 16; ++lane) {
        auto found = settings.find("skew_s_" + std::to_string(lane));
        if (found == settings.end()) continue;
        if (std::fabs(found->second) > 50e-12)
            throw TableError(path + ": skew_s_" + std::to_string(lane) + " out of range");
        tables.skew[lane] = found->second;
    }

    // every other name is a typing error or a term the model would drop
    for (const auto& entry : settings) {
        bool known = entry.first.rfind("skew_s_", 0) == 0;
        for (const auto& term : tables.jitter_terms) known = known || term.name == entry.first;
        if (!known) throw TableError(path + ": unknown term " + entry.first);
    }
}

LinkTables read_tables(const std::string& directory) {
    LinkTables tables;

    // rising and falling step responses, uniform time step from the launch
    {
        std::string path = directory + "/pulse.txt";
        auto rows = read_columns(path, {"time_s", "msb_rise", "msb_fall", "lsb_rise", "lsb_fall", "post_rise",
                                        "post_fall", "xtalk_rise", "xtalk_fall"});
        if (rows.size() < 3) throw TableError(path + ": fewer than three rows");
        double step = rows[1][0] - rows[0][0];
        if (!(step > 0.2e-12 && step < 2.5e-12))
            throw TableError(path + ": the time step must be about 1 ps");
        for (std::size_t i = 1; i < rows.size(); ++i)
            if (std::fabs(rows[i][0] - rows[0][0] - i * step) > 0.01 * step)
                throw TableError(path + ": time step is not uniform at row " + std::to_string(i + 1));
        if ((rows.size() - 1) * step < 1e-9 - 0.5 * step)
            throw TableError(path + ": the edges must span at least 1 ns");
        auto& edges = tables.edges;
        edges.step = step;
        for (const auto& row : rows) {
            edges.msb.rise.push_back(row[1]);
            edges.msb.fall.push_back(row[2]);
            edges.lsb.rise.push_back(row[3]);
            edges.lsb.fall.push_back(row[4]);
            edges.post.rise.push_back(row[5]);
            edges.post.fall.push_back(row[6]);
            edges.xtalk.rise.push_back(row[7]);
            edges.xtalk.fall.push_back(row[8]);
        }

        // The planes' edges are scaled by their final values, so each must end on its own side.
        // The post slice drives the inverse of its planes.
        if (!(edges.msb.rise.back() > 0) || !(edges.lsb.rise.back() > 0) || !(edges.post.fall.back() > 0))
            throw TableError(path + ": msb_rise, lsb_rise and post_fall must end above zero");
        if (!(edges.msb.fall.back() < 0) || !(edges.lsb.fall.back() < 0) || !(edges.post.rise.back() < 0))
            throw TableError(path + ": msb_fall, lsb_fall and post_rise must end below zero");
    }

    // levels, every code of each field with the other at 8
    {
        std::string path = directory + "/levels.txt";
        auto rows = read_columns(path, {"weight_code", "pull_code", "level0", "level1", "level2",
                                        "level3"});
        std::array<bool, 16> weight_seen{}, pull_seen{};
        for (std::size_t i = 0; i < rows.size(); ++i) {
            std::string where = path + ": row " + std::to_string(i + 1);
            LevelRow row;
            row.weight_code = whole(rows[i][0], where);
            row.pull_code = whole(rows[i][1], where);
            if (row.weight_code < 0 || row.weight_code > 15 || row.pull_code < 0 || row.pull_code > 15)
                throw TableError(where + ": codes must be 0 to 15");
            if (row.weight_code != 8 && row.pull_code != 8)
                throw TableError(where + ": one of the two codes must be 8");
            for (int level = 0; level < 4; ++level) row.level[level] = rows[i][2 + level];
            for (int level = 1; level < 4; ++level)
                if (!(row.level[level] > row.level[level - 1]))
                    throw TableError(where + ": levels must rise");
            if (row.pull_code == 8) weight_seen[row.weight_code] = true;
            if (row.weight_code == 8) pull_seen[row.pull_code] = true;
            tables.levels.push_back(row);
        }
        for (int code = 0; code < 16; ++code)
            if (!weight_seen[code] || !pull_seen[code])
                throw TableError(path + ": code " + std::to_string(code) + " of a trim field is missing");
    }

    // threshold DAC
    {
        std::string path = directory + "/dac.txt";
        auto rows = read_columns(path, {"code", "volts"});
        if (rows.size() != 512) throw TableError(path + ": expected codes 0 to 511");
        for (std::size_t i = 0; i < rows.size(); ++i) {
            if (rows[i][0] != static_cast<double>(i))
                throw TableError(path + ": code " + std::to_string(i) + " is out of sequence");
            tables.dac.push_back(rows[i][1]);
        }
    }

    // slicer trim step, systematic offset and offset sigma against threshold
    {
        std::string path = directory + "/slicer.txt";
        auto rows = read_columns(path, {"threshold_v", "trim_step_v", "offset_v", "offset_sigma_v"});
        if (rows.size() < 2) throw TableError(path + ": needs the bottom and the top threshold");
        for (const auto& row : rows) {
            if (!(row[1] > 0) || !(row[3] >= 0))
                throw TableError(path + ": trim step must be positive and sigma not negative");
            if (std::fabs(row[2]) > 0.1) throw TableError(path + ": offset beyond 100 mV");
            if (!tables.slicer.empty() && !(row[0] > tables.slicer.back().threshold))
                throw TableError(path + ": thresholds must rise");
            tables.slicer.push_back({row[0], row[1], row[2], row[3]});
        }
    }

    tables.rx_delay = read_rx_delay(directory + "/rx_delay.txt");
    read_jitter(directory + "/jitter.txt", tables);
    return tables;
}

}  // namespace gorva
