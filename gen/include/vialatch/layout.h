// ============================================================================
// layout.h    finished cell shapes, GDS and LEF writers
// ============================================================================
#pragma once

#include "vialatch/router.h"
#include "vialatch/template.h"

#include <map>
#include <string>
#include <vector>

namespace vialatch {

struct Label {
    std::string text;
    nm x = 0, y = 0;
};

struct Layout {
    std::string cell;
    nm width = 0, height = 0;
    std::vector<NetRect> rects;
    std::vector<Label> labels;
    std::vector<std::string> ports;              // schematic order
    std::map<std::string, std::string> direction;  // LEF direction of each port
};

Layout transistor_layout(const Netlist& netlist, const CellGeometry& geometry, const Route& route, const Template& tp);
Layout tap_layout(const Netlist& netlist, const Template& tp);
Layout fill_layout(const Netlist& netlist, int sites, const Template& tp);

void write_gds(const Layout& layout, const Template& tp, const std::string& path);
void write_lef(const Layout& layout, const Template& tp, const std::string& path);

}  // namespace vialatch
