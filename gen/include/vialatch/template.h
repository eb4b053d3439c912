// ============================================================================
// template.h    cell template, kit rules and kit layers
// ============================================================================
#pragma once

#include "vialatch/common.h"
#include "vialatch/netlist.h"

#include <map>
#include <string>
#include <utility>
#include <vector>

namespace vialatch {

struct Rules {
    std::string path;
    std::map<std::string, double> values;

    nm operator()(const std::string& name) const;
    double raw(const std::string& name) const;
};

struct Layers {
    std::string path;
    std::map<std::string, std::pair<int, int>> by_name;

    std::pair<int, int> operator()(const std::string& name) const;
};

enum class Band { nmos, gap, pmos };

struct Row {
    nm y = 0;
    Band band = Band::nmos;
};

struct SolverLimits {
    unsigned seed = 1;
    int max_sites = 24;
    int max_fingers = 4;
    unsigned rlimit_placement = 0;
    unsigned rlimit_routing = 0;
    int placements_per_width = 8;
    int span_steps = 4;
    nm offset_step = 10;
    int offsets_per_placement = 8;

    // Candidate router
    nm reach_margin = 0;          // past a net's outermost terminals
    double poly_weight = 1;       // search cost of poly over Metal1 of one length
    int candidates_per_net = 0;   // searched before the first selection
    int candidates_per_round = 0; // searched for each net of a core in each round
    int rounds = 0;               // negotiation rounds before the placement is undecided
    int fill_passes = 0;          // notch fills of one candidate before it is dropped
    unsigned rlimit_length = 0;   // count of the wire-length search and its proof
};

struct Template {
    Rules rules;
    Layers layers;
    DeviceKinds kinds;

    std::string site_name;
    nm site_width = 0, height = 0;
    nm rail_width = 0;
    nm nmos_bottom = 0, nmos_top = 0, pmos_bottom = 0, pmos_top = 0;
    nm well_edge = 0;
    std::vector<Row> rows;

    // Gate pads: centre heights in the gap and offsets from the gate column
    std::vector<nm> pad_heights;
    std::vector<nm> pad_offsets;

    // Both halves of a split gate column end in the gap with room between them
    bool split_gates = false;
    nm track_offset = 0, track_pitch = 0;

    // Metal2 walls: rows that a wall's Via1 may take, and how far the Metal2
    // of a power grid's via stack can reach from a rail's centre line
    std::vector<nm> wall_via_rows;
    nm rail_metal2_reach = 0;

    // The kit's standard-cell LEF, for the width of a cell's kit counterpart
    std::string kit_lef;

    std::string tap_cell;
    int tap_sites = 0;
    Rect ntie, ptie;
    std::map<std::string, int> fills;

    SolverLimits solver;

    // Derived from the rules
    nm gate_length() const { return kinds.nmos_length; }
    nm contact_offset() const;   // gate centre to a contact column
    nm end_extension() const;    // unshared terminal past its gate edge
    nm activ_keepout() const { return rules("Act_b") / 2; }
    nm metal_keepout() const { return rules("M1_b") / 2; }
    nm poly_keepout() const { return rules("Gat_b") / 2; }
    nm pad_half() const { return rules("Cnt_a") / 2 + rules("Cnt_d"); }  // half the poly of a gate pad
    nm metal2_end() const { return rules("V1_a") / 2 + rules("M2_c1"); }  // Via1 centre to a wall's Metal2 end
    // A wall's Via1 may sit this far above or below its row, so that its
    // Metal1 landing lines up with one edge of the row's wire and reaches
    // only the row on the other side
    nm wall_via_shift() const { return rules("V1_a") / 2 + rules("V1_c") - rules("M1_a") / 2; }

    // Rows of the band on which a contact keeps Cnt.c inside this diffusion
    std::vector<nm> contact_rows(bool pmos, nm bottom, nm top) const;
    nm band_limit(bool pmos) const { return pmos ? pmos_top - pmos_bottom : nmos_top - nmos_bottom; }
};

std::string expand_path(const std::string& text);
Template read_template(const std::string& path);

// Width in sites of a cell in the kit's standard-cell LEF
int kit_sites(const Template& tp, const std::string& cell);

}  // namespace vialatch
