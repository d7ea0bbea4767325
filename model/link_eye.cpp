// Eye and bathtub at the slicer input
#include "link_eye.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fcntl.h>
#include <fstream>
#include <sstream>
#include <unistd.h>

// the lane bench's eye measurement, built from tools/lane/eye.cpp with its main renamed
int lane_eye_main(int argc, char** argv);

namespace gorva {

namespace {

struct TemporaryFolder {
    std::string path;
    TemporaryFolder() {
        const char* base = std::getenv("TMPDIR");
        std::string pattern = std::string(base && *base ? base : "/tmp") + "/gorva_eye_XXXXXX";
        std::vector<char> buffer(pattern.begin(), pattern.end());
        buffer.push_back('\0');
        if (!mkdtemp(buffer.data())) throw std::runtime_error("cannot make a folder under " + pattern);
        path = buffer.data();
    }
    ~TemporaryFolder() {
        for (const char* name : {"/wave.txt", "/sent.txt", "/eye.out"}) std::remove((path + name).c_str());
        rmdir(path.c_str());
    }
};

std::string number(double value) {
    char buffer[40];
    std::snprintf(buffer, sizeof buffer, "%.9e", value);
    return buffer;
}

}  // namespace

std::vector<double> slicer_waveform(const LinkTables& tables, const LaneCodes& codes,
                                    const std::vector<Symbol>& symbols) {
    AnalogLane lane(tables, 0, 1);
    lane.set_codes(codes);
    lane.set_jitter(0, 0, 0);
    double step = tables.edges.step;
    std::size_t points = static_cast<std::size_t>(symbols.size() * symbol_period / step);
    std::vector<double> wave(points);
    std::int64_t launched = -1;
    for (std::size_t i = 0; i < points; ++i) {
        double time = i * step;
        std::int64_t due = static_cast<std::int64_t>(std::floor(time / symbol_period));
        while (launched < due && launched + 1 < static_cast<std::int64_t>(symbols.size())) {
            ++launched;
            lane.launch(launched, symbols[launched]);
        }
        wave[i] = lane.input_at(time);
    }
    return wave;
}

EyeFigures lane_bench_eye(const std::vector<double>& wave, double step, double start,
                          const std::vector<double>& times, const std::vector<int>& levels,
                          double from, double to, double delay_min, double delay_max) {
    TemporaryFolder folder;

    // write the waveform and the sent list in the lane bench's formats
    {
        std::FILE* out = std::fopen((folder.path + "/wave.txt").c_str(), "w");
        if (!out) throw std::runtime_error(folder.path + "/wave.txt: cannot write");
        std::fprintf(out, "time_s v\n");
        for (std::size_t i = 0; i < wave.size(); ++i)
            std::fprintf(out, "%.9e %.6e\n", start + i * step, wave[i]);
        if (std::fclose(out) != 0) throw std::runtime_error(folder.path + "/wave.txt: write failed");
    }
    {
        std::FILE* out = std::fopen((folder.path + "/sent.txt").c_str(), "w");
        if (!out) throw std::runtime_error(folder.path + "/sent.txt: cannot write");
        std::fprintf(out, "# model symbols\n# ui %.9e\n", symbol_period);
        for (std::size_t m = 0; m < times.size(); ++m) std::fprintf(out, "%zu %.9e %d\n", m, times[m], levels[m]);
        if (std::fclose(out) != 0) throw std::runtime_error(folder.path + "/sent.txt: write failed");
    }

    // run the measurement with its output caught in a file
    std::vector<std::string> words = {"lane_eye",
                                      "--table", folder.path + "/wave.txt",
                                      "--column", "v",
                                      "--sent", folder.path + "/sent.txt",
                                      "--from", number(from),
                                      "--to", number(to),
                                      "--delay-min", number(delay_min),
                                      "--delay-max", number(delay_max),
                                      "--step", number(step)};
    std::vector<char*> argv;
    for (auto& word : words) argv.push_back(word.data());
    argv.push_back(nullptr);
    std::string output = folder.path + "/eye.out";
    std::fflush(stdout);
    int saved = dup(1);
    int file = open(output.c_str(), O_WRONLY | O_CREAT | O_TRUNC, 0644);
    if (saved < 0 || file < 0) throw std::runtime_error("cannot redirect the eye measurement's output");
    dup2(file, 1);
    close(file);
    int status = lane_eye_main(static_cast<int>(words.size()), argv.data());
    std::fflush(stdout);
    dup2(saved, 1);
    close(saved);
    if (status != 0) throw std::runtime_error("the lane eye measurement failed");

    // read its figures
    std::map<std::string, double> figures;
    std::ifstream in(output);
    std::string line;
    while (std::getline(in, line)) {
        std::istringstream words_in(line);
        std::string name, equals;
        double value;
        if (words_in >> name >> equals >> value && equals == "=") figures[name] = value;
    }
    EyeFigures eye;
    for (int k = 0; k < 3; ++k) {
        std::string prefix = "eye" + std::to_string(k);
        if (!figures.count(prefix + "_height_mv") || !figures.count(prefix + "_width_ui"))
            throw std::runtime_error("the lane eye measurement printed no figures for eye " + std::to_string(k));
        eye.height[k] = figures[prefix + "_height_mv"] * 1e-3;
        eye.width[k] = figures[prefix + "_width_ui"];
    }
    if (!figures.count("eye_height_mv") || !figures.count("eye_width_ui") ||
        !figures.count("eye_symbols") || !figures.count("eye_centre_delay_ps"))
        throw std::runtime_error("the lane eye measurement printed no lane figures");
    eye.smallest_height = figures["eye_height_mv"] * 1e-3;
    eye.smallest_width = figures["eye_width_ui"];
    eye.symbols = static_cast<int>(figures["eye_symbols"]);
    eye.centre_delay = figures["eye_centre_delay_ps"] * 1e-12;
    return eye;
}

EyeFigures symbol_eye(const LinkTables& tables, const LaneCodes& codes, const std::vector<Symbol>& symbols) {
    auto wave = slicer_waveform(tables, codes, symbols);
    double step = tables.edges.step;
    std::vector<double> times(symbols.size());
    std::vector<int> levels(symbols.size());
    for (std::size_t m = 0; m < symbols.size(); ++m) {
        times[m] = m * symbol_period;
        levels[m] = 2 * symbols[m].msb + symbols[m].lsb;
    }

    // leave out the symbols whose earlier neighbours are not yet all on the line
    double span = (tables.edges.size() - 1) * step;
    double cursor = AnalogLane(tables, 0, 1).cursor_delay();
    double from = span + cursor;
    double to = (wave.size() - 1) * step;
    double reach = std::round(1.5 * symbol_period / step) * step;
    return lane_bench_eye(wave, step, 0.0, times, levels, from, to, cursor - reach, cursor + reach);
}

EyeFigures sent_list_eye(const LinkTables& tables, const LaneCodes& codes, const lane::SentList& sent,
                         int neighbour_seed_a, int neighbour_seed_b, double from, double to) {
    if (std::fabs(sent.ui - symbol_period) > 1e-3 * symbol_period)
        throw std::runtime_error("the sent list's UI is not 125 ps");
    for (std::size_t m = 1; m < sent.times.size(); ++m)
        if (std::fabs(sent.times[m] - sent.times[0] - m * sent.ui) > 0.01 * sent.ui)
            throw std::runtime_error("the sent list's symbols are not one UI apart");

    // neighbour level n is held from the fourth symbol's change onwards, as the stimulus writes it
    std::size_t count = sent.levels.size();
    lane::Prbs aggressor_a(15, neighbour_seed_a), aggressor_b(15, neighbour_seed_b);
    std::vector<int> neighbour_a(count + 4), neighbour_b(count + 4);
    for (std::size_t n = 0; n < count + 4; ++n) {
        neighbour_a[n] = aggressor_a.next_symbol();
        neighbour_b[n] = aggressor_b.next_symbol();
    }
    std::vector<Symbol> symbols(count);
    for (std::size_t m = 0; m < count; ++m) {
        int level = sent.levels[m];
        int previous = m > 0 ? sent.levels[m - 1] : 0;
        std::size_t n = m >= 3 ? m - 3 : 0;
        symbols[m].msb = level >> 1;
        symbols[m].lsb = level & 1;
        symbols[m].msb_post = previous >> 1;
        symbols[m].lsb_post = previous & 1;
        symbols[m].neighbour_a = neighbour_a[n];
        symbols[m].neighbour_b = neighbour_b[n];
    }

    auto wave = slicer_waveform(tables, codes, symbols);
    double step = tables.edges.step;
    double span = (tables.edges.size() - 1) * step;
    double cursor = AnalogLane(tables, 0, 1).cursor_delay();
    double start = sent.times[0];
    if (std::isnan(from)) from = start + span + cursor;
    if (std::isnan(to)) to = start + (wave.size() - 1) * step;
    double reach = std::round(1.5 * symbol_period / step) * step;
    return lane_bench_eye(wave, step, start, sent.times, sent.levels, from, to, cursor - reach, cursor + reach);
}

int choose_post_tap(const LinkTables& tables, int level_trim, std::vector<double>* heights) {
    lane::Prbs data(7, 127), aggressor_a(15, 101), aggressor_b(15, 202);
    std::vector<Symbol> symbols(600);
    int previous = 0;
    for (auto& symbol : symbols) {
        int level = data.next_symbol();
        symbol.msb = level >> 1;
        symbol.lsb = level & 1;
        symbol.msb_post = previous >> 1;
        symbol.lsb_post = previous & 1;
        symbol.neighbour_a = aggressor_a.next_symbol();
        symbol.neighbour_b = aggressor_b.next_symbol();
        previous = level;
    }

    int best = 0;
    double best_height = -1e9;
    for (int code = 0; code <= 12; ++code) {
        LaneCodes codes;
        codes.post_tap = code;
        codes.level_trim = level_trim;
        // a closed eye can put its centre at the end of the sweep, where the measurement stops
        double height = -1.0;
        try {
            height = symbol_eye(tables, codes, symbols).smallest_height;
        } catch (const std::exception&) {
        }
        if (heights) heights->push_back(height);
        if (height > best_height + 1e-7) {
            best = code;
            best_height = height;
        }
    }
    return best;
}

EyeFigures worse_eye(const EyeFigures& a, const EyeFigures& b) {
    EyeFigures worse = a;
    for (int k = 0; k < 3; ++k) {
        worse.height[k] = std::min(a.height[k], b.height[k]);
        worse.width[k] = std::min(a.width[k], b.width[k]);
    }
    worse.smallest_height = std::min(a.smallest_height, b.smallest_height);
    worse.smallest_width = std::min(a.smallest_width, b.smallest_width);
    worse.symbols = std::min(a.symbols, b.symbols);
    return worse;
}

double q_function(double x) { return 0.5 * std::erfc(x / std::sqrt(2.0)); }

namespace {

double q_inverse(double probability) {
    double low = 0, high = 40;
    for (int i = 0; i < 200; ++i) {
        double middle = 0.5 * (low + high);
        if (q_function(middle) > probability)
            low = middle;
        else
            high = middle;
    }
    return 0.5 * (low + high);
}

}  // namespace

Bathtub bathtub(double width_ui, double rj_ui, double dj_ui, double target_ber) {
    Bathtub tub;
    double half = 0.5 * width_ui;

    // error probability of a sample offset from the eye centre, either Dirac equally likely
    auto ber_at = [&](double x) {
        double sum = 0;
        for (double d : {-0.5 * dj_ui, 0.5 * dj_ui}) {
            double right = half - (x + d);
            double left = half + (x + d);
            if (rj_ui > 0)
                sum += 0.5 * (q_function(right / rj_ui) + q_function(left / rj_ui));
            else
                sum += 0.5 * ((right < 0 ? 1.0 : 0.0) + (left < 0 ? 1.0 : 0.0));
        }
        return std::min(1.0, sum);
    };
    for (int i = -100; i <= 100; ++i) {
        double x = i * 0.005;
        tub.offset_ui.push_back(x);
        tub.ber.push_back(ber_at(x));
    }
    tub.margin_ui = width_ui - dj_ui - 2.0 * q_inverse(target_ber) * rj_ui;
    return tub;
}

}  // namespace gorva
