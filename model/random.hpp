// Seeded random numbers
#pragma once

#include <cmath>
#include <cstdint>
#include <random>

namespace gorva {

// Gaussian draws from the 64-bit Mersenne twister by Box-Muller. The standard library's
// normal_distribution is not the same on every library, and seeds must give the same figures
// wherever the model is built.
class Gaussian {
public:
    explicit Gaussian(std::uint64_t seed) : engine_(seed) {}

    double operator()() {
        if (spare_ready_) {
            spare_ready_ = false;
            return spare_;
        }
        double u1 = uniform();
        double u2 = uniform();
        double radius = std::sqrt(-2.0 * std::log(u1));
        spare_ = radius * std::sin(2.0 * M_PI * u2);
        spare_ready_ = true;
        return radius * std::cos(2.0 * M_PI * u2);
    }

private:
    double uniform() { return (static_cast<double>(engine_() >> 11) + 0.5) * 0x1.0p-53; }

    std::mt19937_64 engine_;
    double spare_ = 0;
    bool spare_ready_ = false;
};

}  // namespace gorva
