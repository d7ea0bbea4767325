// Block sizing
#pragma once

#include "kit.hpp"
#include "report.hpp"
#include "targets.hpp"

namespace gorva {

void size_blocks(const Kit& kit, const Targets& targets, Report& report);

}
