// Block netlist size check

#include "check.hpp"

#include <exception>
#include <iostream>

int main(int argc, char** argv)
{
    if (argc < 3) {
        std::cerr << "usage: gorva_sizecheck SIZES NETLIST...\n";
        return 2;
    }
    std::vector<std::string> netlists(argv + 2, argv + argc);
    try {
        int problems = gorva::check_sizes(argv[1], netlists, std::cout);
        if (problems) {
            std::cout << "sizecheck: FAIL, " << problems << " problems\n";
            return 1;
        }
        std::cout << "sizecheck: PASS, " << netlists.size() << " netlists agree with " << argv[1] << "\n";
        return 0;
    } catch (const std::exception& error) {
        std::cout << "sizecheck: FAIL, " << error.what() << "\n";
        return 1;
    }
}
