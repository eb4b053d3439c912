// ============================================================================
// router.h    cell geometry and the z3 routing model
// ============================================================================
#pragma once

#include "vialatch/netlist.h"
#include "vialatch/placement.h"
#include "vialatch/template.h"

#include <map>
#include <string>
#include <vector>

namespace vialatch {

enum class Layer { activ, poly, cont, metal1, psd, nwell };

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
    bool split() const { return !nmos.empty() && !pmos.empty() && nmos != pmos; }
    const std::string& net() const { return nmos.empty() ? pmos : nmos; }
};

// Everything fixed by the placement and its offset
struct CellGeometry {
    std::string cell;
    int sites = 0;
    nm width = 0;
    nm offset = 0;
    std::vector<NetRect> fixed;  // Activ and gate poly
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
    std::vector<NetRect> shapes;  // Metal1, poly and contacts placed by the model
    std::vector<AccessPoint> access;
    nm wire_length = 0;
    int missing_contacts = 0;
    std::string wire_proof;
    std::string contact_proof;
};

struct RouteAttempt {
    bool routed = false;
    Route route;
    std::vector<StageCount> counts;
};

// Routes at one placement and offset, with both objectives proved
RouteAttempt route_cell(const CellGeometry& geometry, const Template& tp);

// Area of the union of rectangles
double union_area(const std::vector<Rect>& rects);

}  // namespace vialatch
