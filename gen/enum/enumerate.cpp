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
    kit.contact_gate = rule("Cnt_f");
    kit.active_space = rule("Act_b");

    // Split columns: two cut ends of Gat_a poly, Gat_b apart, each Gat_d from
    // its band, and each stripe still Gat_c past its diffusion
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
// Pitches
// ============================================================================

// A placement length off the grid would make every position test inexact
static nanometres on_grid(nanometres doubled, const std::string& what) {
    if (doubled % (2 * grid) != 0)
        throw Error("the " + what + " (" + micrometre_text(doubled / 2) + " um) is not on the 5 nm grid");
    return doubled / 2;
}

Pitches row_pitches(const Kit& kit, int side) {
    const nanometres length = kit.length[side];
    const nanometres contact_run = kit.contact_gate + kit.contact_size + kit.contact_enclosure;
    Pitches pitches;
    pitches.plain     = on_grid(2 * (length + kit.gate_space), "plain pitch");
    pitches.contacted = on_grid(2 * (length + 2 * kit.contact_gate + kit.contact_size), "contacted pitch");
    pitches.broken    = on_grid(2 * (length + 2 * contact_run + kit.active_space), "broken pitch");
    pitches.end       = on_grid(2 * ((kit.active_space + length + 1) / 2 + contact_run), "row end");
    return pitches;
}

// ============================================================================
// Enumeration
// ============================================================================

namespace {

constexpr int no_best = std::numeric_limits<int>::max();

// One row, fingers as states: finger * 2 + flip
struct Row {
    int count = 0;
    std::vector<int> gate;
    std::vector<int> flips;               // 1 when drain equals source
    std::vector<unsigned> earlier_twins;  // identical fingers listed before
    std::vector<int> left_net, right_net; // state by state
    std::vector<nanometres> pitch;        // state by state
    nanometres least_pitch = 0;
    nanometres end = 0;                   // first gate from the edge

    nanometres between(int left, int right) const {
        return pitch[static_cast<std::size_t>(left * 2 * count + right)];
    }
};

// Everything a placement is checked against
struct Cell {
    Row rows[2];
    nanometres site  = 0;
    nanometres cross = 0;      // gates of both rows in different columns
    bool split       = false;  // two gate nets in one column
};

// Depth first over gate columns, each packed to the left. Identical fingers
// are taken in list order only. A packed column lies at the least position
// that the pitches, the row ends and the spacing across rows allow, so the
// packed width of a complete order is its least width, and that of a partial
// order is a floor for every order that completes it.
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

    bool open(int side, unsigned used, int finger) const {
        const unsigned twins = cell_.rows[side].earlier_twins[static_cast<std::size_t>(finger)];
        return !(used & (1u << finger)) && (used & twins) == twins;
    }

    void step(unsigned used_nmos, unsigned used_pmos, int last_nmos, int last_pmos, nanometres x_nmos,
              nanometres x_pmos) {
        const int placed[2] = {__builtin_popcount(used_nmos), __builtin_popcount(used_pmos)};
        const int last[2] = {last_nmos, last_pmos};
        const nanometres x[2] = {x_nmos, x_pmos};
        const Row& nmos = cell_.rows[0];
        const Row& pmos = cell_.rows[1];
        const nanometres cross = cell_.cross;

        const int width = sites(bound(placed, last, x));
        if (placed[0] == nmos.count && placed[1] == pmos.count) {
            ++orders_;
            best_ = std::min(best_, width);
            return;
        }
        if (width >= best_) return;

        // Aligned columns
        for (int i = 0; i < nmos.count; ++i) {
            if (!open(0, used_nmos, i)) continue;
            for (int j = 0; j < pmos.count; ++j) {
                const bool same_gate = nmos.gate[static_cast<std::size_t>(i)] == pmos.gate[static_cast<std::size_t>(j)];
                if ((!same_gate && !cell_.split) || !open(1, used_pmos, j)) continue;
                for (int flip_nmos = 0; flip_nmos < nmos.flips[static_cast<std::size_t>(i)]; ++flip_nmos)
                    for (int flip_pmos = 0; flip_pmos < pmos.flips[static_cast<std::size_t>(j)]; ++flip_pmos) {
                        const int state_nmos = i * 2 + flip_nmos, state_pmos = j * 2 + flip_pmos;
                        nanometres at = std::max(nmos.end, pmos.end);
                        if (last_nmos >= 0)
                            at = std::max({at, x_nmos + nmos.between(last_nmos, state_nmos), x_nmos + cross});
                        if (last_pmos >= 0)
                            at = std::max({at, x_pmos + pmos.between(last_pmos, state_pmos), x_pmos + cross});
                        step(used_nmos | (1u << i), used_pmos | (1u << j), state_nmos, state_pmos, at, at);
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
                step(used_nmos | (1u << i), used_pmos, state_nmos, last_pmos, at, x_pmos);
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
                step(used_nmos, used_pmos | (1u << j), last_nmos, state_pmos, x_nmos, at);
            }
        }
    }

    const Cell& cell_;
    int best_ = no_best;
    std::uint64_t orders_ = 0;
};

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
    for (int side = 0; side < 2; ++side) {
        std::vector<const Finger*> members;
        for (const Finger& finger : fingers)
            if (finger.pmos == (side == 1)) members.push_back(&finger);
        Row& row = cell.rows[side];
        const Pitches pitches = row_pitches(kit, side);
        row.count = static_cast<int>(members.size());
        row.end = pitches.end;

        for (int i = 0; i < row.count; ++i) {
            const Finger& finger = *members[static_cast<std::size_t>(i)];
            row.gate.push_back(number_of(finger.gate));
            row.flips.push_back(finger.drain == finger.source ? 1 : 2);
            unsigned twins = 0;
            for (int earlier = 0; earlier < i; ++earlier) {
                const Finger& other = *members[static_cast<std::size_t>(earlier)];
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

        // Facing terminals of one net are shared. A break between them is
        // allowed too, but its pitch is never below the shared one, so it
        // never gives a narrower row.
        const int states = 2 * row.count;
        row.least_pitch = pitches.broken;
        for (int a = 0; a < states; ++a)
            for (int b = 0; b < states; ++b) {
                nanometres pitch = pitches.broken;
                const int shared = row.right_net[static_cast<std::size_t>(a)];
                if (shared == row.left_net[static_cast<std::size_t>(b)])
                    pitch = plain.count(shared) ? pitches.plain : pitches.contacted;
                row.pitch.push_back(pitch);
                if (a / 2 != b / 2) row.least_pitch = std::min(row.least_pitch, pitch);
            }
    }
    cell.site = kit.site;
    cell.cross = on_grid(2 * ((kit.length[0] + kit.length[1] + 1) / 2 + kit.gate_space), "gate spacing across rows");
    cell.split = kit.split_columns;
    return Search(cell).solve();
}

// ============================================================================
// Solve report
// ============================================================================

// A positive whole number of sites; none where the report gives null
static std::optional<int> sites_at(const json& report, const std::string& dotted, const std::string& path) {
    const json& sites = lookup(report, dotted, "report " + path);
    if (sites.is_null()) return std::nullopt;
    if (!sites.is_number_integer())
        throw Error("the report " + path + " value " + dotted + " is not a whole number");
    const long long value = sites.get<long long>();
    if (value < 1 || value > std::numeric_limits<int>::max())
        throw Error("the report " + path + " value " + dotted + " is " + std::to_string(value) +
                    ", not a positive number of sites");
    return static_cast<int>(value);
}

Report read_report(const std::string& path, const std::string& cell) {
    const json report = load_json(path, "report");
    if (!report.is_object()) throw Error("the report " + path + " is not a JSON object");
    if (report.contains("cell") && report["cell"].is_string() && report["cell"].get<std::string>() != cell)
        throw Error("the report " + path + " is for the cell " + report["cell"].get<std::string>());
    Report result;
    result.optimum_sites = sites_at(report, "placement.optimum_sites", path);
    result.routing = report.contains("routing");
    if (result.routing) result.routed_sites = sites_at(report, "routing.routed_sites", path);
    return result;
}

// ============================================================================
// LEF abstract
// ============================================================================

// Words of the file without comments, each ; a word of its own
static std::vector<std::string> lef_words(std::istream& in) {
    std::vector<std::string> words;
    for (std::string line; std::getline(in, line);) {
        const auto hash = line.find('#');
        if (hash != std::string::npos) line.erase(hash);
        for (std::size_t at = line.find(';'); at != std::string::npos; at = line.find(';', at + 3))
            line.replace(at, 1, " ; ");
        std::istringstream words_in(line);
        for (std::string word; words_in >> word;) words.push_back(word);
    }
    return words;
}

// A plain positive decimal number, nothing after it
static bool lef_number(const std::string& text, double& value) {
    char* end = nullptr;
    value = std::strtod(text.c_str(), &end);
    return !text.empty() && end == text.c_str() + text.size() && std::isfinite(value) && value > 0;
}

double read_lef_width(const std::string& path, const std::string& cell) {
    std::ifstream in(path);
    if (!in) throw Error("cannot read the LEF " + path);
    const std::vector<std::string> words = lef_words(in);
    const std::string where = "the MACRO " + cell + " in the LEF " + path;

    bool found = false, inside = false;
    std::optional<double> width;
    for (std::size_t i = 0; i < words.size(); ++i) {
        const bool named = i + 1 < words.size() && words[i + 1] == cell;
        if (!inside) {
            if (words[i] == "MACRO" && named) {
                if (found) throw Error("the LEF " + path + " has a second MACRO " + cell);
                found = inside = true;
                ++i;
            }
            continue;
        }
        if (words[i] == "END" && named) {
            inside = false;
            ++i;
            continue;
        }
        if (words[i] != "SIZE") continue;
        if (width) throw Error(where + " has a second SIZE");

        // SIZE width BY height ;
        std::vector<std::string> statement;
        for (++i; i < words.size() && words[i] != ";"; ++i) statement.push_back(words[i]);
        double across = 0, up = 0;
        if (i == words.size() || statement.size() != 3 || statement[1] != "BY" || !lef_number(statement[0], across) ||
            !lef_number(statement[2], up))
            throw Error(where + " has no readable SIZE width BY height ;");
        width = across;
    }
    if (!found) throw Error("the LEF " + path + " has no MACRO " + cell);
    if (inside) throw Error(where + " has no END " + cell);
    if (!width) throw Error(where + " has no SIZE");
    return *width;
}

// ============================================================================
// Command line
// ============================================================================

static const char* usage =
    "usage: vialatch-enum --cell NAME --schematic FILE --report FILE [--template FILE] [--lef FILE]\n";

int run(const std::vector<std::string>& arguments, std::ostream& out, std::ostream& err) {
    std::map<std::string, std::string> options = {{"--template", "tech/template.json"}};
    for (std::size_t i = 0; i < arguments.size(); ++i) {
        const std::string& flag = arguments[i];
        if (flag == "--help" || flag == "-h") {
            out << usage;
            return 0;
        }
        if (flag != "--template" && flag != "--schematic" && flag != "--cell" && flag != "--report" && flag != "--lef") {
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
        try {
            found = enumerate(circuit, kit);
        } catch (const Refused& refusal) {
            out << cell << ": " << refusal.what() << "\n";
            return 3;
        }
        if (found.fingers == 0) {
            out << cell << ": no transistors, placement not applicable\n";
            return 0;
        }

        // Inputs, all read before any verdict
        const std::string report_path = options["--report"];
        const Report report = read_report(report_path, cell);
        const bool lef = options.count("--lef") > 0;
        int lef_sites = 0;
        if (lef) {
            if (!report.routed_sites)
                throw Error("--lef needs a routed width, and the report " + report_path +
                            (report.routing ? " gives none (the cell did not route)" : " has no routing section"));
            const double width = read_lef_width(options["--lef"], cell);
            const double sites = width * 1000.0 / static_cast<double>(kit.site);
            if (std::abs(sites - std::round(sites)) > 1e-6) {
                std::ostringstream text;
                text << "the LEF width " << width << " um of " << cell << " in " << options["--lef"]
                     << " is not a whole number of " << micrometre_text(kit.site) << " um sites";
                throw Error(text.str());
            }
            lef_sites = static_cast<int>(std::lround(sites));
        }
        int status = 0;

        // Placement optimum; the generator gives none where nothing fits its largest width
        const std::optional<int> reported = report.optimum_sites;
        const bool none = found.sites > kit.max_sites;
        out << cell << ": enumerated least width "
            << (none ? "none up to " + std::to_string(kit.max_sites) : std::to_string(found.sites)) << " sites, report "
            << (reported ? std::to_string(*reported) + " sites" : "none") << ": ";
        if ((!reported && none) || (reported && !none && *reported == found.sites)) {
            out << "pass\n";
        } else {
            if (!reported) out << "FAIL (report gives no placement where one fits)\n";
            else if (none) out << "FAIL (report gives a width where no placement fits)\n";
            else out << "FAIL (report " << (*reported < found.sites ? "below" : "above") << " the enumerated optimum)\n";
            status = 1;
        }

        // Routed width
        if (!report.routed_sites) {
            out << cell << ": the report holds no routed width"
                << (report.routing ? " (the cell did not route)" : "") << ", routed checks not applicable\n";
            return status;
        }
        const int routed = *report.routed_sites;
        out << cell << ": routed width " << routed << " sites, enumerated least width " << found.sites << " sites: ";
        if (routed >= found.sites) {
            out << "pass\n";
        } else {
            out << "FAIL (routed width below the enumerated least width)\n";
            status = 1;
        }

        // LEF width
        if (lef) {
            out << cell << ": LEF width " << micrometre_text(lef_sites * kit.site) << " um, " << lef_sites
                << " sites, routed width " << routed << " sites: ";
            if (lef_sites == routed) {
                out << "pass\n";
            } else {
                out << "FAIL (LEF width " << (lef_sites < routed ? "below" : "above") << " the routed width)\n";
                status = 1;
            }
        }
        return status;
    } catch (const Error& error) {
        err << "vialatch-enum: error: " << cell << ": " << error.what() << "\n";
        return 2;
    }
}

}  // namespace vialatch_enum
