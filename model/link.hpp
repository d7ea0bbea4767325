// Sixteen lanes around the Verilated logic
#pragma once

#include "analog_lane.hpp"
#include "lane_common.hpp"
#include "tables.hpp"
#include "gorva_regs.h"

#include <array>
#include <cstddef>
#include <cstdint>
#include <memory>
#include <vector>

namespace gorva {

constexpr int lane_count = 16;

// register addresses and fields from the generated register header
namespace reg {
constexpr std::uint32_t ctrl = offsetof(gorva_regs_t, ctrl);
constexpr std::uint32_t status = offsetof(gorva_regs_t, status);
constexpr std::uint32_t timeout_flags = offsetof(gorva_regs_t, timeout_flags);
constexpr std::uint32_t lane_enable = offsetof(gorva_regs_t, lane_enable);
constexpr std::uint32_t phase_ctrl = offsetof(gorva_regs_t, phase_ctrl);
constexpr std::uint32_t phase_status = offsetof(gorva_regs_t, phase_status);
constexpr std::uint32_t lane_flags = offsetof(gorva_regs_t, lane_flags);
constexpr std::uint32_t prbs_lock = offsetof(gorva_regs_t, prbs_lock);
constexpr std::uint32_t timeout_step1 = offsetof(gorva_regs_t, timeout_step1);
constexpr std::uint32_t lane_tx = offsetof(gorva_regs__lane__stride40_t, tx);
constexpr std::uint32_t lane_status = offsetof(gorva_regs__lane__stride40_t, status);
constexpr std::uint32_t lane_level_trim = offsetof(gorva_regs__lane__stride40_t, level_trim);
constexpr std::uint32_t lane_level_low = offsetof(gorva_regs__lane__stride40_t, level_low);
constexpr std::uint32_t lane_level_high = offsetof(gorva_regs__lane__stride40_t, level_high);
constexpr std::uint32_t lane_prbs = offsetof(gorva_regs__lane__stride40_t, prbs);
constexpr int phase_code_bits = GORVA_REGS__PHASE_STATUS__CODE_bw;
constexpr std::uint32_t lane(int n, std::uint32_t offset) {
    return offsetof(gorva_regs_t, lane) + n * sizeof(gorva_regs__lane__stride40_t) + offset;
}

constexpr std::uint32_t mode_idle = 0, mode_pam4 = 1, mode_nrz = 2;
constexpr std::uint32_t ctrl_start = GORVA_REGS__CTRL__START_bm;
constexpr std::uint32_t ctrl_phase_retrain = GORVA_REGS__CTRL__PHASE_RETRAIN_bm;
constexpr std::uint32_t ctrl_clear_errors = GORVA_REGS__CTRL__CLEAR_ERRORS_bm;
constexpr std::uint32_t status_busy = GORVA_REGS__STATUS__BUSY_bm;
constexpr std::uint32_t status_done = GORVA_REGS__STATUS__DONE_bm;
constexpr std::uint32_t status_phase_found = GORVA_REGS__STATUS__PHASE_FOUND_bm;
constexpr std::uint32_t status_cal_fail = GORVA_REGS__STATUS__ANY_CAL_FAIL_bm;
constexpr std::uint32_t status_level_fail = GORVA_REGS__STATUS__ANY_LEVEL_FAIL_bm;
constexpr std::uint32_t status_timeout = GORVA_REGS__STATUS__ANY_TIMEOUT_bm;
}  // namespace reg

struct TrainingResult {
    bool finished = false;
    std::uint32_t status = 0;
    std::uint32_t timeout_flags = 0;
    std::uint32_t lane_flags = 0;
    std::uint32_t prbs_lock = 0;
    std::int64_t words = 0;
    int trained_lanes = 0;
};

class Link {
public:
    Link(const LinkTables& tables, std::uint64_t seed);
    ~Link();
    Link(const Link&) = delete;
    Link& operator=(const Link&) = delete;

    void reset();
    void run_cycles(std::int64_t cycles);
    void run_words(std::int64_t words) { run_cycles(4 * words); }

    std::uint32_t read(std::uint32_t address);
    void write(std::uint32_t address, std::uint32_t data);

    // start a training by a mode write and wait for it, polling the status every poll words
    TrainingResult train(std::uint32_t mode, std::int64_t limit_words);
    TrainingResult wait_training(std::int64_t limit_words);
    TrainingResult summary();

    AnalogLane& lane(int n) { return *lanes_[n]; }
    const LaneCodes& codes(int n) const { return lanes_[n]->codes(); }
    int rx_phase() const { return rx_phase_; }
    std::int64_t cycle() const { return cycle_; }

    // drift of a lane's sampling clock, as between cold and hot
    void shift_sampling(int n, double seconds);

    // symbol error count of the model, against the symbol under each sample
    void clear_symbol_counts();
    std::int64_t symbol_errors(int n) const { return symbol_errors_[n]; }
    std::int64_t symbols_checked(int n) const { return symbols_checked_[n]; }
    std::array<std::int64_t, 4> sent_levels(int n) const { return sent_levels_[n]; }
    int word_clock_edges() const { return word_clock_edges_; }

    // lowest and highest slicer input of each sent level over the counted symbols, cleared when
    // tracking starts and kept when it stops
    void track_levels(bool on);
    std::array<double, 3> eye_centres(int n) const;

    // keep the next count symbols of each lane as sent, for the eye
    void record_symbols(std::size_t count);
    const std::vector<Symbol>& recorded(int n) const { return recorded_[n]; }

    // sampling time of the even slicers after a given receive phase code, within a 4 GHz period
    double sampling_offset(int n, int code) const;
    double forwarded_crossing() const { return forwarded_crossing_; }

private:
    struct Logic;
    void cycle_once();
    void next_word();
    std::uint32_t access(std::uint32_t address, bool write, std::uint32_t data);
    void read_codes();
    void lane_fall(int n, double rise);
    void settle_inputs();

    const LinkTables& tables_;
    std::unique_ptr<Logic> logic_;
    std::vector<std::unique_ptr<AnalogLane>> lanes_;
    std::vector<lane::Prbs> neighbours_;
    std::int64_t cycle_ = 0;
    int rx_phase_ = 0;
    double forwarded_crossing_ = 0;

    // receive clock of each lane, in picoseconds
    std::array<double, lane_count> next_edge_{}, last_rise_{}, pending_shift_{}, drift_{};
    std::array<bool, lane_count> next_is_rise_{};
    std::uint32_t mode_ = 0;

    // transmit word of each lane from the last clock rise
    bool word_rose_ = false;
    bool ready_before_ = false;
    std::uint32_t data_before_ = 0;
    bool error_before_ = false;
    int word_clock_edges_ = 0;

    std::array<std::int64_t, lane_count> symbol_errors_{}, symbols_checked_{};
    std::array<std::array<std::int64_t, 4>, lane_count> sent_levels_{};
    bool counting_ = false;
    bool tracking_levels_ = false;
    std::array<std::array<double, 4>, lane_count> level_low_{}, level_high_{};
    std::array<std::vector<Symbol>, lane_count> recorded_;
    std::size_t record_left_ = 0;
};

// Whole-word count of ones
inline int ones(std::uint32_t value) { return __builtin_popcount(value); }

}  // namespace gorva
