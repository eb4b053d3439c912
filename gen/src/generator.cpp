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
        if (j.is_null()) j = {{"calls", 0}, {"sat", 0}, {"unsat", 0}, {"largest_rlimit_count", 0}};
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
    return {{"sites", sites},
            {"placement", placement},
            {"offset_um", to_um(offset)},
            {"routed", a.routed},
            {"reason", a.reason},
            {"failing_nets", a.failing_nets},
            {"parts", a.model.parts},
            {"options", a.model.options},
            {"items", a.model.items},
            {"dropped", a.model.dropped},
            {"variables", a.model.variables},
            {"clauses", {{"structure", a.model.structure_clauses},
                         {"short", a.model.short_clauses},
                         {"spacing", a.model.spacing_clauses},
                         {"notch", a.model.notch_clauses}}},
            {"z3_checks", a.counts.size()},
            {"largest_rlimit_count", largest}};
}

json placement_json(const PlacementSolve& placed) {
    json sites = placed.optimum_sites > 0 ? json(placed.optimum_sites) : json(nullptr);
    return {{"optimum_sites", sites},
            {"proof", placed.proof},
            {"traps_in_core", placed.traps}};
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

Layout solve_cell(const Netlist& netlist, const Template& tp, json& report, std::ostream& log, bool verbose) {
    PlacementSolve placed = solve_placement(netlist, tp, false);
    if (placed.optimum_sites == 0) {
        std::string traps = joined(placed.traps);
        throw Error(netlist.cell + ": no placement fits within the template's largest width of " +
                    std::to_string(tp.solver.max_sites) + " sites (" + placed.proof +
                    (traps.empty() ? "" : "; traps in the unsatisfiable core: " + traps) + ")");
    }
    std::vector<StageCount> counts = placed.counts;
    log << netlist.cell << ": placement optimum " << placed.optimum_sites << " sites (" << placed.proof << ")\n";

    int tried_placements = 0, tried_offsets = 0;
    json attempts = json::array(), widths = json::array();
    std::vector<int> undecided;
    std::map<std::string, int> reasons;
    struct Chosen {
        RouteAttempt attempt;
        Placement placement;
        CellGeometry geometry;
        nm offset;
        int index;
    };
    for (int sites = placed.optimum_sites; sites <= tp.solver.max_sites; ++sites) {
        std::optional<Chosen> chosen;
        Drawer drawer(netlist, tp, sites);
        json drawn = json::array();
        std::map<std::string, int> failing, traps;
        int index = 0;
        while (index < tp.solver.placements_per_width) {
            std::optional<Placement> candidate = drawer.next();
            if (!candidate) break;
            ++tried_placements;
            ++index;
            drawn.push_back({{"placement", index},
                             {"span_um", to_um(candidate->span)},
                             {"poly_passes", candidate->poly_passes}});
            for (const auto& pass : candidate->poly_passes) ++traps[pass];
            nm slack = candidate->width - tp.activ_keepout() - candidate->extent_right;
            for (nm offset : offsets(slack, tp)) {
                ++tried_offsets;
                CellGeometry geometry = derive_geometry(netlist, *candidate, offset, tp);
                auto begin = std::chrono::steady_clock::now();
                RouteAttempt best = route_cell(geometry, tp);
                counts.insert(counts.end(), best.counts.begin(), best.counts.end());
                attempts.push_back(attempt_json(best, sites, index, offset));
                attempts.back()["seconds"] = std::chrono::duration<double>(std::chrono::steady_clock::now() - begin).count();
                if (verbose) log << netlist.cell << ": " << attempts.back().dump() << "\n" << std::flush;
                if (!best.routed) {
                    ++reasons[best.reason];
                    for (const auto& net : best.failing_nets) ++failing[net];
                    continue;
                }

                // The fewest missing contacts, then the least wire, of the
                // placements drawn at this width
                bool better = !chosen || best.route.missing_contacts < chosen->attempt.route.missing_contacts ||
                              (best.route.missing_contacts == chosen->attempt.route.missing_contacts &&
                               best.route.wire_length < chosen->attempt.route.wire_length);
                if (better) chosen = Chosen{best, *candidate, geometry, offset, index};
            }
            if (chosen && chosen->attempt.route.missing_contacts == 0) break;
        }

        // A width whose count ran out with placements left is undecided
        bool left = false;
        if (!chosen && !drawer.exhausted()) left = drawer.next().has_value();
        const auto& drawing = drawer.counts();
        counts.insert(counts.end(), drawing.begin(), drawing.end());
        widths.push_back({{"sites", sites},
                          {"placements_drawn", index},
                          {"routed", chosen.has_value()},
                          {"undecided", left},
                          {"failing_nets", failing},
                          {"poly_passes", traps},
                          {"placements", drawn}});
        if (left) undecided.push_back(sites);
        if (!chosen) {
            auto listed = [](const std::map<std::string, int>& counted) {
                std::string text;
                for (const auto& [name, count] : counted)
                    text += (text.empty() ? "" : ", ") + name + " (" + std::to_string(count) + ")";
                return text.empty() ? std::string("none") : text;
            };
            log << netlist.cell << ": no route at " << sites << " sites (" << index << " placements"
                << (left ? ", width undecided" : ", none left") << "; nets in unsatisfiable cores: " << listed(failing)
                << "; nets passing a wall only in poly: " << listed(traps) << ")\n";
            continue;
        }

        const Route& route = chosen->attempt.route;
        const Placement& candidate = chosen->placement;
        log << netlist.cell << ": routed at " << sites << " sites, wire length " << to_um(route.wire_length) << " um\n";
        json devices = json::array();
        for (const auto& f : candidate.fingers)
            devices.push_back({{"name", f.name},
                               {"type", f.pmos ? tp.kinds.pmos : tp.kinds.nmos},
                               {"w_um", to_um(f.width)},
                               {"band_limit_um", to_um(tp.band_limit(f.pmos))},
                               {"position", f.pos},
                               {"flipped", f.flip},
                               {"gate_x_um", to_um(f.x + chosen->offset)}});
        json access = json::object();
        for (const auto& a : route.access) access[a.pin].push_back({to_um(a.x), to_um(a.y)});
        report["placement"] = placement_json(placed);
        report["transistors"] = candidate.fingers.size();
        std::string because;
        if (sites > placed.optimum_sites)
            because = undecided.empty() ? "no placement routed at " + std::to_string(sites - 1) +
                                              " sites or below, and none was left undrawn there"
                                        : "no drawn placement routed at " + std::to_string(sites - 1) +
                                              " sites or below, and the undecided widths were not finished";
        report["routing"] = {{"routed_sites", sites},
                             {"wider_than_placement_because", because},
                             {"undecided_widths", undecided},
                             {"placements_tried", tried_placements},
                             {"offsets_tried", tried_offsets},
                             {"chosen_placement", chosen->index},
                             {"offset_um", to_um(chosen->offset)},
                             {"wire_length_um", to_um(route.wire_length)},
                             {"wire_length_proof", route.wire_proof},
                             {"wire_length_scope", "the options of the route model at the placement and offset above"},
                             {"missing_contacts", route.missing_contacts},
                             {"poly_bars", route.poly_bars},
                             {"contact_proof", route.contact_proof},
                             {"widths", widths},
                             {"attempts", attempts}};
        report["devices"] = devices;
        report["access_points"] = access;
        report["z3"] = counts_json(counts);
        if (!undecided.empty())
            log << netlist.cell << ": undecided widths below the routed width: " << joined(undecided) << " sites\n";
        return transistor_layout(netlist, chosen->geometry, route, tp);
    }
    std::string why;
    for (const auto& [reason, count] : reasons) why += "; " + std::to_string(count) + " times: " + reason;
    std::string open = joined(undecided);
    report["placement"] = placement_json(placed);
    report["transistors"] = fold(netlist, tp).size();
    report["routing"] = {{"routed_sites", nullptr},
                         {"undecided_widths", undecided},
                         {"placements_tried", tried_placements},
                         {"offsets_tried", tried_offsets},
                         {"widths", widths},
                         {"attempts", attempts}};
    report["z3"] = counts_json(counts);
    throw Unrouted(netlist.cell + ": the cell does not route at any width from " + std::to_string(placed.optimum_sites) +
                       " up to " + std::to_string(tp.solver.max_sites) + " sites (" + std::to_string(tried_placements) +
                       " placements and " + std::to_string(tried_offsets) + " offsets tried" + why +
                       (open.empty() ? "" : "; undecided widths: " + open) + ")",
                   report);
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
        Netlist netlist = read_spice(options.schematic, options.cell, tp.kinds);

        json report = {{"cell", options.cell}, {"generator", "vialatch-gen"}, {"seed", tp.solver.seed}};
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
                    log << options.cell << ": no placement at any width (" << placed.proof << "; traps in the core: "
                        << report["placement"]["traps_in_core"].dump() << ")\n";
                else
                    log << options.cell << ": placement optimum " << placed.optimum_sites << " sites (" << placed.proof << ")\n";
                return 0;
            }
            layout = solve_cell(netlist, tp, report, log, options.verbose);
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
