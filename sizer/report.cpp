// Sizer output

#include "report.hpp"

#include <stdexcept>

namespace gorva {

void Report::add(SizeLine line)
{
    if (line.nfin < 1)
        throw std::runtime_error(line.block + " " + line.device + ": fin count below 1");
    for (const auto& existing : lines_)
        if (existing.block == line.block && existing.device == line.device)
            throw std::runtime_error(line.block + " " + line.device + " is sized twice");
    order_.push_back({false, lines_.size()});
    lines_.push_back(std::move(line));
}

int Report::device(const std::string& block, const std::string& name, const Rounded& fins,
                   const std::string& equation, const std::string& reason)
{
    std::string text = equation + " = " + number(fins.raw, 4) + ", " + fins.rule;
    add({block, name, fins.value, reason.empty() ? text : text + ", " + reason});
    return fins.value;
}

int Report::rule(const std::string& block, const std::string& name, int nfin,
                 const std::string& reason)
{
    add({block, name, nfin, reason});
    return nfin;
}

int Report::same(const std::string& block, const std::string& name, const std::string& other,
                 const std::string& reason)
{
    int nfin = fins(block, other);
    add({block, name, nfin, reason + ", nfin(" + other + ") = " + std::to_string(nfin)});
    return nfin;
}

void Report::note(const std::string& text)
{
    order_.push_back({true, notes_.size()});
    notes_.push_back(text);
}

int Report::fins(const std::string& block, const std::string& name) const
{
    for (const auto& line : lines_)
        if (line.block == block && line.device == name)
            return line.nfin;
    throw std::runtime_error(block + " " + name + " is used before it is sized");
}

void Report::print(std::ostream& out) const
{
    for (const auto& [is_note, index] : order_) {
        if (is_note) {
            const std::string& text = notes_[index];
            out << (text.empty() ? "#" : "# " + text) << "\n";
            continue;
        }
        const auto& line = lines_[index];
        out << line.block << " " << line.device << " nfin=" << line.nfin << "  # " << line.equation
            << "\n";
    }
}

}
