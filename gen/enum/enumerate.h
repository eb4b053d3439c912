// ============================================================================
// enumerate.h    exact least cell width by brute force
// ============================================================================
#pragma once

#include <cstdint>
#include <iosfwd>
#include <optional>
#include <stdexcept>
#include <string>
#include <vector>

namespace vialatch_enum {

// ----------------------------------------------------------------------------
// Errors and units
// ----------------------------------------------------------------------------

struct Error : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// Too many fingers to enumerate
struct Refused : std::runtime_error {
    using std::runtime_error::runtime_error;
};

using nanometres = std::int64_t;

// Micrometres to whole nanometres
nanometres to_nanometres(double micrometres);

// ----------------------------------------------------------------------------
// Kit and template
// ----------------------------------------------------------------------------

struct Kit {
    std::string nmos_model, pmos_model;
    std::string power, ground;
    nanometres site = 0;
    nanometres band[2] = {0, 0};    // limit per row: 0 NMOS, 1 PMOS
    nanometres length[2] = {0, 0};  // gate length per row
    int max_fingers = 0;
    int max_sites = 0;  // largest cell width that the generator tries

    // Kit rules
    nanometres gate_length = 0;       // Gat_a
    nanometres gate_space = 0;        // Gat_b
    nanometres gate_end = 0;          // Gat_c
    nanometres gate_active = 0;       // Gat_d
    nanometres contact_size = 0;      // Cnt_a
    nanometres contact_enclosure = 0; // Cnt_c
    nanometres contact_gate = 0;      // Cnt_f
    nanometres active_space = 0;      // Act_b

    // Split columns: two gate nets in one column, cut in the band gap
    bool split_columns = false;
};

Kit read_template(const std::string& path);

// ----------------------------------------------------------------------------
// Netlist
// ----------------------------------------------------------------------------

struct Transistor {
    std::string name;
    std::string drain, gate, source, bulk;
    bool pmos = false;
    nanometres width = 0;
};

struct Circuit {
    std::string name;
    std::vector<std::string> ports;
    std::vector<Transistor> transistors;
};

// SPICE number with suffix, in SI units
double parse_number(const std::string& text);

Circuit parse_schematic(std::istream& in, const std::string& cell, const Kit& kit);
Circuit read_schematic(const std::string& path, const std::string& cell, const Kit& kit);

// ----------------------------------------------------------------------------
// Folding and enumeration
// ----------------------------------------------------------------------------

struct Finger {
    std::string name;
    bool pmos = false;
    std::string drain, gate, source;
    nanometres width = 0;
};

std::vector<Finger> fold(const Circuit& circuit, const Kit& kit);

// Gate centre distances in one row
struct Pitches {
    nanometres plain     = 0;  // shared terminal without a contact
    nanometres contacted = 0;  // shared terminal with a contact
    nanometres broken    = 0;  // diffusion break
    nanometres end       = 0;  // cell edge to the first or last gate
};

// Side 0 NMOS, 1 PMOS
Pitches row_pitches(const Kit& kit, int side);

constexpr int most_transistors = 8;

struct Enumeration {
    int fingers = 0;         // after folding
    int sites = 0;           // least width; 0 when no fingers
    std::uint64_t orders = 0; // complete orders reached
};

// Throws Refused past most_transistors fingers
Enumeration enumerate(const Circuit& circuit, const Kit& kit);

// ----------------------------------------------------------------------------
// Report and command line
// ----------------------------------------------------------------------------

// Widths in sites; none where the report gives null
struct Report {
    std::optional<int> optimum_sites;
    bool routing = false;              // the report has a routing section
    std::optional<int> routed_sites;
};

Report read_report(const std::string& path, const std::string& cell);

// Width in micrometres from SIZE in MACRO cell
double read_lef_width(const std::string& path, const std::string& cell);

// Exit status: 0 pass or not applicable, 1 fail, 2 error, 3 refused
int run(const std::vector<std::string>& arguments, std::ostream& out, std::ostream& err);

}  // namespace vialatch_enum
