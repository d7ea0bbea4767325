// Analog lane: driver, channel, slicers
#include "analog_lane.hpp"

#include <algorithm>
#include <cmath>

namespace gorva {

namespace {

double mean_per_symbol(const std::vector<double>& pulse, double step) {
    double sum = 0;
    for (double value : pulse) sum += value;
    return sum * step / symbol_period;
}

}  // namespace

double post_slices(int post_tap) {
    int code = std::clamp(post_tap, 0, 12);
    return code <= 8 ? code : 8 + 0.5 * (code - 8);
}

std::shared_ptr<const Responses> ResponseCache::get(int post_tap, int level_trim) {
    int key = post_tap * 256 + level_trim;
    auto found = built_.find(key);
    if (found != built_.end()) return found->second;

    const auto& pulse = tables_.pulse;
    auto level = tables_.levels_at(level_trim);
    double msb_dc = level[2] - level[0];
    double lsb_dc = level[1] - level[0];
    double both_excess = level[3] - level[2] - level[1] + level[0];

    // scale the pulse shapes to the static levels of this trim code
    double msb_sum = mean_per_symbol(pulse.msb, pulse.step);
    double lsb_sum = mean_per_symbol(pulse.lsb, pulse.step);
    double post_sum = mean_per_symbol(pulse.post, pulse.step);
    double post = post_slices(post_tap);
    double main = (48.0 - post) / 48.0;

    auto responses = std::make_shared<Responses>();
    std::size_t n = pulse.msb.size();
    for (auto& symbol : responses->symbol) symbol.assign(n, 0.0);
    responses->neighbour.assign(n, 0.0);
    for (std::size_t i = 0; i < n; ++i) {
        double msb_shape = pulse.msb[i] / msb_sum;
        double lsb_shape = pulse.lsb[i] / lsb_sum;
        double post_shape = pulse.post[i] / post_sum;
        for (int kind = 0; kind < 16; ++kind) {
            int msb = kind & 1, lsb = (kind >> 1) & 1, msb_post = (kind >> 2) & 1, lsb_post = (kind >> 3) & 1;

            // post legs drive the inverse of the previous symbol's bits
            responses->symbol[kind][i] = main * (msb * msb_dc * msb_shape + lsb * lsb_dc * lsb_shape +
                                                 msb * lsb * both_excess * 0.5 * (msb_shape + lsb_shape)) +
                                         post / 48.0 * post_shape * ((1 - msb_post) * msb_dc + (1 - lsb_post) * lsb_dc);
        }
        responses->neighbour[i] = pulse.xtalk[i] / 3.0;
    }
    responses->baseline = level[0];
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
    double stride = symbol_period / tables.pulse.step;
    if (std::fabs(stride - std::round(stride)) < 1e-6) stride_ = static_cast<int>(std::round(stride));
    const auto& msb = tables.pulse.msb;
    cursor_delay_ = (std::max_element(msb.begin(), msb.end()) - msb.begin()) * tables.pulse.step;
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
    kind_[index & (history - 1)] = symbol.msb | symbol.lsb << 1 | symbol.msb_post << 2 | symbol.lsb_post << 3;
    neighbour_sum_[index & (history - 1)] = symbol.neighbour_a + symbol.neighbour_b;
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

double AnalogLane::input_at(double time) const { return input_at(time, 0.0); }

double AnalogLane::input_at(double time, double extra) const {
    const double step = tables_.pulse.step;
    const Responses& r = *responses_;
    const std::int64_t n = static_cast<std::int64_t>(r.neighbour.size());
    const double stride = symbol_period / step;
    std::int64_t newest = static_cast<std::int64_t>(std::floor(time / symbol_period));

    // a whole number of table steps per UI puts every symbol at the same fraction of a step
    if (stride_ > 0) {
        double start = (time - newest * symbol_period) / step;
        std::int64_t i = static_cast<std::int64_t>(start);
        double fraction = start - i;
        double own_low = 0, own_high = 0, neighbour_low = 0, neighbour_high = 0;
        const double* neighbour = r.neighbour.data();
        for (std::int64_t m = newest; m >= 0 && i + 1 < n; --m, i += stride_) {
            if (m > newest_) continue;
            int slot = static_cast<int>(m & (history - 1));
            const double* own = r.symbol[kind_[slot]].data();
            own_low += own[i];
            own_high += own[i + 1];
            double weight = neighbour_sum_[slot];
            neighbour_low += weight * neighbour[i];
            neighbour_high += weight * neighbour[i + 1];
        }
        double sum = extra + own_low + fraction * (own_high - own_low);
        sum += neighbour_low + fraction * (neighbour_high - neighbour_low);
        return r.baseline + sum;
    }

    // sum every symbol whose response reaches this time, newest first
    double sum = extra;
    double position = (time - newest * symbol_period) / step;
    for (std::int64_t m = newest; m >= 0; --m, position += stride) {
        std::int64_t i = static_cast<std::int64_t>(position);
        if (i + 1 >= n) break;
        if (position < 0) continue;
        Symbol symbol;
        if (m <= newest_ && m > newest_ - history) symbol = symbols_[m & (history - 1)];
        double fraction = position - i;
        const double* own = r.symbol[symbol.msb | symbol.lsb << 1 | symbol.msb_post << 2 | symbol.lsb_post << 3].data();
        sum += own[i] + fraction * (own[i + 1] - own[i]);
        int neighbours = symbol.neighbour_a + symbol.neighbour_b;
        if (neighbours) sum += neighbours * (r.neighbour[i] + fraction * (r.neighbour[i + 1] - r.neighbour[i]));
    }
    return r.baseline + sum;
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
