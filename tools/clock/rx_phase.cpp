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

const int codes = 64;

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

        // read the period, the traced code-0 edge chain and one row per code
        double period = -1;
        std::vector<double> chain;
        std::vector<Code> rows(codes);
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
                if (values.size() != 1 || period > 0) throw std::runtime_error("line " + std::to_string(line) + ": bad or repeated period");
                period = values[0];
            } else if (key == "rx_phase_chain_s") {
                if (values.size() != 5 || !chain.empty()) throw std::runtime_error("line " + std::to_string(line) + ": bad or repeated chain");
                chain = values;
            } else if (key == "rx_phase_code") {
                if (values.size() != 7) throw std::runtime_error("line " + std::to_string(line) + ": a code row needs 7 fields");
                double whole = values[0];
                if (whole != std::floor(whole) || whole < 0 || whole >= codes)
                    throw std::runtime_error("line " + std::to_string(line) + ": code out of range");
                Code& row = rows[static_cast<int>(whole)];
                if (row.seen) throw std::runtime_error("line " + std::to_string(line) + ": code given twice");
                row.seen = true;
                row.delay = values[1];
                row.high = values[2];
                row.edges.assign(values.begin() + 3, values.end());
            } else {
                throw std::runtime_error("line " + std::to_string(line) + ": unknown key '" + key + "'");
            }
        }

        // check that every figure found its event
        if (period <= 0) throw std::runtime_error("rx_phase_period_s is missing");
        if (chain.empty()) throw std::runtime_error("rx_phase_chain_s is missing");
        for (int k = 0; k < codes; ++k) {
            const Code& row = rows[k];
            if (!row.seen) throw std::runtime_error("code " + std::to_string(k) + " is missing");
            // A slicer clock edge that lands on the pad edge can interpolate a hair before it.
            if (row.delay < -period * 0.01 || row.delay > period * 1.01)
                throw std::runtime_error("code " + std::to_string(k) + ": delay outside one period");
            if (row.high <= 0 || row.high >= period)
                throw std::runtime_error("code " + std::to_string(k) + ": high time outside the period");
            for (double edge : row.edges)
                if (edge <= 0 || edge >= period / 2)
                    throw std::runtime_error("code " + std::to_string(k) + ": spine edge outside half a period");
        }
        for (int n = 1; n < 5; ++n)
            if (chain[n] <= chain[n - 1]) throw std::runtime_error("the code-0 edge chain is not in time order");

        // Take whole periods from the traced chain, which the measured delay at code 0 must match.
        const double traced = chain[4] - chain[0];
        const double turns = std::round((traced - rows[0].delay) / period);
        if (std::fabs(rows[0].delay + turns * period - traced) > period / 8)
            throw std::runtime_error("the traced code-0 delay does not match the swept one");

        // unwrap each code against the one before, since no step comes near half a period
        std::vector<double> delay(codes);
        delay[0] = rows[0].delay + turns * period;
        for (int k = 1; k < codes; ++k)
            delay[k] = rows[k].delay + std::round((delay[k - 1] - rows[k].delay) / period) * period;

        // The step from code 63 back to code 0 closes the circle, one period later.
        double step_max = -1e9, step_min = 1e9;
        int reversals = 0;
        for (int k = 1; k <= codes; ++k) {
            double step = (k < codes ? delay[k] : delay[0] + period) - delay[k - 1];
            step_max = std::max(step_max, step);
            step_min = std::min(step_min, step);
            if (step < 0) ++reversals;
        }

        // take the worst duty error and the slowest spine edge
        double duty = 0, edge_max = 0;
        for (const Code& row : rows) {
            double error = row.high - period / 2;
            if (std::fabs(error) > std::fabs(duty)) duty = error;
            for (double edge : row.edges) edge_max = std::max(edge_max, edge);
        }

        // write the model table
        if (argc == 3) {
            std::ofstream table(argv[2]);
            if (!table) throw std::runtime_error(std::string("cannot write ") + argv[2]);
            table << "# receive delay from the forwarded clock rise at the far pad to the rise of sclk, unwrapped\n";
            table << "# code delay_s\n";
            char text[64];
            for (int k = 0; k < codes; ++k) {
                std::snprintf(text, sizeof text, "%d %.6e\n", k, delay[k]);
                table << text;
            }
            if (!table) throw std::runtime_error(std::string("cannot write ") + argv[2]);
        }

        for (int k = 0; k < codes; ++k) std::printf("code %2d: %.3f ps\n", k, delay[k] * 1e12);
        std::printf("rx_delay_code0_ps = %.3f\n", delay[0] * 1e12);
        std::printf("rx_phase_range_ps = %.3f\n", (delay[codes - 1] - delay[0]) * 1e12);
        std::printf("rx_phase_step_max_ps = %.3f\n", step_max * 1e12);
        std::printf("rx_phase_step_min_ps = %.3f\n", step_min * 1e12);
        std::printf("rx_phase_reversals = %d\n", reversals);
        std::printf("rx_spine_edge_ps = %.3f\n", edge_max * 1e12);
        std::printf("rx_clk_duty_error_ps = %.3f\n", duty * 1e12);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "clock_rx_phase: %s\n", error.what());
        return 1;
    }
    return 0;
}
