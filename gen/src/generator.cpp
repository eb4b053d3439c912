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

struct Chosen {
    RouteAttempt attempt;
    Placement placement;
    CellGeometry geometry;
    nm offset;
    int index;
};

// Placements tried at every width of one stage, and the first that routes
struct Stage {
    bool walls = false;
    std::vector<std::string> forced;
    int tried_placements = 0, tried_offsets = 0;
    json attempts = json::array(), widths = json::array();
    std::vector<int> undecided, tried;
    std::map<std::string, int> reasons;
    std::vector<StageCount> counts;
};

std::string listed(const std::map<std::string, int>& counted) {
    std::string text;
    for (const auto& [name, count] : counted) text += (text.empty() ? "" : ", ") + name + " (" + std::to_string(count) + ")";
    return text.empty() ? std::string("none") : text;
}

// Routes the widths from one to another; a route with fewer Metal2 walls,
// then fewer missing contacts, then less wire is better
std::optional<std::pair<int, Chosen>> route_widths(const Netlist& netlist, const Template& tp, int from, int to,
                                                   Stage& st, std::ostream& log, bool verbose) {
    std::string tag = st.walls ? " with Metal2 walls" : " in Metal1 and poly";
    for (int sites = from; sites <= to; ++sites) {
        st.tried.push_back(sites);
        std::optional<Chosen> chosen;
        Drawer drawer(netlist, tp, sites, st.walls);
        json drawn = json::array();
        std::map<std::string, int> failing, traps;
        int index = 0;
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
            ++st.tried_placements;
            ++index;
            drawn.push_back({{"placement", index},
                             {"span_um", to_um(candidate->span)},
                             {"poly_passes", candidate->poly_passes},
                             {"walls_released", candidate->released}});
            for (const auto& pass : candidate->poly_passes) ++traps[pass];
            nm slack = candidate->width - tp.activ_keepout() - candidate->extent_right;
            for (nm offset : offsets(slack, tp)) {
                ++st.tried_offsets;
                CellGeometry geometry = derive_geometry(netlist, *candidate, offset, tp);
                geometry.metal2_walls = st.walls;
                geometry.forced_walls = st.forced;
                auto begin = std::chrono::steady_clock::now();
                RouteAttempt best = route_cell(geometry, tp);
                st.counts.insert(st.counts.end(), best.counts.begin(), best.counts.end());
                st.attempts.push_back(attempt_json(best, sites, index, offset));
                st.attempts.back()["metal2_walls_allowed"] = st.walls;
                if (best.routed) st.attempts.back()["metal2_walls"] = best.route.walls.size();
                st.attempts.back()["seconds"] = std::chrono::duration<double>(std::chrono::steady_clock::now() - begin).count();
                if (verbose) log << netlist.cell << ": " << st.attempts.back().dump() << "\n" << std::flush;
                if (!best.routed) {
                    ++st.reasons[best.reason];
                    for (const auto& net : best.failing_nets) ++failing[net];
                    continue;
                }
                auto key = [](const Route& r) {
                    return std::make_tuple(r.walls.size(), r.missing_contacts, r.wire_length);
                };
                if (!chosen || key(best.route) < key(chosen->attempt.route))
                    chosen = Chosen{best, *candidate, geometry, offset, index};
            }
            if (chosen && chosen->attempt.route.missing_contacts == 0) break;
        }

        // A width whose count ran out with placements left is undecided, and
        // so is one where the placement model ran out of its z3 count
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
        st.widths.push_back({{"sites", sites},
                             {"metal2_walls_allowed", st.walls},
                             {"placements_drawn", index},
                             {"routed", chosen.has_value()},
                             {"undecided", left},
                             {"no_placement", index == 0 && !left},
                             {"placement_out_of_count", out_of_count},
                             {"failing_nets", failing},
                             {"poly_passes", traps},
                             {"placements", drawn}});
        if (left) st.undecided.push_back(sites);
        if (chosen) return std::make_pair(sites, *chosen);
        log << netlist.cell << ": no route" << tag << " at " << sites << " sites (" << index << " placements"
            << (out_of_count.empty() ? "" : ", the placement model ran out of its count")
            << (left ? ", width undecided" : ", none left") << "; nets in unsatisfiable cores: " << listed(failing)
            << "; nets passing a wall only in poly: " << listed(traps) << ")\n";
    }
    return std::nullopt;
}

json stage_json(const Stage& st) {
    return {{"metal2_walls_allowed", st.walls},
            {"widths_tried", st.tried},
            {"undecided_widths", st.undecided},
            {"placements_tried", st.tried_placements},
            {"offsets_tried", st.tried_offsets}};
}

Layout solve_cell(const Netlist& netlist, const Template& tp, int kit, int least, const std::vector<std::string>& forced,
                  json& report, std::ostream& log, bool verbose) {
    // Metal1 and poly first, up to the kit cell's width or the largest width
    int reference = kit > 0 ? std::min(kit, tp.solver.max_sites) : tp.solver.max_sites;
    PlacementSolve placed;
    std::string undecided_placement;
    try {
        placed = solve_placement(netlist, tp, false, PlacementScope{reference, false});
    } catch (const OutOfCount& e) {
        // Metal1 and poly are undecided, not failed, at these widths
        undecided_placement = e.what();
        placed.counts.push_back({"placement width", "unknown", tp.solver.rlimit_placement});
    }
    report["placement"] = placement_json(placed);
    report["placement"]["out_of_count"] = undecided_placement;
    report["transistors"] = fold(netlist, tp).size();
    if (!undecided_placement.empty())
        log << netlist.cell << ": the placement model in Metal1 and poly gave no answer within its count: "
            << undecided_placement << "\n";
    else if (placed.optimum_sites > 0)
        log << netlist.cell << ": placement optimum " << placed.optimum_sites << " sites (" << placed.proof << ")\n";
    else
        log << netlist.cell << ": no placement in Metal1 and poly up to " << reference << " sites (" << placed.proof
            << (placed.traps.empty() ? "" : "; traps in the core: " + joined(placed.traps)) << ")\n";

    Stage plain, walled;
    walled.walls = true;
    walled.forced = forced;
    std::optional<std::pair<int, Chosen>> found;
    if (placed.optimum_sites > 0 && forced.empty())
        found = route_widths(netlist, tp, std::max(placed.optimum_sites, least), reference, plain, log, verbose);

    // Metal2 walls, only once Metal1 and poly have failed at the reference
    // width or their placement model gave no answer within its count. The
    // widths rise from the row span bound, and the first check at each is
    // the placement model's own: no placement, undecided, or one drawn
    std::string because;
    int walled_from = 0;
    if (!found) {
        because = !forced.empty() ? "the designer named nets whose walls cross on Metal2 (--metal2-wall)"
                  : (!undecided_placement.empty()
                         ? "the placement model in Metal1 and poly gave no answer within its count up to "
                         : "no placement routed in Metal1 and poly at ") +
                        std::to_string(reference) + " sites" +
                        (kit > 0 ? ", the kit cell's width" : ", the largest width tried, with no kit cell named");
        log << netlist.cell << ": Metal2 walls allowed: " << because << "\n";
        walled_from = span_bound_sites(netlist, tp);
        found = route_widths(netlist, tp, std::max(walled_from, least), tp.solver.max_sites, walled, log, verbose);
        json drawn_at = nullptr;
        std::vector<int> none, open;
        for (const auto& w : walled.widths) {
            if (w["no_placement"].get<bool>()) none.push_back(w["sites"].get<int>());
            if (w["placements_drawn"].get<int>() > 0 && drawn_at.is_null()) drawn_at = w["sites"];
            if (w["undecided"].get<bool>() && w["placements_drawn"].get<int>() == 0) open.push_back(w["sites"].get<int>());
        }
        report["placement"]["with_metal2_walls"] = {{"row_span_bound_sites", walled_from},
                                                    {"least_width_drawn", drawn_at},
                                                    {"widths_without_placement", none},
                                                    {"widths_undecided_before_a_placement", open}};
    }

    if (!found && placed.optimum_sites == 0 && undecided_placement.empty() && walled.tried_placements == 0 &&
        walled.undecided.empty())
        throw Error(netlist.cell + ": no placement fits within the template's largest width of " +
                    std::to_string(tp.solver.max_sites) + " sites, even with Metal2 walls (" + placed.proof +
                    (placed.traps.empty() ? "" : "; traps in the unsatisfiable core: " + joined(placed.traps)) + ")");

    std::vector<StageCount> counts = placed.counts;
    for (const Stage* st : {&plain, &walled}) counts.insert(counts.end(), st->counts.begin(), st->counts.end());
    json attempts = plain.attempts, widths = plain.widths;
    for (const auto& a : walled.attempts) attempts.push_back(a);
    for (const auto& w : walled.widths) widths.push_back(w);
    std::vector<int> undecided = plain.undecided;
    undecided.insert(undecided.end(), walled.undecided.begin(), walled.undecided.end());
    json stages = json::array({stage_json(plain)});
    if (!because.empty()) stages.push_back(stage_json(walled));

    if (!found) {
        std::map<std::string, int> reasons = plain.reasons;
        for (const auto& [reason, count] : walled.reasons) reasons[reason] += count;
        std::string why;
        for (const auto& [reason, count] : reasons) why += "; " + std::to_string(count) + " times: " + reason;
        std::string open = joined(undecided);
        report["routing"] = {{"routed_sites", nullptr},
                             {"least_width_tried", least > 0 ? json(least) : json(nullptr)},
                             {"undecided_widths", undecided},
                             {"stages", stages},
                             {"metal2_walls_allowed_because", because},
                             {"placements_tried", plain.tried_placements + walled.tried_placements},
                             {"offsets_tried", plain.tried_offsets + walled.tried_offsets},
                             {"widths", widths},
                             {"attempts", attempts}};
        report["z3"] = counts_json(counts);
        throw Unrouted(netlist.cell + ": the cell does not route at any width up to " +
                           std::to_string(tp.solver.max_sites) + " sites, in Metal1 and poly or with Metal2 walls (" +
                           std::to_string(plain.tried_placements + walled.tried_placements) + " placements tried" + why +
                           (open.empty() ? "" : "; undecided widths: " + open) + ")",
                       report);
    }

    const auto& [sites, chosen] = *found;
    const Route& route = chosen.attempt.route;
    const Placement& candidate = chosen.placement;
    int optimum = placed.optimum_sites;
    if (!because.empty())
        for (const auto& w : walled.widths)
            if (w["placements_drawn"].get<int>() > 0) {
                optimum = w["sites"].get<int>();
                break;
            }
    log << netlist.cell << ": routed at " << sites << " sites with " << route.walls.size() << " Metal2 walls, wire length "
        << to_um(route.wire_length) << " um\n";
    json devices = json::array();
    for (const auto& f : candidate.fingers)
        devices.push_back({{"name", f.name},
                           {"type", f.pmos ? tp.kinds.pmos : tp.kinds.nmos},
                           {"w_um", to_um(f.width)},
                           {"band_limit_um", to_um(tp.band_limit(f.pmos))},
                           {"position", f.pos},
                           {"flipped", f.flip},
                           {"gate_x_um", to_um(f.x + chosen.offset)}});
    json access = json::object();
    for (const auto& a : route.access) access[a.pin].push_back({to_um(a.x), to_um(a.y)});
    json walls = json::array();
    for (const auto& w : route.walls)
        walls.push_back({{"net", w.net}, {"track_um", to_um(w.x)}, {"via_rows_um", {to_um(w.low), to_um(w.high)}}});
    std::string wider;
    if (least > optimum && sites == least)
        wider = "no width under " + std::to_string(least) + " sites was tried (--min-sites)";
    else if (sites > optimum)
        wider = undecided.empty() ? "no placement routed at " + std::to_string(sites - 1) +
                                        " sites or below, and none was left undrawn there"
                                  : "no drawn placement routed at " + std::to_string(sites - 1) +
                                        " sites or below, and the undecided widths were not finished";
    report["routing"] = {{"routed_sites", sites},
                         {"least_width_tried", least > 0 ? json(least) : json(nullptr)},
                         {"wider_than_placement_because", wider},
                         {"undecided_widths", undecided},
                         {"stages", stages},
                         {"metal2_walls_allowed_because", because},
                         {"metal2_walls", walls.size()},
                         {"metal2_wall_proof", route.wall_proof},
                         {"walls", walls},
                         {"placements_tried", plain.tried_placements + walled.tried_placements},
                         {"offsets_tried", plain.tried_offsets + walled.tried_offsets},
                         {"chosen_placement", chosen.index},
                         {"offset_um", to_um(chosen.offset)},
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
                    log << options.cell << ": no placement at any width (" << placed.proof << "; traps in the core: "
                        << report["placement"]["traps_in_core"].dump() << ")\n";
                else
                    log << options.cell << ": placement optimum " << placed.optimum_sites << " sites (" << placed.proof << ")\n";
                return 0;
            }
            int kit = 0;
            if (!options.kit_cell.empty()) {
                kit = kit_sites(tp, options.kit_cell);
                report["kit_cell"] = {{"name", options.kit_cell}, {"sites", kit}};
            }
            for (const auto& net : options.forced_walls) {
                bool nmos = false, pmos = false;
                for (const auto& d : netlist.devices)
                    if (d.drain == net || d.source == net) (d.pmos ? pmos : nmos) = true;
                if (!nmos || !pmos || net == tp.kinds.power || net == tp.kinds.ground)
                    throw Error(options.cell + ": --metal2-wall " + net +
                                " names no wall net (a signal net with diffusion in both rows)");
            }
            if (!options.forced_walls.empty()) report["forced_metal2_walls"] = options.forced_walls;
            layout = solve_cell(netlist, tp, kit, options.min_sites, options.forced_walls, report, log, options.verbose);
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
