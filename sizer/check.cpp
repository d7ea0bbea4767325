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

int check_sizes(const std::string& sizes_path, const std::vector<std::string>& netlists,
                std::ostream& log)
{
    auto variants = read_sizes(sizes_path);
    if (netlists.empty())
        throw std::runtime_error("no netlist to check");

    // read every file, then take as blocks the subcircuits that their own file does not instantiate
    std::vector<Subcircuit> all;
    for (const auto& path : netlists)
        for (auto& block : read_netlist(path)) {
            for (const auto& other : all)
                if (other.name == block.name)
                    throw std::runtime_error(path + ": subcircuit " + block.name + " is also defined in "
                                             + other.file);
            all.push_back(std::move(block));
        }
    std::set<std::pair<std::string, std::string>> used;
    for (const auto& block : all)
        for (const auto& instance : block.instances)
            used.insert({block.file, instance.subcircuit});

    int problems = 0;
    std::set<std::string> checked;
    for (const auto& block : all) {
        // skip helpers, nested or used by another subcircuit of the same file
        if (!block.parent.empty() || used.count({block.file, block.name}))
            continue;
        checked.insert(block.name);

        // compare the default parameters and every variant the sizer lists
        bool listed = false;
        for (auto& [key, variant] : variants) {
            if (variant.block != block.name)
                continue;
            listed = true;
            auto placed = place_devices(all, block, variant.overrides);
            int differences = 0;
            for (const auto& device : placed) {
                auto found = variant.devices.find(device.path);
                if (found == variant.devices.end()) {
                    log << key << " " << device.path << ": in " << device.file << " line " << device.line
                        << " but not in the sizer output\n";
                    ++differences;
                    continue;
                }
                found->second.seen = true;
                if (device.nfin != found->second.nfin) {
                    log << key << " " << device.path << ": netlist nfin=" << device.nfin << ", sizer nfin="
                        << found->second.nfin << "\n";
                    ++differences;
                }
            }
            for (const auto& [name, expected] : variant.devices) {
                if (!expected.seen) {
                    log << key << " " << name << ": sizer line " << expected.line << " has no device in "
                        << block.file << "\n";
                    ++differences;
                }
            }
            log << "sizecheck: " << key << ": " << placed.size() << " devices, " << differences
                << (differences == 1 ? " difference\n" : " differences\n");
            problems += differences;
        }
        if (!listed) {
            size_t count = place_devices(all, block, {}).size();
            if (count) {
                log << "sizecheck: " << block.name << ": " << count << " devices and none in the sizer output\n";
                problems += static_cast<int>(count);
            } else {
                log << "sizecheck: " << block.name << ": no devices\n";
            }
        }
    }

    for (const auto& [key, variant] : variants)
        if (!checked.count(variant.block))
            log << "sizecheck: " << key << ": no netlist given, not checked\n";
    return problems;
}

}
