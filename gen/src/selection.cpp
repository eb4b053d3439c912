// ============================================================================
// selection.cpp    z3 choice of one option per part
// ============================================================================

#include "vialatch/route_parts.h"
#include "vialatch/z3util.h"

#include <algorithm>
#include <functional>
#include <map>
#include <numeric>

namespace vialatch {

namespace {

// Metal1 islands of one net under the kit's least area, none joined to a rail
std::string small_island(const Route& route, const Template& tp) {
    std::map<std::string, std::vector<Rect>> by_net;
    for (const auto& s : route.shapes)
        if (s.layer == Layer::metal1) by_net[s.net].push_back(s.rect);
    double least = tp.rules.raw("M1_d");
    for (const auto& [net, rects] : by_net) {
        if (net == tp.kinds.power || net == tp.kinds.ground) continue;
        std::vector<std::size_t> parent(rects.size());
        std::iota(parent.begin(), parent.end(), 0);
        std::function<std::size_t(std::size_t)> find = [&](std::size_t i) {
            return parent[i] == i ? i : parent[i] = find(parent[i]);
        };
        for (std::size_t i = 0; i < rects.size(); ++i)
            for (std::size_t j = i + 1; j < rects.size(); ++j)
                if (touches(rects[i], rects[j])) parent[find(i)] = find(j);
        std::map<std::size_t, std::vector<Rect>> islands;
        for (std::size_t i = 0; i < rects.size(); ++i) islands[find(i)].push_back(rects[i]);
        for (const auto& [id, members] : islands)
            if (union_area(members) < least - 1e-9) return "a Metal1 island of net " + net + " is under M1.d";
    }
    return "";
}

}  // namespace

// ----------------------------------------------------------------------------
// Selection
// ----------------------------------------------------------------------------

RouteAttempt select_route(const RouteModel& model, const CellGeometry& geometry, const Template& tp) {
    RouteAttempt out;
    out.model = model.counts;
    if (!model.failures.empty()) {
        out.reason = model.failures.front();
        return out;
    }

    z3::context ctx;
    z3::solver s(ctx, "QF_FD");
    unsigned rlimit = tp.solver.rlimit_routing;
    configure(s, rlimit, tp.solver.seed);
    z3::params minimal(ctx);
    minimal.set("core.minimize", true);
    s.set(minimal);
    std::string where = " at " + std::to_string(geometry.sites) + " sites, offset " + std::to_string(to_um(geometry.offset)) + " um";

    std::vector<z3::expr> var;
    var.reserve(model.logic.size());
    for (int v = 0; v < model.logic.size(); ++v) var.push_back(ctx.bool_const(("v" + std::to_string(v)).c_str()));
    auto literal = [&](int l) { return l > 0 ? var[l - 1] : !var[-l - 1]; };
    auto vector_of = [&](const std::vector<int>& vars) {
        z3::expr_vector out_vars(ctx);
        for (int v : vars) out_vars.push_back(var[v]);
        return out_vars;
    };

    for (const auto& clause : model.logic.clauses) {
        z3::expr_vector lits(ctx);
        for (int l : clause) lits.push_back(literal(l));
        s.add(z3::mk_or(lits));
    }
    // Each net's parts must be chosen only while its guard is assumed, so
    // that an unsatisfiable check names the nets of its core
    std::map<int, std::string> net_of;
    for (const auto& item : model.items) net_of[item.var] = item.net;
    std::map<std::string, z3::expr> guards;
    auto guarded = [&](const std::vector<int>& vars, const z3::expr& constraint) {
        for (int v : vars) {
            auto found = net_of.find(v);
            if (found == net_of.end()) continue;
            auto g = guards.find(found->second);
            if (g == guards.end())
                g = guards.emplace(found->second, ctx.bool_const(("net " + found->second).c_str())).first;
            s.add(z3::implies(g->second, constraint));
            return;
        }
        s.add(constraint);
    };
    for (const auto& group : model.logic.exactly_one) {
        guarded(group, z3::mk_or(vector_of(group)));
        if (group.size() > 1) s.add(z3::atmost(vector_of(group), 1));
    }
    for (const auto& group : model.logic.at_most_one)
        if (group.size() > 1) s.add(z3::atmost(vector_of(group), 1));
    for (const auto& least : model.logic.at_least) {
        if (static_cast<int>(least.vars.size()) < least.count) {
            out.reason = "a pin has fewer access points than it needs";
            return out;
        }
        guarded(least.vars, z3::atleast(vector_of(least.vars), static_cast<unsigned>(least.count)));
    }

    z3::expr_vector assumed(ctx);
    for (const auto& [net, g] : guards) assumed.push_back(g);
    if (counted_check(s, geometry.cell, "routing" + where, rlimit, out.counts, assumed) != z3::sat) {
        out.reason = "no choice of options routes";
        z3::expr_vector core = s.unsat_core();
        for (const auto& [net, g] : guards)
            for (unsigned i = 0; i < core.size(); ++i)
                if (z3::eq(core[i], g)) out.failing_nets.push_back(net);
        return out;
    }
    for (const auto& [net, g] : guards) s.add(g);
    z3::model best = s.get_model();

    // Objective terms: Metal2 walls, then contacts left out, then wire length
    auto wall_terms = [&](std::vector<int>& coeffs) {
        z3::expr_vector es(ctx);
        for (const auto& [net, v] : model.walls) {
            es.push_back(var[v]);
            coeffs.push_back(1);
        }
        return es;
    };
    auto terms = [&](bool contacts, std::vector<int>& coeffs) {
        z3::expr_vector es(ctx);
        for (const auto& item : model.items) {
            long long w = contacts ? item.missing : item.length;
            if (item.dropped || w <= 0) continue;
            es.push_back(var[item.var]);
            coeffs.push_back(static_cast<int>(w));
        }
        return es;
    };
    auto value = [&](const z3::expr_vector& es, const std::vector<int>& coeffs) {
        long long sum = 0;
        for (unsigned i = 0; i < es.size(); ++i)
            if (best.eval(es[i], true).is_true()) sum += coeffs[i];
        return sum;
    };

    // Binary search; the last unsatisfiable bound is one below the optimum
    auto minimise = [&](const std::string& stage, const z3::expr_vector& es, const std::vector<int>& coeffs) {
        long long high = value(es, coeffs), low = 0;
        while (low < high) {
            long long middle = low + (high - low) / 2;
            s.push();
            s.add(z3::pble(es, coeffs.data(), static_cast<int>(middle)));
            bool better = counted_check(s, geometry.cell, stage + where, rlimit, out.counts) == z3::sat;
            if (better) {
                best = s.get_model();
                high = value(es, coeffs);
            } else {
                low = middle + 1;
            }
            s.pop();
        }
        if (es.size() > 0) s.add(z3::pble(es, coeffs.data(), static_cast<int>(high)));
        return high;
    };

    std::vector<int> wall_coeffs, missing_coeffs, wire_coeffs;
    z3::expr_vector walls_used = wall_terms(wall_coeffs);
    z3::expr_vector missing_terms = terms(true, missing_coeffs);
    z3::expr_vector wire_terms = terms(false, wire_coeffs);
    long long walls = minimise("Metal2 walls", walls_used, wall_coeffs);
    long long missing = minimise("contacts", missing_terms, missing_coeffs);
    long long wire = minimise("wire length", wire_terms, wire_coeffs);

    // Chosen shapes
    Route route;
    for (const auto& item : model.items) {
        if (item.dropped || !best.eval(var[item.var], true).is_true()) continue;
        if (item.kind == ItemKind::bar) ++route.poly_bars;
        for (const auto& p : item.pieces)
            if (!p.access) route.shapes.push_back({p.layer, p.rect, item.net});
        if (item.gives_access) route.access.push_back({item.net, item.access_x, item.access_y});
    }
    // A wall's Metal2 pieces, all on its track, drawn as one rectangle
    std::map<std::string, Rect> metal2;
    std::vector<NetRect> kept;
    for (const auto& s : route.shapes) {
        if (s.layer != Layer::metal2) {
            kept.push_back(s);
            continue;
        }
        auto found = metal2.find(s.net);
        if (found == metal2.end()) {
            metal2[s.net] = s.rect;
            continue;
        }
        Rect& r = found->second;
        if (r.x1 != s.rect.x1 || r.x2 != s.rect.x2)
            throw Error(geometry.cell + ": the Metal2 of net " + s.net + " lies on more than one track");
        r.y1 = std::min(r.y1, s.rect.y1);
        r.y2 = std::max(r.y2, s.rect.y2);
    }
    for (const auto& [net, r] : metal2) {
        kept.push_back({Layer::metal2, r, net});
        Metal2Wall w;
        w.net = net;
        w.x = (r.x1 + r.x2) / 2;
        w.low = r.y2;
        for (const auto& v : kept)
            if (v.layer == Layer::via1 && v.net == net) {
                nm y = (v.rect.y1 + v.rect.y2) / 2;
                w.low = std::min(w.low, y);
                w.high = std::max(w.high, y);
            }
        route.walls.push_back(w);
    }
    route.shapes = kept;
    if (static_cast<long long>(route.walls.size()) != walls)
        throw Error(geometry.cell + ": the route holds " + std::to_string(route.walls.size()) +
                    " Metal2 segments for " + std::to_string(walls) + " Metal2 walls");
    route.wall_proof = model.walls.empty() ? "no net may take a Metal2 wall"
                       : walls == 0        ? "no Metal2 wall"
                                           : "unsat at " + std::to_string(walls - 1) + " Metal2 walls";
    route.wire_length = wire;
    route.missing_contacts = static_cast<int>(missing);
    route.contact_proof = missing == 0 ? "no contact is missing" : "unsat at " + std::to_string(missing - 1) + " missing contacts";
    route.wire_proof = wire == 0 ? "no wire" : "unsat at " + std::to_string(wire - 1) + " nm";

    std::string island = small_island(route, tp);
    if (!island.empty()) {
        out.reason = island;
        return out;
    }
    out.routed = true;
    out.route = route;
    return out;
}

// ----------------------------------------------------------------------------
// Entry
// ----------------------------------------------------------------------------

RouteAttempt route_cell(const CellGeometry& geometry, const Template& tp) {
    RouteModel model = build_options(geometry, tp);
    compute_conflicts(model, geometry, tp);
    return select_route(model, geometry, tp);
}

}  // namespace vialatch
