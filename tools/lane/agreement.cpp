// Model against transistor eye height
#include "lane_common.hpp"

#include <cmath>
#include <cstdio>
#include <iostream>

namespace {

const char* const usage = "usage: lane_agreement --model MV --transistor MV\n";

}  // namespace

int main(int argc, char** argv) {
    try {
        auto options = lane::parse_options(argc, argv, {"model", "transistor"});
        double model = options.number("model");
        double transistor = options.number("transistor");

        // The transistor eye is the reference, so a closed one cannot be compared.
        if (!(transistor > 0)) throw lane::InputError("the transistor eye height must be positive");
        if (!std::isfinite(model)) throw lane::InputError("the model eye height is not a number");
        std::printf("model_error_pct = %.2f\n", 100 * std::fabs(model - transistor) / transistor);
        return 0;
    } catch (const std::exception& error) {
        std::cerr << "lane_agreement: " << error.what() << "\n" << usage;
        return 2;
    }
}
