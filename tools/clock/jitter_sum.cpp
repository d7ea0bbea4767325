// Clock path jitter sum

#include "clock_input.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <map>
#include <optional>
#include <string>
#include <vector>

namespace {

struct Stage {
    std::string name;
    std::vector<double> noise_v;
    std::vector<double> rise_delays, fall_delays;
    std::map<std::string, double> fields;
};

const std::vector<std::string> stage_fields = {
    "slew_rise_v_per_s", "slew_fall_v_per_s", "delay_rise_low_s",  "delay_rise_high_s",
    "delay_fall_low_s",  "delay_fall_high_s",
};

// A stage measured by transient noise gives the delay of every edge instead of its noise and slews.
const std::vector<std::string> edge_fields = {"delay_rise_low_s", "delay_rise_high_s", "delay_fall_low_s", "delay_fall_high_s"};
const std::size_t least_edges = 50;

// Spread of the edge delays about their means. The divider loads the clock differently on alternate
// periods, so each polarity has one mean for even edges and one for odd ones, and four degrees of
// freedom are spent on them.
double edge_sigma(const std::vector<double>& rise, const std::vector<double>& fall) {
    double sum_sq = 0;
    for (const auto* delays : {&rise, &fall}) {
        for (std::size_t parity = 0; parity < 2; ++parity) {
            double sum = 0;
            std::size_t count = 0;
            for (std::size_t i = parity; i < delays->size(); i += 2) sum += (*delays)[i], ++count;
            double mean = sum / count;
            for (std::size_t i = parity; i < delays->size(); i += 2) sum_sq += ((*delays)[i] - mean) * ((*delays)[i] - mean);
        }
    }
    return std::sqrt(sum_sq / (rise.size() + fall.size() - 4));
}

struct Result {
    std::string name;
    double sigma_v = 0;
    double slew = 0;
    double sigma_t = 0;
    double sensitivity = 0;
    std::size_t edges = 0;
};

}  // namespace

int main(int argc, char** argv) {
    if (argc != 2) {
        std::fprintf(stderr, "usage: clock_jitter_sum TABLE\n");
        return 2;
    }

    try {
        auto entries = clock_input::read_entries(argv[1]);

        // collect the global settings and the stages
        std::optional<double> step_v, rms_v;
        std::vector<Stage> stages;
        for (const auto& entry : entries) {
            if (entry.key == "stage") {
                for (const auto& stage : stages)
                    if (stage.name == entry.text) throw std::runtime_error("stage '" + entry.text + "' given twice");
                stages.push_back({entry.text, {}, {}, {}, {}});
                continue;
            }
            double value = clock_input::number(entry);
            if (entry.key == "supply_step_v" || entry.key == "supply_rms_v") {
                auto& target = entry.key == "supply_step_v" ? step_v : rms_v;
                if (target) throw std::runtime_error(entry.key + " given twice");
                if (value <= 0) throw std::runtime_error(entry.key + " must be positive");
                target = value;
                continue;
            }
            if (stages.empty()) throw std::runtime_error("line " + std::to_string(entry.line) + ": '" + entry.key + "' before any stage");
            Stage& stage = stages.back();
            if (entry.key == "noise_v") {
                if (value < 0) throw std::runtime_error("stage " + stage.name + ": negative noise");
                stage.noise_v.push_back(value);
            } else if (entry.key == "edge_delay_rise_s" || entry.key == "edge_delay_fall_s") {
                if (value <= 0) throw std::runtime_error("line " + std::to_string(entry.line) + ": edge delay not positive");
                (entry.key == "edge_delay_rise_s" ? stage.rise_delays : stage.fall_delays).push_back(value);
            } else if (std::find(stage_fields.begin(), stage_fields.end(), entry.key) != stage_fields.end()) {
                if (stage.fields.count(entry.key)) throw std::runtime_error("stage " + stage.name + ": " + entry.key + " given twice");
                stage.fields[entry.key] = value;
            } else {
                throw std::runtime_error("line " + std::to_string(entry.line) + ": unknown key '" + entry.key + "'");
            }
        }
        if (!step_v) throw std::runtime_error("supply_step_v is missing");
        if (!rms_v) throw std::runtime_error("supply_rms_v is missing");
        if (stages.empty()) throw std::runtime_error("no stages");

        // sum each stage
        std::vector<Result> results;
        double rj_sq = 0, supply = 0;
        for (const auto& stage : stages) {
            bool transient = !stage.rise_delays.empty() || !stage.fall_delays.empty();
            if (transient && !stage.noise_v.empty())
                throw std::runtime_error("stage " + stage.name + ": both noise_v and edge delays");
            if (!transient && stage.noise_v.empty()) throw std::runtime_error("stage " + stage.name + ": no noise_v lines");
            for (const auto& field : transient ? edge_fields : stage_fields)
                if (!stage.fields.count(field)) throw std::runtime_error("stage " + stage.name + ": " + field + " is missing");
            const auto& f = stage.fields;

            Result result;
            result.name = stage.name;
            if (transient) {
                if (stage.rise_delays.size() < least_edges || stage.fall_delays.size() < least_edges)
                    throw std::runtime_error("stage " + stage.name + ": fewer than " + std::to_string(least_edges) +
                                             " edges of each polarity");
                if (f.count("slew_rise_v_per_s") || f.count("slew_fall_v_per_s"))
                    throw std::runtime_error("stage " + stage.name + ": slews given with edge delays");
                result.edges = stage.rise_delays.size() + stage.fall_delays.size();
                result.sigma_t = edge_sigma(stage.rise_delays, stage.fall_delays);
                if (result.sigma_t <= 0) throw std::runtime_error("stage " + stage.name + ": edge delays do not vary");
            } else {
                double sum_sq = 0;
                for (double v : stage.noise_v) sum_sq += v * v;
                result.sigma_v = std::sqrt(sum_sq);
                if (result.sigma_v <= 0) throw std::runtime_error("stage " + stage.name + ": zero noise");

                // The slower of the two edges gives the larger sigma_t, so it is the one that counts.
                result.slew = std::min(std::fabs(f.at("slew_rise_v_per_s")), std::fabs(f.at("slew_fall_v_per_s")));
                if (result.slew <= 0) throw std::runtime_error("stage " + stage.name + ": zero slew");
                result.sigma_t = result.sigma_v / result.slew;
            }

            double rise = (f.at("delay_rise_high_s") - f.at("delay_rise_low_s")) / (2 * *step_v);
            double fall = (f.at("delay_fall_high_s") - f.at("delay_fall_low_s")) / (2 * *step_v);
            result.sensitivity = std::max(std::fabs(rise), std::fabs(fall));

            rj_sq += result.sigma_t * result.sigma_t;
            supply += result.sensitivity * *rms_v;
            results.push_back(result);
        }

        // print the table and the figures
        std::printf("%-22s %12s %14s %12s %16s\n", "stage", "sigma_v_mV", "slew_mV_per_ps", "sigma_t_ps", "dtd_dvdd_ps_per_mV");
        for (const auto& r : results) {
            if (r.edges)
                std::printf("%-22s %12s %14s %12.5f %16.5f\n", r.name.c_str(), "-", "-", r.sigma_t * 1e12, r.sensitivity * 1e9);
            else
                std::printf("%-22s %12.4f %14.3f %12.5f %16.5f\n", r.name.c_str(), r.sigma_v * 1e3, r.slew * 1e-9,
                            r.sigma_t * 1e12, r.sensitivity * 1e9);
        }
        for (const auto& r : results)
            if (r.edges) std::printf("%s is the spread of %zu edge delays under transient noise\n", r.name.c_str(), r.edges);
        std::printf("supply jitter assumes %.3g mV rms on the clock supply, added linearly over the stages\n", *rms_v * 1e3);
        std::printf("rj_ps = %.5f\n", std::sqrt(rj_sq) * 1e12);
        std::printf("supply_jitter_ps = %.5f\n", supply * 1e12);
        std::printf("supply_noise_assumed_mv = %.3g\n", *rms_v * 1e3);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "clock_jitter_sum: %s\n", error.what());
        return 1;
    }
    return 0;
}
