// Design targets
#pragma once

#include <map>
#include <set>
#include <string>

namespace gorva {

class Targets {
public:
    // Reads block,name,value,unit,source rows.
    explicit Targets(const std::string& path);

    double get(const std::string& block, const std::string& name) const;
    std::string unit(const std::string& block, const std::string& name) const;
    std::string source(const std::string& block, const std::string& name) const;

    // Targets by block and name, for the printed inputs.
    struct Row {
        std::string block, name, unit, source;
        double value;
    };
    const std::map<std::string, Row>& rows() const { return rows_; }

private:
    std::string path_;
    std::map<std::string, Row> rows_;
    const Row& find(const std::string& block, const std::string& name) const;
};

}
