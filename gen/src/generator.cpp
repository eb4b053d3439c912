// ============================================================================
// generator.cpp    solves, draws and writes one cell
// ============================================================================

#include "vialatch/generator.h"
#include "vialatch/layout.h"
#include "vialatch/placement.h"
#include "vialatch/router.h"
#include "vialatch/template.h"

#include <nlohmann/json.hpp>

#include <chrono>
#include <filesystem>
#include <fstream>
#include <map>
#include <optional>
#include <sstream>
#include <tuple>

namespace vialatch {

namespace fs = std::filesystem;
using json = nlohmann::json;

namespace {

// A cell that routes at no width; its solve report is still written
struct Unrouted : Error {
    json report;
    Unrouted(const std::string& message, json r) : Error(message), report(std::move(r)) {}
};

struct Outputs {
    fs::path gds, lef, report;
    void remove() const {
        std::error_code ec;
        for (const auto& p : {gds, lef, report}) fs::remove(p, ec);
    }
};

json counts_json(const std::vector<StageCount>& counts) {
    std::map<std::string, json> by_stage;
    for (const auto& c : counts) {
        std::string kind = c.stage.substr(0, c.stage.find(" at "));
        auto& j = by_stage[kind];
        if (j.is_null()) j = {{"calls", 0}, {"sat", 0}, {"unsat", 0}, {"unknown", 0}, {"largest_rlimit_count", 0}};
        j["calls"] = j["calls"].get<int>() + 1;
        j[c.result] = j[c.result].get<int>() + 1;
        j["largest_rlimit_count"] = std::max(j["largest_rlimit_count"].get<unsigned long long>(), c.rlimit);
    }
    json out = json::object();
    for (auto& [k, v] : by_stage) out[k] = v;
    return out;
}

json attempt_json(const RouteAttempt& a, int sites, int placement, nm offset) {
    unsigned long long largest = 0;
    for (const auto& c : a.counts) largest = std::max(largest, c.rlimit);
    int total = 0;
    for (const auto& [net, n] : a.stats.candidates) total += n;
    return {{"sites", sites},
            {"placement", placement},
            {"offset_um", to_um(offset)},
            {"routed", a.routed},
            {"refuted", a.refuted},
            {"reason", a.reason},
            {"failing_nets", a.failing_nets},
            {"grid", {{"nodes", a.stats.nodes}, {"edges", a.stats.edges}}},
            {"candidates", total},
            {"candidates_per_net", a.stats.candidates},
            {"dropped_trees", a.stats.dropped},
            {"clauses", {{"short", a.stats.short_clauses}, {"spacing", a.stats.spacing_clauses}}},
            {"rounds", a.stats.rounds},
            {"z3_checks", a.counts.size()},
            {"largest_rlimit_count", largest}};
}

json placement_json(const PlacementSolve& placed) {
    json sites = placed.optimum_sites > 0 ? json(placed.optimum_sites) : json(nullptr);
    return {{"optimum_sites", sites}, {"proof", placed.proof}};
}

// Items of a list, comma separated
template <typename T>
std::string joined(const std::vector<T>& items) {
    std::string text;
    for (const auto& item : items) {
        std::ostringstream one;
        one << item;
        text += (text.empty() ? "" : ", ") + one.str();
    }
    return text;
}

void write_report(const json& report, const fs::path& path) {
    fs::create_directories(path.parent_path());
    std::ofstream r(path);
    r << report.dump(2) << "\n";
    if (!r) throw Error("writing " + path.string() + " failed");
}

// Offsets of a placement in its cell: every step, or a spread of at most the
// template's count from the left edge to the right
std::vector<nm> offsets(nm slack, const Template& tp) {
    nm step = tp.solver.offset_step;
    nm count = slack / step + 1;
    std::vector<nm> out;
    if (count <= tp.solver.offsets_per_placement) {
        for (nm k = 0; k < count; ++k) out.push_back(k * step);
        return out;
    }
    nm most = tp.solver.offsets_per_placement;
    for (nm k = 0; k < most; ++k) out.push_back((slack / step) * k / (most - 1) * step);
    return out;
}

// ----------------------------------------------------------------------------
// Transistor cells
// ----------------------------------------------------------------------------

struct Chosen {
    RouteAttempt attempt;
    Placement placement;
    CellGeometry geometry;
    nm offset = 0;
    int index = 0;
};

// Every width tried, in the order tried
struct Search {
    int placements = 0, attempts = 0;
    json attempts_json = json::array(), widths = json::array();
    std::vector<int> undecided, refuted;
    std::map<std::string, int> reasons;
    std::vector<StageCount> counts;
};

std::string listed(const std::map<std::string, int>& counted) {
    std::string text;
    for (const auto& [name, count] : counted) text += (text.empty() ? "" : ", ") + name + " (" + std::to_string(count) + ")";
    return text.empty() ? std::string("none") : text;
}

// Draws placements of one width and routes each at its offsets until one
// routes. The width is refuted when no placement is left and every one
// drawn was refuted; a placement count or a routing count that ran out,
// or a placement neither routed nor refuted, leaves it undecided
std::optional<Chosen> route_width(const Netlist& netlist, const Template& tp, int sites, Search& st, std::ostream& log,
                                  bool verbose) {
    std::optional<Chosen> chosen;
    Drawer drawer(netlist, tp, sites);
    json drawn = json::array();
    std::map<std::string, int> failing;
    int index = 0;
    bool open = false;
    std::string out_of_count;
    while (index < tp.solver.placements_per_width) {
        std::optional<Placement> candidate;
        try {
            candidate = drawer.next();
        } catch (const OutOfCount& e) {
            out_of_count = e.what();
            break;
        }
        if (!candidate) break;
        ++st.placements;
        ++index;
        drawn.push_back({{"placement", index}, {"span_um", to_um(candidate->span)}, {"split_columns", candidate->splits}});
        bool refuted = true;
        nm slack = candidate->width - tp.activ_keepout() - candidate->extent_right;
        for (nm offset : offsets(slack, tp)) {
            ++st.attempts;
            CellGeometry geometry = derive_geometry(netlist, *candidate, offset, tp);
            auto begin = std::chrono::steady_clock::now();
            RouteAttempt attempt = route_cell(geometry, tp);
            st.counts.insert(st.counts.end(), attempt.counts.begin(), attempt.counts.end());
            st.attempts_json.push_back(attempt_json(attempt, sites, index, offset));
            st.attempts_json.back()["seconds"] = std::chrono::duration<double>(std::chrono::steady_clock::now() - begin).count();
            if (verbose) log << netlist.cell << ": " << st.attempts_json.back().dump() << "\n" << std::flush;
            if (attempt.routed) {
                chosen = Chosen{attempt, *candidate, geometry, offset, index};
                break;
            }
            ++st.reasons[attempt.reason];
            for (const auto& net : attempt.failing_nets) ++failing[net];
            refuted = refuted && attempt.refuted;
        }
        if (chosen) break;
        open = open || !refuted;
    }

    bool left = !out_of_count.empty();
    if (!chosen && !left && !drawer.exhausted()) {
        try {
            left = drawer.next().has_value();
        } catch (const OutOfCount& e) {
            out_of_count = e.what();
            left = true;
        }
    }
    const auto& drawing = drawer.counts();
    st.counts.insert(st.counts.end(), drawing.begin(), drawing.end());
    std::string status = chosen ? "routed" : (left || open) ? "undecided" : "refuted";
    st.widths.push_back({{"sites", sites},
                         {"status", status},
                         {"placements_drawn", index},
                         {"placements_left", left},
                         {"placement_out_of_count", out_of_count},
                         {"failing_nets", failing},
                         {"placements", drawn}});
    if (status == "undecided") st.undecided.push_back(sites);
    if (status == "refuted") st.refuted.push_back(sites);
    if (!chosen)
        log << netlist.cell << ": no route at " << sites << " sites (" << index << " placements, width " << status
            << "; nets in unsatisfiable cores: " << listed(failing) << ")\n";
    return chosen;
}

Layout solve_cell(const Netlist& netlist, const Template& tp, const Options& options, json& report, std::ostream& log) {
    PlacementSolve placed = solve_placement(netlist, tp, false);
    report["placement"] = placement_json(placed);
    report["transistors"] = fold(netlist, tp).size();
    if (placed.optimum_sites == 0)
        throw Error(netlist.cell + ": no placement fits within the template's largest width of " +
                    std::to_string(tp.solver.max_sites) + " sites (" + placed.proof + ")");
    log << netlist.cell << ": placement optimum " << placed.optimum_sites << " sites (" << placed.proof << ")\n";

    // The target width first, so that the cell is written whenever it
    // routes there, then the narrower widths from the least up
    int least = std::max(placed.optimum_sites, options.min_sites);
    int largest = tp.solver.max_sites;
    std::string source = "the template's largest width";
    int target = largest;
    if (options.target_sites > 0) {
        target = options.target_sites;
        source = "the width given by --target-sites";
    } else if (!options.kit_cell.empty()) {
        target = kit_sites(tp, options.kit_cell);
        source = "the width of " + options.kit_cell;
        report["kit_cell"] = {{"name", options.kit_cell}, {"sites", target}};
    }
    int tried_target = std::min(std::max(target, least), largest);
    if (tried_target < least)
        throw Error(netlist.cell + ": the least width " + std::to_string(least) + " lies above the largest width of " +
                    std::to_string(largest) + " sites");
    log << netlist.cell << ": target " << tried_target << " sites, " << source << "\n";

    Search st;
    std::vector<int> order{tried_target};
    for (int w = least; w < tried_target; ++w) order.push_back(w);
    for (int w = tried_target + 1; w <= largest; ++w) order.push_back(w);
    std::optional<std::pair<int, Chosen>> found;
    for (int sites : order) {
        if (found && sites >= found->first) break;
        auto chosen = route_width(netlist, tp, sites, st, log, options.verbose);
        if (!chosen) continue;
        // Widths below the target rise from the least, so the first that
        // routes there ends the search
        bool below = found.has_value();
        found = std::make_pair(sites, *chosen);
        if (below) break;
    }

    json routing = {{"target_sites", tried_target},
                    {"target_from", source},
                    {"least_width_tried", least},
                    {"undecided_widths", st.undecided},
                    {"refuted_widths", st.refuted},
                    {"placements_tried", st.placements},
                    {"attempts_made", st.attempts},
                    {"widths", st.widths},
                    {"attempts", st.attempts_json}};
    report["z3"] = counts_json(st.counts);
    if (!found) {
        std::string why;
        for (const auto& [reason, count] : st.reasons) why += "; " + std::to_string(count) + " times: " + reason;
        routing["routed_sites"] = nullptr;
        report["routing"] = routing;
        std::string open = joined(st.undecided);
        throw Unrouted(netlist.cell + ": the cell does not route at any width from " + std::to_string(least) + " to " +
                           std::to_string(largest) + " sites (" + std::to_string(st.placements) + " placements tried" +
                           why + (open.empty() ? "" : "; undecided widths: " + open) + ")",
                       report);
    }

    const auto& [sites, chosen] = *found;
    const Route& route = chosen.attempt.route;
    std::vector<int> below;
    for (int w : st.undecided)
        if (w < sites) below.push_back(w);
    routing["routed_sites"] = sites;
    routing["undecided_widths_below"] = below;
    routing["chosen_placement"] = chosen.index;
    routing["split_columns"] = chosen.placement.splits;
    routing["offset_um"] = to_um(chosen.offset);
    routing["wire_length_um"] = to_um(route.wire_length);
    routing["wire_length_proof"] = route.wire_proof;
    routing["wire_length_proved"] = route.length_proved;
    routing["wire_length_scope"] = "the candidates of the chosen placement and offset";
    routing["metal2_walls"] = 0;
    report["routing"] = routing;
    log << netlist.cell << ": routed at " << sites << " sites, wire length " << to_um(route.wire_length) << " um ("
        << route.wire_proof << ")\n";
    if (!below.empty()) log << netlist.cell << ": undecided widths below the routed width: " << joined(below) << " sites\n";

    json devices = json::array();
    for (const auto& f : chosen.placement.fingers)
        devices.push_back({{"name", f.name},
                           {"type", f.pmos ? tp.kinds.pmos : tp.kinds.nmos},
                           {"w_um", to_um(f.width)},
                           {"band_limit_um", to_um(tp.band_limit(f.pmos))},
                           {"position", f.pos},
                           {"flipped", f.flip},
                           {"break_after", f.cut},
                           {"gate_x_um", to_um(f.x + chosen.offset)}});
    json access = json::object();
    for (const auto& a : route.access) access[a.pin].push_back({to_um(a.x), to_um(a.y)});
    report["devices"] = devices;
    report["access_points"] = access;
    return transistor_layout(netlist, chosen.geometry, route, tp);
}

}  // namespace

// ----------------------------------------------------------------------------
// Entry
// ----------------------------------------------------------------------------

int run(const Options& options, std::ostream& log, std::ostream& err) {
    Outputs out{fs::path(options.out_dir) / "gds" / (options.cell + ".gds"),
                fs::path(options.out_dir) / "lef" / (options.cell + ".lef"),
                fs::path(options.out_dir) / "solve" / (options.cell + ".json")};
    auto start = std::chrono::steady_clock::now();
    try {
        if (options.cell.empty()) throw Error("no cell is named");
        out.remove();
        Template tp = read_template(options.template_path);
        if (options.max_sites > 0) tp.solver.max_sites = std::min(tp.solver.max_sites, options.max_sites);
        if (options.placements > 0) tp.solver.placements_per_width = options.placements;
        Netlist netlist = read_spice(options.schematic, options.cell, tp.kinds);

        json report = {{"cell", options.cell},
                       {"generator", "vialatch-gen"},
                       {"seed", tp.solver.seed},
                       {"placements_per_width", tp.solver.placements_per_width}};
        Layout layout;
        auto fill = tp.fills.find(options.cell);
        if (options.cell == tp.tap_cell || fill != tp.fills.end()) {
            if (!netlist.devices.empty()) throw Error(options.cell + ": a tap or fill cell holds no device");
            for (const auto* s : {&tp.kinds.power, &tp.kinds.ground})
                if (std::find(netlist.ports.begin(), netlist.ports.end(), *s) == netlist.ports.end())
                    throw Error(options.cell + ": the supply " + *s + " is not a port");
            if (netlist.ports.size() != 2) throw Error(options.cell + ": a tap or fill cell has only the supply ports");
            layout = options.cell == tp.tap_cell ? tap_layout(netlist, tp) : fill_layout(netlist, fill->second, tp);
            report["placement"] = {{"optimum_sites", layout.width / tp.site_width}, {"proof", "fixed by the template"}};
            report["routing"] = {{"routed_sites", layout.width / tp.site_width}};
        } else {
            if (netlist.devices.empty())
                throw Error(options.cell + ": the schematic has no device and the template names it neither tap nor fill");
            if (options.placement_only) {
                PlacementSolve placed = solve_placement(netlist, tp, false);
                report["placement"] = placement_json(placed);
                report["transistors"] = fold(netlist, tp).size();
                report["z3"] = counts_json(placed.counts);
                report["seconds"] = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
                write_report(report, out.report);
                if (placed.optimum_sites == 0)
                    log << options.cell << ": no placement at any width (" << placed.proof << ")\n";
                else
                    log << options.cell << ": placement optimum " << placed.optimum_sites << " sites (" << placed.proof << ")\n";
                return 0;
            }
            layout = solve_cell(netlist, tp, options, report, log);
        }
        report["sites"] = layout.width / tp.site_width;
        report["width_um"] = to_um(layout.width);
        report["height_um"] = to_um(layout.height);
        double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
        report["seconds"] = seconds;

        for (const auto& p : {out.gds, out.lef, out.report}) fs::create_directories(p.parent_path());
        write_gds(layout, tp, out.gds.string());
        write_lef(layout, tp, out.lef.string());
        write_report(report, out.report);
        log << options.cell << ": " << report["sites"] << " sites written in " << seconds << " s\n";
        return 0;
    } catch (const Unrouted& e) {
        // No layout, but the report of every width tried
        out.remove();
        json report = e.report;
        report["seconds"] = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
        err << "vialatch-gen: error: " << e.what() << "\n";
        try {
            write_report(report, out.report);
        } catch (const Error& failed) {
            err << "vialatch-gen: error: " << options.cell << ": " << failed.what() << "\n";
        }
        return 1;
    } catch (const Error& e) {
        out.remove();
        std::string message = e.what();
        if (message.rfind(options.cell + ":", 0) != 0) message = options.cell + ": " + message;
        err << "vialatch-gen: error: " << message << "\n";
        return 1;
    } catch (const std::exception& e) {
        out.remove();
        err << "vialatch-gen: error: " << options.cell << ": " << e.what() << "\n";
        return 1;
    }
}

}  // namespace vialatch
