// ============================================================================
// main.cpp    vialatch-enum command line
// ============================================================================

#include "enumerate.h"

#include <iostream>
#include <string>
#include <vector>

int main(int argc, char** argv) {
    std::vector<std::string> arguments(argv + 1, argv + argc);
    return vialatch_enum::run(arguments, std::cout, std::cerr);
}
