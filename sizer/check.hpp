// Size check of block netlists against the sizer
#pragma once

#include <ostream>
#include <string>
#include <vector>

namespace gorva {

// Returns the number of problems found. Throws when a file is missing or garbled.
int check_sizes(const std::string& sizes_path, const std::vector<std::string>& netlists,
                std::ostream& log);

}
