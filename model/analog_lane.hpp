// Analog lane: driver, channel, slicers
#pragma once

#include "random.hpp"
#include "tables.hpp"

#include <array>
#include <cstdint>
#include <map>
#include <memory>
#include <optional>
#include <vector>

namespace gorva {

constexpr double symbol_period = 125e-12;

struct LaneCodes {
    int post_tap = 0;
    int level_trim = 0x88;
    std::array<int, 3> threshold{};
    std::array<int, 6> slicer_trim{32, 32, 32, 32, 32, 32};
    int slicer_cal = 0;
    int rx_phase = 0;
    int rx_duty = 8;
};

// One symbol as the driver sends it: the main legs' bits and the post legs' bits (the plane one
// slot later, before the driver inverts it), with the two neighbours' levels beside it
struct Symbol {
    std::uint8_t msb = 0, lsb = 0, msb_post = 0, lsb_post = 0;
    std::uint8_t neighbour_a = 0, neighbour_b = 0;
};

// Post weight in slices: whole slices up to code 8, half slices above
double post_slices(int post_tap);

// Response of an isolated one on a plane, its rise plus its fall one UI later
std::vector<double> isolated_pulse(const EdgeResponse& edges, double step);

// Kind of a symbol: bit 0 msb, bit 1 lsb, bit 2 msb_post, bit 3 lsb_post
inline int symbol_kind(const Symbol& symbol) {
    return symbol.msb | symbol.lsb << 1 | symbol.msb_post << 2 | symbol.lsb_post << 3;
}

// Slicer-input responses at the table step for one post-tap and level-trim code. A symbol adds the
// edges from the kind before it to its own, and the kind ahead of the table's reach gives its level.
struct Responses {
    std::array<double, 16> level{};
    std::array<std::vector<double>, 256> edge;
    std::vector<double> neighbour_rise, neighbour_fall;

    const std::vector<double>& step_from(int before, int kind) const { return edge[before << 4 | kind]; }
};

// Responses by post-tap and level-trim code, shared by lanes with the same codes
class ResponseCache {
public:
    explicit ResponseCache(const LinkTables& tables) : tables_(tables) {}
    std::shared_ptr<const Responses> get(int post_tap, int level_trim);

private:
    const LinkTables& tables_;
    std::map<int, std::shared_ptr<const Responses>> built_;
    static constexpr std::size_t kept = 32;
};

class AnalogLane {
public:
    AnalogLane(const LinkTables& tables, int lane, std::uint64_t seed,
               std::shared_ptr<ResponseCache> cache = nullptr);

    void set_codes(const LaneCodes& codes);
    const LaneCodes& codes() const { return codes_; }

    // symbol m launches at m * symbol_period
    void launch(std::int64_t index, Symbol symbol);
    void launch_bits(std::int64_t index, int msb, int lsb, int msb_post, int lsb_post);

    double input_at(double time) const;
    double input_at(double time, double extra_isi) const;

    // decisions of the three thresholds at one sample, even or odd slicers
    int decide(double time, bool odd);
    // sample j of an rck0 group, the first on the even slicers
    double sample_time(double first_time, int j);
    int sent_level(std::int64_t index) const;

    // slicer trip point and its parts, the random offset apart from the systematic one
    double threshold_volts(int k) const;
    double offset(int slicer) const;
    double trip_point(int slicer) const;
    void set_offset(int slicer, double volts) {
        offset_override_[slicer] = volts;
        update_trip_points();
    }
    void set_jitter(double rj, double dj, double alternation) {
        rj_ = rj;
        dj_ = dj;
        alternation_ = alternation;
    }

    // steady levels of the driver at the present codes
    std::array<double, 4> dc_levels() const;
    double cursor_delay() const { return cursor_delay_; }

private:
    void build_responses();
    void update_trip_points();

    const LinkTables& tables_;
    LaneCodes codes_;
    bool built_ = false;

    std::shared_ptr<ResponseCache> cache_;
    std::shared_ptr<const Responses> responses_;
    double cursor_delay_ = 0;
    std::array<double, 6> trip_{};

    // symbols held from the newest back, longer than the table's reach
    static constexpr int history = 64;
    std::array<Symbol, history> symbols_{};
    std::int64_t newest_ = -1;
    int reach_ = 0;
    const Symbol& symbol_at(std::int64_t index) const;

    std::array<double, 6> offset_unit_{};
    std::array<std::optional<double>, 6> offset_override_{};
    Gaussian jitter_draw_;
    double rj_ = 0, dj_ = 0, alternation_ = 0;
};

}  // namespace gorva
