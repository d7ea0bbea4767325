// Gorva link model
#include "codes_file.hpp"
#include "link.hpp"
#include "link_eye.hpp"
#include "tables.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <ctime>
#include <iostream>
#include <limits>
#include <map>
#include <set>
#include <string>

namespace {

const char* const usage =
    "usage: gorva_model --tables DIR [--lanes N] [--symbols N] [--seed S] [--eye-symbols N] [--nominal-lane0]\n"
    "                   [--bathtub FILE] [--write-codes FILE] [--other-rx-delay FILE] [--level-loop]\n"
    "       gorva_model --tables DIR --eye-over SENT [--codes FILE] [--from S] [--to S]\n"
    "                   [--neighbour-seed N --neighbour-seed N]\n";

struct Arguments {
    std::map<std::string, std::string> values;
    std::vector<std::string> neighbour_seeds;
    std::set<std::string> flags;

    bool has(const std::string& key) const { return values.count(key) || flags.count(key); }
    std::string text(const std::string& key) const {
        auto found = values.find(key);
        if (found == values.end()) throw gorva::TableError("option --" + key + " is required");
        return found->second;
    }
    double number(const std::string& key, double fallback) const {
        if (!values.count(key)) return fallback;
        return lane::parse_number(text(key), "--" + key);
    }
    long long whole(const std::string& key, long long fallback, long long low, long long high) const {
        double value = number(key, static_cast<double>(fallback));
        if (value != std::floor(value) || value < low || value > high)
            throw gorva::TableError("--" + key + " must be a whole number from " + std::to_string(low) +
                                    " to " + std::to_string(high));
        return static_cast<long long>(value);
    }
};

Arguments parse(int argc, char** argv) {
    const std::set<std::string> with_value = {"tables", "lanes", "symbols", "seed", "eye-symbols", "bathtub",
                                              "write-codes", "eye-over", "codes", "from", "to",
                                              "neighbour-seed", "other-rx-delay"};
    const std::set<std::string> flags = {"level-loop", "nominal-lane0"};
    Arguments arguments;
    for (int i = 1; i < argc; ++i) {
        std::string word = argv[i];
        if (word.rfind("--", 0) != 0) throw gorva::TableError("unexpected argument '" + word + "'");
        std::string key = word.substr(2);
        if (flags.count(key)) {
            arguments.flags.insert(key);
            continue;
        }
        if (!with_value.count(key)) throw gorva::TableError("unknown option --" + word.substr(2));
        if (i + 1 >= argc) throw gorva::TableError("option --" + key + " needs a value");
        if (key == "neighbour-seed")
            arguments.neighbour_seeds.push_back(argv[++i]);
        else
            arguments.values[key] = argv[++i];
    }
    return arguments;
}

double cpu_seconds() { return static_cast<double>(std::clock()) / CLOCKS_PER_SEC; }

// Dual-Dirac spacing: the period jitter, and the odd samples' shift by the duty error
double deterministic_jitter(const gorva::LinkTables& tables) { return tables.dj + std::fabs(tables.alternation); }

void print_jitter(const gorva::LinkTables& tables) {
    std::cerr << "gorva_model: jitter terms of jitter.txt:";
    for (const auto& term : tables.jitter_terms) std::cerr << " " << term.name << " " << term.value;
    std::cerr << "\n";
    std::printf("rj_ps = %.3f\n", tables.rj * 1e12);
    std::printf("dj_ps = %.3f\n", deterministic_jitter(tables) * 1e12);
    std::printf("duty_alternation_ps = %.3f\n", tables.alternation * 1e12);
    std::printf("period_jitter_ps = %.3f\n", tables.dj * 1e12);
    std::printf("random_jitter_terms = %d\n", tables.random_terms ? 1 : 0);
}

// Post tap from the model's own eye at neutral level trim, written to every lane before training
int set_post_tap(gorva::Link& link, const gorva::LinkTables& tables) {
    int post_tap = gorva::choose_post_tap(tables, 0x88);
    std::cerr << "gorva_model: post tap " << post_tap << " from the model's eye\n";
    for (int n = 0; n < gorva::lane_count; ++n) link.write(gorva::reg::lane(n, gorva::reg::lane_tx), post_tap);
    return post_tap;
}

void print_eye(const gorva::EyeFigures& eye) {
    for (int k = 0; k < 3; ++k) {
        std::printf("eye%d_height_mv = %.2f\n", k, eye.height[k] * 1e3);
        std::printf("eye%d_width_ui = %.3f\n", k, eye.width[k]);
    }
    std::printf("eye_height_mv = %.2f\n", eye.smallest_height * 1e3);
    std::printf("eye_width_ui = %.3f\n", eye.smallest_width);
    std::printf("eye_symbols = %d\n", eye.symbols);
}

int eye_over(const Arguments& arguments, const gorva::LinkTables& tables, std::uint64_t seed) {
    lane::SentList sent = lane::read_sent(arguments.text("eye-over"));
    gorva::LaneCodes codes;
    if (arguments.has("codes")) {
        codes = gorva::read_codes_file(arguments.text("codes"), tables.phase_codes());
        std::cerr << "gorva_model: codes from " << arguments.text("codes") << "\n";
    } else {
        std::cerr << "gorva_model: training lane 0 for its codes\n";
        gorva::Link link(tables, seed);
        set_post_tap(link, tables);
        auto result = link.train(gorva::reg::mode_pam4, 4000000);
        if (!result.finished) throw gorva::TableError("training did not finish");
        codes = link.codes(0);
    }
    int seed_a = 101, seed_b = 202;
    if (!arguments.neighbour_seeds.empty()) {
        if (arguments.neighbour_seeds.size() != 2) throw gorva::TableError("give two --neighbour-seed values");
        seed_a = static_cast<int>(lane::parse_number(arguments.neighbour_seeds[0], "--neighbour-seed"));
        seed_b = static_cast<int>(lane::parse_number(arguments.neighbour_seeds[1], "--neighbour-seed"));
        if (seed_a < 1 || seed_b < 1) throw gorva::TableError("--neighbour-seed must be positive");
    }
    double nan = std::numeric_limits<double>::quiet_NaN();
    auto eye = gorva::sent_list_eye(tables, codes, sent, seed_a, seed_b, arguments.number("from", nan),
                                    arguments.number("to", nan));
    std::printf("post_tap = %d\n", codes.post_tap);
    std::printf("level_trim = %d\n", codes.level_trim);
    print_eye(eye);
    return 0;
}

int level_loop(const gorva::LinkTables& tables, std::uint64_t seed) {
    // train lane 0 alone, the level loop being one step of the training
    gorva::Link link(tables, seed);
    std::printf("post_tap = %d\n", set_post_tap(link, tables));
    link.write(gorva::reg::lane_enable, 1);
    auto result = link.train(gorva::reg::mode_pam4, 4000000);
    if (!result.finished) throw gorva::TableError("training did not finish");
    std::uint32_t status = link.read(gorva::reg::lane(0, gorva::reg::lane_status));
    std::uint32_t trim = link.read(gorva::reg::lane(0, gorva::reg::lane_level_trim)) & 0xff;
    auto levels = link.lane(0).dc_levels();
    double spacing = std::min({levels[1] - levels[0], levels[2] - levels[1], levels[3] - levels[2]});
    std::printf("level_fail = %u\n", (status >> 8) & 1);
    std::printf("level_ratio_model = %.4f\n", 3 * spacing / (levels[3] - levels[0]));
    std::printf("level_trim = %u\n", trim);
    return 0;
}

// Keep the trained phase code and move to another corner's receive delay, as when the die heats
// or cools after training
void cross_corner(const Arguments& arguments, const gorva::LinkTables& tables, gorva::Link& link,
                  const gorva::EyeFigures& eye, int lanes, long long symbols) {
    std::string path = arguments.text("other-rx-delay");
    auto other = gorva::read_rx_delay(path);
    if (other.size() != tables.rx_delay.size())
        throw gorva::TableError(path + ": " + std::to_string(other.size()) + " codes against " +
                                std::to_string(tables.rx_delay.size()) + " in this corner's table");
    int code = link.rx_phase();
    double shift = other.at(code) - tables.delay(code);

    // distance of every lane's moved sample from the eye centre, less the clock jitter
    const double ui = gorva::symbol_period;
    double jitter = 0.5 * deterministic_jitter(tables) + 7.034 * tables.rj;
    double margin = 1e9;
    for (int n = 0; n < lanes; ++n) {
        double distance = std::remainder(link.sampling_offset(n, code) + shift - eye.centre_delay, ui);
        margin = std::min(margin, 0.5 * eye.smallest_width - (std::fabs(distance) + jitter) / ui);
    }
    std::cerr << "gorva_model: code " << code << " on the receive delay of " << path << ", " << shift * 1e12
              << " ps later\n";
    std::printf("cross_corner_shift_ps = %.1f\n", shift * 1e12);
    std::printf("cross_corner_margin_ui = %.3f\n", margin);

    // run with the moved clocks and count errors
    for (int n = 0; n < gorva::lane_count; ++n) link.shift_sampling(n, shift);
    long long cross_symbols = std::min(symbols, 200000LL);
    link.run_words(64);
    link.clear_symbol_counts();
    link.run_cycles((cross_symbols + 3) / 4);
    long long errors = 0;
    for (int n = 0; n < lanes; ++n) errors += link.symbol_errors(n);
    std::printf("cross_corner_symbol_errors = %lld\n", errors);
    std::printf("cross_corner_symbols = %lld\n", static_cast<long long>(link.symbols_checked(0)));
}

int long_run(const Arguments& arguments, const gorva::LinkTables& tables, std::uint64_t seed) {
    int lanes = static_cast<int>(arguments.whole("lanes", 16, 1, 16));
    bool codes_only = arguments.has("write-codes");
    long long symbols = arguments.whole("symbols", codes_only ? 0 : 1000000, 0, 1000000000000LL);
    long long eye_symbols = arguments.whole("eye-symbols", 1024, 256, 1000000);

    // train every lane through the logic
    gorva::Link link(tables, seed);
    if (arguments.has("nominal-lane0")) {
        // The transistor lane carries no mismatch, so lane 0 stands for it with no slicer offset.
        for (int slicer = 0; slicer < 6; ++slicer) link.lane(0).set_offset(slicer, 0.0);
        std::cerr << "gorva_model: lane 0 without slicer offsets\n";
    }
    std::uint32_t enable = lanes == 16 ? 0xffff : (1u << lanes) - 1;
    link.write(gorva::reg::lane_enable, enable);
    std::printf("post_tap = %d\n", set_post_tap(link, tables));
    double start = cpu_seconds();
    std::cerr << "gorva_model: training " << lanes << " lanes\n";
    auto result = link.train(gorva::reg::mode_pam4, 4000000);
    int trained = 0;
    for (int n = 0; n < lanes; ++n)
        if (result.finished && !((result.lane_flags >> n) & 1) && !((result.lane_flags >> (16 + n)) & 1) &&
            ((result.prbs_lock >> n) & 1))
            ++trained;
    std::cerr << "gorva_model: training " << (result.finished ? "ended" : "did not end") << " after "
              << result.words << " words, " << cpu_seconds() - start << " CPU s\n";
    std::printf("training_finished = %d\n", result.finished ? 1 : 0);
    std::printf("trained_lanes = %d\n", trained);
    std::printf("rx_phase = %d\n", link.rx_phase());
    if (codes_only) {
        gorva::write_codes_file(arguments.text("write-codes"), link.codes(0),
                                "Lane 0 codes from training on the model");
        std::cerr << "gorva_model: wrote " << arguments.text("write-codes") << "\n";
    }
    if (symbols == 0) return 0;

    // run the long PRBS7 and count the model's own symbol errors
    link.write(gorva::reg::ctrl, gorva::reg::mode_pam4 | gorva::reg::ctrl_clear_errors);
    link.run_words(64);
    link.clear_symbol_counts();
    link.record_symbols(static_cast<std::size_t>(eye_symbols));
    long long cycles = (symbols + 3) / 4 + 64;
    std::cerr << "gorva_model: running " << symbols << " symbols a lane\n";
    double run_start = cpu_seconds();
    const long long chunk = 25000;
    for (long long done = 0; done < cycles; done += chunk) {
        link.run_cycles(std::min(chunk, cycles - done));
        std::cerr << "gorva_model: " << 4 * std::min(done + chunk, cycles) << " symbols\n";
    }
    double run_seconds = cpu_seconds() - run_start;
    long long errors = 0, checked = std::numeric_limits<long long>::max(), bit_errors = 0;
    for (int n = 0; n < lanes; ++n) {
        errors += link.symbol_errors(n);
        checked = std::min<long long>(checked, link.symbols_checked(n));
        bit_errors += link.read(gorva::reg::lane(n, gorva::reg::lane_prbs)) & 0xffff;
    }
    std::printf("symbol_errors = %lld\n", errors);
    std::printf("symbols = %lld\n", checked);
    std::printf("prbs_bit_errors = %lld\n", bit_errors);
    std::printf("model_symbols_per_second = %.0f\n", lanes * 4.0 * cycles / std::max(run_seconds, 1e-6));

    // eye of every lane over its first recorded symbols, the smallest kept
    std::cerr << "gorva_model: eye over " << eye_symbols << " symbols a lane\n";
    gorva::EyeFigures eye;
    for (int n = 0; n < lanes; ++n) {
        auto lane_eye = gorva::symbol_eye(tables, link.codes(n), link.recorded(n));
        eye = n == 0 ? lane_eye : gorva::worse_eye(eye, lane_eye);
    }
    print_eye(eye);

    // bathtub estimate from the eye width and the measured clock jitter
    double dj = deterministic_jitter(tables);
    double rj_ui = tables.rj / gorva::symbol_period;
    double dj_ui = dj / gorva::symbol_period;
    auto tub = gorva::bathtub(eye.smallest_width, rj_ui, dj_ui, 1e-12);
    std::cerr << "gorva_model: horizontal margin at 1e-12 is an estimate, dual-Dirac with rj "
              << tables.rj * 1e12 << " ps and dj " << dj * 1e12 << " ps\n";
    std::printf("horizontal_margin_ui = %.3f\n", tub.margin_ui);
    print_jitter(tables);
    if (tables.random_terms) std::printf("supply_rms_mv = %.2f\n", tables.supply_rms * 1e3);
    if (arguments.has("bathtub")) {
        std::FILE* out = std::fopen(arguments.text("bathtub").c_str(), "w");
        if (!out) throw gorva::TableError(arguments.text("bathtub") + ": cannot write");
        std::fprintf(out, "# bathtub estimate, rj %.3f ps, dj %.3f ps\noffset_ui ber\n", tables.rj * 1e12,
                     dj * 1e12);
        for (std::size_t i = 0; i < tub.ber.size(); ++i) std::fprintf(out, "%.3f %.3e\n", tub.offset_ui[i], tub.ber[i]);
        std::fclose(out);
    }
    if (arguments.has("other-rx-delay")) cross_corner(arguments, tables, link, eye, lanes, symbols);
    std::printf("model_cpu_seconds = %.1f\n", cpu_seconds());
    return 0;
}

}  // namespace

int main(int argc, char** argv) {
    try {
        Arguments arguments = parse(argc, argv);
        std::string directory = arguments.text("tables");
        auto seed = static_cast<std::uint64_t>(arguments.whole("seed", 1, 1, 1000000000));
        std::cerr << "gorva_model: reading tables from " << directory << "\n";
        gorva::LinkTables tables = gorva::read_tables(directory);
        if (arguments.has("eye-over")) return eye_over(arguments, tables, seed);
        if (arguments.has("level-loop")) return level_loop(tables, seed);
        return long_run(arguments, tables, seed);
    } catch (const std::exception& error) {
        std::cerr << "gorva_model: " << error.what() << "\n" << usage;
        return 2;
    }
}
