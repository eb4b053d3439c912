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
    nm pad = 0;        // pad centre that the placement rules found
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
    std::map<std::string, nm> crossings;   // wall net to its crossing column
    std::vector<std::string> poly_passes;  // nets that pass a wall only in poly
    std::vector<std::string> released;     // wall nets whose walls the rules let go to Metal2
};

// Figures of one z3 stage
struct StageCount {
    std::string stage;
    std::string result;
    unsigned long long rlimit = 0;
};

// Widths and walls a placement solve may use
struct PlacementScope {
    int largest = 0;      // widest width tried; the template's largest when 0
    bool walls = false;   // wall nets may move their walls to Metal2
};

struct PlacementSolve {
    int optimum_sites = 0;              // 0 when no width up to the largest holds a placement
    std::string proof;
    std::vector<Placement> candidates;  // drawn at one width
    bool exhausted = false;             // no placement is left at that width
    std::vector<std::string> traps;     // of the core of the last unsatisfiable width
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

// Split column of two widths: both pads fit one above the other
bool split_allowed(const Template& tp, nm nmos_width, nm pmos_width);

// Placements of one width, drawn one by one under a rising bound on total
// net span, each blocked before the next
class Drawer {
  public:
    Drawer(const Netlist& netlist, const Template& tp, int sites, bool walls = false);
    ~Drawer();
    std::optional<Placement> next();
    bool exhausted() const;
    const std::vector<StageCount>& counts() const;

  private:
    struct State;
    std::unique_ptr<State> state_;
};

PlacementSolve solve_placement(const Netlist& netlist, const Template& tp, int sites, bool walls = false);
PlacementSolve solve_placement(const Netlist& netlist, const Template& tp, bool enumerate = true,
                               PlacementScope scope = {});

}  // namespace vialatch
