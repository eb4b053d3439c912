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
    int min_sites = 0;            // no width below it is routed when set
    int placements = 0;           // placements drawn at each width, in place of the template's count, when set
    int target_sites = 0;         // width routed first, such as a reference layout's, when set
    std::string kit_cell;         // the kit cell whose width is routed first, with no target set
};

// Returns the exit status; a failed run leaves no output for the cell
int run(const Options& options, std::ostream& log, std::ostream& err);

}  // namespace vialatch
