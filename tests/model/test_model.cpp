// Model unit tests
#include "analog_lane.hpp"
#include "codes_file.hpp"
#include "link_eye.hpp"
#include "tables.hpp"

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <iostream>
#include <sstream>
#include <string>
#include <unistd.h>
#include <utility>
#include <vector>

namespace {

int failures = 0;

void check(bool ok, const std::string& what) {
    std::cerr << (ok ? "  pass: " : "  FAIL: ") << what << "\n";
    if (!ok) ++failures;
}

void near(double value, double expected, double tolerance, const std::string& what) {
    std::ostringstream text;
    text << what << " = " << value << " (expected " << expected << " +- " << tolerance << ")";
    check(std::fabs(value - expected) <= tolerance, text.str());
}

// the call must throw and its message must name the fault
void fails(const std::function<void()>& call, const std::string& expected, const std::string& what) {
    try {
        call();
    } catch (const std::exception& error) {
        std::string message = error.what();
        check(message.find(expected) != std::string::npos, what + " fails with '" + message + "'");
        return;
    }
    check(false, what + " must fail");
}

double ramp(int i) { return std::min(1.0, i / 125.0); }

// Edges that ramp over one UI, so an isolated bit is a triangle two UI wide, levels 0.01 V apart by
// 0.1 V, no crosstalk
gorva::LinkTables triangle_tables() {
    gorva::LinkTables tables;
    auto& edges = tables.edges;
    edges.step = 1e-12;
    for (int i = 0; i <= 2100; ++i) {
        edges.msb.rise.push_back(0.2 * ramp(i));
        edges.msb.fall.push_back(-0.2 * ramp(i));
        edges.lsb.rise.push_back(0.1 * ramp(i));
        edges.lsb.fall.push_back(-0.1 * ramp(i));
        edges.post.rise.push_back(-0.3 / 48 * ramp(i));
        edges.post.fall.push_back(0.3 / 48 * ramp(i));
        edges.xtalk.rise.push_back(0.0);
        edges.xtalk.fall.push_back(0.0);
    }
    for (int code = 0; code < 16; ++code) {
        tables.levels.push_back({code, 8, {0.01, 0.11, 0.21, 0.31}});
        if (code != 8) tables.levels.push_back({8, code, {0.01, 0.11, 0.21, 0.31}});
    }
    for (int code = 0; code < 512; ++code) tables.dac.push_back(code * 0.001);
    tables.slicer = {{0.05, 0.004, 0.0, 0.0}, {0.30, 0.0015, 0.0, 0.0}};
    for (int code = 0; code < 64; ++code) tables.rx_delay.push_back(300e-12 + code * 3.9e-12);
    return tables;
}

void test_superposition() {
    std::cerr << "superposition of one MSB symbol\n";
    auto tables = triangle_tables();
    for (int post_tap : {0, 4}) {
        gorva::AnalogLane lane(tables, 0, 1);
        gorva::LaneCodes codes;
        codes.post_tap = post_tap;
        lane.set_codes(codes);
        for (int m = 0; m < 30; ++m) lane.launch_bits(m, m == 10, 0, m == 11, 0);
        double cursor = 10 * gorva::symbol_period + 125e-12;
        double after = 11 * gorva::symbol_period + 125e-12;
        if (post_tap == 0) {
            near(lane.input_at(cursor), 0.21, 1e-9, "cursor, post tap 0");
            near(lane.input_at(after), 0.01, 1e-9, "next cursor, post tap 0");
            near(lane.input_at(cursor - 62.5e-12), 0.11, 1e-9, "half a UI early, post tap 0");
        } else {
            // 44 main slices, 4 post slices driving the inverse of the previous bits
            near(lane.input_at(cursor), 0.01 + 44.0 / 48 * 0.2 + 4.0 / 48 * 0.3, 1e-9, "cursor, post tap 4");
            near(lane.input_at(after), 0.01 + 4.0 / 48 * 0.1, 1e-9, "next cursor, post tap 4");
        }
    }

    std::cerr << "steady levels against post tap\n";
    gorva::AnalogLane lane(tables, 0, 1);
    gorva::LaneCodes codes;
    codes.post_tap = 12;
    lane.set_codes(codes);
    near(gorva::post_slices(12), 10.0, 0, "post slices at code 12");
    near(gorva::post_slices(9), 8.5, 0, "post slices at code 9");
    near(gorva::post_slices(15), 10.0, 0, "post slices clamped above 12");
    auto levels = lane.dc_levels();
    near(levels[3], 0.01 + 38.0 / 48 * 0.3, 1e-12, "level 3 at post tap 12");
    near(levels[0], 0.01 + 10.0 / 48 * 0.3, 1e-12, "level 0 at post tap 12");
}

// RC edges of 0.2 V on the MSB plane with their own time constants
gorva::LinkTables rc_tables(double rise_tau, double fall_tau) {
    auto tables = triangle_tables();
    auto& edges = tables.edges;
    for (std::size_t i = 0; i < edges.size(); ++i) {
        double t = i * edges.step;
        edges.msb.rise[i] = 0.2 * (1 - std::exp(-t / rise_tau));
        edges.msb.fall[i] = -0.2 * (1 - std::exp(-t / fall_tau));
    }
    return tables;
}

// Settled 1010 on the MSB plane, a one at every even symbol: every past rise and fall summed as
// geometric series
double rc_alternation(double rise_tau, double fall_tau, double into_period) {
    const double period = 2 * gorva::symbol_period;
    double s = into_period;
    double rises = std::exp(-s / rise_tau) / (1 - std::exp(-period / rise_tau));
    if (s < gorva::symbol_period) {
        double falls = std::exp(-(s + gorva::symbol_period) / fall_tau) / (1 - std::exp(-period / fall_tau));
        return 0.01 + 0.2 * (1 - rises + falls);
    }
    double falls = std::exp(-(s - gorva::symbol_period) / fall_tau) / (1 - std::exp(-period / fall_tau));
    return 0.01 + 0.2 * (-rises + falls);
}

void test_edges() {
    std::cerr << "RC edges summed over 1010\n";
    for (auto taus : {std::pair<double, double>{20e-12, 60e-12}, std::pair<double, double>{60e-12, 20e-12}}) {
        double rise_tau = taus.first, fall_tau = taus.second;
        std::string order = rise_tau < fall_tau ? "fast rise, slow fall" : "slow rise, fast fall";
        auto tables = rc_tables(rise_tau, fall_tau);
        gorva::AnalogLane lane(tables, 0, 1);
        for (int m = 0; m < 80; ++m) lane.launch_bits(m, (m + 1) % 2, 0, m % 2, 0);
        double start = 60 * gorva::symbol_period;
        for (double into : {10e-12, 60e-12, 124e-12, 135e-12, 200e-12, 249e-12}) {
            std::ostringstream what;
            what << order << ", " << into * 1e12 << " ps into the period";
            near(lane.input_at(start + into), rc_alternation(rise_tau, fall_tau, into), 1e-9, what.str());
        }

    }

    std::cerr << "an isolated one\n";
    auto tables = rc_tables(20e-12, 60e-12);
    auto pulse = gorva::isolated_pulse(tables.edges.msb, tables.edges.step);
    near(pulse[100], 0.2 * (1 - std::exp(-100.0 / 20)), 1e-9, "rise alone before one UI");
    near(pulse[185], 0.2 * (1 - std::exp(-185.0 / 20)) - 0.2 * (1 - std::exp(-60.0 / 60)), 1e-9,
         "rise plus the fall one UI later");
    gorva::AnalogLane lane(tables, 0, 1);
    near(lane.cursor_delay(), 125e-12, 1e-15, "cursor at the fall, where the isolated one peaks");
}

void test_slicer() {
    std::cerr << "slicer offset and trim sign\n";
    auto tables = triangle_tables();
    gorva::AnalogLane lane(tables, 0, 1);
    gorva::LaneCodes codes;
    codes.threshold = {300, 300, 300};
    codes.slicer_cal = 1;
    lane.set_codes(codes);
    lane.set_offset(0, 0.010);
    check(lane.decide(0, false) == 0, "an offset of +10 mV reads 0 on the calibration input");
    codes.slicer_trim[0] = 32 - 6;
    lane.set_codes(codes);
    check((lane.decide(0, false) & 1) == 0, "6 codes down (-9 mV) leave the trip point above");
    codes.slicer_trim[0] = 32 - 7;
    lane.set_codes(codes);
    check((lane.decide(0, false) & 1) == 1, "7 codes down (-10.5 mV) bring it below");
    check((lane.decide(0, true) & 1) == 0, "the odd slicer keeps its input");
    codes.slicer_trim[0] = 32 - 8;
    lane.set_codes(codes);
    near(lane.trip_point(0), 0.300 + 0.010 - 8 * 0.0015, 1e-12, "trip point at code 24");
    codes.threshold = {50, 50, 50};
    lane.set_codes(codes);
    near(lane.trip_point(0), 0.050 + 0.010 - 8 * 0.004, 1e-12, "trip point at the bottom threshold");
}

void test_known_eye() {
    std::cerr << "known eye through the lane bench's measurement\n";
    auto tables = triangle_tables();
    gorva::LaneCodes codes;
    lane::Prbs prbs(7, 127);
    std::vector<gorva::Symbol> symbols(600);
    for (auto& symbol : symbols) {
        int level = prbs.next_symbol();
        symbol.msb = level >> 1;
        symbol.lsb = level & 1;
    }
    auto eye = gorva::symbol_eye(tables, codes, symbols);
    for (int k = 0; k < 3; ++k) {
        near(eye.height[k], 0.100, 1e-5, "eye " + std::to_string(k) + " height");
        near(eye.width[k], 0.5, 0.02, "eye " + std::to_string(k) + " width");
    }
    near(eye.smallest_height, 0.100, 1e-5, "smallest eye height");
    check(eye.symbols > 400, "eye symbols " + std::to_string(eye.symbols));
}

void test_worst() {
    std::cerr << "worst of two lanes in both orders\n";
    gorva::EyeFigures a, b;
    a.height = {0.05, 0.04, 0.06};
    a.width = {0.6, 0.7, 0.5};
    a.smallest_height = 0.04;
    a.smallest_width = 0.5;
    b.height = {0.03, 0.05, 0.07};
    b.width = {0.65, 0.4, 0.8};
    b.smallest_height = 0.03;
    b.smallest_width = 0.4;
    for (int order = 0; order < 2; ++order) {
        auto worse = order == 0 ? gorva::worse_eye(a, b) : gorva::worse_eye(b, a);
        std::string name = order == 0 ? " (a, b)" : " (b, a)";
        near(worse.smallest_height, 0.03, 0, "smallest height" + name);
        near(worse.smallest_width, 0.4, 0, "smallest width" + name);
        near(worse.height[0], 0.03, 0, "eye 0 height" + name);
        near(worse.width[2], 0.5, 0, "eye 2 width" + name);
    }

    std::cerr << "bathtub\n";
    auto tub = gorva::bathtub(0.8, 0.01, 0.1, 1e-12);
    near(tub.margin_ui, 0.8 - 0.1 - 2 * 7.0345 * 0.01, 2e-4, "margin at 1e-12");
    auto clean = gorva::bathtub(0.8, 0, 0, 1e-12);
    near(clean.margin_ui, 0.8, 1e-9, "margin with no jitter");
    check(tub.ber[100] < 1e-12 && tub.ber[0] > 0.1, "bathtub low at the centre and high at the edge");
    // the two edges must give the same figure whichever side the deterministic jitter is taken from
    near(tub.ber[100 + 40], tub.ber[100 - 40], 1e-15, "bathtub symmetric");
}

std::string copy_tables(const std::string& source, const std::string& folder) {
    std::string command = "rm -rf '" + folder + "' && mkdir -p '" + folder + "' && cp '" + source + "'/*.txt '" +
                          folder + "'";
    if (std::system(command.c_str()) != 0) throw std::runtime_error("cannot copy the test tables");
    return folder;
}

void replace_line(const std::string& path, int line_number, const std::string& text) {
    std::ifstream in(path);
    std::vector<std::string> lines;
    std::string line;
    while (std::getline(in, line)) lines.push_back(line);
    in.close();
    if (line_number < 0)
        lines.push_back(text);
    else
        lines.at(line_number - 1) = text;
    std::ofstream out(path);
    for (const auto& l : lines) out << l << "\n";
}

void test_tables(const std::string& cases) {
    std::cerr << "tables\n";
    std::string good = cases + "/model_test_tables";
    auto tables = gorva::read_tables(good);
    std::size_t phase_codes = tables.rx_delay.size();
    check(tables.dac.size() == 512 && phase_codes >= 64 && (phase_codes & (phase_codes - 1)) == 0, "the typical test set reads");
    near(tables.rj, std::sqrt(0.3e-12 * 0.3e-12 + 0.4e-12 * 0.4e-12 + 0.5e-12 * 0.5e-12), 1e-18,
         "rj from two random terms in quadrature and two supply terms added first");
    near(tables.dj, 1.5e-12, 1e-18, "period jitter");
    near(tables.alternation, -2.0e-12, 1e-18, "duty error, sign kept");
    near(tables.systematic_offset(0.058), -0.004, 1e-12, "systematic offset at the bottom threshold");
    near(tables.systematic_offset(0.175), 0.0005, 1e-12, "systematic offset midway");
    near(tables.trim_step(0.292), 0.0014, 1e-12, "trim step at the top threshold");
    near(tables.trim_step(0.175), 0.0028, 1e-12, "trim step midway");

    std::string scratch = std::string(std::getenv("TMPDIR") ? std::getenv("TMPDIR") : "/tmp") + "/gorva_model_test_" +
                          std::to_string(getpid());
    fails([&] { gorva::read_tables(scratch + "/none"); }, "pulse.txt: cannot open", "a missing folder");

    copy_tables(good, scratch);
    replace_line(scratch + "/pulse.txt", 40, "3.7e-11 0.001 x 0.0 0.0 0.0 0.0 0.0 0.0");
    fails([&] { gorva::read_tables(scratch); }, "pulse.txt:40", "a garbled pulse row");

    copy_tables(good, scratch);
    replace_line(scratch + "/pulse.txt", 2, "time_s msb_fall msb_rise lsb_rise lsb_fall post_rise post_fall xtalk_rise xtalk_fall");
    fails([&] { gorva::read_tables(scratch); }, "expected the header", "swapped rise and fall columns");

    copy_tables(good, scratch);
    replace_line(scratch + "/pulse.txt", 2, "time_s msb lsb post xtalk");
    fails([&] { gorva::read_tables(scratch); }, "expected the header", "a pulse table of the kit-buffer form");

    // a fall that ends above zero would be scaled upside down
    copy_tables(good, scratch);
    {
        std::ifstream in(scratch + "/pulse.txt");
        std::string text, line;
        while (std::getline(in, line)) {
            std::istringstream words(line);
            std::vector<std::string> fields;
            std::string word;
            while (words >> word) fields.push_back(word);
            if (fields.size() == 9 && fields[0][0] != 't' && fields[0][0] != '#') std::swap(fields[1], fields[2]);
            for (std::size_t i = 0; i < fields.size(); ++i) text += (i ? " " : "") + fields[i];
            text += "\n";
        }
        std::ofstream(scratch + "/pulse.txt") << text;
    }
    fails([&] { gorva::read_tables(scratch); }, "must end above zero", "MSB rise and fall data swapped");

    copy_tables(good, scratch);
    replace_line(scratch + "/jitter.txt", 2, "# duty_error_s removed");
    fails([&] { gorva::read_tables(scratch); }, "duty_error_s is missing", "a missing duty error");

    copy_tables(good, scratch);
    replace_line(scratch + "/jitter.txt", 5, "# rj_rx_s removed");
    fails([&] { gorva::read_tables(scratch); }, "rj_rx_s is missing", "a missing random term");

    // the first model's two typed-in figures, alone or beside the measured terms
    copy_tables(good, scratch);
    {
        std::ofstream out(scratch + "/jitter.txt");
        out << "rj_s = 0.5e-12\ndj_s = 2.0e-12\nsupply_rms_v = 0.002\n";
    }
    fails([&] { gorva::read_tables(scratch); }, "rj_s is an assumed figure", "the old assumed jitter");
    copy_tables(good, scratch);
    replace_line(scratch + "/jitter.txt", -1, "dj_s = 2.0e-12");
    fails([&] { gorva::read_tables(scratch); }, "dj_s is an assumed figure", "an assumed figure beside measured ones");

    // the receive path's random term left out, which the table must state
    copy_tables(good, scratch);
    replace_line(scratch + "/jitter.txt", 10, "rx_random_jitter_included = 0");
    fails([&] { gorva::read_tables(scratch); }, "rj_rx_s is given with rx_random_jitter_included = 0",
          "a receive random term the table says is left out");
    replace_line(scratch + "/jitter.txt", 5, "# rj_rx_s left out");
    auto without_rx = gorva::read_tables(scratch);
    near(without_rx.rj, std::sqrt(0.3e-12 * 0.3e-12 + 0.5e-12 * 0.5e-12), 1e-18, "rj with the receive random term left out");
    check(!without_rx.rx_random_included && tables.rx_random_included, "the receive random term flag");
    copy_tables(good, scratch);
    replace_line(scratch + "/jitter.txt", 10, "# rx_random_jitter_included removed");
    fails([&] { gorva::read_tables(scratch); }, "rx_random_jitter_included is missing", "a random table that does not say");
    copy_tables(good, scratch);
    replace_line(scratch + "/jitter.txt", 10, "rx_random_jitter_included = 0.5");
    fails([&] { gorva::read_tables(scratch); }, "rx_random_jitter_included must be 0 or 1", "a garbled flag");

    copy_tables(good, scratch);
    replace_line(scratch + "/jitter.txt", 4, "random_terms = 0");
    fails([&] { gorva::read_tables(scratch); }, "given with random_terms = 0", "random terms that are switched off");

    copy_tables(good, scratch);
    replace_line(scratch + "/jitter.txt", -1, "rj_extra_s = 1e-12");
    fails([&] { gorva::read_tables(scratch); }, "unknown term rj_extra_s", "a term the model would drop");

    // a noiseless comparison carries the deterministic terms only
    copy_tables(good, scratch);
    {
        std::ofstream out(scratch + "/jitter.txt");
        out << "duty_error_s = 3e-12  # measured\nperiod_jitter_s = 0.5e-12\nrandom_terms = 0\n";
    }
    auto nominal = gorva::read_tables(scratch);
    near(nominal.rj, 0, 0, "no random jitter with random_terms = 0");
    near(nominal.alternation, 3e-12, 1e-18, "duty error read with a trailing note");

    // a 128-code interpolator sweep reads without a model change
    copy_tables(good, scratch);
    {
        std::ofstream out(scratch + "/rx_delay.txt");
        out << "code delay_s\n";
        for (int code = 0; code < 128; ++code) out << code << " " << 300e-12 + code * 1.95e-12 << "\n";
    }
    check(gorva::read_tables(scratch).phase_codes() == 128, "128 phase codes from the delay table");
    replace_line(scratch + "/rx_delay.txt", -1, "128 5.5e-10");
    fails([&] { gorva::read_tables(scratch); }, "129 codes", "a code count that is not a power of two");

    copy_tables(good, scratch);
    replace_line(scratch + "/slicer.txt", 2, "threshold_v trim_step_v offset_sigma_v");
    fails([&] { gorva::read_tables(scratch); }, "expected the header", "a slicer table without the systematic offset");

    copy_tables(good, scratch);
    replace_line(scratch + "/levels.txt", 5, "# weight code 2 removed");
    fails([&] { gorva::read_tables(scratch); }, "code 2 of a trim field is missing", "a missing level row");

    copy_tables(good, scratch);
    replace_line(scratch + "/rx_delay.txt", 10, "7 1e-9");
    fails([&] { gorva::read_tables(scratch); }, "rx_delay.txt", "a receive delay that falls");

    copy_tables(good, scratch);
    replace_line(scratch + "/dac.txt", 100, "97 0.097 0.1");
    fails([&] { gorva::read_tables(scratch); }, "dac.txt:100", "a DAC row with three fields");

    std::cerr << "codes file\n";
    gorva::LaneCodes codes;
    codes.post_tap = 5;
    codes.level_trim = 0x9a;
    codes.threshold = {60, 175, 290};
    codes.slicer_trim = {30, 31, 33, 34, 35, 36};
    codes.rx_phase = 47;
    gorva::write_codes_file(scratch + "/codes.sh", codes, "test codes");
    auto back = gorva::read_codes_file(scratch + "/codes.sh", 64);
    check(back.post_tap == 5 && back.level_trim == 0x9a && back.threshold == codes.threshold &&
              back.slicer_trim == codes.slicer_trim && back.rx_phase == 47,
          "codes read back as written");
    replace_line(scratch + "/codes.sh", -1, "rx_phase=64");
    fails([&] { gorva::read_codes_file(scratch + "/codes.sh", 64); }, "rx_phase", "a phase code above 63");
    check(gorva::read_codes_file(scratch + "/codes.sh", 128).rx_phase == 64, "code 64 of 128");
    std::system(("rm -rf '" + scratch + "'").c_str());
}

}  // namespace

int main(int argc, char** argv) {
    if (argc != 2) {
        std::cerr << "usage: test_model CASES_DIR\n";
        return 2;
    }
    try {
        test_superposition();
        test_edges();
        test_slicer();
        test_known_eye();
        test_worst();
        test_tables(argv[1]);
    } catch (const std::exception& error) {
        std::cerr << "test_model: " << error.what() << "\n";
        return 1;
    }
    std::cerr << "test_model: " << failures << " failures\n";
    return failures == 0 ? 0 : 1;
}
