// ============================================================================
// netlist.h    transistor netlist of one cell
// ============================================================================
#pragma once

#include "vialatch/common.h"

#include <map>
#include <set>
#include <string>
#include <vector>

namespace vialatch {

struct Device {
    std::string name;
    bool pmos = false;
    std::string drain, gate, source, body;
    nm width = 0;
    nm length = 0;
};

struct Netlist {
    std::string cell;
    std::vector<std::string> ports;
    std::vector<Device> devices;

    std::set<std::string> nets() const;
};

// Models and supplies that a schematic may use
struct DeviceKinds {
    std::string nmos, pmos;
    nm nmos_length = 0, pmos_length = 0;
    std::string power, ground;
};

Netlist read_spice(const std::string& path, const std::string& cell, const DeviceKinds& kinds);

double parse_spice_number(const std::string& text);

}  // namespace vialatch
