// Lane stimulus generator
#include "lane_common.hpp"

#include <cstdio>
#include <fstream>
#include <iostream>
#include <sstream>

namespace {

const char* const usage =
    "usage: lane_stimulus --out-dir DIR --vdd V --words N --change SECONDS [--ui SECONDS]\n"
    "                     [--edge SECONDS] [--nibble-edge SECONDS] [--seed N] [--neighbour-seed N]...\n"
    "                     [--nibble-polarity true|inverted]\n";

// Each source is a B source whose value is pwl(time, ...). Unlike a V source's pwl, it sets no
// breakpoint at its corners, so the transient keeps its largest step across a ramp (every ramp is
// longer than that step) instead of cutting a short step at each corner. A B source's pwl carries
// its last segment's slope on past the last point, so a closing point 1 ns after the last holds the
// final level (a source that never changes gets the two points it needs that way too).
void write_source(std::ostream& out, const std::string& name, const std::string& node,
                  std::vector<lane::PwlPoint> points) {
    if (points.empty()) throw lane::InputError("source " + name + " has no points");
    points.push_back({points.back().time + 1e-9, points.back().value});
    out << "b" << name << " " << node << " 0 v = pwl(time,";
    for (std::size_t i = 0; i < points.size(); ++i) {
        out << (i % 4 == 0 ? "\n+ " : " ");
        char buffer[64];
        std::snprintf(buffer, sizeof buffer, "%.6e, %.6g", points[i].time, points[i].value);
        out << buffer << (i + 1 < points.size() ? "," : ")\n");
    }
}

int to_seed(double value, const std::string& what) {
    if (value < 1 || value != static_cast<int>(value))
        throw lane::InputError(what + " must be a positive whole number");
    return static_cast<int>(value);
}

}  // namespace

int main(int argc, char** argv) {
    try {
        auto options = lane::parse_options(
            argc, argv, {"out-dir", "vdd", "words", "change", "ui", "edge", "nibble-edge", "seed", "neighbour-seed",
                         "nibble-polarity"});
        std::string directory = options.text("out-dir");
        double vdd = options.number("vdd");
        double words_value = options.number("words");
        double change = options.number("change");
        double ui = options.number("ui", 125e-12);
        double edge = options.number("edge", 20e-12);
        double nibble_edge = options.number("nibble-edge", edge);
        int seed = to_seed(options.number("seed", 127), "--seed");
        std::string polarity = options.has("nibble-polarity") ? options.text("nibble-polarity") : "true";
        if (polarity != "true" && polarity != "inverted")
            throw lane::InputError("--nibble-polarity must be true or inverted");
        bool inverted = polarity == "inverted";
        if (!(vdd > 0.3 && vdd < 1.0)) throw lane::InputError("--vdd out of range");
        if (words_value < 2 || words_value != static_cast<int>(words_value))
            throw lane::InputError("--words must be a whole number of at least 2");
        int words = static_cast<int>(words_value);
        if (!(ui > 0) || !(change > edge) || !(change > nibble_edge))
            throw lane::InputError("--change must exceed --edge and --nibble-edge");

        std::vector<int> neighbour_seeds;
        for (const auto& text : options.all("neighbour-seed"))
            neighbour_seeds.push_back(to_seed(lane::parse_number(text, "--neighbour-seed"),
                                              "--neighbour-seed"));
        if (neighbour_seeds.empty()) neighbour_seeds = {1, 2, 3, 4};
        if (neighbour_seeds.size() != 4) throw lane::InputError("give four --neighbour-seed values");

        // draw the data symbols, one extra ahead for the post tap's first slot
        int symbols = 4 * words;
        lane::Prbs prbs(7, seed);
        int previous = prbs.next_symbol();
        std::vector<int> levels(symbols);
        for (auto& level : levels) level = prbs.next_symbol();

        // build the sixteen nibble bits, one value per word
        std::ostringstream deck;
        deck << "* PAM4 PRBS7 seed " << seed << ", " << words << " words, Gray coded";
        deck << (inverted ? ", nibble bits inverted\n" : "\n");
        const char* planes[] = {"msb", "msbp", "lsb", "lsbp"};
        for (int plane = 0; plane < 4; ++plane) {
            bool post = plane == 1 || plane == 3;
            bool msb = plane < 2;
            for (int slot = 0; slot < 4; ++slot) {
                std::vector<double> values(words);
                for (int w = 0; w < words; ++w) {
                    int index = 4 * w + slot - (post ? 1 : 0);
                    int level = index < 0 ? previous : levels[index];
                    int bit = msb ? lane::msb_of_level(level) : lane::lsb_of_level(level);
                    values[w] = (inverted ? 1 - bit : bit) * vdd;
                }
                std::string name = std::string(planes[plane]) + "_d" + std::to_string(slot);
                write_source(deck, name, "stim_" + name,
                             lane::pwl_points(values, change, 4 * ui, nibble_edge));
            }
        }

        // build the neighbour sources, open-circuit levels of a 50 ohm SST driver
        const char* neighbours[] = {"nd_a", "nd_b", "nc_a", "nc_b"};
        int neighbour_symbols = symbols + 8;
        for (int n = 0; n < 4; ++n) {
            lane::Prbs aggressor(15, neighbour_seeds[n]);
            std::vector<double> values(neighbour_symbols);
            for (auto& value : values) value = aggressor.next_symbol() * vdd / 3;
            write_source(deck, neighbours[n], std::string("stim_") + neighbours[n],
                         lane::pwl_points(values, change, ui, edge));
        }

        // write the deck fragment and the sent list
        std::ofstream deck_file(directory + "/stimulus.spice");
        deck_file << deck.str();
        if (!deck_file) throw lane::InputError(directory + "/stimulus.spice: cannot write");

        std::ofstream sent(directory + "/sent.txt");
        sent << "# PAM4 PRBS7 seed " << seed << ", Gray coded, time of the nibble change\n";
        sent << "# ui " << ui << "\n";
        for (int i = 0; i < symbols; ++i) {
            char buffer[64];
            std::snprintf(buffer, sizeof buffer, "%d %.6e %d\n", i, change - 4 * ui + i * ui,
                          levels[i]);
            sent << buffer;
        }
        if (!sent) throw lane::InputError(directory + "/sent.txt: cannot write");

        std::printf("stimulus_symbols = %d\n", symbols);
        std::printf("stimulus_stop_s = %.6e\n", change + (words - 1) * 4 * ui);
        return 0;
    } catch (const std::exception& error) {
        std::cerr << "lane_stimulus: " << error.what() << "\n" << usage;
        return 2;
    }
}
