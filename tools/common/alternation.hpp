// Period alternation of a clock edge
#pragma once

#include <algorithm>
#include <cmath>
#include <stdexcept>
#include <vector>

namespace gorva {

// Half the largest difference between consecutive periods of one edge, from its times in order
inline double period_alternation(const std::vector<double>& edges) {
    if (edges.size() < 3) throw std::invalid_argument("needs at least 3 edges");
    double worst = 0;
    for (std::size_t i = 2; i < edges.size(); ++i) {
        double earlier = edges[i - 1] - edges[i - 2];
        double later = edges[i] - edges[i - 1];
        worst = std::max(worst, 0.5 * std::fabs(later - earlier));
    }
    return worst;
}

// Mean of the even periods less the mean of the odd periods of one edge, as a magnitude
inline double mean_period_alternation(const std::vector<double>& edges) {
    if (edges.size() < 3) throw std::invalid_argument("needs at least 3 edges");
    double sum[2] = {0, 0};
    int count[2] = {0, 0};
    for (std::size_t i = 1; i < edges.size(); ++i) {
        double period = edges[i] - edges[i - 1];
        if (!(period > 0)) throw std::invalid_argument("edge times must increase");
        sum[i % 2] += period;
        ++count[i % 2];
    }
    return std::fabs(sum[0] / count[0] - sum[1] / count[1]);
}

}  // namespace gorva
