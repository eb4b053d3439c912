// ============================================================================
// netlist.cpp    SPICE subcircuit reader and netlist checks
// ============================================================================

#include "vialatch/netlist.h"

#include <cctype>
#include <fstream>
#include <sstream>

namespace vialatch {

// ----------------------------------------------------------------------------
// Lexical helpers
// ----------------------------------------------------------------------------

static std::string lower(std::string s) {
    for (auto& c : s) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return s;
}

static std::vector<std::string> split(const std::string& line) {
    std::istringstream in(line);
    std::vector<std::string> words;
    for (std::string w; in >> w;) words.push_back(w);
    return words;
}

static bool legal_net_name(const std::string& name) {
    if (name.empty()) return false;
    if (!std::isalpha(static_cast<unsigned char>(name[0])) && name[0] != '_') return false;
    for (char c : name)
        if (!std::isalnum(static_cast<unsigned char>(c)) && c != '_') return false;
    return true;
}

double parse_spice_number(const std::string& text) {
    std::size_t used = 0;
    double value = 0;
    try {
        value = std::stod(text, &used);
    } catch (const std::exception&) {
        throw Error("cannot read the number '" + text + "'");
    }
    std::string suffix = lower(text.substr(used));
    static const std::map<std::string, double> scale = {
        {"", 1.0},   {"m", 1e-3}, {"u", 1e-6},  {"n", 1e-9},
        {"p", 1e-12}, {"f", 1e-15}, {"meg", 1e6}, {"k", 1e3}};
    auto it = scale.find(suffix);
    if (it != scale.end()) return value * it->second;
    throw Error("cannot read the number '" + text + "'");
}

std::set<std::string> Netlist::nets() const {
    std::set<std::string> all(ports.begin(), ports.end());
    for (const auto& d : devices) all.insert({d.drain, d.gate, d.source, d.body});
    return all;
}

// ----------------------------------------------------------------------------
// Reader
// ----------------------------------------------------------------------------

static std::vector<std::string> logical_lines(std::istream& in) {
    std::vector<std::string> lines;
    for (std::string raw; std::getline(in, raw);) {
        if (!raw.empty() && raw.back() == '\r') raw.pop_back();
        auto start = raw.find_first_not_of(" \t");
        if (start == std::string::npos) continue;
        std::string text = raw.substr(start);
        if (text[0] == '*') continue;
        auto dollar = text.find('$');
        if (dollar != std::string::npos) text = text.substr(0, dollar);
        if (text.find_first_not_of(" \t") == std::string::npos) continue;
        if (text[0] == '+') {
            if (lines.empty()) throw Error("a continuation line has no line before it");
            lines.back() += " " + text.substr(1);
        } else {
            lines.push_back(text);
        }
    }
    return lines;
}

Netlist read_spice(const std::string& path, const std::string& cell, const DeviceKinds& kinds) {
    std::ifstream in(path);
    if (!in) throw Error(cell + ": cannot read the schematic " + path);

    Netlist net;
    net.cell = cell;
    bool inside = false, found = false;
    int line_no = 0;

    for (const auto& line : logical_lines(in)) {
        ++line_no;
        auto words = split(line);
        std::string head = lower(words[0]);

        if (head == ".subckt") {
            if (words.size() < 2) throw Error(cell + ": a .subckt line has no name");
            if (words[1] != cell) continue;
            if (found) throw Error(cell + ": the schematic defines the cell twice");
            inside = found = true;
            for (std::size_t i = 2; i < words.size(); ++i) {
                if (words[i].find('=') != std::string::npos) break;
                if (!legal_net_name(words[i]))
                    throw Error(cell + ": cannot parse the port name '" + words[i] + "'");
                net.ports.push_back(words[i]);
            }
            continue;
        }
        if (head == ".ends") {
            inside = false;
            continue;
        }
        if (!inside) continue;
        if (head[0] == '.') throw Error(cell + ": the control line '" + words[0] + "' is not allowed inside the cell");

        if (head[0] != 'm' && head[0] != 'x')
            throw Error(cell + ": the element '" + words[0] + "' is not a transistor");
        if (words.size() < 6) throw Error(cell + ": the device " + words[0] + " has too few fields");

        Device d;
        d.name = words[0];
        d.drain = words[1];
        d.gate = words[2];
        d.source = words[3];
        d.body = words[4];
        for (const auto* n : {&d.drain, &d.gate, &d.source, &d.body})
            if (!legal_net_name(*n))
                throw Error(cell + ": cannot parse the net name '" + *n + "' of " + d.name);

        const std::string& model = words[5];
        if (model == kinds.nmos) d.pmos = false;
        else if (model == kinds.pmos) d.pmos = true;
        else throw Error(cell + ": the device " + d.name + " uses the unknown model '" + model + "'");

        double w = -1, l = -1, m = 1;
        for (std::size_t i = 6; i < words.size(); ++i) {
            auto eq = words[i].find('=');
            if (eq == std::string::npos) throw Error(cell + ": cannot parse '" + words[i] + "' of " + d.name);
            std::string key = lower(words[i].substr(0, eq));
            std::string val = words[i].substr(eq + 1);
            try {
                if (key == "w") w = parse_spice_number(val);
                else if (key == "l") l = parse_spice_number(val);
                else if (key == "m" || key == "ng") m = parse_spice_number(val);
            } catch (const Error& e) {
                throw Error(cell + ": " + d.name + ": " + e.what());
            }
        }
        if (w <= 0) throw Error(cell + ": the device " + d.name + " has no width");
        if (l <= 0) throw Error(cell + ": the device " + d.name + " has no length");
        if (m != 1) throw Error(cell + ": the device " + d.name + " has a multiplier; write each finger as a device");

        d.width = to_nm(w * 1e6);
        d.length = to_nm(l * 1e6);
        nm expected = d.pmos ? kinds.pmos_length : kinds.nmos_length;
        if (d.length != expected)
            throw Error(cell + ": the device " + d.name + " has L = " + std::to_string(to_um(d.length)) +
                        " um; the template allows only " + std::to_string(to_um(expected)) + " um");
        std::string bulk = d.pmos ? kinds.power : kinds.ground;
        if (d.body != bulk)
            throw Error(cell + ": the device " + d.name + " has its body on " + d.body + "; it must be " + bulk);
        net.devices.push_back(d);
    }
    if (!found) throw Error(cell + ": the schematic " + path + " has no subcircuit " + cell);
    if (inside) throw Error(cell + ": the subcircuit has no .ends");

    // Connectivity checks
    std::map<std::string, int> diffusion, gates;
    for (const auto& d : net.devices) {
        ++diffusion[d.drain];
        ++diffusion[d.source];
        ++gates[d.gate];
    }
    std::set<std::string> portset(net.ports.begin(), net.ports.end());
    if (portset.size() != net.ports.size()) throw Error(cell + ": a port is named twice");
    for (const auto& p : net.ports) {
        if (p == kinds.power || p == kinds.ground) continue;
        if (!diffusion.count(p) && !gates.count(p))
            throw Error(cell + ": the port " + p + " touches no device");
    }
    for (const auto& [g, count] : gates) {
        (void)count;
        if (!diffusion.count(g) && !portset.count(g))
            throw Error(cell + ": the gate net " + g + " floats: no source, drain or port drives it");
    }
    for (const auto& d : net.devices)
        for (const auto* n : {&d.drain, &d.source})
            if (!portset.count(*n) && diffusion[*n] < 2 && !gates.count(*n))
                throw Error(cell + ": the net " + *n + " of " + d.name + " goes nowhere");
    if (!net.devices.empty())
        for (const auto* s : {&kinds.power, &kinds.ground})
            if (!portset.count(*s)) throw Error(cell + ": the supply " + *s + " is not a port");
    return net;
}

}  // namespace vialatch
