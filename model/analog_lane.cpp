// Analog lane: driver, channel, slicers
#include "analog_lane.hpp"

#include <algorithm>
#include <cmath>

namespace gorva {

namespace {

// an edge's shape, running to 1 at the end of the table
std::vector<double> shape(const std::vector<double>& edge) {
    std::vector<double> result(edge.size());
    for (std::size_t i = 0; i < edge.size(); ++i) result[i] = edge[i] / edge.back();
    return result;
}

// value of a response at a fractional table position, held at its last value past the end
double at(const std::vector<double>& response, std::size_t i, double fraction) {
    if (i + 1 >= response.size()) return response.back();
    return response[i] + fraction * (response[i + 1] - response[i]);
}

}  // namespace

std::vector<double> isolated_pulse(const EdgeResponse& edges, double step) {
    std::size_t delay = static_cast<std::size_t>(std::lround(symbol_period / step));
    std::vector<double> pulse = edges.rise;
    for (std::size_t i = delay; i < pulse.size(); ++i) pulse[i] += edges.fall[i - delay];
    return pulse;
}

double post_slices(int post_tap) {
    int code = std::clamp(post_tap, 0, 12);
    return code <= 8 ? code : 8 + 0.5 * (code - 8);
}

std::shared_ptr<const Responses> ResponseCache::get(int post_tap, int level_trim) {
    int key = post_tap * 256 + level_trim;
    auto found = built_.find(key);
    if (found != built_.end()) return found->second;
    if (built_.size() >= kept) built_.clear();

    // plane steps at this trim code, the main slices' share and the post slices' share
    const auto& edges = tables_.edges;
    auto level = tables_.levels_at(level_trim);
    double msb_dc = level[2] - level[0];
    double lsb_dc = level[1] - level[0];
    double both_excess = level[3] - level[2] - level[1] + level[0];
    double post = post_slices(post_tap);
    double main = (48.0 - post) / 48.0;

    // settled level of every kind; the post legs drive the inverse of their bits
    auto responses = std::make_shared<Responses>();
    auto settled = [&](int msb, int lsb, int msb_post, int lsb_post) {
        return main * (msb * msb_dc + lsb * lsb_dc + msb * lsb * both_excess) +
               post / 48.0 * ((1 - msb_post) * msb_dc + (1 - lsb_post) * lsb_dc);
    };
    for (int kind = 0; kind < 16; ++kind)
        responses->level[kind] = level[0] + settled(kind & 1, kind >> 1 & 1, kind >> 2 & 1, kind >> 3 & 1);

    // Each plane that changes adds its change of level with the shape of its own edge. Level 3's
    // excess over the two planes takes the mean shape of their edges.
    std::array<std::vector<double>, 2> msb = {shape(edges.msb.fall), shape(edges.msb.rise)};
    std::array<std::vector<double>, 2> lsb = {shape(edges.lsb.fall), shape(edges.lsb.rise)};
    std::array<std::vector<double>, 2> post_leg = {shape(edges.post.fall), shape(edges.post.rise)};
    std::size_t n = edges.size();
    for (int before = 0; before < 16; ++before)
        for (int kind = 0; kind < 16; ++kind) {
            auto& edge = responses->edge[before << 4 | kind];
            edge.assign(n, 0.0);
            auto bit = [](int value, int k) { return value >> k & 1; };
            auto add = [&](int k, const std::array<std::vector<double>, 2>& shapes, double change) {
                if (bit(before, k) == bit(kind, k)) return;
                const auto& edge_shape = shapes[bit(kind, k)];
                for (std::size_t i = 0; i < n; ++i) edge[i] += change * edge_shape[i];
            };
            add(0, msb, main * msb_dc * (bit(kind, 0) - bit(before, 0)));
            add(1, lsb, main * lsb_dc * (bit(kind, 1) - bit(before, 1)));
            add(2, post_leg, -post / 48.0 * msb_dc * (bit(kind, 2) - bit(before, 2)));
            add(3, post_leg, -post / 48.0 * lsb_dc * (bit(kind, 3) - bit(before, 3)));
            int both_before = bit(before, 0) & bit(before, 1), both = bit(kind, 0) & bit(kind, 1);
            if (both != both_before) {
                int side = both;
                for (std::size_t i = 0; i < n; ++i)
                    edge[i] += main * both_excess * (both - both_before) * 0.5 * (msb[side][i] + lsb[side][i]);
            }
        }

    // a neighbour's full swing from level 0 to level 3 and back, taken in thirds
    responses->neighbour_rise = edges.xtalk.rise;
    responses->neighbour_fall = edges.xtalk.fall;
    for (std::size_t i = 0; i < n; ++i) {
        responses->neighbour_rise[i] /= 3.0;
        responses->neighbour_fall[i] /= 3.0;
    }
    built_[key] = responses;
    return responses;
}

AnalogLane::AnalogLane(const LinkTables& tables, int lane, std::uint64_t seed, std::shared_ptr<ResponseCache> cache)
    : tables_(tables), cache_(cache ? cache : std::make_shared<ResponseCache>(tables)),
      jitter_draw_(seed * 1000003u + lane * 7919u + 101u) {
    Gaussian offset_draw(seed * 1000003u + lane * 7919u + 17u);
    for (auto& unit : offset_unit_) unit = offset_draw();
    rj_ = tables.rj;
    dj_ = tables.dj;
    alternation_ = tables.alternation;

    // the symbols whose edges are still inside the table
    reach_ = static_cast<int>(std::ceil(tables.edges.size() * tables.edges.step / symbol_period)) + 1;
    if (reach_ + 2 > history) throw TableError("the edge table reaches further than the lane keeps symbols");
    auto pulse = isolated_pulse(tables.edges.msb, tables.edges.step);
    cursor_delay_ = (std::max_element(pulse.begin(), pulse.end()) - pulse.begin()) * tables.edges.step;
    build_responses();
}

void AnalogLane::set_codes(const LaneCodes& codes) {
    bool rebuild = codes.post_tap != codes_.post_tap || codes.level_trim != codes_.level_trim;
    codes_ = codes;
    if (rebuild || !built_) build_responses();
    update_trip_points();
}

void AnalogLane::build_responses() {
    responses_ = cache_->get(std::clamp(codes_.post_tap, 0, 12), codes_.level_trim & 0xff);
    update_trip_points();
    built_ = true;
}

void AnalogLane::update_trip_points() {
    for (int s = 0; s < 6; ++s) {
        double threshold = threshold_volts(s / 2);
        trip_[s] = threshold + tables_.systematic_offset(threshold) + offset(s) +
                   (codes_.slicer_trim[s] - 32) * tables_.trim_step(threshold);
    }
}

std::array<double, 4> AnalogLane::dc_levels() const {
    auto level = tables_.levels_at(codes_.level_trim);
    double post = post_slices(codes_.post_tap);
    double main = (48.0 - post) / 48.0;
    std::array<double, 4> result{};
    for (int l = 0; l < 4; ++l) {
        int msb = l >> 1, lsb = l & 1;
        double drive = (level[2] - level[0]) * msb + (level[1] - level[0]) * lsb +
                       (level[3] - level[2] - level[1] + level[0]) * msb * lsb;
        double post_drive = (level[2] - level[0]) * (1 - msb) + (level[1] - level[0]) * (1 - lsb);
        result[l] = level[0] + main * drive + post / 48.0 * post_drive;
    }
    return result;
}

void AnalogLane::launch(std::int64_t index, Symbol symbol) {
    symbols_[index & (history - 1)] = symbol;
    newest_ = std::max(newest_, index);
}

void AnalogLane::launch_bits(std::int64_t index, int msb, int lsb, int msb_post, int lsb_post) {
    Symbol symbol;
    symbol.msb = msb;
    symbol.lsb = lsb;
    symbol.msb_post = msb_post;
    symbol.lsb_post = lsb_post;
    launch(index, symbol);
}

// A symbol not launched yet repeats the newest one, and every symbol before the first is level 0
// with level-0 neighbours.
const Symbol& AnalogLane::symbol_at(std::int64_t index) const {
    static const Symbol quiet;
    if (newest_ < 0 || index < 0) return quiet;
    return symbols_[std::min(index, newest_) & (history - 1)];
}

double AnalogLane::input_at(double time) const { return input_at(time, 0.0); }

// The input is the level of the last symbol whose edges have settled, plus the edges of every
// later symbol from the kind before it, plus each neighbour's level steps.
double AnalogLane::input_at(double time, double extra) const {
    const double step = tables_.edges.step;
    const Responses& r = *responses_;
    std::int64_t newest = static_cast<std::int64_t>(std::floor(time / symbol_period));
    std::int64_t oldest = newest - reach_;

    double sum = extra + r.level[symbol_kind(symbol_at(oldest))];
    for (std::int64_t m = oldest + 1; m <= newest; ++m) {
        double position = (time - m * symbol_period) / step;
        std::size_t i = static_cast<std::size_t>(position);
        double fraction = position - i;
        const Symbol& before = symbol_at(m - 1);
        const Symbol& symbol = symbol_at(m);
        int kind_before = symbol_kind(before), kind = symbol_kind(symbol);
        if (kind != kind_before) sum += at(r.step_from(kind_before, kind), i, fraction);
        for (int change : {symbol.neighbour_a - before.neighbour_a, symbol.neighbour_b - before.neighbour_b}) {
            if (change > 0) sum += change * at(r.neighbour_rise, i, fraction);
            if (change < 0) sum -= change * at(r.neighbour_fall, i, fraction);
        }
    }
    return sum;
}

double AnalogLane::threshold_volts(int k) const { return tables_.dac_volts(codes_.threshold[k]); }

double AnalogLane::offset(int slicer) const {
    if (offset_override_[slicer]) return *offset_override_[slicer];
    return offset_unit_[slicer] * tables_.offset_sigma(threshold_volts(slicer / 2));
}

double AnalogLane::trip_point(int slicer) const { return trip_[slicer]; }

int AnalogLane::decide(double time, bool odd) {
    // the calibration steps tie every input to its reference, so skip the sum
    int parity_mask = odd ? 0x2a : 0x15;
    double input = (codes_.slicer_cal & parity_mask) == parity_mask ? 0.0 : input_at(time);
    int bits = 0;
    for (int k = 0; k < 3; ++k) {
        int slicer = 2 * k + (odd ? 1 : 0);
        double in = (codes_.slicer_cal >> slicer) & 1 ? threshold_volts(k) : input;
        if (in > trip_[slicer]) bits |= 1 << k;
    }
    return bits;
}

double AnalogLane::sample_time(double first_time, int j) {
    // Odd symbols are taken on the falling edge, so they move with the slicer clock's duty error.
    double time = first_time + j * symbol_period + ((j & 1) ? alternation_ : 0.0);

    // period jitter as two Diracs, random jitter as a Gaussian
    if (dj_ > 0) time += jitter_draw_() > 0 ? 0.5 * dj_ : -0.5 * dj_;
    if (rj_ > 0) time += rj_ * jitter_draw_();
    return time;
}

int AnalogLane::sent_level(std::int64_t index) const {
    if (index < 0 || index > newest_ || index <= newest_ - history) return -1;
    const Symbol& symbol = symbols_[index & (history - 1)];
    return 2 * symbol.msb + symbol.lsb;
}

}  // namespace gorva
