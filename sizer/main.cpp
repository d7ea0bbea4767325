// Gorva first-cut sizer

#include "blocks.hpp"
#include "equations.hpp"

#include <exception>
#include <iostream>
#include <string>

int main(int argc, char** argv)
{
    std::string tables = "build/tables/tt";
    std::string targets_path = "sizer/targets.csv";
    for (int i = 1; i < argc; ++i) {
        std::string option = argv[i];
        if ((option == "--tables" || option == "--targets") && i + 1 < argc) {
            (option == "--tables" ? tables : targets_path) = argv[++i];
        } else {
            std::cerr << "usage: gorva_sizer [--tables CORNER_FOLDER] [--targets TARGETS_CSV]\n";
            return 2;
        }
    }

    try {
        gorva::Kit kit(tables);
        gorva::Targets targets(targets_path);
        gorva::Report report;
        gorva::size_blocks(kit, targets, report);
        std::cout << "# gorva_sizer --tables " << tables << " --targets " << targets_path << "\n";
        for (const auto& [key, row] : targets.rows())
            std::cout << "# input " << key << " = " << gorva::number(row.value, 4)
                      << (row.unit.empty() ? "" : " " + row.unit) << " (" << row.source << ")\n";
        report.print(std::cout);
        std::cerr << "gorva_sizer: " << report.lines().size() << " devices sized from " << tables << "\n";
        return 0;
    } catch (const std::exception& error) {
        std::cerr << "gorva_sizer: " << error.what() << "\n";
        return 1;
    }
}
