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
    kit.gate_space = rule("Gat_b");
    kit.contact_size = rule("Cnt_a");
    kit.contact_enclosure = rule("Cnt_c");
    kit.contact_gate = rule("Cnt_f");
    kit.active_space = rule("Act_b");

    // Two cut ends of Gat_a poly, Gat_b apart, each Gat_d from its band, and
    // each stripe still Gat_c past its diffusion
    const json& nmos_band = lookup(settings, "bands.nmos", what);
    const json& pmos_band = lookup(settings, "bands.pmos", what);
    const nanometres gap = to_nanometres(pmos_band[0].get<double>()) - to_nanometres(nmos_band[1].get<double>());
    const nanometres width = rule("Gat_a"), to_active = rule("Gat_d"), end_cap = rule("Gat_c");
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
    constexpr nanometres grid = 5;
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
            fingers.push_back(finger);
        }
    }
    return fingers;
}

// ============================================================================
// Enumeration
// ============================================================================

namespace {

// One row, fingers as states: finger * 2 + flip
struct Row {
    int count = 0;
    std::vector<int> gate;
    std::vector<int> flips;              // 1 when drain equals source
    std::vector<unsigned> earlier_twins; // identical fingers listed before
    std::vector<nanometres> pitch;       // state by state
    nanometres least_pitch = 0;
    nanometres end = 0;                  // first gate from the edge

    nanometres between(int left, int right) const {
        return pitch[static_cast<std::size_t>(left * 2 * count + right)];
    }
};

// Depth first over gate events, each packed to the left. Identical fingers
// are taken in list order only, and a branch is cut only when its least
// final width already reaches the best site count, so the result is exact.
class Search {
public:
    Search(const Row& nmos, const Row& pmos, nanometres cross, nanometres site, bool split)
        : rows_{nmos, pmos}, cross_(cross), site_(site), split_(split) {}

    Enumeration solve() {
        step(0, 0, -1, -1, 0, 0);
        Enumeration result;
        result.fingers = rows_[0].count + rows_[1].count;
        result.sites = best_;
        result.orders = orders_;
        return result;
    }

private:
    int sites(nanometres width) const { return static_cast<int>((width + site_ - 1) / site_); }

    // Least final width from here
    nanometres bound(const int placed[2], const int last[2], const nanometres x[2]) const {
        nanometres least = 0;
        for (int side = 0; side < 2; ++side) {
            const Row& row = rows_[side];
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
        const unsigned twins = rows_[side].earlier_twins[static_cast<std::size_t>(finger)];
        return !(used & (1u << finger)) && (used & twins) == twins;
    }

    void step(unsigned used_nmos, unsigned used_pmos, int last_nmos, int last_pmos, nanometres x_nmos,
              nanometres x_pmos) {
        const int placed[2] = {__builtin_popcount(used_nmos), __builtin_popcount(used_pmos)};
        const int last[2] = {last_nmos, last_pmos};
        const nanometres x[2] = {x_nmos, x_pmos};
        const Row& nmos = rows_[0];
        const Row& pmos = rows_[1];

        if (placed[0] == nmos.count && placed[1] == pmos.count) {
            ++orders_;
            best_ = std::min(best_, sites(bound(placed, last, x)));
            return;
        }
        if (sites(bound(placed, last, x)) >= best_) return;

        // Aligned columns
        for (int i = 0; i < nmos.count; ++i) {
            if (!open(0, used_nmos, i)) continue;
            for (int j = 0; j < pmos.count; ++j) {
                const bool same_gate = nmos.gate[static_cast<std::size_t>(i)] == pmos.gate[static_cast<std::size_t>(j)];
                if ((!same_gate && !split_) || !open(1, used_pmos, j)) continue;
                for (int flip_nmos = 0; flip_nmos < nmos.flips[static_cast<std::size_t>(i)]; ++flip_nmos)
                    for (int flip_pmos = 0; flip_pmos < pmos.flips[static_cast<std::size_t>(j)]; ++flip_pmos) {
                        const int state_nmos = i * 2 + flip_nmos, state_pmos = j * 2 + flip_pmos;
                        nanometres at = std::max(nmos.end, pmos.end);
                        if (last_nmos >= 0)
                            at = std::max({at, x_nmos + nmos.between(last_nmos, state_nmos), x_nmos + cross_});
                        if (last_pmos >= 0)
                            at = std::max({at, x_pmos + pmos.between(last_pmos, state_pmos), x_pmos + cross_});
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
                if (last_pmos >= 0) at = std::max(at, x_pmos + cross_);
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
                if (last_nmos >= 0) at = std::max(at, x_nmos + cross_);
                step(used_nmos, used_pmos | (1u << j), last_nmos, state_pmos, x_nmos, at);
            }
        }
    }

    Row rows_[2];
    nanometres cross_, site_;
    bool split_;
    int best_ = std::numeric_limits<int>::max();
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
    const nanometres contact_run = kit.contact_gate + kit.contact_size + kit.contact_enclosure;
    Row rows[2];
    for (int side = 0; side < 2; ++side) {
        std::vector<const Finger*> members;
        for (const Finger& finger : fingers)
            if (finger.pmos == (side == 1)) members.push_back(&finger);
        Row& row = rows[side];
        const nanometres length = kit.length[side];
        const nanometres plain_pitch = length + kit.gate_space;
        const nanometres contacted_pitch = length + 2 * kit.contact_gate + kit.contact_size;
        const nanometres broken_pitch = length + 2 * contact_run + kit.active_space;
        row.count = static_cast<int>(members.size());
        row.end = (kit.active_space + length + 1) / 2 + contact_run;

        std::vector<int> left_net, right_net;  // by state
        for (int i = 0; i < row.count; ++i) {
            const Finger& finger = *members[static_cast<std::size_t>(i)];
            row.gate.push_back(number_of(finger.gate));
            row.flips.push_back(finger.drain == finger.source ? 1 : 2);
            unsigned twins = 0;
            for (int earlier = 0; earlier < i; ++earlier) {
                const Finger& other = *members[static_cast<std::size_t>(earlier)];
                const bool same = other.gate == finger.gate &&
                                  ((other.drain == finger.drain && other.source == finger.source) ||
                                   (other.drain == finger.source && other.source == finger.drain));
                if (same) twins |= 1u << earlier;
            }
            row.earlier_twins.push_back(twins);
            left_net.push_back(number_of(finger.source));  // source on the left
            right_net.push_back(number_of(finger.drain));
            left_net.push_back(number_of(finger.drain));   // flipped
            right_net.push_back(number_of(finger.source));
        }
        const int states = 2 * row.count;
        row.least_pitch = broken_pitch;
        for (int a = 0; a < states; ++a)
            for (int b = 0; b < states; ++b) {
                nanometres pitch = broken_pitch;
                const int shared = right_net[static_cast<std::size_t>(a)];
                if (shared == left_net[static_cast<std::size_t>(b)])
                    pitch = plain.count(shared) ? plain_pitch : contacted_pitch;
                row.pitch.push_back(pitch);
                if (a / 2 != b / 2) row.least_pitch = std::min(row.least_pitch, pitch);
            }
    }
    const nanometres cross = (kit.length[0] + kit.length[1] + 1) / 2 + kit.gate_space;
    return Search(rows[0], rows[1], cross, kit.site, kit.split_columns).solve();
}

// ============================================================================
// Solve report
// ============================================================================

int read_report_sites(const std::string& path, const std::string& cell) {
    const json report = load_json(path, "report");
    if (!report.is_object()) throw Error("the report " + path + " is not a JSON object");
    if (report.contains("cell") && report["cell"].is_string() && report["cell"].get<std::string>() != cell)
        throw Error("the report " + path + " is for the cell " + report["cell"].get<std::string>());
    const json& sites = lookup(report, "placement.optimum_sites", "report " + path);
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
        const int reported = read_report_sites(options["--report"], cell);
        out << cell << ": enumerated least width " << found.sites << " sites, report " << reported << " sites: ";
        if (reported == found.sites) {
            out << "pass\n";
            return 0;
        }
        out << "FAIL (report " << (reported < found.sites ? "below" : "above") << " the enumerated optimum)\n";
        return 1;
    } catch (const Error& error) {
        err << "vialatch-enum: error: " << cell << ": " << error.what() << "\n";
        return 2;
    }
}

}  // namespace vialatch_enum
