// ============================================================================
// generator.h    one cell from schematic to GDS, LEF and report
// ============================================================================
#pragma once

#include <ostream>
#include <string>
#include <vector>

namespace vialatch {

struct Options {
    std::string template_path;
    std::string schematic;
    std::string cell;
    std::string out_dir;
    bool placement_only = false;  // solve report of the placement alone
    bool verbose = false;         // one log line for each routing attempt
    int max_sites = 0;            // below the template's largest width when set
    int min_sites = 0;            // no width below it is routed, in either stage, when set
    int placements = 0;           // placements drawn at each width, in place of the template's count, when set
    std::string kit_cell;         // the kit cell whose width Metal1 and poly must fail at before Metal2 walls
    std::vector<std::string> forced_walls;  // wall nets that cross on Metal2 by the designer's choice
};

// Returns the exit status; a failed run leaves no output for the cell
int run(const Options& options, std::ostream& log, std::ostream& err);

}  // namespace vialatch
