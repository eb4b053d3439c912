// ============================================================================
// candidates.cpp    tree search and drawing of candidate routes
// ============================================================================

#include "vialatch/candidates.h"

#include <algorithm>
#include <cstdint>
#include <functional>
#include <map>
#include <numeric>
#include <queue>
#include <set>
#include <tuple>

namespace vialatch {

namespace {

// Repeatable noise in [0, 1) for an edge, a variant and the template's seed
double noise(int edge, unsigned variant, unsigned seed) {
    std::uint64_t z = (static_cast<std::uint64_t>(edge) << 32) ^ variant ^ (static_cast<std::uint64_t>(seed) << 52);
    z += 0x9e3779b97f4a7c15ULL;
    z = (z ^ (z >> 30)) * 0xbf58476d1ce4e5b9ULL;
    z = (z ^ (z >> 27)) * 0x94d049bb133111ebULL;
    z ^= z >> 31;
    return static_cast<double>(z >> 11) / static_cast<double>(1ULL << 53);
}

std::string where(const GridNode& n) {
    std::string at = " at x = " + std::to_string(to_um(n.x)) + " um";
    switch (n.kind) {
        case NodeKind::diffusion: return "the diffusion terminal of " + n.net + at;
        case NodeKind::gate: return "the gate stripe of " + n.net + at;
        case NodeKind::rail: return "the " + n.net + " rail";
        default: return "a point" + at;
    }
}

}  // namespace

// ----------------------------------------------------------------------------
// Costs
// ----------------------------------------------------------------------------

// ----------------------------------------------------------------------------
// Tree search
// ----------------------------------------------------------------------------

std::vector<int> search_tree(const Grid& grid, const std::string& net, const SearchCosts& costs, std::string& missing) {
    auto found = grid.nets.find(net);
    if (found == grid.nets.end() || found->second.sinks.empty()) {
        missing = "net " + net + " has no terminal";
        return {};
    }
    const NetSinks& info = found->second;
    std::size_t count = grid.nodes.size();
    const std::vector<char>& usable = grid.usable_mask(net);
    auto cost = [&](int e) {
        double c = grid.base_cost[e];
        if (costs.variant > 0) c *= 1.0 + noise(e, costs.variant, grid.tp.solver.seed);
        if (!costs.taken.empty() && costs.taken[e]) c = c * 1.5 + 50;
        if (!costs.extra.empty()) c += costs.extra[e];
        return c;
    };

    int start = info.sinks[costs.variant % info.sinks.size()];
    std::vector<char> in_tree(count, 0);
    std::vector<int> tree{start}, chosen;
    in_tree[start] = 1;
    std::set<int> remaining(info.sinks.begin(), info.sinks.end());
    remaining.erase(start);

    std::vector<double> dist(count);
    std::vector<int> via(count);
    using Item = std::pair<double, int>;

    // Shortest path from the tree to the first node that `target` accepts
    auto grow = [&](const std::function<bool(int)>& target) {
        std::fill(dist.begin(), dist.end(), -1.0);
        std::fill(via.begin(), via.end(), -1);
        std::priority_queue<Item, std::vector<Item>, std::greater<Item>> queue;
        for (int n : tree) {
            dist[n] = 0;
            queue.push({0, n});
        }
        while (!queue.empty()) {
            auto [d, u] = queue.top();
            queue.pop();
            if (d > dist[u]) continue;
            if (!in_tree[u] && target(u)) {
                for (int n = u; via[n] >= 0; n = grid.other(via[n], n)) {
                    chosen.push_back(via[n]);
                    if (!in_tree[n]) {
                        in_tree[n] = 1;
                        tree.push_back(n);
                    }
                    remaining.erase(n);
                }
                return true;
            }
            // Diffusion joins nothing through itself, and an access point ends a path
            const GridNode& node = grid.nodes[u];
            bool alone = tree.size() == 1 && u == tree.front();
            if ((node.kind == NodeKind::diffusion && !alone) || node.kind == NodeKind::access) continue;
            for (int e : node.edges) {
                if (!usable[e]) continue;
                int v = grid.other(e, u);
                double next = d + cost(e);
                if (dist[v] >= 0 && dist[v] <= next) continue;
                if (in_tree[v]) continue;
                dist[v] = next;
                via[v] = e;
                queue.push({next, v});
            }
        }
        return false;
    };

    // A forced edge joins the tree as soon as a path reaches its point end
    int forced_point = -1;
    if (costs.forced >= 0) {
        const GridEdge& f = grid.edges[costs.forced];
        forced_point = grid.nodes[f.a].kind == NodeKind::point ? f.a : f.b;
        if (f.kind == EdgeKind::pad) forced_point = f.b;
    }
    auto join_forced = [&]() {
        if (forced_point < 0 || !in_tree[forced_point]) return;
        const GridEdge& f = grid.edges[costs.forced];
        chosen.push_back(costs.forced);
        for (int n : {f.a, f.b})
            if (!in_tree[n]) {
                in_tree[n] = 1;
                tree.push_back(n);
                remaining.erase(n);
            }
        forced_point = -1;
    };
    while (!remaining.empty() || forced_point >= 0) {
        join_forced();
        if (remaining.empty() && forced_point < 0) break;
        if (!grow([&](int n) { return remaining.count(n) > 0 || n == forced_point; })) {
            if (forced_point >= 0 && remaining.empty()) return {};
            missing = where(grid.nodes[*remaining.begin()]) + " is out of reach";
            return {};
        }
    }
    if (info.pin)
        for (int k = 0; k < 2; ++k)
            if (!grow([&](int n) { return grid.nodes[n].kind == NodeKind::access; })) {
                missing = "pin " + net + " has fewer than two access points in reach";
                return {};
            }
    std::sort(chosen.begin(), chosen.end());
    chosen.erase(std::unique(chosen.begin(), chosen.end()), chosen.end());
    return chosen;
}

// ----------------------------------------------------------------------------
// Drawing
// ----------------------------------------------------------------------------

namespace {

// Area of a union of rectangles clipped to one window
double covered(const std::vector<Rect>& rects, const Rect& window) {
    double full = to_um(window.width()) * to_um(window.height());
    std::vector<Rect> clipped;
    double sum = 0;
    for (const auto& r : rects) {
        Rect c{std::max(r.x1, window.x1), std::max(r.y1, window.y1), std::min(r.x2, window.x2), std::min(r.y2, window.y2)};
        if (c.x2 <= c.x1 || c.y2 <= c.y1) continue;
        if (c.x1 == window.x1 && c.y1 == window.y1 && c.x2 == window.x2 && c.y2 == window.y2) return full;
        clipped.push_back(c);
        sum += to_um(c.width()) * to_um(c.height());
    }
    if (sum < full - 1e-9) return sum;
    return union_area(clipped);
}

// Metal1 pieces that meet a square wider than M1.e_w inside the union. The
// kit asks M1.e only over a parallel run longer than M1.e_cr, so a wide
// part whose squares all lie within that length in both directions is left
// unmarked. The squares are anchored at the pieces' edges, which finds the
// outermost of them in each direction
void mark_wide(std::vector<Piece>& pieces, const Template& tp) {
    nm side = tp.rules("M1_e_w") + to_nm(tp.rules.raw("grid"));
    nm run = tp.rules("M1_e_cr");
    std::vector<std::size_t> metal;
    for (std::size_t i = 0; i < pieces.size(); ++i)
        if (pieces[i].layer == Layer::metal1 && !pieces[i].modelled) metal.push_back(i);
    std::vector<Rect> rects;
    std::vector<nm> xs, ys;
    for (auto i : metal) {
        const Rect& r = pieces[i].rect;
        rects.push_back(r);
        xs.insert(xs.end(), {r.x1, r.x2 - side});
        ys.insert(ys.end(), {r.y1, r.y2 - side});
    }
    double full = to_um(side) * to_um(side);
    std::vector<Rect> squares;
    for (nm x : xs)
        for (nm y : ys) {
            Rect square{x, y, x + side, y + side};
            if (covered(rects, square) >= full - 1e-9) squares.push_back(square);
        }
    if (squares.empty()) return;
    Rect extent = squares.front();
    for (const auto& q : squares) {
        extent.x1 = std::min(extent.x1, q.x1);
        extent.y1 = std::min(extent.y1, q.y1);
        extent.x2 = std::max(extent.x2, q.x2);
        extent.y2 = std::max(extent.y2, q.y2);
    }
    if (extent.width() <= run && extent.height() <= run) return;
    for (auto k : metal)
        for (const auto& q : squares)
            if (touches(pieces[k].rect, q)) pieces[k].wide = true;
}

}  // namespace

bool settle_pieces(const Grid& grid, const std::string& net, std::vector<Piece>& pieces, int& fills, std::string& why) {
    const Template& tp = grid.tp;
    const Spacings& rule = grid.rule;
    // The net's own fixed shapes, against which a notch is filled too
    std::vector<Piece> own;
    for (const auto& f : grid.fixed)
        if (f.net == net && (f.layer == Layer::poly || f.layer == Layer::metal1)) own.push_back({f.layer, f.rect});

    // A gap between two pieces is closed where the union of the net's
    // pieces covers it; a corner-to-corner gap is closed where either near
    // corner is no longer a corner of the union
    auto covered_by = [&](Layer layer, const Rect& r) {
        std::vector<Rect> rects;
        for (const auto& k : pieces)
            if (k.layer == layer && !k.modelled) rects.push_back(k.rect);
        for (const auto& k : own)
            if (k.layer == layer) rects.push_back(k.rect);
        return covered(rects, r) >= to_um(r.width()) * to_um(r.height()) - 1e-9;
    };
    auto inside = [&](Layer layer, nm x, nm y) {
        auto holds = [&](const Piece& k) {
            return k.layer == layer && !k.modelled && k.rect.x1 < x && x < k.rect.x2 && k.rect.y1 < y && y < k.rect.y2;
        };
        return std::any_of(pieces.begin(), pieces.end(), holds) || std::any_of(own.begin(), own.end(), holds);
    };
    auto closed = [&](Layer layer, const Rect& a, const Rect& b) {
        nm over_x = std::min(a.x2, b.x2) - std::max(a.x1, b.x1);
        nm over_y = std::min(a.y2, b.y2) - std::max(a.y1, b.y1);
        if (over_x > 0 || over_y > 0) return covered_by(layer, gap_box(a, b));
        auto buried = [&](const Rect& r, const Rect& toward) {
            int sx = toward.x1 >= r.x2 ? 1 : -1, sy = toward.y1 >= r.y2 ? 1 : -1;
            nm cx = sx > 0 ? r.x2 : r.x1, cy = sy > 0 ? r.y2 : r.y1;
            return inside(layer, cx + 2 * sx, cy - 2 * sy) || inside(layer, cx - 2 * sx, cy + 2 * sy);
        };
        return buried(a, b) || buried(b, a);
    };

    for (int pass = 0;; ++pass) {
        std::vector<Piece> fillers;
        for (std::size_t i = 0; i < pieces.size(); ++i) {
            const Piece& p = pieces[i];
            nm reach = rule.reach();
            Rect near{p.rect.x1 - reach, p.rect.y1 - reach, p.rect.x2 + reach, p.rect.y2 + reach};
            auto settle = [&](const Piece& other) {
                const Rect& q = other.rect;
                Clash c = clash(p, true, other, rule);
                if (c == Clash::none) return true;
                if (c != Clash::notch) {
                    why = std::string(c == Clash::short_circuit ? "two shapes of the net meet" : "two shapes of the net are too close") +
                          " on layers that cannot join";
                    return false;
                }
                if (closed(p.layer, p.rect, q)) return true;
                for (const auto& option : notch_fillers(p.rect, q, least_width(p.layer, rule))) {
                    Piece filler{p.layer, option};
                    if (!inside_cell(filler, grid.geometry.width, rule)) continue;
                    Clash against = grid.against_fixed(filler, net, false);
                    if (against == Clash::short_circuit || against == Clash::spacing) continue;
                    bool known = std::any_of(fillers.begin(), fillers.end(), [&](const Piece& f) {
                        return f.layer == filler.layer && f.rect.x1 == option.x1 && f.rect.y1 == option.y1 &&
                               f.rect.x2 == option.x2 && f.rect.y2 == option.y2;
                    });
                    if (!known) fillers.push_back(filler);
                    return true;
                }
                why = "a notch of the net that no filler clear of the fixed shapes closes";
                return false;
            };
            for (std::size_t j = i + 1; j < pieces.size(); ++j) {
                const Piece& q = pieces[j];
                if (!touches(near, q.rect)) continue;
                if (!settle(q)) return false;
            }
            if (!p.modelled)
                for (const auto& r : own)
                    if (touches(near, r.rect) && !settle(r)) return false;
        }
        if (fillers.empty()) break;
        if (pass >= tp.solver.fill_passes) {
            why = "notches of the net are left after " + std::to_string(tp.solver.fill_passes) + " fills";
            return false;
        }
        for (const auto& f : fillers) pieces.push_back(f);
        fills += static_cast<int>(fillers.size());
    }

    // Every piece inside the cell and clear of other nets' fixed shapes
    for (const auto& p : pieces) {
        if (!inside_cell(p, grid.geometry.width, rule)) {
            why = "a shape leaves the cell's keep-out";
            return false;
        }
        Clash c = grid.against_fixed(p, net, false);
        if (c == Clash::short_circuit || c == Clash::spacing) {
            why = std::string("a shape ") + (c == Clash::short_circuit ? "meets" : "comes too close to") + " a fixed shape";
            return false;
        }
    }

    // Islands of the least area; one that joins a rail or stripe of the net is large enough
    for (Layer layer : {Layer::metal1, Layer::poly, Layer::metal2}) {
        std::vector<Rect> rects;
        for (const auto& p : pieces)
            if (p.layer == layer && !p.modelled) rects.push_back(p.rect);
        if (rects.empty()) continue;
        std::vector<std::size_t> parent(rects.size());
        std::iota(parent.begin(), parent.end(), 0);
        std::function<std::size_t(std::size_t)> find = [&](std::size_t i) { return parent[i] == i ? i : parent[i] = find(parent[i]); };
        for (std::size_t i = 0; i < rects.size(); ++i)
            for (std::size_t j = i + 1; j < rects.size(); ++j)
                if (touches(rects[i], rects[j])) parent[find(i)] = find(j);
        std::map<std::size_t, std::vector<Rect>> islands;
        for (std::size_t i = 0; i < rects.size(); ++i) islands[find(i)].push_back(rects[i]);
        double least = layer == Layer::metal1 ? tp.rules.raw("M1_d") : layer == Layer::poly ? tp.rules.raw("Gat_e") : tp.rules.raw("Mn_d");
        for (const auto& [id, members] : islands) {
            bool anchored = std::any_of(own.begin(), own.end(), [&](const Piece& r) {
                return r.layer == layer && std::any_of(members.begin(), members.end(), [&](const Rect& m) { return touches(m, r.rect); });
            });
            if (anchored) continue;
            if (union_area(members) < least - 1e-9) {
                why = std::string("an island of ") + (layer == Layer::metal1 ? "Metal1" : layer == Layer::poly ? "poly" : "Metal2") +
                      " is under its least area";
                return false;
            }
        }
    }

    mark_wide(pieces, tp);
    return true;
}

bool draw_candidate(const Grid& grid, const std::string& net, const std::vector<int>& edges, Candidate& out,
                    std::string& why) {
    const Template& tp = grid.tp;
    out = Candidate{};
    out.net = net;
    out.edges = edges;
    std::sort(out.edges.begin(), out.edges.end());

    auto half_of = [&](Layer layer) {
        return layer == Layer::metal1 ? tp.rules("M1_a") / 2 : layer == Layer::poly ? tp.rules("Gat_a") / 2 : tp.rules("Mn_a") / 2;
    };

    // Wires merged into runs along each line
    std::map<std::tuple<int, bool, nm>, std::vector<std::pair<nm, nm>>> runs;
    for (int e : out.edges) {
        const GridEdge& edge = grid.edges[e];
        const GridNode& a = grid.nodes[edge.a];
        const GridNode& b = grid.nodes[edge.b];
        const GridNode& point = a.kind == NodeKind::point ? a : b;
        switch (edge.kind) {
            case EdgeKind::wire: {
                bool across = a.y == b.y;
                nm line = across ? a.y : a.x;
                nm lo = across ? std::min(a.x, b.x) : std::min(a.y, b.y);
                nm hi = across ? std::max(a.x, b.x) : std::max(a.y, b.y);
                runs[{static_cast<int>(edge.layer), across, line}].push_back({lo, hi});
                out.length += edge.length;
                break;
            }
            case EdgeKind::strap:
                for (const auto& p : grid.pieces(e)) out.pieces.push_back(p);
                out.length += edge.length;
                break;
            case EdgeKind::contact:
            case EdgeKind::pad:
            case EdgeKind::via:
                for (const auto& p : grid.pieces(e)) out.pieces.push_back(p);
                break;
            case EdgeKind::access:
                for (const auto& p : grid.pieces(e)) out.pieces.push_back(p);
                out.access.push_back({net, point.x, point.y});
                break;
            case EdgeKind::stripe: break;
        }
    }
    for (auto& [key, spans] : runs) {
        auto [layer_index, across, line] = key;
        Layer layer = static_cast<Layer>(layer_index);
        nm half = half_of(layer);
        std::sort(spans.begin(), spans.end());
        std::vector<std::pair<nm, nm>> merged;
        for (const auto& s : spans) {
            if (!merged.empty() && s.first <= merged.back().second) merged.back().second = std::max(merged.back().second, s.second);
            else merged.push_back(s);
        }
        for (const auto& [lo, hi] : merged) {
            Rect r = across ? Rect{lo - half, line - half, hi + half, line + half} : Rect{line - half, lo - half, line + half, hi + half};
            out.pieces.push_back({layer, r});
        }
    }

    if (!settle_pieces(grid, net, out.pieces, out.fills, why)) return false;
    out.bounds = out.pieces.empty() ? Rect{} : out.pieces.front().rect;
    for (const auto& p : out.pieces) {
        out.bounds.x1 = std::min(out.bounds.x1, p.rect.x1);
        out.bounds.y1 = std::min(out.bounds.y1, p.rect.y1);
        out.bounds.x2 = std::max(out.bounds.x2, p.rect.x2);
        out.bounds.y2 = std::max(out.bounds.y2, p.rect.y2);
    }
    return true;
}

}  // namespace vialatch
