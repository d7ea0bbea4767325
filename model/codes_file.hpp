// Lane codes file, in the lane bench's bash format
#pragma once

#include "analog_lane.hpp"

#include <string>

namespace gorva {

void write_codes_file(const std::string& path, const LaneCodes& codes, const std::string& title);
LaneCodes read_codes_file(const std::string& path, int phase_codes);

}  // namespace gorva
