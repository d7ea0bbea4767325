// Logic bench around the model
#include "link.hpp"
#include "link_eye.hpp"
#include "tables.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <ctime>
#include <iostream>
#include <sstream>
#include <string>

using namespace gorva;

namespace {

const std::int64_t training_limit = 4000000;
const int phase_codes = 1 << reg::phase_code_bits;

int failures = 0;
int checks = 0;

void check(bool ok, const std::string& what) {
    ++checks;
    std::cerr << (ok ? "  pass: " : "  FAIL: ") << what << "\n";
    if (!ok) ++failures;
}

std::string hex(std::uint32_t value) {
    char text[16];
    std::snprintf(text, sizeof text, "0x%x", value);
    return text;
}

std::string millivolts(double volts) {
    char text[32];
    std::snprintf(text, sizeof text, "%.2f mV", volts * 1e3);
    return text;
}

double ratio(const std::array<double, 4>& level) {
    double spacing = std::min({level[1] - level[0], level[2] - level[1], level[3] - level[2]});
    return 3 * spacing / (level[3] - level[0]);
}

bool lane_trained(const TrainingResult& result, int n) {
    return result.finished && !((result.lane_flags >> n) & 1) && !((result.lane_flags >> (16 + n)) & 1) &&
           ((result.prbs_lock >> n) & 1);
}

struct PhaseStatus {
    int code = 0, start = 0, length = 0;
};

PhaseStatus read_phase_status(Link& link) {
    std::uint32_t value = link.read(reg::phase_status);
    PhaseStatus status;
    status.code = (value & GORVA_REGS__PHASE_STATUS__CODE_bm) >> GORVA_REGS__PHASE_STATUS__CODE_bp;
    status.start = (value & GORVA_REGS__PHASE_STATUS__WINDOW_START_bm) >> GORVA_REGS__PHASE_STATUS__WINDOW_START_bp;
    status.length = (value & GORVA_REGS__PHASE_STATUS__WINDOW_LENGTH_bm) >> GORVA_REGS__PHASE_STATUS__WINDOW_LENGTH_bp;
    return status;
}

// distance between two phase codes around the circle
int code_distance(int a, int b) {
    int distance = std::abs(a - b) % phase_codes;
    return std::min(distance, phase_codes - distance);
}

void set_post_tap(Link& link, int post_tap) {
    for (int n = 0; n < lane_count; ++n) link.write(reg::lane(n, reg::lane_tx), post_tap);
}

void check_training(const TrainingResult& result, const std::string& name, std::uint32_t expected_lanes = 0xffff) {
    std::ostringstream text;
    text << name << ": training ran to its end (status " << hex(result.status) << ", " << result.words << " words)";
    check(result.finished, text.str());
    check(result.timeout_flags == 0, name + ": no step timed out (flags " + hex(result.timeout_flags) + ")");
    int expected = __builtin_popcount(expected_lanes);
    int trained = 0;
    for (int n = 0; n < lane_count; ++n)
        if (((expected_lanes >> n) & 1) && lane_trained(result, n)) ++trained;
    check(trained == expected, name + ": " + std::to_string(trained) + " of " + std::to_string(expected) +
                                   " lanes trained (flags " + hex(result.lane_flags) + ", lock " +
                                   hex(result.prbs_lock) + ")");
}

// Run PRBS after a cleared count, returning the model's symbol errors and the logic's bit errors
std::pair<std::int64_t, std::int64_t> run_prbs(Link& link, std::uint32_t mode, std::int64_t words) {
    link.write(reg::ctrl, mode | reg::ctrl_clear_errors);
    link.run_words(64);
    link.clear_symbol_counts();
    link.run_words(words);
    std::int64_t model = 0, logic = 0;
    for (int n = 0; n < lane_count; ++n) {
        model += link.symbol_errors(n);
        logic += link.read(reg::lane(n, reg::lane_prbs)) & 0xffff;
    }
    return {model, logic};
}

void check_prbs(Link& link, std::uint32_t mode, const std::string& name, std::int64_t words = 4096) {
    auto errors = run_prbs(link, mode, words);
    check(errors.first == 0 && errors.second == 0,
          name + ": " + std::to_string(words * 16) + " symbols a lane, model symbol errors " +
              std::to_string(errors.first) + ", logic bit errors " + std::to_string(errors.second));
}

// Track each level's spread at the trained phase over a PRBS run, for check_codes
void measure_eyes(Link& link) {
    link.track_levels(true);
    run_prbs(link, reg::mode_pam4, 2048);
    link.track_levels(false);
}

// Thresholds at the PRBS eye centres of measure_eyes, every slicer cancelled to within a trim step
void check_codes(Link& link, const LinkTables& tables, int n, const std::string& name) {
    AnalogLane& lane = link.lane(n);
    auto centre = link.eye_centres(n);
    double worst_threshold = 0, worst_residual = 0;
    int worst_slicer = 0;
    bool centres_read = true;
    for (int k = 0; k < 3; ++k) {
        if (!std::isfinite(centre[k])) centres_read = false;
        double error = lane.threshold_volts(k) - centre[k];
        if (std::fabs(error) > std::fabs(worst_threshold)) worst_threshold = error;
    }
    bool residual_ok = true;
    for (int s = 0; s < 6; ++s) {
        double threshold = lane.threshold_volts(s / 2);
        double residual = lane.trip_point(s) - threshold;
        if (std::fabs(residual) > tables.trim_step(threshold) + 1e-5) residual_ok = false;
        if (std::fabs(residual) > std::fabs(worst_residual)) {
            worst_residual = residual;
            worst_slicer = s;
        }
    }
    double true_ratio = ratio(tables.levels_at(link.codes(n).level_trim));
    std::string lane_name = name + ": lane " + std::to_string(n);
    check(centres_read && std::fabs(worst_threshold) <= 0.006,
          lane_name + " thresholds within 6 mV of the PRBS eye centres (worst " +
              (centres_read ? millivolts(worst_threshold) : std::string("no eye read")) + ")");
    check(residual_ok, lane_name + " residual offsets within a trim step (worst slicer " +
                           std::to_string(worst_slicer) + ", " + millivolts(worst_residual) + ")");
    char text[64];
    std::snprintf(text, sizeof text, " level ratio %.4f at code 0x%02x", true_ratio, link.codes(n).level_trim);
    check(true_ratio >= 0.95, lane_name + text);
}

void normal_training(const LinkTables& tables, int post_tap) {
    std::cerr << "case: normal training of 16 lanes\n";
    Link link(tables, 1);
    set_post_tap(link, post_tap);
    auto result = link.train(reg::mode_pam4, training_limit);
    check_training(result, "normal");
    measure_eyes(link);
    for (int n = 0; n < lane_count; ++n) check_codes(link, tables, n, "normal");
    check_prbs(link, reg::mode_pam4, "normal");

    std::cerr << "case: post-tap writes above 12\n";
    const int written[] = {13, 15, 12, 7};
    for (int w = 0; w < 4; ++w) {
        int n = 3 + w;
        link.write(reg::lane(n, reg::lane_tx), written[w]);
        link.run_words(4);
        int expected = std::min(written[w], 12);
        std::uint32_t read_back = link.read(reg::lane(n, reg::lane_tx)) & 15;
        check(read_back == static_cast<std::uint32_t>(expected) && link.codes(n).post_tap == expected,
              "post tap " + std::to_string(written[w]) + " on lane " + std::to_string(n) + " reads back " +
                  std::to_string(read_back) + " and drives " + std::to_string(link.codes(n).post_tap));
    }
    set_post_tap(link, post_tap);

    std::cerr << "case: phase retrain while PRBS runs\n";
    int code_before = link.rx_phase();
    link.write(reg::ctrl, reg::mode_pam4 | reg::ctrl_clear_errors);

    // the receive path grows by about 39 ps from cold to hot at the slow corner
    for (int n = 0; n < lane_count; ++n) link.shift_sampling(n, 39e-12);
    link.run_words(512);
    int edges_before = link.word_clock_edges();
    std::int64_t cycle_before = link.cycle();
    link.write(reg::ctrl, reg::mode_pam4 | reg::ctrl_phase_retrain);
    auto retrain = link.wait_training(training_limit);
    std::int64_t words_run = (link.cycle() - cycle_before) / 4;
    check(retrain.finished && (retrain.status & reg::status_phase_found),
          "retrain ran to its end and found a window (status " + hex(retrain.status) + ")");
    check(std::abs(link.word_clock_edges() - edges_before - words_run) <= 1,
          "word_clk ran through the retrain (" + std::to_string(link.word_clock_edges() - edges_before) +
              " edges in " + std::to_string(words_run) + " words)");
    // The new code must take back the 39 ps modulo a UI. Both codes are centred in codes, not in time,
    // so uneven interpolator steps leave some picoseconds, and half of a 0.3 UI eye is allowed.
    PhaseStatus phase = read_phase_status(link);
    int start = phase.start, length = phase.length;
    int middle = (start + length / 2) % phase_codes;
    check(code_distance(link.rx_phase(), middle) <= 1, "new code " + std::to_string(link.rx_phase()) + " at the centre " + std::to_string(middle) +
                             " of the window from code " + std::to_string(start) + ", " + std::to_string(length) +
                             " codes long");
    double taken = tables.delay(link.rx_phase()) - tables.delay(code_before);
    double left = std::remainder(taken + 39e-12, symbol_period);
    char text[160];
    std::snprintf(text, sizeof text, "phase code moved from %d to %d, %.1f ps, leaving %.1f ps of the 39 ps drift",
                  code_before, link.rx_phase(), taken * 1e12, left * 1e12);
    check(std::fabs(left) <= 0.15 * symbol_period, text);
    check_prbs(link, reg::mode_pam4, "after retrain");
}

void offsets(const LinkTables& tables, int post_tap) {
    std::cerr << "case: 3 sigma offset on the sweeping slicer, residuals at half a trim step, and a slicer\n"
                 "      that its trim cannot reach on lane 5\n";
    Link link(tables, 1);
    set_post_tap(link, post_tap);

    // slicer 2 sweeps the levels; the others sit half a step off a trim code at their nominal thresholds
    const double nominal[3] = {0.0585, 0.175, 0.2915};
    for (int n = 0; n < lane_count; ++n) {
        double sign = (n & 1) ? -1.0 : 1.0;
        for (int s = 0; s < 6; ++s) {
            double threshold = nominal[s / 2];
            double offset = s == 2 ? 3 * tables.offset_sigma(threshold) : (5 + 0.5) * tables.trim_step(threshold);
            link.lane(n).set_offset(s, sign * (s % 2 ? -offset : offset));
        }
    }
    link.lane(5).set_offset(5, 0.120);

    auto result = link.train(reg::mode_pam4, training_limit);
    check(result.finished, "offsets: training ran to its end (status " + hex(result.status) + ")");
    std::uint32_t lane5 = link.read(reg::lane(5, reg::lane_status));
    check((lane5 & 0x3f) == 0x20 && (result.lane_flags & 0xffff) == 0x20 && (result.status & reg::status_cal_fail),
          "offsets: slicer 5 of lane 5 flagged alone (lane status " + hex(lane5) + ", flags " +
              hex(result.lane_flags) + ")");
    int trained = 0;
    for (int n = 0; n < lane_count; ++n)
        if (n != 5 && lane_trained(result, n)) ++trained;
    check(trained == 15, "offsets: the other " + std::to_string(trained) + " of 15 lanes trained");
    measure_eyes(link);
    for (int n = 0; n < lane_count; ++n)
        if (n != 5) check_codes(link, tables, n, "offsets");
}

void quantisation(const LinkTables& base) {
    std::cerr << "case: levels on quantisation boundaries, true ratio 0.947 at every trim code\n";
    LinkTables tables = base;

    // every level midway between two DAC codes, spacings 89, 97 and 96 codes
    const int codes[4] = {40, 129, 226, 322};
    for (auto& row : tables.levels)
        for (int l = 0; l < 4; ++l) row.level[l] = 0.5 * (tables.dac[codes[l]] + tables.dac[codes[l] + 1]);
    double true_ratio = ratio(tables.levels_at(0x88));
    Link link(tables, 1);
    set_post_tap(link, 0);
    auto result = link.train(reg::mode_pam4, training_limit);
    check(result.finished, "quantisation: training ran to its end (status " + hex(result.status) + ")");
    char text[96];
    std::snprintf(text, sizeof text, "quantisation: every lane flagged at a true ratio of %.4f (flags ", true_ratio);
    check((result.lane_flags >> 16) == 0xffff && (result.status & reg::status_level_fail),
          text + hex(result.lane_flags) + ")");
}

void time_out(const LinkTables& tables, int post_tap) {
    std::cerr << "case: a step that never completes, lane 9's receive clock stopped\n";
    Link link(tables, 1);
    set_post_tap(link, post_tap);

    // short time-outs, so every waiting step ends within a few thousand words
    for (int step = 0; step < 6; ++step)
        if (step != 2) link.write(reg::timeout_step1 + 4 * step, 0x1000);
    // Delay lane 9's next receive clock rise by a second, which stops its rck0 for the rest of the case.
    link.shift_sampling(9, 1.0);
    auto result = link.train(reg::mode_pam4, 200000);
    check(result.finished, "time-out: training ran to its end (status " + hex(result.status) + ", " +
                               std::to_string(result.words) + " words)");
    check((result.timeout_flags & 1) && (result.status & reg::status_timeout),
          "time-out: the offset calibration's time-out fired (flags " + hex(result.timeout_flags) + ")");
}

void modes(const LinkTables& tables, int post_tap) {
    std::cerr << "case: idle, PAM4, idle, NRZ, PAM4\n";
    Link link(tables, 1);
    set_post_tap(link, post_tap);
    std::uint32_t completed = link.read(reg::status) >> 16;
    const std::uint32_t sequence[] = {reg::mode_idle, reg::mode_pam4, reg::mode_idle, reg::mode_nrz, reg::mode_pam4};
    const char* names[] = {"idle", "PAM4", "idle", "NRZ", "PAM4"};
    for (int i = 0; i < 5; ++i) {
        std::string name = std::string("modes ") + std::to_string(i + 1) + " " + names[i];
        if (sequence[i] == reg::mode_idle) {
            link.write(reg::ctrl, reg::mode_idle);
            link.run_words(64);
            link.clear_symbol_counts();
            int edges = link.word_clock_edges();
            link.run_words(1024);
            bool low = true;
            std::int64_t others = 0;
            for (int n = 0; n < lane_count; ++n) {
                auto sent = link.sent_levels(n);
                others += sent[1] + sent[2] + sent[3];
                if (link.codes(n).post_tap != 0) low = false;
            }
            check(others == 0 && low, name + ": every lane sends level 0 with its post tap off (" +
                                          std::to_string(others) + " other symbols)");
            check(link.word_clock_edges() - edges == 1024,
                  name + ": word_clk keeps running (" + std::to_string(link.word_clock_edges() - edges) +
                      " edges in 1024 words)");
            continue;
        }
        auto result = link.train(sequence[i], training_limit);
        check_training(result, name);
        std::uint32_t now = link.read(reg::status) >> 16;
        check(((now - completed) & 0xffff) == 1, name + ": completed count went from " + std::to_string(completed) +
                                                     " to " + std::to_string(now));
        completed = now;
        auto errors = run_prbs(link, sequence[i], 2048);
        check(errors.first == 0 && errors.second == 0,
              name + ": model symbol errors " + std::to_string(errors.first) + ", logic bit errors " +
                  std::to_string(errors.second));
        if (sequence[i] == reg::mode_nrz) {
            std::int64_t middle = 0, outer = 0;
            for (int n = 0; n < lane_count; ++n) {
                auto sent = link.sent_levels(n);
                middle += sent[1] + sent[2];
                outer += sent[0] + sent[3];
            }
            check(middle == 0 && outer > 0,
                  name + ": only levels 0 and 3 sent (" + std::to_string(middle) + " middle symbols)");
        }
    }
}

void wrapping_window(const LinkTables& base, int post_tap) {
    std::cerr << "case: a passing window that wraps past the last phase code\n";

    // The two windows half the codes apart see the same eye, so make the interpolator's steps finer
    // around the last code than around the middle one. The wrapping window then holds more codes and
    // must be kept.
    LinkTables tables = base;
    const int last = phase_codes - 1;
    auto weight = [&](int c) { return 1 - 0.3 * std::cos(2 * M_PI * (c - last) / phase_codes); };
    double weight_sum = 0;
    for (int c = 0; c < phase_codes; ++c) weight_sum += weight(c);
    double delay = base.rx_delay[0];
    for (int c = 0; c < phase_codes; ++c) {
        tables.rx_delay[c] = delay;
        delay += 250e-12 * weight(c) / weight_sum;
    }
    Link link(tables, 1);
    set_post_tap(link, post_tap);

    // move every lane's sampling so that the eye centre falls between the last code and code 0
    LaneCodes codes;
    codes.post_tap = post_tap;
    lane::Prbs data(7, 127);
    std::vector<Symbol> symbols(600);
    for (auto& symbol : symbols) {
        int level = data.next_symbol();
        symbol.msb = level >> 1;
        symbol.lsb = level & 1;
    }
    double centre = symbol_eye(tables, codes, symbols).centre_delay;
    double wrap = 0.5 * (link.sampling_offset(0, last) + link.sampling_offset(0, 0) + 250e-12);
    double shift = centre - wrap;
    shift -= symbol_period * std::round(shift / symbol_period);
    for (int n = 0; n < lane_count; ++n) link.shift_sampling(n, shift);
    std::cerr << "  sampling moved by " << shift * 1e12 << " ps\n";

    auto result = link.train(reg::mode_pam4, training_limit);
    check_training(result, "wrap");
    PhaseStatus phase = read_phase_status(link);
    int start = phase.start, length = phase.length, code = phase.code;
    check(start + length > phase_codes, "wrap: window from code " + std::to_string(start) + ", " +
                                            std::to_string(length) + " codes long, passes code " +
                                            std::to_string(last));
    int middle = (start + length / 2) % phase_codes;
    check(code_distance(code, middle) <= 1, "wrap: trained code " + std::to_string(code) + " at the window's centre " +
                             std::to_string(middle));
    check_prbs(link, reg::mode_pam4, "wrap");
}

}  // namespace

int main(int argc, char** argv) {
    std::string directory, only;
    bool usage = argc % 2 == 0;
    for (int i = 1; i + 1 < argc; i += 2) {
        std::string key = argv[i];
        if (key == "--tables")
            directory = argv[i + 1];
        else if (key == "--case")
            only = argv[i + 1];
        else
            usage = true;
    }
    if (directory.empty() || usage) {
        std::cerr << "usage: gorva_logic_bench --tables DIR [--case normal|offsets|quantisation|time-out|modes|wrap]\n";
        return 2;
    }
    try {
        LinkTables tables = read_tables(directory);
        std::vector<double> heights;
        int post_tap = choose_post_tap(tables, 0x88, &heights);
        std::cerr << "logic bench: post tap " << post_tap << " from the model's eye\n";

        bool any = false;
        auto run = [&](const std::string& name) {
            bool selected = only.empty() || only == name;
            any = any || selected;
            return selected;
        };
        if (run("normal")) normal_training(tables, post_tap);
        if (run("offsets")) offsets(tables, post_tap);
        if (run("quantisation")) quantisation(tables);
        if (run("time-out")) time_out(tables, post_tap);
        if (run("modes")) modes(tables, post_tap);
        if (run("wrap")) wrapping_window(tables, post_tap);
        if (!any) throw TableError("no case is named " + only);
    } catch (const std::exception& error) {
        std::cerr << "gorva_logic_bench: " << error.what() << "\n";
        ++failures;
        std::printf("failures = %d\n", failures);
        return 1;
    }
    std::cerr << "logic bench: " << failures << " of " << checks << " checks failed, "
              << static_cast<double>(std::clock()) / CLOCKS_PER_SEC << " CPU s\n";
    std::printf("checks = %d\n", checks);
    std::printf("failures = %d\n", failures);
    return 0;
}
