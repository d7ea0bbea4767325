// Receive phase interpolator sweep

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace {

const int codes = 128;

struct Code {
    bool seen = false;
    double delay = 0;  // pre-driver output rise after the pad rise
    double high = 0;   // pre-driver output high time
};

struct Spine {
    double back = 0;     // pre-driver output rise to slicer clock rise
    double stretch = 0;  // slicer clock high time less the pre-driver output high time
    std::vector<double> edges;  // spine far-end 10-90 % edges
};

double parse(const std::string& text, int line) {
    const char* begin = text.c_str();
    char* end = nullptr;
    double value = std::strtod(begin, &end);
    if (end == begin || *end != '\0' || !std::isfinite(value))
        throw std::runtime_error("line " + std::to_string(line) + ": '" + text + "' is not a number");
    return value;
}

std::string at(int line) { return "line " + std::to_string(line) + ": "; }

}  // namespace

int main(int argc, char** argv) {
    if (argc < 2 || argc > 3) {
        std::fprintf(stderr, "usage: clock_rx_phase EDGES [TABLE]\n");
        return 2;
    }

    try {
        std::ifstream file(argv[1]);
        if (!file) throw std::runtime_error(std::string("cannot open ") + argv[1]);

        // read the period, the traced code-0 chain, one row per measured code, the wrap, the spine runs and i and q
        double period = -1;
        std::vector<double> chain;
        std::vector<double> iq;
        std::vector<Code> rows(codes);
        Code wrap;
        std::vector<Spine> spines;
        std::string raw;
        int line = 0;
        while (std::getline(file, raw)) {
            ++line;
            auto hash = raw.find('#');
            if (hash != std::string::npos) raw.erase(hash);
            std::istringstream fields(raw);
            std::string key;
            if (!(fields >> key)) continue;
            std::vector<double> values;
            std::string text;
            while (fields >> text) values.push_back(parse(text, line));
            if (key == "rx_phase_period_s") {
                if (values.size() != 1 || period > 0) throw std::runtime_error(at(line) + "bad or repeated period");
                period = values[0];
            } else if (key == "rx_phase_chain_s") {
                if (values.size() != 3 || !chain.empty()) throw std::runtime_error(at(line) + "bad or repeated chain");
                chain = values;
            } else if (key == "rx_phase_iq_s") {
                if (values.size() != 4 || !iq.empty()) throw std::runtime_error(at(line) + "bad or repeated i and q edges");
                iq = values;
            } else if (key == "rx_phase_code") {
                if (values.size() != 3) throw std::runtime_error(at(line) + "a code row needs 3 fields");
                double whole = values[0];
                if (whole != std::floor(whole) || whole < 0 || whole >= codes)
                    throw std::runtime_error(at(line) + "code out of range");
                Code& row = rows[static_cast<int>(whole)];
                if (row.seen) throw std::runtime_error(at(line) + "code given twice");
                row.seen = true;
                row.delay = values[1];
                row.high = values[2];
            } else if (key == "rx_phase_wrap") {
                if (values.size() != 2 || wrap.seen) throw std::runtime_error(at(line) + "bad or repeated wrap");
                wrap.seen = true;
                wrap.delay = values[0];
                wrap.high = values[1];
            } else if (key == "rx_phase_spine") {
                if (values.size() != 7) throw std::runtime_error(at(line) + "a spine row needs 7 fields");
                if (values[1] != 1) throw std::runtime_error(at(line) + "the spine edges are out of order");
                Spine spine;
                spine.back = values[0];
                spine.stretch = values[2];
                spine.edges.assign(values.begin() + 3, values.end());
                spines.push_back(spine);
            } else {
                throw std::runtime_error(at(line) + "unknown key '" + key + "'");
            }
        }

        // check that every figure found its event
        if (period <= 0) throw std::runtime_error("rx_phase_period_s is missing");
        if (chain.empty()) throw std::runtime_error("rx_phase_chain_s is missing");
        if (!wrap.seen) throw std::runtime_error("rx_phase_wrap is missing");
        if (spines.empty()) throw std::runtime_error("rx_phase_spine is missing");
        if (iq.empty()) throw std::runtime_error("rx_phase_iq_s is missing");
        std::vector<Code*> checked;
        for (Code& row : rows)
            if (row.seen) checked.push_back(&row);
        checked.push_back(&wrap);
        for (const Code* row : checked) {
            // A pre-driver edge that lands on the pad edge can interpolate a hair before it.
            if (row->delay < -period * 0.01 || row->delay > period * 1.01)
                throw std::runtime_error("a delay lies outside one period");
            if (row->high <= 0 || row->high >= period) throw std::runtime_error("a high time lies outside the period");
        }
        // The RC-CR's gain stages can put i a few ps ahead of the pad's mean crossing (ff_cold).
        if (chain[1] <= chain[0] - period / 5 || chain[2] <= chain[1])
            throw std::runtime_error("the code-0 edge chain is not in time order");

        // q must follow i on both edges within half a period, and the i fall must follow its rise
        const double iq_rise = iq[1] - iq[0], iq_fall = iq[3] - iq[2];
        if (iq[2] <= iq[0] || iq_rise <= 0 || iq_rise >= period / 2 || iq_fall <= 0 || iq_fall >= period / 2)
            throw std::runtime_error("the i and q edges are out of order");
        const double quarter = period / 4;
        const double iq_spacing = std::fabs(iq_fall - quarter) > std::fabs(iq_rise - quarter) ? iq_fall : iq_rise;

        // find the stride from the measured codes
        if (!rows[0].seen) throw std::runtime_error("code 0 is missing");
        int stride = 1;
        while (stride < codes && !rows[stride].seen) ++stride;
        if (codes % stride != 0) throw std::runtime_error("the measured codes are not evenly spaced");
        for (int k = 0; k < codes; ++k)
            if (rows[k].seen != (k % stride == 0))
                throw std::runtime_error("code " + std::to_string(k) + (rows[k].seen ? " is off the stride" : " is missing"));
        const bool every = stride == 1;

        // The spine runs give the delay from the pre-driver output on, which must not drift between periods.
        double back = 0, stretch = 0, edge_max = 0, back_min = 1, back_max = -1;
        for (const Spine& spine : spines) {
            if (spine.back <= 0 || spine.back >= period) throw std::runtime_error("spine delay outside one period");
            for (double edge : spine.edges)
                if (edge <= 0 || edge >= period / 2) throw std::runtime_error("spine edge outside half a period");
            back += spine.back / spines.size();
            stretch += spine.stretch / spines.size();
            back_min = std::min(back_min, spine.back);
            back_max = std::max(back_max, spine.back);
            for (double edge : spine.edges) edge_max = std::max(edge_max, edge);
        }
        if (back_max - back_min > 0.2e-12) throw std::runtime_error("the spine delay moves between periods");

        // Take whole periods from the traced chain, which the measured delay at code 0 must match.
        const double traced = chain[2] - chain[0];
        const double turns = std::round((traced - rows[0].delay) / period);
        if (std::fabs(rows[0].delay + turns * period - traced) > period / 8)
            throw std::runtime_error("the traced code-0 delay does not match the swept one");

        // unwrap each measured code against the one before, since no step comes near half a period
        std::vector<double> measured;
        measured.push_back(rows[0].delay + turns * period + back);
        for (int k = stride; k < codes; k += stride) {
            double value = rows[k].delay + back;
            measured.push_back(value + std::round((measured.back() - value) / period) * period);
        }
        double closing = wrap.delay + back;
        closing += std::round((measured.back() - closing) / period) * period;
        if (std::fabs(closing - measured[0] - period) > period / 8)
            throw std::runtime_error("code 0 at the end is not one period after code 0 at the start");

        // Fill the codes in between linearly, taking code 0 at the end as code 128.
        measured.push_back(closing);
        std::vector<double> delay(codes);
        for (int k = 0; k < codes; ++k) {
            int n = k / stride;
            double part = static_cast<double>(k % stride) / stride;
            delay[k] = measured[n] + part * (measured[n + 1] - measured[n]);
        }

        // The step from code 127 back to code 0 is taken from code 0 measured again at the end.
        double step_max = -1e9, step_min = 1e9;
        int reversals = 0;
        for (int k = 1; k <= codes; ++k) {
            double step = (k < codes ? delay[k] : closing) - delay[k - 1];
            step_max = std::max(step_max, step);
            step_min = std::min(step_min, step);
            if (step < 0) ++reversals;
        }

        // take the worst duty error over the measured codes
        double duty = 0;
        for (const Code* row : checked) {
            double error = row->high + stretch - period / 2;
            if (std::fabs(error) > std::fabs(duty)) duty = error;
        }

        // write the model table
        if (argc == 3) {
            std::ofstream table(argv[2]);
            if (!table) throw std::runtime_error(std::string("cannot write ") + argv[2]);
            table << "# receive delay from the forwarded clock rise at the far pad to the rise of sclk, unwrapped\n";
            if (!every)
                table << "# measured codes 0 to " << codes - stride << " in steps of " << stride
                      << ", the others interpolated linearly (code " << codes
                      << " is code 0 measured again, one period later)\n";
            table << "# code delay_s\n";
            char text[64];
            for (int k = 0; k < codes; ++k) {
                std::snprintf(text, sizeof text, "%d %.6e\n", k, delay[k]);
                table << text;
            }
            if (!table) throw std::runtime_error(std::string("cannot write ") + argv[2]);
        }

        for (int k = 0; k < codes; ++k)
            std::printf("code %3d: %.3f ps%s\n", k, delay[k] * 1e12, k % stride ? " (interpolated)" : "");
        std::printf("rx_phase_codes_measured = %d\n", codes / stride);
        std::printf("rx_delay_code0_ps = %.3f\n", delay[0] * 1e12);
        std::printf("rx_phase_range_ps = %.3f\n", (delay[codes - 1] - delay[0]) * 1e12);
        if (every) {
            std::printf("rx_phase_step_max_ps = %.3f\n", step_max * 1e12);
            std::printf("rx_phase_step_min_ps = %.3f\n", step_min * 1e12);
            std::printf("rx_phase_reversals = %d\n", reversals);
        }
        std::printf("rx_phase_wrap_drift_ps = %.3f\n", (closing - period - delay[0]) * 1e12);
        std::printf("rx_spine_edge_ps = %.3f\n", edge_max * 1e12);
        std::printf("rx_clk_duty_error_ps = %.3f\n", duty * 1e12);
        std::printf("rx_iq_rise_ps = %.3f\n", iq_rise * 1e12);
        std::printf("rx_iq_fall_ps = %.3f\n", iq_fall * 1e12);
        std::printf("rx_iq_spacing_ps = %.3f\n", iq_spacing * 1e12);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "clock_rx_phase: %s\n", error.what());
        return 1;
    }
    return 0;
}
