// Sixteen lanes around the Verilated logic
#include "link.hpp"

#include "Vgorva_logic.h"
#include "verilated.h"

#include <algorithm>
#include <limits>
#include <cmath>
#include <stdexcept>

namespace gorva {

namespace {

// Launch of slot 0 after the clock rise that set its nibble: the mux takes the nibble on ck180
// and opens slot 0 a quarter period later.
constexpr double launch_delay_ps = 375.0;
constexpr double period_ps = 500.0;
constexpr double ui_ps = 125.0;

std::uint32_t field(std::uint64_t value, int low, int width) {
    return static_cast<std::uint32_t>((value >> low) & ((1ull << width) - 1));
}

template <std::size_t words>
std::uint32_t field(const VlWide<words>& value, int low, int width) {
    std::size_t index = low / 32;
    std::uint64_t joined = value[index];
    if (index + 1 < words) joined |= static_cast<std::uint64_t>(value[index + 1]) << 32;
    return static_cast<std::uint32_t>((joined >> (low % 32)) & ((1ull << width) - 1));
}

template <std::size_t words>
void set_field(VlWide<words>& value, int low, int width, std::uint32_t bits) {
    std::size_t index = low / 32;
    int shift = low % 32;
    std::uint64_t mask = ((1ull << width) - 1) << shift;
    std::uint64_t joined = value[index];
    if (index + 1 < words) joined |= static_cast<std::uint64_t>(value[index + 1]) << 32;
    joined = (joined & ~mask) | ((static_cast<std::uint64_t>(bits) << shift) & mask);
    value[index] = static_cast<std::uint32_t>(joined);
    if (index + 1 < words) value[index + 1] = static_cast<std::uint32_t>(joined >> 32);
}

// Receive clock edges are evaluated on a 10 ps grid, so that lanes whose skews differ by a few
// picoseconds share one evaluation of the logic. Samples still use each edge's exact time.
constexpr double event_grid_ps = 10.0;

struct Event {
    double time;
    double exact;
    int lane;
    bool rise;
};

}  // namespace

struct Link::Logic {
    VerilatedContext context;
    Vgorva_logic top;
    Logic() : top(&context, "gorva") {}
};

Link::Link(const LinkTables& tables, std::uint64_t seed) : tables_(tables), logic_(new Logic) {
    // The interpolator's code count comes from its sweep, and it must match the logic's rx_phase.
    const int logic_codes = 1 << reg::phase_code_bits;
    if (tables.phase_codes() != logic_codes)
        throw TableError("rx_delay.txt has " + std::to_string(tables.phase_codes()) + " phase codes, but the logic's rx_phase has " +
                         std::to_string(reg::phase_code_bits) + " bits (" + std::to_string(logic_codes) + " codes)");

    auto cache = std::make_shared<ResponseCache>(tables);
    for (int n = 0; n < lane_count; ++n) {
        lanes_.emplace_back(new AnalogLane(tables, n, seed, cache));
        for (int k = 0; k < 2; ++k)
            neighbours_.emplace_back(15, 1 + (seed * 977u + n * 386u + k * 71u) % 32767u);
    }

    // rising crossing of the forwarded 1010 clock, folded onto one 4 GHz period
    const auto& edges = tables.edges;
    int period = static_cast<int>(std::lround(2 * symbol_period / edges.step));
    auto msb = isolated_pulse(edges.msb, edges.step);
    auto lsb = isolated_pulse(edges.lsb, edges.step);
    std::vector<double> folded(period, 0.0);
    for (std::size_t i = 0; i < msb.size(); ++i) folded[i % period] += msb[i] + lsb[i];
    double middle = 0.5 * (*std::max_element(folded.begin(), folded.end()) +
                           *std::min_element(folded.begin(), folded.end()));
    for (int i = 0; i < period; ++i) {
        double before = folded[(i + period - 1) % period];
        if (before < middle && folded[i] >= middle) {
            double fraction = (middle - before) / (folded[i] - before);
            forwarded_crossing_ = (i - 1 + fraction) * edges.step;
            break;
        }
    }
    reset();
}

Link::~Link() = default;

double Link::sampling_offset(int n, int code) const {
    return forwarded_crossing_ + tables_.delay(code) + tables_.skew[n] + drift_[n] * 1e-12;
}

void Link::settle_inputs() { logic_->top.eval(); }

void Link::reset() {
    auto& top = logic_->top;
    top.rst_n = 0;
    top.ck_2g = 0;
    top.rck0 = 0;
    top.s_apb_psel = 0;
    top.s_apb_penable = 0;
    top.s_apb_pwrite = 0;
    top.s_apb_paddr = 0;
    top.s_apb_pwdata = 0;
    for (int n = 0; n < lane_count; ++n) set_field(top.rx_bits, 12 * n, 12, 0);
    top.eval();

    // place each lane's first receive clock rise from its sampling phase at the reset code
    double now = cycle_ * period_ps;
    rx_phase_ = top.rx_phase;
    for (int n = 0; n < lane_count; ++n) {
        double rise = launch_delay_ps + sampling_offset(n, rx_phase_) * 1e12 + ui_ps;
        rise = std::fmod(rise, period_ps);
        next_edge_[n] = now + 2 * period_ps + rise;
        next_is_rise_[n] = true;
        last_rise_[n] = next_edge_[n] - period_ps;
        pending_shift_[n] = 0;
    }
    run_cycles(16);
    top.rst_n = 1;
    top.eval();
    run_cycles(16);
}

void Link::run_cycles(std::int64_t cycles) {
    for (std::int64_t c = 0; c < cycles; ++c) cycle_once();
}

void Link::cycle_once() {
    auto& top = logic_->top;
    double start = cycle_ * period_ps;
    double end = start + period_ps;

    // collect the edges of this clock period
    Event events[2 + 4 * lane_count];
    int count = 0;
    events[count++] = {start, start, -1, true};
    events[count++] = {start + 0.5 * period_ps, start + 0.5 * period_ps, -1, false};
    for (int n = 0; n < lane_count; ++n) {
        while (next_edge_[n] < end) {
            double grid = event_grid_ps * std::round(next_edge_[n] / event_grid_ps);
            events[count++] = {grid, next_edge_[n], n, next_is_rise_[n]};
            if (next_is_rise_[n]) {
                last_rise_[n] = next_edge_[n];
                next_edge_[n] += 0.5 * period_ps;
            } else {
                // a phase step moves the next rise; a period is never cut below 300 ps
                double shift = std::max(pending_shift_[n], -200.0);
                pending_shift_[n] = 0;
                next_edge_[n] = last_rise_[n] + period_ps + shift;
            }
            next_is_rise_[n] = !next_is_rise_[n];
        }
    }
    std::sort(events, events + count, [](const Event& a, const Event& b) {
        return a.time < b.time || (a.time == b.time && a.lane < b.lane);
    });

    // apply each instant's edges, evaluate, then act on them
    word_rose_ = false;
    for (int i = 0; i < count;) {
        int j = i;
        bool clock_rise = false;
        bool word_before = top.word_clk;
        if (events[i].lane < 0 && events[i].rise) {
            ready_before_ = top.s_apb_pready;
            data_before_ = top.s_apb_prdata;
            error_before_ = top.s_apb_pslverr;
        }
        while (j < count && events[j].time == events[i].time) {
            const Event& e = events[j];
            if (e.lane < 0) {
                top.ck_2g = e.rise;
                clock_rise = clock_rise || e.rise;
            } else if (e.rise) {
                top.rck0 |= static_cast<std::uint16_t>(1u << e.lane);
            } else {
                top.rck0 &= static_cast<std::uint16_t>(~(1u << e.lane));
            }
            ++j;
        }
        top.eval();
        if (clock_rise && !word_before && top.word_clk) {
            word_rose_ = true;
            ++word_clock_edges_;
        }
        for (int e = i; e < j; ++e)
            if (events[e].lane >= 0 && !events[e].rise) lane_fall(events[e].lane, events[e].exact - 0.5 * period_ps);
        if (clock_rise) {
            read_codes();

            // launch this period's four symbols on every lane
            for (int n = 0; n < lane_count; ++n) {
                std::uint32_t msb = field(top.msb_nibble, 4 * n, 4);
                std::uint32_t lsb = field(top.lsb_nibble, 4 * n, 4);
                std::uint32_t msb_post = field(top.msb_post_nibble, 4 * n, 4);
                std::uint32_t lsb_post = field(top.lsb_post_nibble, 4 * n, 4);
                for (int slot = 0; slot < 4; ++slot) {
                    Symbol symbol;
                    symbol.msb = (msb >> slot) & 1;
                    symbol.lsb = (lsb >> slot) & 1;
                    symbol.msb_post = (msb_post >> slot) & 1;
                    symbol.lsb_post = (lsb_post >> slot) & 1;
                    symbol.neighbour_a = neighbours_[2 * n].next_symbol();
                    symbol.neighbour_b = neighbours_[2 * n + 1].next_symbol();
                    lanes_[n]->launch(4 * cycle_ + slot, symbol);
                    if (counting_) ++sent_levels_[n][2 * symbol.msb + symbol.lsb];
                    if (record_left_ > 0) recorded_[n].push_back(symbol);
                }
            }
            if (record_left_ > 0) record_left_ = record_left_ > 4 ? record_left_ - 4 : 0;
        }
        i = j;
    }
    ++cycle_;
}

void Link::read_codes() {
    auto& top = logic_->top;

    // a phase code change moves every lane's clock by the nearest equivalent step
    int phase = top.rx_phase;
    if (phase != rx_phase_) {
        double step = (tables_.delay(phase) - tables_.delay(rx_phase_)) * 1e12;
        step -= 250.0 * std::round(step / 250.0);
        for (int n = 0; n < lane_count; ++n) pending_shift_[n] += step;
        rx_phase_ = phase;
    }

    for (int n = 0; n < lane_count; ++n) {
        LaneCodes codes;
        codes.post_tap = field(top.post_tap, 4 * n, 4);
        codes.level_trim = field(top.level_trim, 8 * n, 8);
        for (int k = 0; k < 3; ++k) codes.threshold[k] = field(top.threshold, 27 * n + 9 * k, 9);
        for (int s = 0; s < 6; ++s) codes.slicer_trim[s] = field(top.slicer_trim, 36 * n + 6 * s, 6);
        codes.slicer_cal = field(top.slicer_cal, 6 * n, 6);
        codes.rx_duty = field(top.rx_duty, 4 * n, 4);
        codes.rx_phase = phase;
        const LaneCodes& old = lanes_[n]->codes();
        if (codes.post_tap != old.post_tap || codes.level_trim != old.level_trim ||
            codes.threshold != old.threshold || codes.slicer_trim != old.slicer_trim ||
            codes.slicer_cal != old.slicer_cal || codes.rx_phase != old.rx_phase || codes.rx_duty != old.rx_duty)
            lanes_[n]->set_codes(codes);
    }
}

void Link::lane_fall(int n, double rise) {
    // the group taken at the next rise holds the samples from 625 to 250 ps before it
    AnalogLane& lane = *lanes_[n];
    double first = (rise - ui_ps - launch_delay_ps) * 1e-12;
    double cursor = lane.cursor_delay();
    int packed = 0;
    for (int j = 0; j < 4; ++j) {
        double time = lane.sample_time(first, j);
        int bits = lane.decide(time, j & 1);
        for (int k = 0; k < 3; ++k)
            if ((bits >> k) & 1) packed |= 1 << (4 * k + j);
        if (counting_) {
            int expected = lane.sent_level(std::llround((time - cursor) / symbol_period));
            if (expected >= 0) {
                ++symbols_checked_[n];
                if (ones(bits) != expected) ++symbol_errors_[n];
                if (tracking_levels_) {
                    double input = lane.input_at(time);
                    level_low_[n][expected] = std::min(level_low_[n][expected], input);
                    level_high_[n][expected] = std::max(level_high_[n][expected], input);
                }
            }
        }
    }
    set_field(logic_->top.rx_bits, 12 * n, 12, packed);
}

void Link::shift_sampling(int n, double seconds) {
    pending_shift_[n] += seconds * 1e12;
    drift_[n] += seconds * 1e12;
}

void Link::clear_symbol_counts() {
    symbol_errors_.fill(0);
    symbols_checked_.fill(0);
    for (auto& levels : sent_levels_) levels.fill(0);
    counting_ = true;
}

void Link::track_levels(bool on) {
    tracking_levels_ = on;
    if (!on) return;
    for (auto& low : level_low_) low.fill(std::numeric_limits<double>::infinity());
    for (auto& high : level_high_) high.fill(-std::numeric_limits<double>::infinity());
}

std::array<double, 3> Link::eye_centres(int n) const {
    std::array<double, 3> centre{};
    for (int k = 0; k < 3; ++k) centre[k] = 0.5 * (level_high_[n][k] + level_low_[n][k + 1]);
    return centre;
}

void Link::record_symbols(std::size_t count) {
    for (auto& symbols : recorded_) symbols.clear();
    record_left_ = count;
}

void Link::next_word() {
    for (int c = 0; c < 8; ++c) {
        cycle_once();
        if (word_rose_) return;
    }
    throw std::runtime_error("word_clk does not run");
}

std::uint32_t Link::access(std::uint32_t address, bool write, std::uint32_t data) {
    auto& top = logic_->top;

    // setup phase, then access phase until PREADY
    next_word();
    top.s_apb_psel = 1;
    top.s_apb_penable = 0;
    top.s_apb_pwrite = write;
    top.s_apb_paddr = address;
    if (write) top.s_apb_pwdata = data;
    settle_inputs();
    next_word();
    top.s_apb_penable = 1;
    settle_inputs();
    for (int w = 0; w < 32; ++w) {
        next_word();
        if (ready_before_) {
            std::uint32_t value = data_before_;
            bool error = error_before_;
            top.s_apb_psel = 0;
            top.s_apb_penable = 0;
            top.s_apb_pwrite = 0;
            settle_inputs();
            if (error) throw std::runtime_error(write ? "APB write of a bad address" : "APB read of a bad address");
            return value;
        }
    }
    throw std::runtime_error(write ? "APB write never completes" : "APB read never completes");
}

std::uint32_t Link::read(std::uint32_t address) { return access(address, false, 0); }

void Link::write(std::uint32_t address, std::uint32_t data) {
    access(address, true, data);
    if (address == reg::ctrl) mode_ = data & 3;
}

TrainingResult Link::train(std::uint32_t mode, std::int64_t limit_words) {
    // a change of mode starts a training, the start bit restarts one in the same mode
    std::uint32_t value = mode == mode_ ? (mode | reg::ctrl_start) : mode;
    write(reg::ctrl, value);
    return wait_training(limit_words);
}

TrainingResult Link::wait_training(std::int64_t limit_words) {
    const std::int64_t poll = 256;
    std::int64_t waited = 0;
    bool seen_busy = false;
    while (waited < limit_words) {
        run_words(poll);
        waited += poll + 4;
        std::uint32_t status = read(reg::status);
        if (status & reg::status_busy) {
            seen_busy = true;
            continue;
        }
        if ((status & reg::status_done) || (seen_busy && !(status & reg::status_busy))) break;
        if (waited > 4 * poll) break;
    }
    TrainingResult result = summary();
    result.words = waited;
    return result;
}

TrainingResult Link::summary() {
    TrainingResult result;
    result.status = read(reg::status);
    result.finished = (result.status & reg::status_done) && !(result.status & reg::status_busy);
    result.timeout_flags = read(reg::timeout_flags);
    result.lane_flags = read(reg::lane_flags);
    result.prbs_lock = read(reg::prbs_lock);
    for (int n = 0; n < lane_count; ++n) {
        bool flagged = ((result.lane_flags >> n) & 1) || ((result.lane_flags >> (16 + n)) & 1);
        if (result.finished && !flagged && ((result.prbs_lock >> n) & 1)) ++result.trained_lanes;
    }
    return result;
}

}  // namespace gorva
