// SPICE netlist reading for the size check

#include "netlist.hpp"

#include <cctype>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <set>
#include <stdexcept>

namespace gorva {

std::string lower(std::string text)
{
    for (auto& c : text)
        c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

namespace {

// Splits a card into words, keeping braces and quotes whole and joining name = value.
std::vector<std::string> words(const std::string& card)
{
    std::vector<std::string> raw;
    std::string word;
    int depth = 0;
    bool quoted = false;
    for (char c : card) {
        if (c == '{')
            ++depth;
        if (c == '}')
            --depth;
        if (c == '\'')
            quoted = !quoted;
        if (depth == 0 && !quoted && std::isspace(static_cast<unsigned char>(c))) {
            if (!word.empty())
                raw.push_back(word);
            word.clear();
            continue;
        }
        word += c;
    }
    if (depth != 0 || quoted)
        throw std::runtime_error("unbalanced braces or quotes");
    if (!word.empty())
        raw.push_back(word);

    std::vector<std::string> joined;
    for (size_t i = 0; i < raw.size(); ++i) {
        std::string item = raw[i];
        while ((item.back() == '=' || (i + 1 < raw.size() && raw[i + 1][0] == '='))
               && i + 1 < raw.size())
            item += raw[++i];
        joined.push_back(item);
    }
    return joined;
}

// Drops a trailing $ or ; comment outside braces.
std::string strip_comment(const std::string& line)
{
    int depth = 0;
    for (size_t i = 0; i < line.size(); ++i) {
        char c = line[i];
        if (c == '{')
            ++depth;
        if (c == '}')
            --depth;
        if (depth == 0 && (c == ';' || (c == '$' && (i == 0 || std::isspace(static_cast<unsigned char>(line[i - 1]))))))
            return line.substr(0, i);
    }
    return line;
}

void add_parameter(std::map<std::string, std::string>& parameters, const std::string& word,
                   const std::string& where)
{
    size_t equals = word.find('=');
    if (equals == std::string::npos || equals == 0 || equals + 1 == word.size())
        throw std::runtime_error(where + ": bad parameter '" + word + "'");
    parameters[lower(word.substr(0, equals))] = word.substr(equals + 1);
}

class Parser {
public:
    Parser(const std::string& text, const std::map<std::string, std::string>& parameters,
           std::set<std::string>& active)
        : text_(lower(text)), parameters_(parameters), active_(active)
    {
    }

    double parse()
    {
        double value = sum();
        skip();
        if (position_ != text_.size())
            fail("unexpected '" + text_.substr(position_) + "'");
        return value;
    }

private:
    std::string text_;
    const std::map<std::string, std::string>& parameters_;
    std::set<std::string>& active_;
    size_t position_ = 0;

    [[noreturn]] void fail(const std::string& why) const
    {
        throw std::runtime_error("expression '" + text_ + "': " + why);
    }

    void skip()
    {
        while (position_ < text_.size() && std::isspace(static_cast<unsigned char>(text_[position_])))
            ++position_;
    }

    bool take(char c)
    {
        skip();
        if (position_ < text_.size() && text_[position_] == c) {
            ++position_;
            return true;
        }
        return false;
    }

    double sum()
    {
        double value = product();
        for (;;) {
            if (take('+'))
                value += product();
            else if (take('-'))
                value -= product();
            else
                return value;
        }
    }

    double product()
    {
        double value = unary();
        for (;;) {
            if (take('*'))
                value *= unary();
            else if (take('/')) {
                double divisor = unary();
                if (divisor == 0)
                    fail("division by zero");
                value /= divisor;
            } else
                return value;
        }
    }

    double unary()
    {
        if (take('-'))
            return -unary();
        if (take('+'))
            return unary();
        return primary();
    }

    double primary()
    {
        skip();
        if (take('(') || take('{')) {
            double value = sum();
            if (!take(')') && !take('}'))
                fail("missing closing bracket");
            return value;
        }
        if (position_ >= text_.size())
            fail("ends early");
        char c = text_[position_];
        if (std::isdigit(static_cast<unsigned char>(c)) || c == '.')
            return literal();
        if (std::isalpha(static_cast<unsigned char>(c)) || c == '_')
            return name();
        fail(std::string("unexpected '") + c + "'");
    }

    double literal()
    {
        size_t start = position_;
        while (position_ < text_.size()
               && (std::isdigit(static_cast<unsigned char>(text_[position_])) || text_[position_] == '.'))
            ++position_;
        if (position_ < text_.size() && text_[position_] == 'e' && position_ + 1 < text_.size()
            && (std::isdigit(static_cast<unsigned char>(text_[position_ + 1])) || text_[position_ + 1] == '-'
                || text_[position_ + 1] == '+')) {
            ++position_;
            if (text_[position_] == '-' || text_[position_] == '+')
                ++position_;
            while (position_ < text_.size() && std::isdigit(static_cast<unsigned char>(text_[position_])))
                ++position_;
        }
        double value = std::stod(text_.substr(start, position_ - start));

        // apply a scale suffix, ignoring any unit letters after it
        std::string suffix;
        while (position_ < text_.size() && std::isalpha(static_cast<unsigned char>(text_[position_])))
            suffix += text_[position_++];
        static const std::pair<const char*, double> scales[] = {
            {"meg", 1e6}, {"mil", 25.4e-6}, {"t", 1e12}, {"g", 1e9}, {"k", 1e3},
            {"m", 1e-3}, {"u", 1e-6}, {"n", 1e-9}, {"p", 1e-12}, {"f", 1e-15}, {"a", 1e-18}};
        for (const auto& [prefix, scale] : scales)
            if (suffix.rfind(prefix, 0) == 0)
                return value * scale;
        return value;
    }

    double name()
    {
        size_t start = position_;
        while (position_ < text_.size()
               && (std::isalnum(static_cast<unsigned char>(text_[position_])) || text_[position_] == '_'))
            ++position_;
        std::string key = text_.substr(start, position_ - start);
        auto found = parameters_.find(key);
        if (found == parameters_.end())
            fail("unknown name '" + key + "'");
        if (active_.count(key))
            fail("parameter '" + key + "' refers to itself");
        active_.insert(key);
        Parser inner(found->second, parameters_, active_);
        double value = inner.parse();
        active_.erase(key);
        return value;
    }
};

Device read_device(const std::vector<std::string>& items, const std::string& where, int line)
{
    if (items.size() < 6)
        throw std::runtime_error(where + ": device line has too few fields");
    Device device{lower(items[0]), lower(items[5]), "", "1", line};
    if (device.model != "nmos_lvt" && device.model != "pmos_lvt")
        throw std::runtime_error(where + ": " + items[0] + " uses model '" + items[5]
                                 + "', not nmos_lvt or pmos_lvt");
    for (size_t i = 6; i < items.size(); ++i) {
        size_t equals = items[i].find('=');
        if (equals == std::string::npos)
            continue;
        std::string key = lower(items[i].substr(0, equals));
        if (key == "nfin")
            device.nfin = items[i].substr(equals + 1);
        if (key == "m")
            device.multiplier = items[i].substr(equals + 1);
    }
    if (device.nfin.empty())
        throw std::runtime_error(where + ": " + items[0] + " has no nfin");
    return device;
}

Instance read_instance(const std::vector<std::string>& items, const std::string& where, int line)
{
    Instance instance{lower(items[0]), "", {}, line};
    for (size_t i = 1; i < items.size(); ++i) {
        if (lower(items[i]) == "params:")
            continue;
        if (items[i].find('=') != std::string::npos)
            add_parameter(instance.parameters, items[i], where);
        else if (!instance.parameters.empty())
            throw std::runtime_error(where + ": node after parameters");
        else
            instance.subcircuit = lower(items[i]);
    }
    if (items.size() < 3 || instance.subcircuit.empty())
        throw std::runtime_error(where + ": instance without a subcircuit");
    return instance;
}

int whole(double value, const std::string& what)
{
    double rounded = std::round(value);
    if (std::fabs(value - rounded) > 1e-9 || rounded < 1)
        throw std::runtime_error(what + " is " + std::to_string(value) + ", not a positive whole number");
    return static_cast<int>(rounded);
}

}

double evaluate(const std::string& expression, const std::map<std::string, std::string>& parameters)
{
    std::string text = expression;
    if (text.size() >= 2 && text.front() == '\'' && text.back() == '\'')
        text = text.substr(1, text.size() - 2);
    std::set<std::string> active;
    Parser parser(text, parameters, active);
    return parser.parse();
}

std::vector<Subcircuit> read_netlist(const std::string& path)
{
    std::ifstream input(path);
    if (!input)
        throw std::runtime_error("cannot read " + path);

    // join continuation lines into cards
    std::vector<std::pair<int, std::string>> cards;
    std::string line;
    int number = 0;
    while (std::getline(input, line)) {
        ++number;
        if (!line.empty() && line.back() == '\r')
            line.pop_back();
        size_t first = line.find_first_not_of(" \t");
        if (first == std::string::npos || line[first] == '*')
            continue;
        line = strip_comment(line.substr(first));
        if (line.find_first_not_of(" \t") == std::string::npos)
            continue;
        if (line[0] == '+') {
            if (cards.empty())
                throw std::runtime_error(path + ":" + std::to_string(number) + ": continuation with no card");
            cards.back().second += " " + line.substr(1);
            continue;
        }
        cards.emplace_back(number, line);
    }

    std::vector<Subcircuit> blocks;
    std::vector<size_t> open;
    for (const auto& [at, card] : cards) {
        std::string where = path + ":" + std::to_string(at);
        std::vector<std::string> items;
        try {
            items = words(card);
        } catch (const std::exception& error) {
            throw std::runtime_error(where + ": " + error.what());
        }
        std::string head = lower(items[0]);

        if (head == ".subckt") {
            if (items.size() < 2)
                throw std::runtime_error(where + ": .subckt without a name");
            Subcircuit block;
            block.name = lower(items[1]);
            block.file = path;
            if (!open.empty())
                block.parent = blocks[open.back()].name;
            bool named = false;
            for (size_t i = 2; i < items.size(); ++i) {
                if (lower(items[i]) == "params:")
                    continue;
                if (items[i].find('=') != std::string::npos) {
                    add_parameter(block.parameters, items[i], where);
                    named = true;
                } else if (named) {
                    throw std::runtime_error(where + ": port after parameters");
                }
            }
            for (const auto& other : blocks)
                if (other.name == block.name)
                    throw std::runtime_error(where + ": subcircuit " + block.name + " is defined twice");
            open.push_back(blocks.size());
            blocks.push_back(block);
            continue;
        }
        if (head == ".ends") {
            if (open.empty())
                throw std::runtime_error(where + ": .ends without .subckt");
            if (items.size() > 1 && lower(items[1]) != blocks[open.back()].name)
                throw std::runtime_error(where + ": .ends " + items[1] + " closes " + blocks[open.back()].name);
            open.pop_back();
            continue;
        }
        if (open.empty())
            throw std::runtime_error(where + ": '" + items[0] + "' outside a subcircuit");
        Subcircuit& block = blocks[open.back()];
        if (head == ".param") {
            for (size_t i = 1; i < items.size(); ++i)
                add_parameter(block.parameters, items[i], where);
            continue;
        }
        if (head[0] == 'n')
            block.devices.push_back(read_device(items, where, at));
        if (head[0] == 'x')
            block.instances.push_back(read_instance(items, where, at));
    }
    if (!open.empty())
        throw std::runtime_error(path + ": .subckt " + blocks[open.back()].name + " without .ends");
    if (blocks.empty())
        throw std::runtime_error(path + ": no subcircuit");
    return blocks;
}

namespace {

Parameters merged(const Subcircuit& block, const Parameters& overrides)
{
    auto parameters = block.parameters;
    for (const auto& [key, value] : overrides) {
        if (!parameters.count(key))
            throw std::runtime_error(block.name + " has no parameter '" + key + "'");
        parameters[key] = value;
    }
    return parameters;
}

int whole_in(const std::string& expression, const Parameters& scope, const std::string& what)
{
    try {
        return whole(evaluate(expression, scope), what);
    } catch (const std::exception& error) {
        std::string text = error.what();
        throw std::runtime_error(text.rfind(what, 0) == 0 ? text : what + ": " + text);
    }
}

std::string plain(double value)
{
    char text[64];
    std::snprintf(text, sizeof text, "%.15g", value);
    return text;
}

void place(const std::vector<Subcircuit>& all, const Subcircuit& block, const Parameters& scope,
           const std::string& prefix, int depth, std::vector<PlacedDevice>& placed)
{
    if (depth > 20)
        throw std::runtime_error(block.name + ": instances nest too deep");
    for (const auto& device : block.devices) {
        std::string path = prefix + device.name;
        if (whole_in(device.multiplier, scope, block.name + " " + path + " m") != 1)
            throw std::runtime_error(block.file + ":" + std::to_string(device.line) + ": " + path
                                     + " has m= other than 1, give the size in nfin");
        placed.push_back({path, whole_in(device.nfin, scope, block.name + " " + path + " nfin"), block.file,
                          device.line});
    }
    for (const auto& instance : block.instances) {
        const Subcircuit* child = nullptr;
        for (const auto& candidate : all)
            if (candidate.name == instance.subcircuit)
                child = &candidate;
        if (!child)
            continue;

        // evaluate the instance parameters in the parent and lay the child's own over the parent's
        Parameters inner = scope;
        for (const auto& [key, value] : child->parameters)
            inner[key] = value;
        for (const auto& [key, value] : instance.parameters) {
            double number = evaluate(value, scope);
            if (key == "m") {
                if (number != 1)
                    throw std::runtime_error(block.file + ":" + std::to_string(instance.line) + ": " + prefix
                                             + instance.name + " has m= on an instance, which ngspice ignores");
                continue;
            }
            if (!child->parameters.count(key))
                throw std::runtime_error(block.file + ":" + std::to_string(instance.line) + ": " + child->name
                                         + " has no parameter '" + key + "'");
            inner[key] = plain(number);
        }
        place(all, *child, inner, prefix + instance.name + ".", depth + 1, placed);
    }
}

}

int device_fins(const Subcircuit& block, const Device& device, const Parameters& overrides)
{
    return whole_in(device.nfin, merged(block, overrides), block.name + " " + device.name + " nfin");
}

std::vector<PlacedDevice> place_devices(const std::vector<Subcircuit>& all, const Subcircuit& block,
                                        const Parameters& overrides)
{
    std::vector<PlacedDevice> placed;
    place(all, block, merged(block, overrides), "", 0, placed);
    return placed;
}

}
