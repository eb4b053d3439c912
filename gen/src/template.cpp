// ============================================================================
// template.cpp    reads the template, the kit's rule values and layers
// ============================================================================

#include "vialatch/template.h"

#include <nlohmann/json.hpp>

#include <cstdlib>
#include <fstream>
#include <algorithm>
#include <regex>
#include <sstream>

namespace vialatch {

using json = nlohmann::json;

// ----------------------------------------------------------------------------
// Kit files
// ----------------------------------------------------------------------------

nm Rules::operator()(const std::string& name) const { return to_nm(raw(name)); }

double Rules::raw(const std::string& name) const {
    auto it = values.find(name);
    if (it == values.end()) throw Error("the kit rule file " + path + " has no rule " + name);
    return it->second;
}

std::pair<int, int> Layers::operator()(const std::string& name) const {
    auto it = by_name.find(name);
    if (it == by_name.end()) throw Error("the kit layer file " + path + " has no layer " + name);
    return it->second;
}

std::string expand_path(const std::string& text) {
    std::string out = text;
    for (std::size_t pos; (pos = out.find('$')) != std::string::npos;) {
        std::size_t end = pos + 1;
        while (end < out.size() && (std::isalnum(static_cast<unsigned char>(out[end])) || out[end] == '_')) ++end;
        std::string var = out.substr(pos + 1, end - pos - 1);
        const char* value = std::getenv(var.c_str());
        if (!value) throw Error("the environment variable " + var + " is not set");
        out.replace(pos, end - pos, value);
    }
    return out;
}

static Rules read_rules(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw Error("cannot read the kit rule file " + path);
    json data;
    try {
        data = json::parse(in);
    } catch (const std::exception& e) {
        throw Error("cannot parse the kit rule file " + path + ": " + e.what());
    }
    Rules rules;
    rules.path = path;
    if (!data.contains("drc_rules")) throw Error("the kit rule file " + path + " has no drc_rules");
    for (const auto& [key, value] : data["drc_rules"].items())
        if (value.is_number()) rules.values[key] = value.get<double>();
    return rules;
}

// Rules that the rule file leaves out but the kit's full deck names in its
// messages, such as "M2.c1 ... = 0.05"; only the rules the template names
// are taken, and a rule of the file is never replaced
static void read_deck(Rules& rules, const std::string& path, const std::vector<std::string>& wanted) {
    std::ifstream in(path);
    if (!in) throw Error("cannot read the kit rule deck " + path);
    std::stringstream text;
    text << in.rdbuf();
    std::string body = text.str();
    static const std::regex entry(R"re(\.output\("([A-Za-z0-9]+)\.([A-Za-z0-9_]+)",\s*"[^"]*=\s*([0-9]+(?:\.[0-9]+)?)[^"0-9]*"\))re");
    std::map<std::string, double> found;
    for (auto it = std::sregex_iterator(body.begin(), body.end(), entry); it != std::sregex_iterator(); ++it)
        found[(*it)[1].str() + "." + (*it)[2].str()] = std::stod((*it)[3]);
    for (const auto& name : wanted) {
        auto it = found.find(name);
        if (it == found.end()) throw Error("the kit rule deck " + path + " gives no value for rule " + name);
        std::string key = name;
        std::replace(key.begin(), key.end(), '.', '_');
        if (rules.values.count(key)) throw Error("the kit rule " + name + " is in the rule file already; the template need not take it from the deck");
        rules.values[key] = it->second;
    }
}

static Layers read_layers(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw Error("cannot read the kit layer file " + path);
    std::stringstream text;
    text << in.rdbuf();
    std::string body = text.str();
    static const std::regex entry(R"(<name>([^<]+)</name>\s*<source>(\d+)/(\d+)[^<]*</source>)");
    Layers layers;
    layers.path = path;
    for (auto it = std::sregex_iterator(body.begin(), body.end(), entry); it != std::sregex_iterator(); ++it)
        layers.by_name[(*it)[1]] = {std::stoi((*it)[2]), std::stoi((*it)[3])};
    if (layers.by_name.empty()) throw Error("the kit layer file " + path + " names no layer");
    return layers;
}

// ----------------------------------------------------------------------------
// Template
// ----------------------------------------------------------------------------

std::vector<nm> Template::contact_rows(bool pmos, nm bottom, nm top) const {
    nm half = rules("Cnt_a") / 2, enclosure = rules("Cnt_c");
    std::vector<nm> legal;
    for (const auto& row : rows) {
        if (row.band != (pmos ? Band::pmos : Band::nmos)) continue;
        if (row.y - half >= bottom + enclosure && row.y + half <= top - enclosure) legal.push_back(row.y);
    }
    return legal;
}

nm Template::contact_offset() const {
    return gate_length() / 2 + rules("Cnt_f") + rules("Cnt_a") / 2;
}

nm Template::end_extension() const {
    return rules("Cnt_f") + rules("Cnt_a") + rules("Cnt_c");
}

static const json& need(const json& node, const std::string& key, const std::string& where) {
    if (!node.contains(key)) throw Error("the template has no " + where + key);
    return node.at(key);
}

static nm um(const json& node, const std::string& key, const std::string& where) {
    const auto& v = need(node, key, where);
    if (!v.is_number()) throw Error("the template's " + where + key + " is not a number");
    return to_nm(v.get<double>());
}

static Rect rect_of(const json& node, const std::string& where) {
    if (!node.is_array() || node.size() != 4) throw Error("the template's " + where + " is not a rectangle");
    return Rect{to_nm(node[0].get<double>()), to_nm(node[1].get<double>()),
                to_nm(node[2].get<double>()), to_nm(node[3].get<double>())};
}

Template read_template(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw Error("cannot read the template " + path);
    json t;
    try {
        t = json::parse(in);
    } catch (const std::exception& e) {
        throw Error("cannot parse the template " + path + ": " + e.what());
    }

    Template tp;
    try {
        const auto& kit = need(t, "kit", "");
        tp.rules = read_rules(expand_path(need(kit, "rules", "kit.")));
        read_deck(tp.rules, expand_path(need(kit, "deck", "kit.")),
                  need(kit, "deck_rules", "kit.").get<std::vector<std::string>>());
        tp.layers = read_layers(expand_path(need(kit, "layers", "kit.")));
        tp.kit_lef = expand_path(need(kit, "cell_lef", "kit."));
        tp.kinds.nmos = need(kit, "nmos", "kit.");
        tp.kinds.pmos = need(kit, "pmos", "kit.");
        tp.kinds.nmos_length = tp.rules(need(kit, "nmos_length_rule", "kit."));
        tp.kinds.pmos_length = tp.rules(need(kit, "pmos_length_rule", "kit."));

        const auto& site = need(t, "site", "");
        tp.site_name = need(site, "name", "site.");
        tp.site_width = um(site, "width", "site.");
        tp.height = um(site, "height", "site.");

        const auto& sup = need(t, "supplies", "");
        tp.kinds.power = need(sup, "power", "supplies.");
        tp.kinds.ground = need(sup, "ground", "supplies.");
        tp.rail_width = um(sup, "rail_width", "supplies.");

        const auto& bands = need(t, "bands", "");
        Rect n{0, to_nm(need(bands, "nmos", "bands.")[0].get<double>()), 0,
               to_nm(need(bands, "nmos", "bands.")[1].get<double>())};
        Rect p{0, to_nm(need(bands, "pmos", "bands.")[0].get<double>()), 0,
               to_nm(need(bands, "pmos", "bands.")[1].get<double>())};
        tp.nmos_bottom = n.y1;
        tp.nmos_top = n.y2;
        tp.pmos_bottom = p.y1;
        tp.pmos_top = p.y2;
        tp.well_edge = um(t, "well_edge", "");

        for (const auto& r : need(t, "rows", "")) {
            Row row;
            row.y = um(r, "y", "rows[].");
            std::string band = need(r, "band", "rows[].");
            if (band == "nmos") row.band = Band::nmos;
            else if (band == "pmos") row.band = Band::pmos;
            else if (band == "gap") row.band = Band::gap;
            else throw Error("the template row band '" + band + "' is unknown");
            bool inside = row.band == Band::nmos   ? row.y > tp.nmos_bottom && row.y < tp.nmos_top
                          : row.band == Band::pmos ? row.y > tp.pmos_bottom && row.y < tp.pmos_top
                                                   : row.y >= tp.nmos_top && row.y <= tp.pmos_bottom;
            if (!inside) throw Error("the template row at y = " + std::to_string(to_um(row.y)) + " lies outside its band");
            if (!tp.rows.empty() && row.y <= tp.rows.back().y) throw Error("the template rows are not in rising order");
            tp.rows.push_back(row);
        }

        const auto& pads = need(t, "pads", "");
        for (const auto& y : need(pads, "heights", "pads.")) {
            nm h = to_nm(y.get<double>());
            if (h <= tp.nmos_bottom || h >= tp.pmos_top) throw Error("the template pad height " + std::to_string(to_um(h)) + " lies outside the bands");
            tp.pad_heights.push_back(h);
        }
        for (const auto& x : need(pads, "offsets", "pads.")) tp.pad_offsets.push_back(to_nm(x.get<double>()));
        if (tp.pad_heights.empty() || tp.pad_offsets.empty()) throw Error("the template gives no pad position");
        const auto& tracks = need(t, "tracks", "");
        tp.track_offset = um(tracks, "offset", "tracks.");
        tp.track_pitch = um(tracks, "pitch", "tracks.");
        if (tp.track_pitch <= 0) throw Error("the template's tracks.pitch is not positive");

        const auto& wall = need(t, "metal2_wall", "");
        for (const auto& y : need(wall, "via_rows", "metal2_wall.")) tp.wall_via_rows.push_back(to_nm(y.get<double>()));
        tp.rail_metal2_reach = um(wall, "rail_metal2_reach", "metal2_wall.");

        const auto& tap = need(t, "tap", "");
        tp.tap_cell = need(tap, "cell", "tap.");
        tp.tap_sites = need(tap, "sites", "tap.");
        tp.ntie = rect_of(need(tap, "ntie", "tap."), "tap.ntie");
        tp.ptie = rect_of(need(tap, "ptie", "tap."), "tap.ptie");
        for (const auto& [name, sites] : need(t, "fill", "").items()) tp.fills[name] = sites.get<int>();

        const auto& s = need(t, "solver", "");
        tp.solver.seed = need(s, "seed", "solver.");
        tp.solver.max_sites = need(s, "max_sites", "solver.");
        tp.solver.max_fingers = need(s, "max_fingers", "solver.");
        tp.solver.rlimit_placement = need(s, "rlimit_placement", "solver.");
        tp.solver.rlimit_routing = need(s, "rlimit_routing", "solver.");
        tp.solver.placements_per_width = need(s, "placements_per_width", "solver.");
        if (tp.solver.placements_per_width < 1) throw Error("the template's solver.placements_per_width is under 1");
        tp.solver.span_steps = need(s, "span_steps", "solver.");
        if (tp.solver.span_steps < 1) throw Error("the template's solver.span_steps is under 1");
        tp.solver.offset_step = um(s, "offset_step", "solver.");
        tp.solver.offsets_per_placement = need(s, "offsets_per_placement", "solver.");
        if (tp.solver.offsets_per_placement < 2) throw Error("the template's solver.offsets_per_placement is under 2");
        tp.solver.reach_margin = um(s, "reach_margin", "solver.");
        if (tp.solver.reach_margin < 0) throw Error("the template's solver.reach_margin is negative");
        tp.solver.poly_weight = need(s, "poly_weight", "solver.").get<double>();
        if (!(tp.solver.poly_weight >= 1)) throw Error("the template's solver.poly_weight is under 1");
        auto count = [&](const char* key, int least) {
            int value = need(s, key, "solver.").get<int>();
            if (value < least)
                throw Error(std::string("the template's solver.") + key + " is under " + std::to_string(least));
            return value;
        };
        tp.solver.candidates_per_net = count("candidates_per_net", 1);
        tp.solver.candidates_per_round = count("candidates_per_round", 1);
        tp.solver.rounds = count("rounds", 1);
        tp.solver.fill_passes = count("fill_passes", 0);
        tp.solver.rlimit_length = need(s, "rlimit_length", "solver.");
    } catch (const json::exception& e) {
        throw Error("the template " + path + " has a value of the wrong type: " + e.what());
    }

    // Rules the generator needs, so that a missing one fails before any solve
    for (const char* name : {"Act_b", "Act_d", "Gat_a", "Gat_b", "Gat_c", "Gat_d", "Gat_e", "Cnt_a", "Cnt_b",
                             "Cnt_c", "Cnt_d", "Cnt_e", "Cnt_f", "M1_a", "M1_b", "M1_c1", "M1_d", "M1_e", "M1_e_w", "M1_e_cr", "V1_a",
                             "V1_b", "V1_c", "V1_c1", "Mn_a", "Mn_b", "Mn_c", "M2_c1", "Mn_d", "pSD_c1", "pSD_d1", "Cnt_g1", "Cnt_g2", "NW_e"})
        tp.rules.raw(name);
    // Split gates: two cut ends of Gat.a poly, Gat.b apart, each Gat.d from
    // its band, and each stripe still Gat.c past its diffusion
    nm low_bottom = tp.nmos_top + tp.rules("Gat_d");
    nm low_top = low_bottom + tp.rules("Gat_a");
    nm high_bottom = low_top + tp.rules("Gat_b");
    nm high_top = high_bottom + tp.rules("Gat_a");
    tp.split_gates = high_top + tp.rules("Gat_d") <= tp.pmos_bottom && low_top >= tp.nmos_top + tp.rules("Gat_c") &&
                     high_bottom <= tp.pmos_bottom - tp.rules("Gat_c");

    // A wall's Via1 rows: each a template row, its Metal1 landing M1.b from
    // the rails (finding W2) and its Metal2 Mn.b from what a rail's via
    // stack leaves (finding W3)
    for (nm y : tp.wall_via_rows) {
        bool row = std::any_of(tp.rows.begin(), tp.rows.end(), [&](const Row& r) { return r.y == y; });
        std::string at = "the template's Metal2 wall Via1 row " + std::to_string(to_um(y));
        if (!row) throw Error(at + " is not a template row");
        nm landing = tp.rules("V1_a") / 2 + tp.rules("V1_c") + tp.wall_via_shift();
        nm rail = tp.rail_width / 2;
        if (y - landing - rail < tp.rules("M1_b") || tp.height - rail - (y + landing) < tp.rules("M1_b"))
            throw Error(at + " brings its Metal1 landing within M1.b of a rail");
        nm metal2 = tp.metal2_end() + tp.wall_via_shift();
        if (y - metal2 - tp.rail_metal2_reach < tp.rules("Mn_b") ||
            tp.height - tp.rail_metal2_reach - (y + metal2) < tp.rules("Mn_b"))
            throw Error(at + " brings its Metal2 within Mn.b of the Metal2 of a rail's via stack");
    }
    if (tp.rules("Mn_a") < tp.rules("V1_a") + 2 * tp.rules("Mn_c"))
        throw Error("a Metal2 wall of width Mn.a does not enclose its Via1 by Mn.c");

    for (const char* name : {"Activ.drawing", "GatPoly.drawing", "Cont.drawing", "Metal1.drawing", "Metal1.pin",
                             "Metal1.text", "Via1.drawing", "Metal2.drawing", "pSD.drawing", "NWell.drawing", "prBoundary.boundary"})
        tp.layers(name);
    return tp;
}

// ----------------------------------------------------------------------------
// Kit cell widths
// ----------------------------------------------------------------------------

int kit_sites(const Template& tp, const std::string& cell) {
    std::ifstream in(tp.kit_lef);
    if (!in) throw Error("cannot read the kit cell LEF " + tp.kit_lef);
    std::string line;
    bool inside = false;
    while (std::getline(in, line)) {
        std::istringstream words(line);
        std::string first, name;
        words >> first;
        if (first == "MACRO") {
            words >> name;
            inside = name == cell;
            continue;
        }
        if (!inside || first != "SIZE") continue;
        double width = 0, height = 0;
        std::string by;
        if (!(words >> width >> by >> height) || by != "BY")
            throw Error("the kit cell LEF " + tp.kit_lef + " gives no readable SIZE for " + cell);
        nm w = to_nm(width);
        if (w <= 0 || w % tp.site_width != 0)
            throw Error("the kit cell " + cell + " is " + std::to_string(width) + " um wide, not a whole number of " +
                        std::to_string(to_um(tp.site_width)) + " um sites");
        return static_cast<int>(w / tp.site_width);
    }
    throw Error("the kit cell LEF " + tp.kit_lef + " has no cell " + cell);
}

}  // namespace vialatch
