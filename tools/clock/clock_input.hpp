// Clock measurement input
#pragma once

#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace clock_input {

struct Entry {
    std::string key;
    std::string text;
    int line = 0;
};

// Read "key value" lines, skipping blanks and # comments
inline std::vector<Entry> read_entries(const std::string& path) {
    std::ifstream file(path);
    if (!file) throw std::runtime_error("cannot open " + path);
    std::vector<Entry> entries;
    std::string raw;
    int number = 0;
    while (std::getline(file, raw)) {
        ++number;
        auto hash = raw.find('#');
        if (hash != std::string::npos) raw.erase(hash);
        std::istringstream fields(raw);
        Entry entry;
        entry.line = number;
        if (!(fields >> entry.key)) continue;
        if (!(fields >> entry.text))
            throw std::runtime_error(path + ":" + std::to_string(number) + ": '" + entry.key + "' has no value");
        std::string extra;
        if (fields >> extra)
            throw std::runtime_error(path + ":" + std::to_string(number) + ": extra field '" + extra + "'");
        entries.push_back(entry);
    }
    if (entries.empty()) throw std::runtime_error(path + ": no data");
    return entries;
}

// Parse a finite number, whole field only
inline double number(const Entry& entry) {
    const char* begin = entry.text.c_str();
    char* end = nullptr;
    double value = std::strtod(begin, &end);
    if (end == begin || *end != '\0' || !std::isfinite(value))
        throw std::runtime_error("line " + std::to_string(entry.line) + ": '" + entry.key + "' has no valid number ('" +
                                 entry.text + "')");
    return value;
}

}  // namespace clock_input
