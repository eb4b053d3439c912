// ============================================================================
// placement.h    device rows, columns and orientations
// ============================================================================
#pragma once

#include "vialatch/netlist.h"
#include "vialatch/template.h"

#include <map>
#include <memory>
#include <optional>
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
    bool cut = false;  // a break on its right, though the neighbour's facing terminal is of its net
    std::optional<nm> shared_contact;  // contact shared with the right neighbour

    const std::string& left() const { return flip ? drain : source; }
    const std::string& right() const { return flip ? source : drain; }
};

struct Placement {
    std::vector<Finger> fingers;
    int sites = 0;
    nm width = 0;
    nm extent_left = 0, extent_right = 0;  // diffusion extent, before the offset
    nm span = 0;                           // total net span
    int splits = 0;                        // split gate columns
};

// Figures of one z3 stage
struct StageCount {
    std::string stage;
    std::string result;
    unsigned long long rlimit = 0;
};

struct PlacementSolve {
    int optimum_sites = 0;              // 0 when no width up to the largest holds a placement
    std::string proof;
    std::vector<Placement> candidates;  // drawn at one width
    bool exhausted = false;             // no placement is left at that width
    std::vector<StageCount> counts;
};

std::vector<Finger> fold(const Netlist& netlist, const Template& tp);

// Least width that the row span bound allows
int span_bound_sites(const Netlist& netlist, const Template& tp);

// Pitch rules between neighbouring gates of one row
struct Pitches {
    nm contacted = 0, plain = 0, broken = 0, edge = 0;
};
Pitches pitches(const Template& tp);

// Nets whose shared diffusion needs no contact
std::vector<std::string> plain_nets(const Netlist& netlist, const std::vector<Finger>& fingers);

// Placements of one width, drawn one by one with fewer split columns first
// and under a rising bound on total net span, each blocked before the next
class Drawer {
  public:
    Drawer(const Netlist& netlist, const Template& tp, int sites);
    ~Drawer();
    std::optional<Placement> next();
    bool exhausted() const;
    const std::vector<StageCount>& counts() const;

  private:
    struct State;
    std::unique_ptr<State> state_;
};

PlacementSolve solve_placement(const Netlist& netlist, const Template& tp, int sites);

// Least width from the row span bound up to `largest` (the template's
// largest when 0); with `enumerate`, the placements drawn there
PlacementSolve solve_placement(const Netlist& netlist, const Template& tp, bool enumerate = true, int largest = 0);

}  // namespace vialatch
