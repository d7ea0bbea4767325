// CSV tables

#include "csv.hpp"

#include <cerrno>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace gorva {

namespace {

std::vector<std::string> split(const std::string& line)
{
    std::vector<std::string> fields;
    std::string field;
    std::istringstream stream(line);
    while (std::getline(stream, field, ','))
        fields.push_back(field);
    if (!line.empty() && line.back() == ',')
        fields.emplace_back();
    for (auto& item : fields) {
        size_t first = item.find_first_not_of(" \t\r");
        size_t last = item.find_last_not_of(" \t\r");
        item = first == std::string::npos ? "" : item.substr(first, last - first + 1);
    }
    return fields;
}

}

double parse_number(const std::string& text, const std::string& where)
{
    if (text.empty())
        throw std::runtime_error(where + ": empty number");
    char* end = nullptr;
    errno = 0;
    double value = std::strtod(text.c_str(), &end);
    if (errno != 0 || end == text.c_str() || *end != '\0')
        throw std::runtime_error(where + ": not a number: '" + text + "'");
    return value;
}

Table read_csv(const std::string& path)
{
    std::ifstream input(path);
    if (!input)
        throw std::runtime_error("cannot read " + path);

    Table table;
    table.path = path;
    std::string line;
    int number = 0;
    while (std::getline(input, line)) {
        ++number;
        if (!line.empty() && line.back() == '\r')
            line.pop_back();
        if (line.empty() || line[0] == '#')
            continue;
        auto fields = split(line);
        if (table.columns.empty()) {
            table.columns = fields;
            continue;
        }
        if (fields.size() != table.columns.size())
            throw std::runtime_error(path + ":" + std::to_string(number) + ": "
                                     + std::to_string(fields.size()) + " fields, header has "
                                     + std::to_string(table.columns.size()));
        table.rows.push_back(fields);
    }
    if (table.columns.empty())
        throw std::runtime_error(path + ": no header line");
    if (table.rows.empty())
        throw std::runtime_error(path + ": no rows");
    return table;
}

size_t Table::column(const std::string& name) const
{
    for (size_t i = 0; i < columns.size(); ++i)
        if (columns[i] == name)
            return i;
    throw std::runtime_error(path + ": no column '" + name + "'");
}

double Table::number(size_t row, size_t column) const
{
    return parse_number(rows.at(row).at(column),
                        path + " row " + std::to_string(row + 1) + " column " + columns.at(column));
}

const std::string& Table::text(size_t row, size_t column) const
{
    return rows.at(row).at(column);
}

}
