// Block netlist size check

#include "check.hpp"

#include <exception>
#include <iostream>
#include <string>

int main(int argc, char** argv)
{
    std::string listed_path;
    int first = 1;
    if (argc > 2 && std::string(argv[1]) == "--listed-misses") {
        listed_path = argv[2];
        first = 3;
    }
    if (argc - first < 2) {
        std::cerr << "usage: gorva_sizecheck [--listed-misses LIST] SIZES NETLIST[:SUBCIRCUIT]...\n";
        return 2;
    }
    std::string sizes = argv[first];
    std::vector<std::string> netlists(argv + first + 1, argv + argc);

    try {
        std::vector<gorva::ListedMiss> listed;
        if (!listed_path.empty()) {
            listed = gorva::read_listed_misses(listed_path);
            std::cout << "sizecheck: " << listed.size() << " listed misses read from " << listed_path << "\n";
        }
        auto result = gorva::check_sizes(sizes, netlists, std::cout, listed);
        if (result.problems) {
            std::cout << "sizecheck: FAIL, " << result.problems << " problems, " << result.listed
                      << " listed misses\n";
            return 1;
        }
        std::cout << "sizecheck: PASS, " << netlists.size() << " netlists agree with " << sizes << " apart from "
                  << result.listed << " listed misses\n";
        return 0;
    } catch (const std::exception& error) {
        std::cout << "sizecheck: FAIL, " << error.what() << "\n";
        return 1;
    }
}
