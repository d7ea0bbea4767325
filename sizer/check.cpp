// Size check of block netlists against the sizer

#include "check.hpp"

#include "netlist.hpp"

#include <fstream>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>

namespace gorva {

namespace {

struct Expected {
    int nfin;
    int line;
    bool seen = false;
};

// One parameter set of one block, "driver_slice" or "driver_slice(weight=0.5)".
struct Variant {
    std::string block;
    std::map<std::string, std::string> overrides;
    std::map<std::string, Expected> devices;
};

void parse_block(const std::string& text, Variant& variant, const std::string& where)
{
    size_t open = text.find('(');
    if (open == std::string::npos) {
        variant.block = lower(text);
        return;
    }
    if (text.back() != ')' || open == 0)
        throw std::runtime_error(where + ": bad block '" + text + "'");
    variant.block = lower(text.substr(0, open));
    std::stringstream list(text.substr(open + 1, text.size() - open - 2));
    std::string item;
    while (std::getline(list, item, ',')) {
        size_t equals = item.find('=');
        if (equals == std::string::npos || equals == 0 || equals + 1 == item.size())
            throw std::runtime_error(where + ": bad parameter '" + item + "'");
        variant.overrides[lower(item.substr(0, equals))] = item.substr(equals + 1);
    }
}

std::map<std::string, Variant> read_sizes(const std::string& path)
{
    std::ifstream input(path);
    if (!input)
        throw std::runtime_error("cannot read " + path);

    std::map<std::string, Variant> variants;
    std::string line;
    int number = 0;
    while (std::getline(input, line)) {
        ++number;
        std::string where = path + ":" + std::to_string(number);
        std::string body = line.substr(0, line.find('#'));
        std::stringstream fields(body);
        std::vector<std::string> items;
        std::string item;
        while (fields >> item)
            items.push_back(item);
        if (items.empty())
            continue;
        if (items.size() != 3 || items[2].rfind("nfin=", 0) != 0)
            throw std::runtime_error(where + ": expected 'block device nfin=K', got '" + body + "'");

        // read the fin count as a plain positive integer
        std::string count = items[2].substr(5);
        if (count.empty() || count.size() > 6 || count.find_first_not_of("0123456789") != std::string::npos
            || std::stoi(count) < 1)
            throw std::runtime_error(where + ": bad fin count '" + count + "'");

        std::string key = lower(items[0]);
        Variant& variant = variants[key];
        if (variant.block.empty())
            parse_block(items[0], variant, where);
        std::string device = lower(items[1]);
        size_t leaf = device.rfind('.');
        leaf = leaf == std::string::npos ? 0 : leaf + 1;
        if (leaf >= device.size() || device[leaf] != 'n')
            throw std::runtime_error(where + ": device '" + items[1] + "' does not end in an N device");
        if (variant.devices.count(device))
            throw std::runtime_error(where + ": " + items[0] + " " + items[1] + " is listed twice");
        variant.devices[device] = {std::stoi(count), number};
    }
    if (variants.empty())
        throw std::runtime_error(path + ": no sizes");
    return variants;
}

}

std::vector<ListedMiss> read_listed_misses(const std::string& path)
{
    std::ifstream input(path);
    if (!input)
        throw std::runtime_error("cannot read " + path);

    std::vector<ListedMiss> listed;
    std::set<std::pair<std::string, std::string>> seen;
    std::string line;
    int number = 0;
    while (std::getline(input, line)) {
        ++number;
        std::string where = path + ":" + std::to_string(number);
        size_t first = line.find_first_not_of(" \t\r");
        if (first == std::string::npos || line[first] == '#')
            continue;

        // split the four fields from the reason
        std::stringstream fields(line);
        std::string block, device, netlist_text, sizer_text, reason;
        fields >> block >> device >> netlist_text >> sizer_text;
        std::getline(fields, reason);
        size_t start = reason.find_first_not_of(" \t");
        size_t end = reason.find_last_not_of(" \t\r");
        reason = start == std::string::npos ? "" : reason.substr(start, end - start + 1);
        if (reason.empty())
            throw std::runtime_error(where + ": expected 'block device netlist_fins sizer_fins reason', got '"
                                     + line + "'");

        // read both fin counts as plain positive integers that differ
        int counts[2];
        const std::string* texts[2] = {&netlist_text, &sizer_text};
        for (int i = 0; i < 2; ++i) {
            const std::string& text = *texts[i];
            if (text.empty() || text.size() > 6 || text.find_first_not_of("0123456789") != std::string::npos
                || std::stoi(text) < 1)
                throw std::runtime_error(where + ": bad fin count '" + text + "'");
            counts[i] = std::stoi(text);
        }
        if (counts[0] == counts[1])
            throw std::runtime_error(where + ": " + block + " " + device + " lists equal fin counts");

        ListedMiss miss{lower(block), lower(device), counts[0], counts[1], reason, number};
        if (!seen.insert({miss.block, miss.device}).second)
            throw std::runtime_error(where + ": " + block + " " + device + " is listed twice");
        listed.push_back(miss);
    }
    return listed;
}

CheckResult check_sizes(const std::string& sizes_path, const std::vector<std::string>& netlists,
                        std::ostream& log, const std::vector<ListedMiss>& listed)
{
    auto variants = read_sizes(sizes_path);
    if (netlists.empty())
        throw std::runtime_error("no netlist to check");

    // index the listed misses, each is matched at most once
    std::map<std::pair<std::string, std::string>, size_t> listed_index;
    for (size_t i = 0; i < listed.size(); ++i)
        listed_index[{listed[i].block, listed[i].device}] = i;
    std::vector<int> listed_state(listed.size(), 0);
    const int matched = 1, other_numbers = 2;

    // Read every file, then take as blocks the subcircuits that their own file does not instantiate.
    // A file given as path:name, such as a level file, yields only the subcircuit it names.
    std::vector<Subcircuit> all;
    std::map<std::string, std::string> selected;
    for (const auto& argument : netlists) {
        std::string path = argument;
        size_t colon = argument.rfind(':');
        if (colon != std::string::npos && argument.find('/', colon) == std::string::npos) {
            path = argument.substr(0, colon);
            std::string name = lower(argument.substr(colon + 1));
            if (name.empty())
                throw std::runtime_error(argument + ": no subcircuit named after the colon");
            selected[path] = name;
        }
        bool found = !selected.count(path);
        for (auto& block : read_netlist(path)) {
            for (const auto& other : all)
                if (other.name == block.name)
                    throw std::runtime_error(path + ": subcircuit " + block.name + " is also defined in "
                                             + other.file);
            if (selected.count(path) && selected[path] == block.name)
                found = true;
            all.push_back(std::move(block));
        }
        if (!found)
            throw std::runtime_error(path + ": no subcircuit " + selected[path]);
    }
    std::set<std::pair<std::string, std::string>> used;
    for (const auto& block : all)
        for (const auto& instance : block.instances)
            used.insert({block.file, instance.subcircuit});

    CheckResult result;
    std::set<std::string> checked;
    for (const auto& block : all) {
        // skip helpers, nested or used by another subcircuit of the same file, and the unnamed ones of a level file
        auto selection = selected.find(block.file);
        if (selection != selected.end()) {
            if (block.name != selection->second)
                continue;
        } else if (!block.parent.empty() || used.count({block.file, block.name})) {
            continue;
        }
        checked.insert(block.name);

        // compare the default parameters and every variant the sizer lists
        bool listed_block = false;
        for (auto& [key, variant] : variants) {
            if (variant.block != block.name)
                continue;
            listed_block = true;
            auto placed = place_devices(all, block, variant.overrides);
            int differences = 0, misses = 0;
            for (const auto& device : placed) {
                auto found = variant.devices.find(device.path);
                if (found == variant.devices.end()) {
                    log << key << " " << device.path << ": in " << device.file << " line " << device.line
                        << " but not in the sizer output\n";
                    ++differences;
                    continue;
                }
                found->second.seen = true;
                if (device.nfin == found->second.nfin)
                    continue;

                // accept a difference only when it is listed with the same numbers
                auto entry = listed_index.find({key, device.path});
                if (entry != listed_index.end()) {
                    const ListedMiss& miss = listed[entry->second];
                    if (miss.netlist_fins == device.nfin && miss.sizer_fins == found->second.nfin) {
                        log << key << " " << device.path << ": listed miss, netlist nfin=" << device.nfin
                            << ", sizer nfin=" << found->second.nfin << " (" << miss.reason << ")\n";
                        listed_state[entry->second] = matched;
                        ++misses;
                        continue;
                    }
                    listed_state[entry->second] = other_numbers;
                    log << key << " " << device.path << ": netlist nfin=" << device.nfin << ", sizer nfin="
                        << found->second.nfin << ", but listed as " << miss.netlist_fins << " and "
                        << miss.sizer_fins << " on line " << miss.line << "\n";
                    ++differences;
                    continue;
                }
                log << key << " " << device.path << ": netlist nfin=" << device.nfin << ", sizer nfin="
                    << found->second.nfin << "\n";
                ++differences;
            }
            for (const auto& [name, expected] : variant.devices) {
                if (!expected.seen) {
                    log << key << " " << name << ": sizer line " << expected.line << " has no device in "
                        << block.file << "\n";
                    ++differences;
                }
            }
            log << "sizecheck: " << key << ": " << placed.size() << " devices, " << differences
                << (differences == 1 ? " difference" : " differences");
            if (misses)
                log << ", " << misses << (misses == 1 ? " listed miss" : " listed misses");
            log << "\n";
            result.problems += differences;
            result.listed += misses;
        }
        if (!listed_block) {
            size_t count = place_devices(all, block, {}).size();
            if (count) {
                log << "sizecheck: " << block.name << ": " << count << " devices and none in the sizer output\n";
                result.problems += static_cast<int>(count);
            } else {
                log << "sizecheck: " << block.name << ": no devices\n";
            }
        }
    }

    for (const auto& [key, variant] : variants)
        if (!checked.count(variant.block))
            log << "sizecheck: " << key << ": no netlist given, not checked\n";

    // keep the list true, a line that matched no difference fails
    for (size_t i = 0; i < listed.size(); ++i) {
        if (listed_state[i] != 0)
            continue;
        const ListedMiss& miss = listed[i];
        log << "listed miss on line " << miss.line << ", " << miss.block << " " << miss.device << " "
            << miss.netlist_fins << " " << miss.sizer_fins << ": stale, the device no longer differs or was not checked\n";
        ++result.problems;
    }
    if (!listed.empty())
        log << "sizecheck: " << result.listed << " of " << listed.size() << " listed misses matched\n";
    return result;
}

}
