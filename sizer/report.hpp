// Sizer output
#pragma once

#include "equations.hpp"

#include <ostream>
#include <string>
#include <vector>

namespace gorva {

struct SizeLine {
    std::string block;
    std::string device;
    int nfin;
    std::string equation;
};

class Report {
public:
    // Device set by an equation, printed with its numbers and rounding.
    int device(const std::string& block, const std::string& name, const Rounded& fins,
               const std::string& equation, const std::string& reason = "");

    // Device set by a rule rather than an equation.
    int rule(const std::string& block, const std::string& name, int nfin, const std::string& reason);

    // Device that copies another device of the same block.
    int same(const std::string& block, const std::string& name, const std::string& other,
             const std::string& reason = "matched");

    void note(const std::string& text);
    int fins(const std::string& block, const std::string& name) const;
    void print(std::ostream& out) const;
    const std::vector<SizeLine>& lines() const { return lines_; }

private:
    std::vector<SizeLine> lines_;
    std::vector<std::string> notes_;
    struct Entry {
        bool is_note;
        size_t index;
    };
    std::vector<Entry> order_;
    void add(SizeLine line);
};

}
