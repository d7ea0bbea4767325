// Size check of block netlists against the sizer
#pragma once

#include <ostream>
#include <string>
#include <vector>

namespace gorva {

// A known difference that the check accepts while it stays exactly as listed.
struct ListedMiss {
    std::string block;
    std::string device;
    int netlist_fins;
    int sizer_fins;
    std::string reason;
    int line;
};

// Reads "block device netlist_fins sizer_fins reason" lines. Throws when the file is missing or garbled.
std::vector<ListedMiss> read_listed_misses(const std::string& path);

struct CheckResult {
    int problems = 0;
    int listed = 0;
};

// Throws when a file is missing or garbled. A difference that matches a listed miss exactly is
// not a problem, and a listed miss that no longer matches a difference is one. A netlist given as
// path:name is checked for that one subcircuit only.
CheckResult check_sizes(const std::string& sizes_path, const std::vector<std::string>& netlists,
                        std::ostream& log, const std::vector<ListedMiss>& listed = {});

}
