// ============================================================================
// router.cpp    candidate search, selection and negotiation rounds
// ============================================================================

#include "vialatch/router.h"
#include "vialatch/selection.h"

#include <algorithm>
#include <map>
#include <set>

namespace vialatch {

namespace {

// Search costs in nanometres of Metal1: on an edge that would clash with
// another net's current route (times the round's factor), for each past
// round in which a route through the edge clashed, and on an edge that
// closes a contact site of another net's terminal, shared among its sites
constexpr double present_cost = 1000;
constexpr double history_cost = 300;
constexpr double keep_clear_cost = 1200;

// The present factor starts low, so that early rounds let a net try a
// route over another's and make that one move, and grows each round
constexpr double first_factor = 0.2;
constexpr double factor_growth = 1.5;

// Candidates of every net, each kept once
struct Pool {
    const Grid& grid;
    std::vector<Candidate> all;
    std::map<std::string, std::map<std::vector<int>, int>> seen;  // tree to candidate, -1 where dropped
    std::map<std::string, std::vector<char>> taken;
    int dropped = 0;
    std::string why;  // reason of the last dropped tree

    explicit Pool(const Grid& g) : grid(g) {}

    std::size_t count(const std::string& net) const {
        return static_cast<std::size_t>(std::count_if(all.begin(), all.end(), [&](const Candidate& c) { return c.net == net; }));
    }

    // Pads of a gate net at distinct points, and the contact sites of its
    // diffusion terminals that have more than one, in a fixed shuffled order
    std::map<std::string, std::vector<int>> choice_lists;
    const std::vector<int>& choices(const std::string& net) {
        auto found = choice_lists.find(net);
        if (found != choice_lists.end()) return found->second;
        std::vector<int> out;
        std::set<int> points;
        for (std::size_t e = 0; e < grid.edges.size(); ++e) {
            const GridEdge& edge = grid.edges[e];
            int id = static_cast<int>(e);
            if (edge.kind == EdgeKind::pad && edge.upright && grid.usable(id, net) && points.insert(edge.a).second)
                out.push_back(id);
            if (edge.kind == EdgeKind::contact && grid.usable(id, net)) {
                const GridNode& sink = grid.nodes[grid.nodes[edge.a].kind == NodeKind::diffusion ? edge.a : edge.b];
                int sites = 0;
                for (int other : sink.edges) sites += grid.edges[other].kind == EdgeKind::contact;
                if (sites > 1) out.push_back(id);
            }
        }
        for (std::size_t i = out.size(); i > 1; --i) std::swap(out[i - 1], out[(i * 2654435761u) % i]);
        return choice_lists[net] = out;
    }

    // The net's least-cost tree under the given costs, then trees of cost
    // variants until `wanted` new candidates are kept or the variants run
    // out. Returns the least-cost tree's candidate (-1 where it was not
    // clean); `refuted` is set where the net has no tree on the bare grid
    int search(const std::string& net, int wanted, const std::vector<double>& extra, unsigned& variant, bool& refuted,
               std::string& missing) {
        auto& mine = taken[net];
        if (mine.empty()) mine.assign(grid.edges.size(), 0);
        int best = -1, kept = 0;
        const auto& forcing = choices(net);
        for (int tries = 0; tries == 0 || (kept < wanted && tries < 4 * wanted); ++tries) {
            SearchCosts costs{extra, tries == 0 ? std::vector<char>{} : mine, tries == 0 ? 0u : ++variant};
            // Every other variant holds one pad or contact site chosen in turn
            if (tries > 0 && !forcing.empty() && costs.variant % 2 == 1)
                costs.forced = forcing[(costs.variant / 2) % forcing.size()];
            std::string lacking;
            std::vector<int> tree = search_tree(grid, net, costs, lacking);
            if (tree.empty()) {
                // Costs never close an edge, so a sink out of reach is out of reach on the grid
                if (costs.forced >= 0) continue;
                refuted = true;
                missing = lacking;
                return -1;
            }
            auto [at, fresh] = seen[net].emplace(tree, -1);
            if (fresh) {
                for (int e : tree) mine[e] = 1;
                Candidate c;
                if (draw_candidate(grid, net, tree, c, why)) {
                    all.push_back(std::move(c));
                    at->second = static_cast<int>(all.size()) - 1;
                    ++kept;
                } else {
                    ++dropped;
                }
            }
            if (tries == 0) best = at->second;
        }
        return best;
    }
};

bool piece_hits(const Piece& p, const std::vector<const Candidate*>& others, const Spacings& rule) {
    nm reach = rule.reach();
    Rect around{p.rect.x1 - reach, p.rect.y1 - reach, p.rect.x2 + reach, p.rect.y2 + reach};
    for (const Candidate* c : others) {
        if (!touches(around, c->bounds)) continue;
        for (const auto& q : c->pieces)
            if (touches(around, q.rect) && clash(p, false, q, rule) != Clash::none) return true;
    }
    return false;
}

// Soft cost on the edges of a net that close the contact sites of other
// nets' diffusion terminals, each site weighed by one over its terminal's sites
std::vector<double> keep_clear(const Grid& grid, const std::string& net) {
    std::vector<double> extra(grid.edges.size(), 0);
    std::vector<std::pair<std::vector<Piece>, double>> sites;
    for (const auto& node : grid.nodes) {
        if (node.kind != NodeKind::diffusion || node.net == net) continue;
        std::vector<int> contacts;
        for (int e : node.edges)
            if (grid.edges[e].kind == EdgeKind::contact) contacts.push_back(e);
        for (int e : contacts) sites.push_back({grid.pieces(e), 1.0 / static_cast<double>(contacts.size())});
    }
    for (std::size_t e = 0; e < grid.edges.size(); ++e) {
        if (!grid.usable(static_cast<int>(e), net)) continue;
        const auto& mine = grid.pieces(static_cast<int>(e));
        for (const auto& [pieces, weight] : sites) {
            bool hit = false;
            for (const auto& p : mine)
                for (const auto& q : pieces) hit = hit || clash(p, false, q, grid.rule) != Clash::none;
            if (hit) extra[e] += keep_clear_cost * weight;
        }
    }
    return extra;
}

// Edges that clash with every candidate of a net in the pool: whatever that
// net takes, they stay closed. The set shrinks with each candidate, so each
// later candidate tests only the edges still in it
std::vector<char> unavoidable(const Grid& grid, const std::vector<Candidate>& all, const std::string& net) {
    std::vector<char> closed;
    std::vector<int> open;
    for (const auto& c : all) {
        if (c.net != net) continue;
        std::vector<const Candidate*> one{&c};
        if (closed.empty()) {
            closed.assign(grid.edges.size(), 0);
            for (std::size_t e = 0; e < grid.edges.size(); ++e)
                for (const auto& p : grid.pieces(static_cast<int>(e)))
                    if (piece_hits(p, one, grid.rule)) {
                        closed[e] = 1;
                        open.push_back(static_cast<int>(e));
                        break;
                    }
            continue;
        }
        std::vector<int> kept;
        for (int e : open) {
            bool hit = false;
            for (const auto& p : grid.pieces(e)) hit = hit || piece_hits(p, one, grid.rule);
            if (hit) kept.push_back(e);
            else closed[e] = 0;
        }
        open.swap(kept);
    }
    if (closed.empty()) closed.assign(grid.edges.size(), 0);
    return closed;
}

}  // namespace

// ----------------------------------------------------------------------------
// Routing one placement
// ----------------------------------------------------------------------------

RouteAttempt route_cell(const CellGeometry& geometry, const Template& tp) {
    RouteAttempt out;
    Grid grid(geometry, tp);
    out.stats.nodes = grid.points();
    out.stats.edges = static_cast<int>(grid.edges.size());
    std::string stage = " at " + std::to_string(geometry.sites) + " sites, offset " + std::to_string(to_um(geometry.offset)) + " um";

    std::vector<std::string> nets;
    for (const auto& [net, info] : grid.nets) nets.push_back(net);
    std::size_t count = nets.size();
    Pool pool(grid);
    std::vector<unsigned> variants(count, 0);
    std::vector<std::vector<double>> clear(count);
    std::vector<int> current(count, -1);

    // First candidates; a net with no tree on the bare grid refutes the placement
    for (std::size_t k = 0; k < count; ++k) {
        clear[k] = keep_clear(grid, nets[k]);
        bool refuted = false;
        std::string missing;
        std::size_t before = pool.all.size();
        int best = pool.search(nets[k], tp.solver.candidates_per_net, clear[k], variants[k], refuted, missing);
        if (refuted) {
            out.refuted = true;
            out.reason = "net " + nets[k] + " has no route on the grid: " + missing;
            out.failing_nets = {nets[k]};
            return out;
        }
        if (pool.all.size() == before) {
            out.reason = "no candidate of net " + nets[k] + " is clean on its own (" + pool.why + ")";
            out.failing_nets = {nets[k]};
            out.stats.dropped = pool.dropped;
            return out;
        }
        current[k] = best >= 0 ? best : static_cast<int>(before);
    }

    Conflicts conflicts;
    add_conflicts(pool.all, 0, grid.rule, conflicts);
    std::vector<std::set<int>> against;
    auto index_conflicts = [&]() {
        against.assign(pool.all.size(), {});
        for (const auto& [a, b] : conflicts.pairs) {
            against[a].insert(b);
            against[b].insert(a);
        }
    };
    std::vector<double> history(grid.edges.size(), 0);
    double factor = first_factor;

    // What each net cannot avoid, worked out again only when its candidates change
    std::vector<std::pair<std::size_t, std::vector<char>>> unavoidable_of(count);
    auto closed_by = [&](std::size_t j) -> const std::vector<char>& {
        std::size_t mine = pool.count(nets[j]);
        auto& [seen_count, closed] = unavoidable_of[j];
        if (closed.empty() || seen_count != mine) {
            closed = unavoidable(grid, pool.all, nets[j]);
            seen_count = mine;
        }
        return closed;
    };
    auto finish_stats = [&]() {
        out.stats.dropped = pool.dropped;
        out.stats.short_clauses = conflicts.shorts;
        out.stats.spacing_clauses = conflicts.spacings;
        out.stats.candidates.clear();
        for (const auto& c : pool.all) ++out.stats.candidates[c.net];
    };

    try {
        for (int round = 0;; ++round) {
            out.stats.rounds = round;
            Selection chosen = select_routes(nets, pool.all, conflicts, tp, geometry.cell, stage, out.counts);
            if (chosen.routed) {
                for (int i : chosen.chosen) {
                    const Candidate& c = pool.all[i];
                    for (const auto& p : c.pieces)
                        if (!p.modelled) out.route.shapes.push_back({p.layer, p.rect, c.net});
                    for (const auto& a : c.access) out.route.access.push_back(a);
                }
                out.route.wire_length = chosen.length;
                out.route.length_proved = chosen.proved;
                out.route.wire_proof = chosen.proof;
                out.routed = true;
                finish_stats();
                return out;
            }
            out.failing_nets = chosen.core;
            if (round >= tp.solver.rounds) {
                out.reason = "the negotiation rounds ran out (" + std::to_string(tp.solver.rounds) + ")";
                finish_stats();
                return out;
            }

            // Current routes: the relaxed selection, and for a net left out
            // its candidate with the fewest conflicts against the others
            index_conflicts();
            Selection relaxed = relaxed_selection(nets, pool.all, conflicts, tp, geometry.cell, stage, out.counts);
            for (std::size_t k = 0; k < count; ++k)
                if (relaxed.chosen[k] >= 0) current[k] = relaxed.chosen[k];
            auto hits_of = [&](std::size_t k, int candidate) {
                std::size_t hits = 0;
                for (std::size_t j = 0; j < count; ++j)
                    if (j != k && current[j] >= 0 && against[candidate].count(current[j])) ++hits;
                return hits;
            };
            auto clashes = [&](std::size_t k) { return hits_of(k, current[k]); };
            for (std::size_t k = 0; k < count; ++k) {
                if (relaxed.chosen[k] >= 0) continue;
                std::size_t fewest = clashes(k);
                for (std::size_t i = 0; i < pool.all.size(); ++i) {
                    if (pool.all[i].net != nets[k]) continue;
                    std::size_t hits = hits_of(k, static_cast<int>(i));
                    if (hits < fewest) {
                        fewest = hits;
                        current[k] = static_cast<int>(i);
                    }
                }
            }

            // Every net is searched again, the core's first; each takes its
            // least-cost tree as its current route, which the nets after it see
            std::vector<std::size_t> order;
            for (const auto& net : chosen.core) order.push_back(std::find(nets.begin(), nets.end(), net) - nets.begin());
            for (std::size_t k = 0; k < count; ++k)
                if (std::find(order.begin(), order.end(), k) == order.end()) order.push_back(k);

            // History grows on the edges of every clashing current route
            for (std::size_t k : order)
                if (clashes(k) > 0)
                    for (int e : pool.all[current[k]].edges) history[e] += 1;

            std::size_t before = pool.all.size();
            for (std::size_t k : order) {
                std::vector<const Candidate*> others;
                for (std::size_t j = 0; j < count; ++j)
                    if (j != k && current[j] >= 0) others.push_back(&pool.all[current[j]]);
                std::vector<double> extra = clear[k];
                for (std::size_t e = 0; e < grid.edges.size(); ++e) {
                    extra[e] += history[e] * history_cost;
                    if (!grid.usable(static_cast<int>(e), nets[k])) continue;
                    for (const auto& p : grid.pieces(static_cast<int>(e)))
                        if (piece_hits(p, others, grid.rule)) {
                            extra[e] += present_cost * factor;
                            break;
                        }
                }
                bool refuted = false;
                std::string missing;
                int best = pool.search(nets[k], tp.solver.candidates_per_round, extra, variants[k], refuted, missing);
                if (best >= 0) current[k] = best;

                // A net of the core also searches off what the others cannot
                // leave, for the selection to pair with their other candidates
                if (std::find(chosen.core.begin(), chosen.core.end(), nets[k]) == chosen.core.end()) continue;
                std::vector<double> apart = clear[k];
                for (std::size_t j = 0; j < count; ++j) {
                    if (j == k) continue;
                    const auto& closed = closed_by(j);
                    for (std::size_t e = 0; e < grid.edges.size(); ++e)
                        if (closed[e]) apart[e] += present_cost * factor;
                }
                pool.search(nets[k], tp.solver.candidates_per_round, apart, variants[k], refuted, missing);
            }
            add_conflicts(pool.all, before, grid.rule, conflicts);
            factor *= factor_growth;
        }
    } catch (const OutOfCount& e) {
        out.reason = std::string("z3 gave no answer within its count: ") + e.what();
        finish_stats();
        return out;
    }
}

}  // namespace vialatch
