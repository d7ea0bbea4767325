// Lane codes file, in the lane bench's bash format
#include "codes_file.hpp"

#include "tables.hpp"

#include <fstream>
#include <map>
#include <sstream>

namespace gorva {

void write_codes_file(const std::string& path, const LaneCodes& codes, const std::string& title) {
    std::ofstream out(path);
    if (!out) throw TableError(path + ": cannot write");
    out << "# " << title << "\n\n";
    out << "# driver: post-tap code 0 to 12, level trim [3:0] weight and [7:4] pull, 8 neutral\n";
    out << "post_tap=" << codes.post_tap << "\n";
    out << "level_trim=" << codes.level_trim << "\n\n";
    out << "# threshold DAC codes, th = code x vdd/700\n";
    for (int k = 0; k < 3; ++k) out << "threshold" << k << "=" << codes.threshold[k] << "\n";
    out << "\n# slicer offset trims, 32 is the centre\n";
    out << "slicer_trim=(";
    for (int s = 0; s < 6; ++s) out << (s ? " " : "") << codes.slicer_trim[s];
    out << ")\n\n";
    out << "# receive phase code\n";
    out << "rx_phase=" << codes.rx_phase << "\n\n";
    out << "# receive duty trim, 8 is no trim\n";
    out << "rx_duty=" << codes.rx_duty << "\n";
    if (!out) throw TableError(path + ": write failed");
}

LaneCodes read_codes_file(const std::string& path, int phase_codes) {
    std::ifstream in(path);
    if (!in) throw TableError(path + ": cannot open");

    std::map<std::string, std::string> values;
    std::string line;
    int number = 0;
    while (std::getline(in, line)) {
        ++number;
        auto start = line.find_first_not_of(" \t");
        if (start == std::string::npos || line[start] == '#') continue;
        auto equals = line.find('=');
        if (equals == std::string::npos)
            throw TableError(path + ":" + std::to_string(number) + ": expected name=value");
        values[line.substr(start, equals - start)] = line.substr(equals + 1);
    }

    auto whole = [&](const std::string& name, const std::string& text, int low, int high) {
        std::istringstream stream(text);
        int value;
        std::string rest;
        if (!(stream >> value) || (stream >> rest) || value < low || value > high)
            throw TableError(path + ": " + name + " must be a whole number from " + std::to_string(low) +
                             " to " + std::to_string(high));
        return value;
    };
    auto get = [&](const std::string& name) {
        auto found = values.find(name);
        if (found == values.end()) throw TableError(path + ": " + name + " is missing");
        return found->second;
    };

    LaneCodes codes;
    codes.post_tap = whole("post_tap", get("post_tap"), 0, 12);
    codes.level_trim = values.count("level_trim") ? whole("level_trim", get("level_trim"), 0, 255) : 0x88;
    for (int k = 0; k < 3; ++k) {
        std::string name = "threshold" + std::to_string(k);
        codes.threshold[k] = whole(name, get(name), 0, 511);
    }
    codes.rx_phase = whole("rx_phase", get("rx_phase"), 0, phase_codes - 1);
    codes.rx_duty = values.count("rx_duty") ? whole("rx_duty", get("rx_duty"), 0, 15) : 8;
    std::string trims = get("slicer_trim");
    if (trims.size() < 2 || trims.front() != '(' || trims.back() != ')')
        throw TableError(path + ": slicer_trim must be a bash array of six codes");
    std::istringstream stream(trims.substr(1, trims.size() - 2));
    std::string word;
    int s = 0;
    while (stream >> word) {
        if (s == 6) throw TableError(path + ": slicer_trim has more than six codes");
        codes.slicer_trim[s] = whole("slicer_trim", word, 0, 63);
        ++s;
    }
    if (s != 6) throw TableError(path + ": slicer_trim must hold six codes");
    return codes;
}

}  // namespace gorva
