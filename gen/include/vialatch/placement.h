// ============================================================================
// placement.h    device rows, columns and orientations
// ============================================================================
#pragma once

#include "vialatch/netlist.h"
#include "vialatch/template.h"

#include <string>
#include <vector>

namespace vialatch {

// One finger of a device, as placed in its row
struct Finger {
    std::string name;
    int device = 0;
    bool pmos = false;
    std::string drain, gate, source;
    nm width = 0;

    int pos = 0;       // order in the row
    bool flip = false; // false: source on the left
    nm x = 0;          // gate centre

    const std::string& left() const { return flip ? drain : source; }
    const std::string& right() const { return flip ? source : drain; }
};

struct Placement {
    std::vector<Finger> fingers;
    int sites = 0;
    nm width = 0;
    nm extent_left = 0, extent_right = 0;  // diffusion extent, before the offset
};

// Figures of one z3 stage
struct StageCount {
    std::string stage;
    std::string result;
    unsigned long long rlimit = 0;
};

struct PlacementSolve {
    int optimum_sites = 0;
    std::string proof;
    std::vector<Placement> candidates;  // at the optimum width, compacted
    std::vector<StageCount> counts;
};

std::vector<Finger> fold(const Netlist& netlist, const Template& tp);

// Pitch rules between neighbouring gates of one row
struct Pitches {
    nm contacted = 0, plain = 0, broken = 0, edge = 0;
};
Pitches pitches(const Template& tp);

// Nets whose shared diffusion needs no contact
std::vector<std::string> plain_nets(const Netlist& netlist, const std::vector<Finger>& fingers);

PlacementSolve solve_placement(const Netlist& netlist, const Template& tp, int sites);
PlacementSolve solve_placement(const Netlist& netlist, const Template& tp, bool enumerate = true);

}  // namespace vialatch
