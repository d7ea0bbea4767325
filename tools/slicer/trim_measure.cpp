// Slicer trim measurement

#include "trim_measure.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <set>
#include <sstream>

namespace slicer {

namespace {

std::map<int, const Trip*> by_code(const std::vector<Trip>& trips, const std::string& threshold) {
    std::map<int, const Trip*> found;
    for (const Trip& trip : trips)
        if (trip.threshold == threshold)
            found[trip.code] = &trip;
    return found;
}

double trip_at(const std::map<int, const Trip*>& found, int code, const std::string& threshold) {
    auto where = found.find(code);
    if (where == found.end())
        throw TrimError("no trip point for code " + std::to_string(code) + " at the " + threshold + " threshold");
    return where->second->mv();
}

}  // namespace

std::vector<Trip> read_trips(const std::string& path) {
    std::ifstream in(path);
    if (!in)
        throw TrimError("cannot read " + path);

    // check the header
    std::string line;
    if (!std::getline(in, line))
        throw TrimError(path + " is empty");
    std::istringstream header(line);
    std::vector<std::string> names;
    for (std::string name; header >> name;)
        names.push_back(name);
    const std::vector<std::string> expected = {"threshold", "code", "low_mv", "high_mv", "edge_low_mv", "edge_high_mv"};
    if (names != expected)
        throw TrimError(path + ": header is not '" + "threshold code low_mv high_mv edge_low_mv edge_high_mv'");

    // read one bracket a line and refuse any that touches its window
    std::vector<Trip> trips;
    std::set<std::pair<std::string, int>> seen;
    int number = 1;
    while (std::getline(in, line)) {
        ++number;
        if (line.find_first_not_of(" \t\r") == std::string::npos)
            continue;
        std::istringstream fields(line);
        Trip trip;
        double edge_low = 0, edge_high = 0;
        std::string extra;
        if (!(fields >> trip.threshold >> trip.code >> trip.low_mv >> trip.high_mv >> edge_low >> edge_high) || (fields >> extra))
            throw TrimError(path + ":" + std::to_string(number) + ": cannot parse '" + line + "'");
        if (trip.threshold != "top" && trip.threshold != "bottom")
            throw TrimError(path + ":" + std::to_string(number) + ": unknown threshold '" + trip.threshold + "'");
        if (trip.code < 0 || trip.code >= codes)
            throw TrimError(path + ":" + std::to_string(number) + ": code " + std::to_string(trip.code) + " is out of range");
        for (double value : {trip.low_mv, trip.high_mv, edge_low, edge_high})
            if (!std::isfinite(value))
                throw TrimError(path + ":" + std::to_string(number) + ": value is not a number");
        if (!(trip.low_mv < trip.high_mv) || !(edge_low < edge_high))
            throw TrimError(path + ":" + std::to_string(number) + ": bracket is empty or reversed");
        double margin = 1e-6 * (edge_high - edge_low);
        if (trip.low_mv <= edge_low + margin || trip.high_mv >= edge_high - margin)
            throw TrimError(path + ":" + std::to_string(number) + ": " + trip.threshold + " code " + std::to_string(trip.code) +
                            " trips at the edge of its search window");
        if (!seen.insert({trip.threshold, trip.code}).second)
            throw TrimError(path + ":" + std::to_string(number) + ": " + trip.threshold + " code " + std::to_string(trip.code) +
                            " appears twice");
        trips.push_back(trip);
    }
    if (trips.empty())
        throw TrimError(path + " holds no trip point");
    return trips;
}

TrimFigures summarize(const std::vector<Trip>& trips) {
    TrimFigures figures;
    bool first = true;

    // every carry, an odd code to the next, at both thresholds
    for (const std::string threshold : {"bottom", "top"}) {
        std::map<int, const Trip*> found = by_code(trips, threshold);
        int count = 0;
        for (const auto& [code, trip] : found) {
            if (code % 2 == 0 || found.count(code + 1) == 0)
                continue;
            Carry carry{threshold, code, found.at(code + 1)->mv() - trip->mv()};
            figures.carries.push_back(carry);
            if (carry.step_mv < 0)
                ++figures.reversals;
            if (first || carry.step_mv < figures.carry_step_min_mv)
                figures.carry_step_min_mv = carry.step_mv;
            first = false;
            ++count;
        }
        if (count == 0)
            throw TrimError("no carry measured at the " + threshold + " threshold");
    }

    // largest step between adjacent codes at the top threshold
    std::map<int, const Trip*> top = by_code(trips, "top");
    bool stepped = false;
    for (const auto& [code, trip] : top) {
        auto next = top.find(code + 1);
        if (next == top.end())
            continue;
        double step = next->second->mv() - trip->mv();
        if (!stepped || step > figures.step_max_mv)
            figures.step_max_mv = step;
        stepped = true;
    }
    if (!stepped)
        throw TrimError("no adjacent codes at the top threshold");

    // reach below and above code 32 at the top threshold, the shorter side counts
    double centre_mv = trip_at(top, centre, "top");
    figures.range_down_mv = centre_mv - trip_at(top, 0, "top");
    figures.range_up_mv = trip_at(top, codes - 1, "top") - centre_mv;
    figures.range_mv = std::min(figures.range_down_mv, figures.range_up_mv);
    return figures;
}

}  // namespace slicer
