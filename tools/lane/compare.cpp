// Retimed symbol comparison
#include "lane_common.hpp"

#include <algorithm>
#include <cstdio>
#include <iostream>

namespace {

const char* const usage =
    "usage: lane_compare --table FILE --sent FILE --vdd V --from SECONDS\n"
    "                    [--polarity true|inverted] [--window N] [--start-regular]\n";

struct Decision {
    double time;
    int level;
};

// Stream suffix and the retimer clock that loads it
const std::pair<const char*, const char*> streams[] = {
    {"e0", "rck0"}, {"e1", "rck0b"}, {"o0", "rck1"}, {"o1", "rck1b"}};

}  // namespace

int main(int argc, char** argv) {
    try {
        // take out --start-regular, the one option without a value
        std::vector<char*> arguments;
        bool start_regular = false;
        for (int i = 0; i < argc; ++i) {
            if (i > 0 && std::string(argv[i]) == "--start-regular")
                start_regular = true;
            else
                arguments.push_back(argv[i]);
        }
        auto options = lane::parse_options(static_cast<int>(arguments.size()), arguments.data(),
                                           {"table", "sent", "vdd", "from", "polarity", "window"});
        lane::Table table = lane::read_table(options.text("table"));
        lane::SentList sent = lane::read_sent(options.text("sent"));
        double vdd = options.number("vdd");
        double from = options.number("from");
        std::string polarity = options.has("polarity") ? options.text("polarity") : "true";
        if (polarity != "true" && polarity != "inverted")
            throw lane::InputError("--polarity must be true or inverted");
        bool inverted = polarity == "inverted";
        double window_value = options.number("window", 64);
        if (!(vdd > 0.3 && vdd < 1.0)) throw lane::InputError("--vdd out of range");
        if (window_value < 16) throw lane::InputError("--window must be at least 16");
        const auto& t = table.time();

        // sample every stream in the middle of its own hold window
        std::vector<Decision> received;
        for (const auto& [suffix, clock] : streams) {
            auto edges = lane::rising_crossings(t, table.column(clock), vdd / 2);
            std::vector<const std::vector<double>*> bits;
            for (int k = 0; k < 3; ++k)
                bits.push_back(&table.column("d" + std::to_string(k) + suffix));
            for (std::size_t i = 0; i + 1 < edges.size(); ++i) {
                if (edges[i] < from) continue;
                double middle = 0.5 * (edges[i] + edges[i + 1]);
                int b[3];
                for (int k = 0; k < 3; ++k)
                    b[k] = (lane::interpolate(t, *bits[k], middle) > vdd / 2) != inverted;

                // a thermometer bubble is a wrong symbol
                bool thermometer = b[0] >= b[1] && b[1] >= b[2];
                received.push_back({edges[i], thermometer ? b[0] + b[1] + b[2] : -1});
            }
        }
        std::sort(received.begin(), received.end(),
                  [](const Decision& a, const Decision& b) { return a.time < b.time; });

        // check that the four streams interleave one UI apart
        std::size_t window = static_cast<std::size_t>(window_value);
        if (received.size() < window)
            throw lane::InputError("only " + std::to_string(received.size()) +
                                   " symbols were retimed after --from");
        // Drop start-up gaps only. Once the clock has run a whole window regularly, a skipped or
        // extra period is a fault and fails as without --start-regular.
        std::size_t dropped = 0, regular = 0;
        for (std::size_t i = 1; i < received.size(); ++i) {
            double gap = received[i].time - received[i - 1].time;
            if (gap >= 0.5 * sent.ui && gap <= 1.5 * sent.ui) {
                ++regular;
                continue;
            }
            if (!start_regular || regular >= window)
                throw lane::InputError("retimed symbols are " + std::to_string(gap * 1e12) +
                                       " ps apart near " +
                                       std::to_string(received[i].time * 1e9) + " ns");
            dropped = i;
            regular = 0;
        }

        // compare from the first decision after the last irregular gap
        if (dropped > 0) {
            received.erase(received.begin(), received.begin() + dropped);
            if (received.size() < window)
                throw lane::InputError("only " + std::to_string(received.size()) +
                                       " symbols were retimed after the last irregular gap near " +
                                       std::to_string(received[0].time * 1e9) + " ns");
        }

        // find the alignment once, earliest latency first among equals
        std::size_t best_offset = 0, best_mismatch = window + 1;
        bool any = false;
        for (std::size_t offset = sent.levels.size(); offset-- > 0;) {
            if (sent.times[offset] >= received[0].time) continue;
            if (offset + window > sent.levels.size()) continue;
            std::size_t mismatch = 0;
            for (std::size_t i = 0; i < window; ++i)
                mismatch += received[i].level != sent.levels[offset + i];
            if (!any || mismatch < best_mismatch) {
                best_mismatch = mismatch;
                best_offset = offset;
                any = true;
            }
        }
        if (!any) throw lane::InputError("the sent list does not cover the received symbols");

        // count every symbol that differs
        std::size_t errors = 0, symbols = 0, bubbles = 0;
        for (std::size_t i = 0; i < received.size() && best_offset + i < sent.levels.size(); ++i) {
            ++symbols;
            errors += received[i].level != sent.levels[best_offset + i];
            bubbles += received[i].level < 0;
        }

        std::printf("symbol_errors = %zu\n", errors);
        std::printf("symbols = %zu\n", symbols);
        std::printf("bubbles = %zu\n", bubbles);
        std::printf("latency_ps = %.1f\n", (received[0].time - sent.times[best_offset]) * 1e12);
        std::printf("compare_from_ns = %.3f\n", received[0].time * 1e9);
        if (start_regular) std::printf("dropped_irregular = %zu\n", dropped);
        if (best_mismatch > window / 4) {
            std::cerr << "lane_compare: no alignment found, best window had " << best_mismatch
                      << " of " << window << " symbols wrong\n";
            return 1;
        }
        return 0;
    } catch (const std::exception& error) {
        std::cerr << "lane_compare: " << error.what() << "\n" << usage;
        return 2;
    }
}
