// ============================================================================
// router.h    cell geometry and the route-parts router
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
    bool metal2_walls = false;  // wall nets may cross the gap on Metal2
    std::vector<std::string> forced_walls;  // wall nets that must cross on Metal2
};

CellGeometry derive_geometry(const Netlist& netlist, const Placement& placement, nm offset, const Template& tp);

struct AccessPoint {
    std::string pin;
    nm x = 0, y = 0;
};

// A wall net's crossing of the gap on a Metal2 track
struct Metal2Wall {
    std::string net;
    nm x = 0, low = 0, high = 0;  // track and the two Via1 centres
};

struct Route {
    std::vector<NetRect> shapes;  // Metal1, poly, contacts, Via1 and Metal2 chosen by the model
    std::vector<AccessPoint> access;
    nm wire_length = 0;
    int missing_contacts = 0;
    int poly_bars = 0;
    std::vector<Metal2Wall> walls;
    std::string wall_proof;
    std::string wire_proof;
    std::string contact_proof;
};

// Size of one routing model, for the solve report
struct ModelCounts {
    int parts = 0, options = 0, items = 0, dropped = 0, variables = 0;
    int short_clauses = 0, spacing_clauses = 0, notch_clauses = 0, structure_clauses = 0;
};

struct RouteAttempt {
    bool routed = false;
    std::string reason;  // why it did not route
    std::vector<std::string> failing_nets;  // nets of an unsatisfiable core
    Route route;
    ModelCounts model;
    std::vector<StageCount> counts;
};

// Routes one placement and offset, with both objectives proved
RouteAttempt route_cell(const CellGeometry& geometry, const Template& tp);

// Area of the union of rectangles
double union_area(const std::vector<Rect>& rects);

}  // namespace vialatch
