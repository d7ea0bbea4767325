// CSV tables
#pragma once

#include <string>
#include <vector>

namespace gorva {

class Table {
public:
    std::string path;
    std::vector<std::string> columns;
    std::vector<std::vector<std::string>> rows;

    size_t column(const std::string& name) const;
    double number(size_t row, size_t column) const;
    const std::string& text(size_t row, size_t column) const;
};

// Lines starting with '#' are comments, the first other line names the columns.
Table read_csv(const std::string& path);

double parse_number(const std::string& text, const std::string& where);

}
