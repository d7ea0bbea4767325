// Design targets

#include "targets.hpp"

#include "csv.hpp"

#include <stdexcept>

namespace gorva {

Targets::Targets(const std::string& path) : path_(path)
{
    Table table = read_csv(path);
    size_t block = table.column("block"), name = table.column("name"), value = table.column("value"),
           unit = table.column("unit"), source = table.column("source");
    for (size_t row = 0; row < table.rows.size(); ++row) {
        std::string key = table.text(row, block) + "." + table.text(row, name);
        if (rows_.count(key))
            throw std::runtime_error(path + ": target " + key + " is given twice");
        rows_[key] = {table.text(row, block), table.text(row, name), table.text(row, unit),
                      table.text(row, source), table.number(row, value)};
    }
}

const Targets::Row& Targets::find(const std::string& block, const std::string& name) const
{
    auto found = rows_.find(block + "." + name);
    if (found == rows_.end())
        throw std::runtime_error(path_ + ": no target " + block + "." + name);
    return found->second;
}

double Targets::get(const std::string& block, const std::string& name) const
{
    return find(block, name).value;
}

std::string Targets::unit(const std::string& block, const std::string& name) const
{
    return find(block, name).unit;
}

std::string Targets::source(const std::string& block, const std::string& name) const
{
    return find(block, name).source;
}

}
