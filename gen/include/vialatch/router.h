// ============================================================================
// router.h    cell geometry and the candidate router
// ============================================================================
#pragma once

#include "vialatch/netlist.h"
#include "vialatch/placement.h"
#include "vialatch/template.h"

#include <map>
#include <string>
#include <vector>

namespace vialatch {

enum class Layer { activ, poly, cont, metal1, via1, metal2, psd, nwell };

struct NetRect {
    Layer layer = Layer::metal1;
    Rect rect;
    std::string net;
};

// A diffusion terminal that carries its own contacts
struct Terminal {
    bool pmos = false;
    std::string net;
    nm x = 0;
    nm activ_bottom = 0, activ_top = 0;
};

// Gate nets of one poly column; both set and unequal in a split column
struct GateColumn {
    std::string nmos, pmos;
    nm nmos_end = 0;    // top of the NMOS stripe where it stops in the gap
    nm pmos_end = 0;    // bottom of the PMOS stripe where it stops in the gap
    bool split() const { return !nmos.empty() && !pmos.empty() && nmos != pmos; }
    bool through() const { return !nmos.empty() && nmos == pmos; }
    const std::string& net() const { return nmos.empty() ? pmos : nmos; }
};

// Everything fixed by the placement and its offset
struct CellGeometry {
    std::string cell;
    int sites = 0;
    nm width = 0;
    nm offset = 0;
    std::vector<NetRect> fixed;  // Activ and gate stripes
    std::vector<Terminal> terminals;
    std::map<nm, GateColumn> gate_columns;
    std::vector<std::string> nets, pins;
};

CellGeometry derive_geometry(const Netlist& netlist, const Placement& placement, nm offset, const Template& tp);

struct AccessPoint {
    std::string pin;
    nm x = 0, y = 0;
};

struct Route {
    std::vector<NetRect> shapes;  // Metal1, poly, contacts, Via1 and Metal2 of the chosen candidates
    std::vector<AccessPoint> access;
    nm wire_length = 0;
    std::string wire_proof;
    bool length_proved = false;
};

// Size of one routing attempt, for the solve report
struct RouteStats {
    int nodes = 0, edges = 0;
    std::map<std::string, int> candidates;  // kept for each net
    int dropped = 0;                        // searched trees not clean on their own
    int short_clauses = 0, spacing_clauses = 0;
    int rounds = 0;
};

struct RouteAttempt {
    bool routed = false;
    bool refuted = false;   // a net has no route on the grid even alone
    std::string reason;     // why it did not route
    std::vector<std::string> failing_nets;  // nets of the last unsatisfiable core
    Route route;
    RouteStats stats;
    std::vector<StageCount> counts;
};

// Routes one placement and offset, with the least wire length proved over
// the candidates where its count allows
RouteAttempt route_cell(const CellGeometry& geometry, const Template& tp);

// Area of the union of rectangles
double union_area(const std::vector<Rect>& rects);

}  // namespace vialatch
