// ============================================================================
// enumerate.cpp    exact least cell width by brute force
// ============================================================================

#include "enumerate.h"

#include <nlohmann/json.hpp>

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <cstring>
#include <fstream>
#include <limits>
#include <map>
#include <set>
#include <sstream>

namespace vialatch_enum {

using json = nlohmann::json;

constexpr nanometres grid = 5;  // placement grid

// ============================================================================
// Units and text
// ============================================================================

nanometres to_nanometres(double micrometres) {
    if (!std::isfinite(micrometres)) throw Error("a length is not a finite number");
    return static_cast<nanometres>(std::llround(micrometres * 1000.0));
}

static std::string lowercase(std::string text) {
    for (auto& letter : text) letter = static_cast<char>(std::tolower(static_cast<unsigned char>(letter)));
    return text;
}

static std::string micrometre_text(nanometres value) {
    std::ostringstream out;
    out.setf(std::ios::fixed);
    out.precision(3);
    out << static_cast<double>(value) / 1000.0;
    return out.str();
}

// ============================================================================
// Template and kit rules
// ============================================================================

static json load_json(const std::string& path, const std::string& what) {
    std::ifstream in(path);
    if (!in) throw Error("cannot read the " + what + " " + path);
    try {
        return json::parse(in);
    } catch (const json::exception&) {
        throw Error("the " + what + " " + path + " is not valid JSON");
    }
}

// Dotted key lookup
static const json& lookup(const json& root, const std::string& dotted, const std::string& what) {
    const json* node = &root;
    std::istringstream parts(dotted);
    for (std::string part; std::getline(parts, part, '.');) {
        if (!node->is_object() || !node->contains(part)) throw Error("the " + what + " has no " + dotted);
        node = &(*node)[part];
    }
    return *node;
}

static std::string text_at(const json& root, const std::string& dotted, const std::string& what) {
    const json& node = lookup(root, dotted, what);
    if (!node.is_string()) throw Error("the " + what + " value " + dotted + " is not a string");
    return node.get<std::string>();
}

static double number_at(const json& root, const std::string& dotted, const std::string& what) {
    const json& node = lookup(root, dotted, what);
    if (!node.is_number()) throw Error("the " + what + " value " + dotted + " is not a number");
    return node.get<double>();
}

// $NAME and ${NAME} from the environment
static std::string expand_environment(const std::string& text) {
    std::string out;
    for (std::size_t i = 0; i < text.size();) {
        if (text[i] != '$') {
            out += text[i++];
            continue;
        }
        std::size_t start = i + 1, stop = start;
        bool braced = start < text.size() && text[start] == '{';
        if (braced) {
            stop = text.find('}', start);
            if (stop == std::string::npos) throw Error("the path " + text + " has an unclosed ${");
            ++start;
        } else {
            while (stop < text.size() &&
                   (std::isalnum(static_cast<unsigned char>(text[stop])) || text[stop] == '_'))
                ++stop;
        }
        std::string name = text.substr(start, stop - start);
        if (name.empty()) throw Error("the path " + text + " has a bare $");
        const char* value = std::getenv(name.c_str());
        if (!value || !*value) throw Error("the environment variable " + name + " is not set (in " + text + ")");
        out += value;
        i = braced ? stop + 1 : stop;
    }
    return out;
}

// Non-empty list of lengths
static std::vector<nanometres> lengths_at(const json& root, const std::string& dotted, const std::string& what) {
    const json& node = lookup(root, dotted, what);
    if (!node.is_array() || node.empty())
        throw Error("the " + what + " value " + dotted + " is not a list of numbers");
    std::vector<nanometres> values;
    for (const json& item : node) {
        if (!item.is_number()) throw Error("the " + what + " value " + dotted + " is not a list of numbers");
        values.push_back(to_nanometres(item.get<double>()));
    }
    return values;
}

static std::vector<nanometres> row_heights(const json& settings) {
    const json& rows = lookup(settings, "rows", "template");
    if (!rows.is_array() || rows.empty()) throw Error("the template value rows is not a list of rows");
    std::vector<nanometres> heights;
    for (const json& row : rows) {
        if (!row.is_object() || !row.contains("y") || !row["y"].is_number())
            throw Error("the template value rows has a row without a numeric y");
        heights.push_back(to_nanometres(row["y"].get<double>()));
    }
    return heights;
}

static nanometres band_limit(const json& settings, const std::string& row) {
    const json& band = lookup(settings, "bands." + row, "template");
    if (!band.is_array() || band.size() != 2 || !band[0].is_number() || !band[1].is_number())
        throw Error("the template value bands." + row + " is not a [bottom, top] pair");
    nanometres limit = to_nanometres(band[1].get<double>()) - to_nanometres(band[0].get<double>());
    if (limit <= 0) throw Error("the template band " + row + " has no height");
    return limit;
}

Kit read_template(const std::string& path) {
    const json settings = load_json(path, "template");
    const std::string what = "template";
    Kit kit;
    kit.nmos_model = text_at(settings, "kit.nmos", what);
    kit.pmos_model = text_at(settings, "kit.pmos", what);
    kit.power = text_at(settings, "supplies.power", what);
    kit.ground = text_at(settings, "supplies.ground", what);
    kit.site = to_nanometres(number_at(settings, "site.width", what));
    if (kit.site <= 0) throw Error("the template site width is not positive");
    kit.band[0] = band_limit(settings, "nmos");
    kit.band[1] = band_limit(settings, "pmos");
    const json& most = lookup(settings, "solver.max_fingers", what);
    if (!most.is_number_integer() || most.get<int>() < 1)
        throw Error("the template value solver.max_fingers is not a positive whole number");
    kit.max_fingers = most.get<int>();
    const json& widest = lookup(settings, "solver.max_sites", what);
    if (!widest.is_number_integer() || widest.get<int>() < 1)
        throw Error("the template value solver.max_sites is not a positive whole number");
    kit.max_sites = widest.get<int>();

    // Kit rule file
    const std::string rule_path = expand_environment(text_at(settings, "kit.rules", what));
    const json deck = load_json(rule_path, "kit rule file");
    if (!deck.is_object() || !deck.contains("drc_rules") || !deck["drc_rules"].is_object())
        throw Error("the kit rule file " + rule_path + " has no drc_rules");
    const json& rules = deck["drc_rules"];
    auto rule = [&](const std::string& name) {
        if (!rules.contains(name)) throw Error("the kit rule file " + rule_path + " has no rule " + name);
        if (!rules[name].is_number()) throw Error("the kit rule " + name + " is not a number");
        nanometres value = to_nanometres(rules[name].get<double>());
        if (value <= 0) throw Error("the kit rule " + name + " is not positive");
        return value;
    };
    kit.length[0] = rule(text_at(settings, "kit.nmos_length_rule", what));
    kit.length[1] = rule(text_at(settings, "kit.pmos_length_rule", what));
    kit.gate_length = rule("Gat_a");
    kit.gate_space = rule("Gat_b");
    kit.gate_end = rule("Gat_c");
    kit.gate_active = rule("Gat_d");
    kit.contact_size = rule("Cnt_a");
    kit.contact_enclosure = rule("Cnt_c");
    kit.contact_pad = rule("Cnt_d");
    kit.contact_active = rule("Cnt_e");
    kit.contact_gate = rule("Cnt_f");
    kit.active_space = rule("Act_b");
    kit.metal_width = rule("M1_a");
    kit.metal_space = rule("M1_b");

    // Rows and pads
    kit.nmos_bottom = to_nanometres(lookup(settings, "bands.nmos", what)[0].get<double>());
    kit.pmos_top = to_nanometres(lookup(settings, "bands.pmos", what)[1].get<double>());
    kit.rows = row_heights(settings);
    kit.pad_heights = lengths_at(settings, "pads.heights", what);
    kit.pad_offsets = lengths_at(settings, "pads.offsets", what);

    // Two cut ends of Gat_a poly, Gat_b apart, each Gat_d from its band, and
    // each stripe still Gat_c past its diffusion
    const json& nmos_band = lookup(settings, "bands.nmos", what);
    const json& pmos_band = lookup(settings, "bands.pmos", what);
    const nanometres gap = to_nanometres(pmos_band[0].get<double>()) - to_nanometres(nmos_band[1].get<double>());
    const nanometres width = kit.gate_length, to_active = kit.gate_active, end_cap = kit.gate_end;
    kit.split_columns = gap >= 2 * to_active + 2 * width + kit.gate_space && to_active + width >= end_cap &&
                        gap - to_active - width - kit.gate_space >= end_cap;
    return kit;
}

// ============================================================================
// SPICE reader
// ============================================================================

double parse_number(const std::string& text) {
    std::size_t i = 0;
    auto digits = [&]() {
        std::size_t from = i;
        while (i < text.size() && std::isdigit(static_cast<unsigned char>(text[i]))) ++i;
        return i - from;
    };
    if (i < text.size() && (text[i] == '+' || text[i] == '-')) ++i;
    std::size_t count = digits();
    if (i < text.size() && text[i] == '.') {
        ++i;
        count += digits();
    }
    if (count == 0) throw Error("cannot read the number '" + text + "'");
    // Exponent only with digits after it
    if (i < text.size() && (text[i] == 'e' || text[i] == 'E')) {
        std::size_t mark = i++;
        if (i < text.size() && (text[i] == '+' || text[i] == '-')) ++i;
        if (digits() == 0) i = mark;
    }
    double value = std::strtod(text.substr(0, i).c_str(), nullptr);
    static const std::map<std::string, double> scale = {{"", 1.0},    {"f", 1e-15}, {"p", 1e-12},
                                                        {"n", 1e-9},  {"u", 1e-6},  {"m", 1e-3},
                                                        {"k", 1e3},   {"meg", 1e6}};
    auto found = scale.find(lowercase(text.substr(i)));
    if (found == scale.end() || !std::isfinite(value)) throw Error("cannot read the number '" + text + "'");
    return value * found->second;
}

namespace {

struct Line {
    int number = 0;
    std::string text;
};

std::vector<Line> logical_lines(std::istream& in) {
    std::vector<Line> lines;
    int number = 0;
    for (std::string raw; std::getline(in, raw);) {
        ++number;
        auto dollar = raw.find('$');
        if (dollar != std::string::npos) raw.erase(dollar);
        auto first = raw.find_first_not_of(" \t\r");
        if (first == std::string::npos) continue;
        std::string text = raw.substr(first);
        if (text[0] == '*') continue;
        if (text[0] == '+') {
            if (lines.empty())
                throw Error("line " + std::to_string(number) + ": a continuation with no line before it");
            lines.back().text += " " + text.substr(1);
            continue;
        }
        lines.push_back({number, text});
    }
    return lines;
}

std::vector<std::string> words_of(const std::string& text) {
    std::istringstream in(text);
    std::vector<std::string> words;
    for (std::string word; in >> word;) words.push_back(word);
    return words;
}

bool net_name(const std::string& name) {
    if (name.empty()) return false;
    for (char letter : name)
        if (!std::isalnum(static_cast<unsigned char>(letter)) && (letter == 0 || !std::strchr("_<>[]!#", letter)))
            return false;
    return true;
}

}  // namespace

static Transistor read_device(const std::vector<std::string>& words, const std::string& where, const Kit& kit) {
    if (words.size() < 6)
        throw Error(where + ": the device " + words[0] + " needs drain, gate, source, bulk and model");
    Transistor transistor;
    transistor.name = words[0];
    transistor.drain = words[1];
    transistor.gate = words[2];
    transistor.source = words[3];
    transistor.bulk = words[4];
    for (const std::string* net : {&transistor.drain, &transistor.gate, &transistor.source, &transistor.bulk})
        if (!net_name(*net)) throw Error(where + ": cannot read the net name '" + *net + "' of " + transistor.name);

    const std::string model = lowercase(words[5]);
    if (model == lowercase(kit.nmos_model)) transistor.pmos = false;
    else if (model == lowercase(kit.pmos_model)) transistor.pmos = true;
    else throw Error(where + ": the device " + transistor.name + " uses the unknown model '" + words[5] + "'");

    double width = -1, length = -1;
    for (std::size_t i = 6; i < words.size(); ++i) {
        auto equals = words[i].find('=');
        if (equals == std::string::npos || equals == 0 || equals + 1 == words[i].size())
            throw Error(where + ": cannot read '" + words[i] + "' of " + transistor.name);
        const std::string key = lowercase(words[i].substr(0, equals));
        double value = 0;
        try {
            value = parse_number(words[i].substr(equals + 1));
        } catch (const Error& error) {
            throw Error(where + ": " + transistor.name + ": " + error.what());
        }
        if (key == "w") width = value;
        else if (key == "l") length = value;
        else if ((key == "m" || key == "nf") && value != 1.0)
            throw Error(where + ": the device " + transistor.name + " has " + key + " = " +
                        words[i].substr(equals + 1) + "; write each finger as a device");
    }
    if (width <= 0) throw Error(where + ": the device " + transistor.name + " has no width");
    if (length <= 0) throw Error(where + ": the device " + transistor.name + " has no length");
    transistor.width = to_nanometres(width * 1e6);
    nanometres gate_length = to_nanometres(length * 1e6);
    nanometres kit_length = kit.length[transistor.pmos ? 1 : 0];
    if (gate_length != kit_length)
        throw Error(where + ": the device " + transistor.name + " has L " + micrometre_text(gate_length) +
                    " um; the kit length rule gives " + micrometre_text(kit_length) + " um");
    return transistor;
}

Circuit parse_schematic(std::istream& in, const std::string& cell, const Kit& kit) {
    Circuit circuit;
    circuit.name = cell;
    std::string current;  // open subcircuit
    bool found = false;

    for (const Line& line : logical_lines(in)) {
        const auto words = words_of(line.text);
        const std::string head = lowercase(words[0]);
        const std::string where = "line " + std::to_string(line.number);

        if (head == ".subckt") {
            if (!current.empty()) throw Error(where + ": a .subckt inside the subcircuit " + current);
            if (words.size() < 2) throw Error(where + ": a .subckt with no name");
            current = words[1];
            if (current != cell) continue;
            if (found) throw Error(where + ": a second .subckt " + cell);
            found = true;
            for (std::size_t i = 2; i < words.size(); ++i) {
                if (words[i].find('=') != std::string::npos) break;
                if (!net_name(words[i])) throw Error(where + ": cannot read the port name '" + words[i] + "'");
                if (std::find(circuit.ports.begin(), circuit.ports.end(), words[i]) != circuit.ports.end())
                    throw Error(where + ": the port " + words[i] + " is named twice");
                circuit.ports.push_back(words[i]);
            }
            continue;
        }
        if (head == ".ends") {
            if (current.empty()) throw Error(where + ": .ends with no .subckt");
            current.clear();
            continue;
        }
        if (current != cell) continue;
        if (head[0] == '.') throw Error(where + ": the control line " + words[0] + " is not allowed in the cell");
        if (head[0] != 'm' && head[0] != 'x')
            throw Error(where + ": cannot read '" + line.text + "': not a transistor");
        circuit.transistors.push_back(read_device(words, where, kit));
    }
    if (!found) throw Error("the schematic has no .subckt " + cell);
    if (current == cell) throw Error("the subcircuit " + cell + " has no .ends");
    return circuit;
}

Circuit read_schematic(const std::string& path, const std::string& cell, const Kit& kit) {
    std::ifstream in(path);
    if (!in) throw Error("cannot read the schematic " + path);
    try {
        return parse_schematic(in, cell, kit);
    } catch (const Error& error) {
        throw Error(path + ": " + error.what());
    }
}

// ============================================================================
// Folding
// ============================================================================

std::vector<Finger> fold(const Circuit& circuit, const Kit& kit) {
    std::vector<Finger> fingers;
    for (const Transistor& transistor : circuit.transistors) {
        const nanometres limit = kit.band[transistor.pmos ? 1 : 0];
        const nanometres count = (transistor.width + limit - 1) / limit;
        if (count > kit.max_fingers)
            throw Error("the device " + transistor.name + " (W " + micrometre_text(transistor.width) + " um) needs " +
                        std::to_string(count) + " fingers in its band of " + micrometre_text(limit) +
                        " um; the most is " + std::to_string(kit.max_fingers));
        if (transistor.width % (grid * count) != 0)
            throw Error("the device " + transistor.name + " (W " + micrometre_text(transistor.width) +
                        " um) does not fold into " + std::to_string(count) + " equal fingers on the 5 nm grid");
        for (nanometres part = 0; part < count; ++part) {
            Finger finger;
            finger.name = count == 1 ? transistor.name : transistor.name + "." + std::to_string(part);
            finger.pmos = transistor.pmos;
            finger.drain = transistor.drain;
            finger.gate = transistor.gate;
            finger.source = transistor.source;
            finger.width = transistor.width / count;
            fingers.push_back(finger);
        }
    }
    return fingers;
}

// ============================================================================
// Split columns
// ============================================================================

// The height conditions are taken as written. With today's heights they allow
// PMOS up to 0.63 um and NMOS up to 0.76 um, past its band.
bool split_fits(const Kit& kit, nanometres nmos_width, nanometres pmos_width) {
    // Doubled heights keep half a pad and half a contact whole
    const nanometres pad = kit.contact_size + 2 * kit.contact_pad;
    const nanometres nmos_top = 2 * (kit.nmos_bottom + nmos_width);
    const nanometres pmos_bottom = 2 * (kit.pmos_top - pmos_width);
    for (const nanometres low : kit.pad_heights)
        for (const nanometres high : kit.pad_heights) {
            if (low >= high || high - low < pad + kit.gate_space) continue;
            const nanometres y1 = 2 * low, y2 = 2 * high;
            const bool clear_of_nmos = y1 - pad >= nmos_top + 2 * kit.gate_active &&
                                       y1 - kit.contact_size >= nmos_top + 2 * kit.contact_active &&
                                       y2 - pad - 2 * kit.gate_space >= nmos_top + 2 * kit.gate_end;
            const bool clear_of_pmos = y2 + pad <= pmos_bottom - 2 * kit.gate_active &&
                                       y2 + kit.contact_size <= pmos_bottom - 2 * kit.contact_active &&
                                       y1 + pad + 2 * kit.gate_space <= pmos_bottom - 2 * kit.gate_end;
            if (clear_of_nmos && clear_of_pmos) return true;
        }
    return false;
}

// ============================================================================
// Enumeration
// ============================================================================

namespace {

constexpr nanometres unset = std::numeric_limits<nanometres>::min() / 4;
constexpr int no_best = std::numeric_limits<int>::max();

// One row, fingers as states: finger * 2 + flip
struct Row {
    int count = 0;
    std::vector<int> gate;
    std::vector<int> flips;               // 1 when drain equals source
    std::vector<unsigned> earlier_twins;  // identical fingers listed before
    std::vector<nanometres> width;        // finger by finger
    std::vector<int> left_net, right_net; // state by state
    std::vector<nanometres> pitch;        // state by state
    nanometres least_pitch = 0;
    nanometres end = 0;                   // first gate from the edge

    nanometres between(int left, int right) const {
        return pitch[static_cast<std::size_t>(left * 2 * count + right)];
    }
};

struct Role {
    bool signal = false;  // not a supply
    bool plain  = false;  // two terminals in one row, no gate, no port
    bool wall   = false;  // contacts in both rows
};

// Everything a placement is checked against
struct Cell {
    Row rows[2];
    std::vector<Role> nets;
    std::vector<std::vector<bool>> split;  // NMOS finger by PMOS finger
    nanometres site           = 0;
    nanometres cross          = 0;  // gates of both rows in different columns
    nanometres contact_offset = 0;  // gate centre to an end or break contact
    nanometres pad_reach      = 0;  // largest pad offset
    nanometres pad_space      = 0;  // pads of two nets
    nanometres pad_gate       = 0;  // pad to a gate of another net
    nanometres wall_space     = 0;  // crossing to a contact, pad or crossing
    std::size_t most_over     = 0;  // nets over a column line
    bool crowding             = false;  // more signal nets than that

    // Contact rows at the ends of a wall
    nanometres bottom_row = 0, top_row = 0;
    nanometres nmos_bottom = 0, pmos_top = 0;
    nanometres contact_size = 0, contact_enclosure = 0;

    // Contact of this width legal on the bottom (NMOS) or top (PMOS) row
    bool reaches_end_row(int side, nanometres width) const {
        if (side == 0)
            return 2 * bottom_row - contact_size >= 2 * (nmos_bottom + contact_enclosure) &&
                   2 * bottom_row + contact_size <= 2 * (nmos_bottom + width - contact_enclosure);
        return 2 * top_row + contact_size <= 2 * (pmos_top - contact_enclosure) &&
               2 * top_row - contact_size >= 2 * (pmos_top - width + contact_enclosure);
    }
};

// One gate column: a state per row, -1 for none
struct Column {
    int state[2] = {-1, -1};
};

// ----------------------------------------------------------------------------
// One complete structure: positions by difference constraints
// ----------------------------------------------------------------------------

// A node position plus a fixed offset
struct Term {
    int node = 0;
    nanometres offset = 0;
};

// value[to] >= value[from] + weight
struct Edge {
    int from = 0, to = 0;
    nanometres weight = 0;
};

// |a - b| >= space
struct Separation {
    Term a, b;
    nanometres space = 0;
};

struct Contact {
    Term at;
    int net = 0;
};

struct Pad {
    int node = 0, column = 0, net = 0;
};

struct Gate {
    int column = 0, net = 0;
};

using Branch = std::vector<Edge>;

// Node 0 is the left edge and node 1 the right edge, then one node per
// column, per contacted shared terminal and per pad. The least solution of
// the difference constraints gives the least width of its branch; a rule it
// breaks is split into the ways to keep it, each a set of further
// constraints, so every placement of the structure stays in some branch.
class Placement {
public:
    Placement(const Cell& cell, const std::vector<Column>& columns, int& best)
        : cell_(cell), best_(best), columns_(static_cast<int>(columns.size())), nodes_(columns_ + 2) {
        build(columns);
    }

    void solve() {
        std::vector<nanometres> values(static_cast<std::size_t>(nodes_), unset);
        values[0] = 0;
        if (!relax(values)) return;
        close_paths();
        if (!settle_lines()) return;

        if (!settle(pad_separations_, open_)) return;
        crossings_.assign(walls_.size(), Term{});
        cross(0, values);
    }

private:
    static int column_node(int column) { return column + 2; }
    static Term at_column(int column) { return {column_node(column), 0}; }

    int sites(nanometres width) const { return static_cast<int>((width + cell_.site - 1) / cell_.site); }

    static nanometres value(const std::vector<nanometres>& values, Term term) {
        return values[static_cast<std::size_t>(term.node)] + term.offset;
    }

    // to - from >= space
    static Edge at_least(Term from, Term to, nanometres space) {
        return {from.node, to.node, space + from.offset - to.offset};
    }

    // False when the base constraints already forbid the edge
    bool possible(const Edge& edge) const {
        if (edge.from == edge.to) return edge.weight <= 0;
        const nanometres back = path(edge.to, edge.from);
        return back == unset || edge.weight + back <= 0;
    }

    // ------------------------------------------------------------------------
    // Model
    // ------------------------------------------------------------------------

    void build(const std::vector<Column>& columns) {
        const std::size_t nets = cell_.nets.size();
        terminals_.resize(nets);
        wall_contacts_.resize(nets);
        for (auto& reached : reaches_) reached.assign(nets, false);
        const nanometres offset = cell_.contact_offset;

        // Column order
        for (int c = 1; c < columns_; ++c) {
            const Column& before = columns[static_cast<std::size_t>(c - 1)];
            const Column& after = columns[static_cast<std::size_t>(c)];
            const bool across = (before.state[0] >= 0 && after.state[1] >= 0) ||
                                (before.state[1] >= 0 && after.state[0] >= 0);
            edges_.push_back({column_node(c - 1), column_node(c), across ? cell_.cross : grid});
        }

        // Rows, terminals and contacts
        for (int side = 0; side < 2; ++side) {
            const Row& row = cell_.rows[side];
            int last = -1;
            for (int c = 0; c < columns_; ++c) {
                const int state = columns[static_cast<std::size_t>(c)].state[side];
                if (state < 0) continue;
                const int finger = state / 2;
                const nanometres width = row.width[static_cast<std::size_t>(finger)];
                const int left = row.left_net[static_cast<std::size_t>(state)];
                if (last < 0) {
                    edges_.push_back({0, column_node(c), row.end});
                    add_contact({column_node(c), -offset}, left, side, width);
                } else {
                    const int before = columns[static_cast<std::size_t>(last)].state[side];
                    const nanometres before_width = row.width[static_cast<std::size_t>(before / 2)];
                    const int right = row.right_net[static_cast<std::size_t>(before)];
                    edges_.push_back({column_node(last), column_node(c), row.between(before, state)});
                    if (right != left) {
                        add_contact({column_node(last), offset}, right, side, before_width);
                        add_contact({column_node(c), -offset}, left, side, width);
                    } else if (!cell_.nets[static_cast<std::size_t>(right)].plain) {
                        const int node = nodes_++;
                        edges_.push_back({column_node(last), node, offset});
                        edges_.push_back({node, column_node(c), offset});
                        add_contact({node, 0}, right, side, std::max(width, before_width));
                    }
                }
                const int net = row.gate[static_cast<std::size_t>(finger)];
                gates_.push_back({c, net});
                if (cell_.nets[static_cast<std::size_t>(net)].signal)
                    terminals_[static_cast<std::size_t>(net)].push_back(at_column(c));
                last = c;
            }
            if (last >= 0) {
                const int state = columns[static_cast<std::size_t>(last)].state[side];
                add_contact({column_node(last), offset}, row.right_net[static_cast<std::size_t>(state)], side,
                            row.width[static_cast<std::size_t>(state / 2)]);
                edges_.push_back({column_node(last), 1, row.end});
            }
        }

        // Walls. One traps only when a finger of the wall net reaches the
        // bottom row and one the top row, each judged by its own width, so a
        // shared contact reaches a row where either of its fingers does; with
        // no legal row in a band it reaches neither.
        for (std::size_t net = 0; net < nets; ++net) {
            if (!cell_.nets[net].wall || wall_contacts_[net].empty()) continue;
            walls_.push_back(static_cast<int>(net));
            traps_.push_back(reaches_[0][net] && reaches_[1][net]);
        }

        // Pads, one per gate net of a column
        std::vector<std::vector<int>> column_nets(static_cast<std::size_t>(columns_));
        for (const Gate& gate : gates_) {
            auto& here = column_nets[static_cast<std::size_t>(gate.column)];
            if (std::find(here.begin(), here.end(), gate.net) == here.end()) here.push_back(gate.net);
        }
        for (int c = 0; c < columns_; ++c)
            for (const int net : column_nets[static_cast<std::size_t>(c)]) {
                const int node = nodes_++;
                edges_.push_back({column_node(c), node, -cell_.pad_reach});
                edges_.push_back({node, column_node(c), -cell_.pad_reach});
                pads_.push_back({node, c, net});
            }

        // Pad spacing
        for (std::size_t a = 0; a < pads_.size(); ++a) {
            for (std::size_t b = a + 1; b < pads_.size(); ++b)
                if (pads_[a].column != pads_[b].column && pads_[a].net != pads_[b].net)
                    pad_separations_.push_back({{pads_[a].node, 0}, {pads_[b].node, 0}, cell_.pad_space});
            for (const Gate& gate : gates_)
                if (gate.column != pads_[a].column && gate.net != pads_[a].net)
                    pad_separations_.push_back({{pads_[a].node, 0}, at_column(gate.column), cell_.pad_gate});
        }

        // Poly passes: two gates of a net, in either row, with only its own
        // gates between. The end columns may hold a half of another net.
        passes_.resize(nets);
        for (std::size_t net = 0; net < nets; ++net) {
            if (terminals_[net].empty()) continue;
            auto holds = [&](int c) {
                const auto& here = column_nets[static_cast<std::size_t>(c)];
                return std::find(here.begin(), here.end(), static_cast<int>(net)) != here.end();
            };
            auto only = [&](int c) {
                const auto& here = column_nets[static_cast<std::size_t>(c)];
                return here.size() == 1 && here[0] == static_cast<int>(net);
            };
            std::vector<std::pair<int, int>> spans;
            for (int i = 0; i < columns_; ++i)
                for (int j = i + 1; j < columns_ && holds(i); ++j) {
                    if (holds(j)) spans.push_back({i, j});
                    if (!only(j)) break;
                }
            for (const auto& span : spans) {
                const bool inside = std::any_of(spans.begin(), spans.end(), [&](const std::pair<int, int>& other) {
                    return other != span && other.first <= span.first && span.second <= other.second;
                });
                if (!inside) passes_[net].push_back(span);
            }
        }
    }

    void add_contact(Term at, int net, int side, nanometres width) {
        const std::size_t index = static_cast<std::size_t>(net);
        contacts_.push_back({at, net});
        if (cell_.nets[index].signal) terminals_[index].push_back(at);
        if (cell_.nets[index].wall) {
            wall_contacts_[index].push_back(at);
            if (cell_.reaches_end_row(side, width)) reaches_[side][index] = true;
        }
    }

    // ------------------------------------------------------------------------
    // Longest paths
    // ------------------------------------------------------------------------

    // Least solution from the given floor, false on a positive cycle or when
    // the width already reaches the best site count
    bool relax(std::vector<nanometres>& values) const {
        const nanometres most = best_ == no_best ? std::numeric_limits<nanometres>::max()
                                                 : static_cast<nanometres>(best_ - 1) * cell_.site;
        for (int pass = 0; pass <= nodes_; ++pass) {
            bool changed = false;
            for (const Edge& edge : edges_) {
                const nanometres from = values[static_cast<std::size_t>(edge.from)];
                if (from == unset) continue;
                nanometres& to = values[static_cast<std::size_t>(edge.to)];
                if (from + edge.weight > to) {
                    to = from + edge.weight;
                    changed = true;
                }
            }
            if (!changed) return true;
            if (values[1] > most) return false;
        }
        return false;
    }

    // All pairs over the base constraints
    void close_paths() {
        const std::size_t count = static_cast<std::size_t>(nodes_);
        paths_.assign(count, std::vector<nanometres>(count, unset));
        for (std::size_t i = 0; i < count; ++i) paths_[i][i] = 0;
        for (const Edge& edge : edges_) {
            nanometres& longest = paths_[static_cast<std::size_t>(edge.from)][static_cast<std::size_t>(edge.to)];
            longest = std::max(longest, edge.weight);
        }
        for (std::size_t k = 0; k < count; ++k)
            for (std::size_t i = 0; i < count; ++i) {
                if (paths_[i][k] == unset) continue;
                for (std::size_t j = 0; j < count; ++j)
                    if (paths_[k][j] != unset) paths_[i][j] = std::max(paths_[i][j], paths_[i][k] + paths_[k][j]);
            }
    }

    nanometres path(int from, int to) const {
        return paths_[static_cast<std::size_t>(from)][static_cast<std::size_t>(to)];
    }

    // to - from >= space whatever the positions
    bool surely(Term from, Term to, nanometres space) const {
        if (from.node == to.node) return to.offset - from.offset >= space;
        const nanometres least = path(from.node, to.node);
        return least != unset && least + to.offset - from.offset >= space;
    }

    bool surely_left(Term terminal, int column) const { return surely(terminal, at_column(column), grid); }
    bool surely_right(Term terminal, int column) const { return surely(at_column(column), terminal, grid); }

    // A net with terminals surely on both sides of the crossing and no
    // poly pass that can reach over it
    bool surely_trapped(std::size_t wall) const {
        const Term crossing = crossings_[wall];
        for (std::size_t net = 0; net < terminals_.size(); ++net) {
            if (static_cast<int>(net) == walls_[wall]) continue;
            const auto& ends = terminals_[net];
            const bool below = std::any_of(ends.begin(), ends.end(), [&](Term t) { return surely(t, crossing, grid); });
            const bool above = std::any_of(ends.begin(), ends.end(), [&](Term t) { return surely(crossing, t, grid); });
            if (!below || !above) continue;
            const bool passes = std::any_of(passes_[net].begin(), passes_[net].end(), [&](const auto& span) {
                return !surely(crossing, at_column(span.first), 0) && !surely(at_column(span.second), crossing, 0);
            });
            if (!passes) return true;
        }
        return false;
    }

    // Nets over each column line whatever the positions; false past the limit
    bool settle_lines() {
        settled_.assign(static_cast<std::size_t>(columns_), std::vector<bool>(terminals_.size(), false));
        settled_count_.assign(static_cast<std::size_t>(columns_), 0);
        for (int c = 0; c < columns_; ++c)
            for (std::size_t net = 0; net < terminals_.size(); ++net) {
                const auto& ends = terminals_[net];
                const bool left = std::any_of(ends.begin(), ends.end(), [&](Term t) { return surely_left(t, c); });
                const bool right = std::any_of(ends.begin(), ends.end(), [&](Term t) { return surely_right(t, c); });
                if (!left || !right) continue;
                settled_[static_cast<std::size_t>(c)][net] = true;
                if (++settled_count_[static_cast<std::size_t>(c)] > cell_.most_over) return false;
            }
        return true;
    }

    // Separations with one possible side become constraints; false when one
    // has neither
    bool settle(const std::vector<Separation>& separations, std::vector<Separation>& open) {
        for (const Separation& separation : separations) {
            if (separation.a.node == separation.b.node) {
                if (std::abs(separation.a.offset - separation.b.offset) < separation.space) return false;
                continue;
            }
            const Edge forward = at_least(separation.a, separation.b, separation.space);
            const Edge backward = at_least(separation.b, separation.a, separation.space);
            const bool ahead = possible(forward), behind = possible(backward);
            if (!ahead && !behind) return false;
            if (ahead && behind) open.push_back(separation);
            else edges_.push_back(ahead ? forward : backward);
        }
        return true;
    }

    // ------------------------------------------------------------------------
    // Crossings and branches
    // ------------------------------------------------------------------------

    void cross(std::size_t wall, const std::vector<nanometres>& values) {
        if (wall == walls_.size()) {
            search(values);
            return;
        }
        for (const Term& crossing : wall_contacts_[static_cast<std::size_t>(walls_[wall])]) {
            crossings_[wall] = crossing;
            if (traps_[wall] && surely_trapped(wall)) continue;

            // Keep-outs of this crossing
            std::vector<Separation> separations;
            for (const Contact& contact : contacts_)
                if (contact.net != walls_[wall]) separations.push_back({contact.at, crossing, cell_.wall_space});
            for (const Pad& pad : pads_)
                if (pad.net != walls_[wall]) separations.push_back({{pad.node, 0}, crossing, cell_.wall_space});
            for (std::size_t earlier = 0; earlier < wall; ++earlier)
                separations.push_back({crossings_[earlier], crossing, cell_.wall_space});

            const std::size_t edge_mark = edges_.size(), open_mark = open_.size();
            std::vector<nanometres> floor = values;
            if (settle(separations, open_) && relax(floor)) cross(wall + 1, floor);
            edges_.resize(edge_mark);
            open_.resize(open_mark);
        }
    }

    void search(std::vector<nanometres> values) {
        if (!relax(values)) return;
        const int width = sites(values[1]);
        if (width >= best_) return;

        std::vector<Branch> branches;
        if (!broken(values, branches)) {
            best_ = width;
            return;
        }
        for (const Branch& branch : branches) {
            if (!std::all_of(branch.begin(), branch.end(), [&](const Edge& edge) { return possible(edge); }))
                continue;
            const std::size_t mark = edges_.size();
            edges_.insert(edges_.end(), branch.begin(), branch.end());
            search(values);
            edges_.resize(mark);
        }
    }

    // First broken rule and the ways to keep it
    // A terminal of the net strictly on each side of a position
    bool straddles(std::size_t net, const std::vector<nanometres>& values, nanometres at) const {
        bool below = false, above = false;
        for (const Term& terminal : terminals_[net]) {
            below = below || value(values, terminal) < at;
            above = above || value(values, terminal) > at;
        }
        return below && above;
    }

    // Two branches: every terminal of the net at or left of a point, or at or right of it
    void one_side(std::size_t net, Term point, std::vector<Branch>& branches) const {
        Branch left, right;
        for (const Term& terminal : terminals_[net]) {
            left.push_back(at_least(terminal, point, 0));
            right.push_back(at_least(point, terminal, 0));
        }
        branches.push_back(left);
        branches.push_back(right);
    }

    bool broken(const std::vector<nanometres>& values, std::vector<Branch>& branches) const {
        // Separations, nearer side first
        for (const Separation& separation : open_) {
            const nanometres a = value(values, separation.a), b = value(values, separation.b);
            if (std::abs(a - b) >= separation.space) continue;
            const Edge forward = at_least(separation.a, separation.b, separation.space);
            const Edge backward = at_least(separation.b, separation.a, separation.space);
            branches.push_back({a <= b ? forward : backward});
            branches.push_back({a <= b ? backward : forward});
            return true;
        }

        // Nets behind a wall
        for (std::size_t w = 0; w < walls_.size(); ++w) {
            if (!traps_[w]) continue;
            const Term crossing = crossings_[w];
            const nanometres at = value(values, crossing);
            for (std::size_t net = 0; net < terminals_.size(); ++net) {
                if (static_cast<int>(net) == walls_[w] || terminals_[net].empty()) continue;
                if (!straddles(net, values, at)) continue;
                const bool passes = std::any_of(passes_[net].begin(), passes_[net].end(), [&](const auto& span) {
                    return value(values, at_column(span.first)) < at && at < value(values, at_column(span.second));
                });
                if (passes) continue;

                // All at or left of the crossing, all at or right, or in poly
                one_side(net, crossing, branches);
                for (const auto& span : passes_[net])
                    branches.push_back({at_least(at_column(span.first), crossing, grid),
                                        at_least(crossing, at_column(span.second), grid)});
                return true;
            }
        }

        // Nets over a column line; of those that can leave it, enough must
        // leave to bring the count down, so one of any few of them
        for (int c = 0; c < columns_; ++c) {
            const Term line = at_column(c);
            const nanometres at = value(values, line);
            std::vector<std::size_t> over;
            for (std::size_t net = 0; net < terminals_.size(); ++net)
                if (straddles(net, values, at)) over.push_back(net);
            if (over.size() <= cell_.most_over) continue;
            std::vector<std::size_t> movable;
            for (const std::size_t net : over)
                if (!settled_[static_cast<std::size_t>(c)][net]) movable.push_back(net);
            const std::size_t enough = cell_.most_over - settled_count_[static_cast<std::size_t>(c)] + 1;
            if (movable.size() > enough) movable.resize(enough);
            for (const std::size_t net : movable) one_side(net, line, branches);
            return true;
        }
        return false;
    }

    const Cell& cell_;
    int& best_;
    int columns_ = 0;
    int nodes_ = 0;

    std::vector<Edge> edges_;
    std::vector<std::vector<nanometres>> paths_;
    std::vector<Contact> contacts_;
    std::vector<Gate> gates_;
    std::vector<Pad> pads_;
    std::vector<std::vector<Term>> terminals_;                 // signal nets
    std::vector<std::vector<std::pair<int, int>>> passes_;     // column spans
    std::vector<std::vector<Term>> wall_contacts_;
    std::vector<bool> reaches_[2];                             // bottom, top row
    std::vector<int> walls_;
    std::vector<bool> traps_;
    std::vector<Term> crossings_;
    std::vector<std::vector<bool>> settled_;                   // column by net
    std::vector<std::size_t> settled_count_;
    std::vector<Separation> pad_separations_;
    std::vector<Separation> open_;                             // either side still possible
};

// ----------------------------------------------------------------------------
// Structures: orders, flips, alignments and column order
// ----------------------------------------------------------------------------

// Depth first over gate events, each packed to the left. Identical fingers
// are taken in list order only, and a branch is cut only when its least
// final width already reaches the best site count. The packed width is a
// floor for every placement of a branch, and each complete structure under
// the best is placed exactly, so the result is exact.
class Search {
public:
    explicit Search(const Cell& cell) : cell_(cell) {}

    Enumeration solve() {
        step(0, 0, -1, -1, 0, 0);
        Enumeration result;
        result.fingers = cell_.rows[0].count + cell_.rows[1].count;
        result.sites = best_;
        result.orders = orders_;
        return result;
    }

private:
    int sites(nanometres width) const { return static_cast<int>((width + cell_.site - 1) / cell_.site); }

    // Least final width from here
    nanometres bound(const int placed[2], const int last[2], const nanometres x[2]) const {
        nanometres least = 0;
        for (int side = 0; side < 2; ++side) {
            const Row& row = cell_.rows[side];
            const int left = row.count - placed[side];
            if (left == 0) {
                if (last[side] >= 0) least = std::max(least, x[side] + row.end);
                continue;
            }
            const nanometres first = last[side] >= 0 ? x[side] + row.least_pitch : row.end;
            least = std::max(least, first + (left - 1) * row.least_pitch + row.end);
        }
        return least;
    }

    // Nets surely over the line of a placed column. Left terminals of placed
    // fingers lie left of their column and their gates on it; gates of later
    // or unplaced fingers and right terminals that cannot vanish lie right of it.
    bool crowded(unsigned used_nmos, unsigned used_pmos) const {
        const std::size_t nets = cell_.nets.size();
        const int columns = static_cast<int>(path_.size());
        std::vector<int> from(nets, columns), to(nets, -1);  // lines crossed
        const unsigned used[2] = {used_nmos, used_pmos};
        auto at_or_after = [&](int net, int line) {
            from[static_cast<std::size_t>(net)] = std::min(from[static_cast<std::size_t>(net)], line);
        };
        auto before = [&](int net, int line) {
            to[static_cast<std::size_t>(net)] = std::max(to[static_cast<std::size_t>(net)], line);
        };
        for (int side = 0; side < 2; ++side) {
            const Row& row = cell_.rows[side];
            const bool complete = __builtin_popcount(used[side]) == row.count;
            for (int f = 0; f < row.count; ++f)
                if (!(used[side] & (1u << f))) before(row.gate[static_cast<std::size_t>(f)], columns - 1);

            // Placed fingers in order
            std::vector<std::pair<int, int>> placed;  // column, state
            for (int c = 0; c < columns; ++c)
                if (path_[static_cast<std::size_t>(c)].state[side] >= 0)
                    placed.push_back({c, path_[static_cast<std::size_t>(c)].state[side]});
            for (std::size_t k = 0; k < placed.size(); ++k) {
                const auto [c, state] = placed[k];
                const int gate = row.gate[static_cast<std::size_t>(state / 2)];
                at_or_after(gate, c + 1);
                before(gate, c - 1);

                const int left = row.left_net[static_cast<std::size_t>(state)];
                const bool left_shared = k > 0 && row.right_net[static_cast<std::size_t>(placed[k - 1].second)] == left;
                if (!left_shared || !cell_.nets[static_cast<std::size_t>(left)].plain) at_or_after(left, c);

                const int right = row.right_net[static_cast<std::size_t>(state)];
                const bool plain = cell_.nets[static_cast<std::size_t>(right)].plain;
                bool stays = !plain || (k + 1 == placed.size() && complete);
                if (k + 1 < placed.size())
                    stays = !plain || row.left_net[static_cast<std::size_t>(placed[k + 1].second)] != right;
                if (stays) before(right, c);
            }
        }
        for (int line = 0; line < columns; ++line) {
            std::size_t over = 0;
            for (std::size_t net = 0; net < nets; ++net)
                if (cell_.nets[net].signal && from[net] <= line && line <= to[net]) ++over;
            if (over > cell_.most_over) return true;
        }
        return false;
    }

    bool open(int side, unsigned used, int finger) const {
        const unsigned twins = cell_.rows[side].earlier_twins[static_cast<std::size_t>(finger)];
        return !(used & (1u << finger)) && (used & twins) == twins;
    }

    void visit(int state_nmos, int state_pmos, unsigned used_nmos, unsigned used_pmos, int last_nmos, int last_pmos,
               nanometres x_nmos, nanometres x_pmos) {
        Column column;
        column.state[0] = state_nmos;
        column.state[1] = state_pmos;
        path_.push_back(column);
        step(used_nmos, used_pmos, last_nmos, last_pmos, x_nmos, x_pmos);
        path_.pop_back();
    }

    void step(unsigned used_nmos, unsigned used_pmos, int last_nmos, int last_pmos, nanometres x_nmos,
              nanometres x_pmos) {
        const int placed[2] = {__builtin_popcount(used_nmos), __builtin_popcount(used_pmos)};
        const int last[2] = {last_nmos, last_pmos};
        const nanometres x[2] = {x_nmos, x_pmos};
        const Row& nmos = cell_.rows[0];
        const Row& pmos = cell_.rows[1];
        const nanometres cross = cell_.cross;

        if (placed[0] == nmos.count && placed[1] == pmos.count) {
            ++orders_;
            if (sites(bound(placed, last, x)) < best_) Placement(cell_, path_, best_).solve();
            return;
        }
        if (sites(bound(placed, last, x)) >= best_) return;
        if (cell_.crowding && crowded(used_nmos, used_pmos)) return;

        // Aligned columns
        for (int i = 0; i < nmos.count; ++i) {
            if (!open(0, used_nmos, i)) continue;
            for (int j = 0; j < pmos.count; ++j) {
                const bool same_gate = nmos.gate[static_cast<std::size_t>(i)] == pmos.gate[static_cast<std::size_t>(j)];
                const bool split = cell_.split[static_cast<std::size_t>(i)][static_cast<std::size_t>(j)];
                if ((!same_gate && !split) || !open(1, used_pmos, j)) continue;
                for (int flip_nmos = 0; flip_nmos < nmos.flips[static_cast<std::size_t>(i)]; ++flip_nmos)
                    for (int flip_pmos = 0; flip_pmos < pmos.flips[static_cast<std::size_t>(j)]; ++flip_pmos) {
                        const int state_nmos = i * 2 + flip_nmos, state_pmos = j * 2 + flip_pmos;
                        nanometres at = std::max(nmos.end, pmos.end);
                        if (last_nmos >= 0)
                            at = std::max({at, x_nmos + nmos.between(last_nmos, state_nmos), x_nmos + cross});
                        if (last_pmos >= 0)
                            at = std::max({at, x_pmos + pmos.between(last_pmos, state_pmos), x_pmos + cross});
                        visit(state_nmos, state_pmos, used_nmos | (1u << i), used_pmos | (1u << j), state_nmos,
                              state_pmos, at, at);
                    }
            }
        }

        // NMOS gate alone
        for (int i = 0; i < nmos.count; ++i) {
            if (!open(0, used_nmos, i)) continue;
            for (int flip_nmos = 0; flip_nmos < nmos.flips[static_cast<std::size_t>(i)]; ++flip_nmos) {
                const int state_nmos = i * 2 + flip_nmos;
                nanometres at = nmos.end;
                if (last_nmos >= 0) at = std::max(at, x_nmos + nmos.between(last_nmos, state_nmos));
                if (last_pmos >= 0) at = std::max(at, x_pmos + cross);
                visit(state_nmos, -1, used_nmos | (1u << i), used_pmos, state_nmos, last_pmos, at, x_pmos);
            }
        }

        // PMOS gate alone
        for (int j = 0; j < pmos.count; ++j) {
            if (!open(1, used_pmos, j)) continue;
            for (int flip_pmos = 0; flip_pmos < pmos.flips[static_cast<std::size_t>(j)]; ++flip_pmos) {
                const int state_pmos = j * 2 + flip_pmos;
                nanometres at = pmos.end;
                if (last_pmos >= 0) at = std::max(at, x_pmos + pmos.between(last_pmos, state_pmos));
                if (last_nmos >= 0) at = std::max(at, x_nmos + cross);
                visit(-1, state_pmos, used_nmos, used_pmos | (1u << j), last_nmos, state_pmos, x_nmos, at);
            }
        }
    }

    const Cell& cell_;
    std::vector<Column> path_;
    int best_ = no_best;
    std::uint64_t orders_ = 0;
};

// A placement length off the grid would make every position test inexact
nanometres on_grid(nanometres doubled, const std::string& what) {
    if (doubled % (2 * grid) != 0)
        throw Error("the " + what + " (" + micrometre_text(doubled / 2) + " um) is not on the 5 nm grid");
    return doubled / 2;
}

}  // namespace

Enumeration enumerate(const Circuit& circuit, const Kit& kit) {
    const std::vector<Finger> fingers = fold(circuit, kit);
    Enumeration empty;
    if (fingers.empty()) return empty;
    if (fingers.size() > static_cast<std::size_t>(most_transistors))
        throw Refused(std::to_string(fingers.size()) + " transistors after folding; more than " +
                      std::to_string(most_transistors) + " transistors, not enumerated");

    // Net numbers
    std::map<std::string, int> numbers;
    auto number_of = [&](const std::string& net) {
        return numbers.emplace(net, static_cast<int>(numbers.size())).first->second;
    };

    // Plain nets
    std::set<std::string> ports(circuit.ports.begin(), circuit.ports.end());
    std::set<std::string> gates;
    std::map<std::string, int> terminals;
    std::map<std::string, std::set<bool>> rows_of;
    for (const Finger& finger : fingers) {
        gates.insert(finger.gate);
        for (const std::string* net : {&finger.drain, &finger.source}) {
            ++terminals[*net];
            rows_of[*net].insert(finger.pmos);
        }
    }
    std::set<int> plain;
    for (const auto& [net, count] : terminals)
        if (count == 2 && rows_of[net].size() == 1 && !ports.count(net) && !gates.count(net))
            plain.insert(number_of(net));

    // Row tables
    Cell cell;
    const nanometres contact_run = kit.contact_gate + kit.contact_size + kit.contact_enclosure;
    std::vector<const Finger*> members[2];
    for (int side = 0; side < 2; ++side) {
        for (const Finger& finger : fingers)
            if (finger.pmos == (side == 1)) members[side].push_back(&finger);
        Row& row = cell.rows[side];
        const nanometres length = kit.length[side];
        const nanometres plain_pitch = on_grid(2 * (length + kit.gate_space), "plain pitch");
        const nanometres contacted_pitch =
            on_grid(2 * (length + 2 * kit.contact_gate + kit.contact_size), "contacted pitch");
        const nanometres broken_pitch = on_grid(2 * (length + 2 * contact_run + kit.active_space), "broken pitch");
        row.count = static_cast<int>(members[side].size());
        row.end = on_grid(2 * ((kit.active_space + length + 1) / 2 + contact_run), "row end");

        for (int i = 0; i < row.count; ++i) {
            const Finger& finger = *members[side][static_cast<std::size_t>(i)];
            row.gate.push_back(number_of(finger.gate));
            row.flips.push_back(finger.drain == finger.source ? 1 : 2);
            row.width.push_back(finger.width);
            unsigned twins = 0;
            for (int earlier = 0; earlier < i; ++earlier) {
                const Finger& other = *members[side][static_cast<std::size_t>(earlier)];
                const bool same = other.gate == finger.gate && other.width == finger.width &&
                                  ((other.drain == finger.drain && other.source == finger.source) ||
                                   (other.drain == finger.source && other.source == finger.drain));
                if (same) twins |= 1u << earlier;
            }
            row.earlier_twins.push_back(twins);
            row.left_net.push_back(number_of(finger.source));  // source on the left
            row.right_net.push_back(number_of(finger.drain));
            row.left_net.push_back(number_of(finger.drain));   // flipped
            row.right_net.push_back(number_of(finger.source));
        }
        const int states = 2 * row.count;
        row.least_pitch = broken_pitch;
        for (int a = 0; a < states; ++a)
            for (int b = 0; b < states; ++b) {
                nanometres pitch = broken_pitch;
                const int shared = row.right_net[static_cast<std::size_t>(a)];
                if (shared == row.left_net[static_cast<std::size_t>(b)])
                    pitch = plain.count(shared) ? plain_pitch : contacted_pitch;
                row.pitch.push_back(pitch);
                if (a / 2 != b / 2) row.least_pitch = std::min(row.least_pitch, pitch);
            }
    }

    // Net roles
    cell.nets.resize(numbers.size());
    for (const auto& [name, number] : numbers) {
        Role& role = cell.nets[static_cast<std::size_t>(number)];
        role.signal = name != kit.power && name != kit.ground;
        role.plain = plain.count(number) > 0;
        role.wall = role.signal && rows_of[name].size() == 2;
    }

    // Split columns that fit both pads
    cell.split.assign(members[0].size(), std::vector<bool>(members[1].size(), false));
    for (std::size_t i = 0; i < members[0].size(); ++i)
        for (std::size_t j = 0; j < members[1].size(); ++j)
            cell.split[i][j] = kit.split_columns && split_fits(kit, members[0][i]->width, members[1][j]->width);

    // Lengths of the placement rules. The contact offset and the pad
    // distances take Gat_a as the gate length; the pitches keep the length
    // rule of each row.
    const nanometres pad = kit.contact_size + 2 * kit.contact_pad;
    nanometres reach = 0;
    for (const nanometres offset : kit.pad_offsets) reach = std::max(reach, std::abs(offset));
    cell.site = kit.site;
    cell.cross = on_grid(2 * ((kit.length[0] + kit.length[1] + 1) / 2 + kit.gate_space), "gate spacing across rows");
    cell.contact_offset = on_grid(kit.gate_length + 2 * kit.contact_gate + kit.contact_size, "contact offset");
    cell.pad_reach = on_grid(2 * reach, "largest pad offset");
    cell.pad_space = on_grid(2 * (pad + kit.gate_space), "pad spacing");
    cell.pad_gate = on_grid(pad + kit.gate_length + 2 * kit.gate_space, "pad to gate spacing");
    cell.wall_space = on_grid(2 * (kit.metal_width + kit.metal_space), "crossing spacing");
    cell.most_over = kit.rows.size();
    cell.crowding = static_cast<std::size_t>(std::count_if(cell.nets.begin(), cell.nets.end(), [](const Role& role) {
                        return role.signal;
                    })) > cell.most_over;
    cell.bottom_row = *std::min_element(kit.rows.begin(), kit.rows.end());
    cell.top_row = *std::max_element(kit.rows.begin(), kit.rows.end());
    cell.nmos_bottom = kit.nmos_bottom;
    cell.pmos_top = kit.pmos_top;
    cell.contact_size = kit.contact_size;
    cell.contact_enclosure = kit.contact_enclosure;

    const Enumeration found = Search(cell).solve();
    if (found.sites == no_best)
        throw Unplaceable("no placement of the " + std::to_string(found.fingers) +
                          " transistors meets the pad, wall and density rules");
    return found;
}

// ============================================================================
// Solve report
// ============================================================================

std::optional<int> read_report_sites(const std::string& path, const std::string& cell) {
    const json report = load_json(path, "report");
    if (!report.is_object()) throw Error("the report " + path + " is not a JSON object");
    if (report.contains("cell") && report["cell"].is_string() && report["cell"].get<std::string>() != cell)
        throw Error("the report " + path + " is for the cell " + report["cell"].get<std::string>());
    const json& sites = lookup(report, "placement.optimum_sites", "report " + path);
    if (sites.is_null()) return std::nullopt;
    if (!sites.is_number_integer())
        throw Error("the report " + path + " value placement.optimum_sites is not a whole number");
    const long long value = sites.get<long long>();
    if (value < 1 || value > std::numeric_limits<int>::max())
        throw Error("the report " + path + " gives " + std::to_string(value) + " sites");
    return static_cast<int>(value);
}

// ============================================================================
// Command line
// ============================================================================

static const char* usage =
    "usage: vialatch-enum --cell NAME --schematic FILE --report FILE [--template FILE]\n";

int run(const std::vector<std::string>& arguments, std::ostream& out, std::ostream& err) {
    std::map<std::string, std::string> options = {{"--template", "tech/template.json"}};
    for (std::size_t i = 0; i < arguments.size(); ++i) {
        const std::string& flag = arguments[i];
        if (flag == "--help" || flag == "-h") {
            out << usage;
            return 0;
        }
        if (flag != "--template" && flag != "--schematic" && flag != "--cell" && flag != "--report") {
            err << "vialatch-enum: error: unknown argument '" << flag << "'\n" << usage;
            return 2;
        }
        if (i + 1 == arguments.size()) {
            err << "vialatch-enum: error: " << flag << " needs a value\n" << usage;
            return 2;
        }
        options[flag] = arguments[++i];
    }
    for (const char* needed : {"--cell", "--schematic", "--report"})
        if (!options.count(needed)) {
            err << "vialatch-enum: error: " << needed << " is missing\n" << usage;
            return 2;
        }

    const std::string cell = options["--cell"];
    try {
        const Kit kit = read_template(options["--template"]);
        const Circuit circuit = read_schematic(options["--schematic"], cell, kit);
        Enumeration found;
        bool none = false;
        try {
            found = enumerate(circuit, kit);
        } catch (const Refused& refusal) {
            out << cell << ": " << refusal.what() << "\n";
            return 3;
        } catch (const Unplaceable&) {
            none = true;
        }
        if (!none && found.fingers == 0) {
            out << cell << ": no transistors, placement not applicable\n";
            return 0;
        }

        // The generator gives no optimum where nothing fits its largest width
        const std::optional<int> reported = read_report_sites(options["--report"], cell);
        none = none || found.sites > kit.max_sites;
        out << cell << ": enumerated least width "
            << (none ? "none up to " + std::to_string(kit.max_sites) : std::to_string(found.sites)) << " sites, report "
            << (reported ? std::to_string(*reported) + " sites" : "none") << ": ";
        if ((!reported && none) || (reported && !none && *reported == found.sites)) {
            out << "pass\n";
            return 0;
        }
        if (!reported) out << "FAIL (report gives no placement where one fits)\n";
        else if (none) out << "FAIL (report gives a width where no placement fits)\n";
        else out << "FAIL (report " << (*reported < found.sites ? "below" : "above") << " the enumerated optimum)\n";
        return 1;
    } catch (const Error& error) {
        err << "vialatch-enum: error: " << cell << ": " << error.what() << "\n";
        return 2;
    }
}

}  // namespace vialatch_enum
