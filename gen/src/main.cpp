// ============================================================================
// main.cpp    command line of vialatch-gen
// ============================================================================

#include "vialatch/generator.h"

#include <iostream>
#include <cstdlib>
#include <string>

int main(int argc, char** argv) {
    vialatch::Options options;
    options.template_path = "tech/template.json";
    options.out_dir = "build";
    for (int i = 1; i < argc; ++i) {
        std::string arg = argv[i];
        auto value = [&]() -> std::string {
            if (i + 1 >= argc) {
                std::cerr << "vialatch-gen: error: " << arg << " needs a value\n";
                std::exit(2);
            }
            return argv[++i];
        };
        if (arg == "--template") options.template_path = value();
        else if (arg == "--schematic") options.schematic = value();
        else if (arg == "--cell") options.cell = value();
        else if (arg == "--out") options.out_dir = value();
        else if (arg == "--placement-only") options.placement_only = true;
        else if (arg == "--verbose") options.verbose = true;
        else if (arg == "--kit-cell") options.kit_cell = value();
        else if (arg == "--max-sites" || arg == "--min-sites" || arg == "--placements" || arg == "--target-sites") {
            std::string text = value();
            char* end = nullptr;
            long sites = std::strtol(text.c_str(), &end, 10);
            if (text.empty() || *end != '\0' || sites < 1) {
                std::cerr << "vialatch-gen: error: " << arg << " needs a whole number of at least 1, not '" << text << "'\n";
                return 2;
            }
            (arg == "--max-sites"   ? options.max_sites
             : arg == "--min-sites" ? options.min_sites
             : arg == "--placements" ? options.placements
                                     : options.target_sites) = static_cast<int>(sites);
        }
        else {
            std::cerr << "usage: vialatch-gen --cell NAME --schematic FILE [--template FILE] [--out DIR] [--placement-only] [--verbose] [--max-sites N] [--min-sites N] [--placements N] [--target-sites N] [--kit-cell NAME]\n";
            return 2;
        }
    }
    if (options.schematic.empty()) options.schematic = "cells/" + options.cell + ".spice";
    return vialatch::run(options, std::cout, std::cerr);
}
