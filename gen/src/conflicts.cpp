// ============================================================================
// conflicts.cpp    shorts, spacings and notches between options
// ============================================================================

#include "vialatch/route_parts.h"

#include <algorithm>
#include <map>
#include <unordered_set>

namespace vialatch {

// ----------------------------------------------------------------------------
// The two tests
// ----------------------------------------------------------------------------

bool touches(const Rect& a, const Rect& b) { return a.x1 <= b.x2 && b.x1 <= a.x2 && a.y1 <= b.y2 && b.y1 <= a.y2; }

bool too_close(const Rect& a, const Rect& b, nm spacing) { return !touches(a, b) && distance(a, b) < spacing; }

namespace {

enum class Clash { none, short_circuit, spacing, notch };

// Rule values read once for a model
struct Spacings {
    nm metal, poly, cont, cont_to_poly, poly_to_activ, gate_cont_to_activ, metal_width, poly_width;
    nm via, metal2, metal2_width;
    nm metal_keepout, poly_keepout, via_keepout, metal2_keepout;
    explicit Spacings(const Template& tp)
        : metal(tp.rules("M1_b")), poly(tp.rules("Gat_b")), cont(tp.rules("Cnt_b")), cont_to_poly(tp.rules("Cnt_f")),
          poly_to_activ(tp.rules("Gat_d")), gate_cont_to_activ(tp.rules("Cnt_e")), metal_width(tp.rules("M1_a")),
          poly_width(tp.rules("Gat_a")), via(tp.rules("V1_b")), metal2(tp.rules("Mn_b")), metal2_width(tp.rules("Mn_a")),
          metal_keepout(tp.metal_keepout()), poly_keepout(tp.poly_keepout()), via_keepout(tp.rules("V1_b") / 2),
          metal2_keepout(tp.rules("Mn_b") / 2) {}
};

// Least distance that the kit asks between two pieces, or none
nm spacing(const Piece& a, const Piece& b, const Spacings& rule) {
    if (a.layer == b.layer) {
        switch (a.layer) {
            case Layer::metal1: return rule.metal;
            case Layer::poly: return rule.poly;
            case Layer::cont: return rule.cont;
            case Layer::via1: return rule.via;
            case Layer::metal2: return rule.metal2;
            default: return -1;
        }
    }
    auto is = [&](Layer x, Layer y) { return (a.layer == x && b.layer == y) || (a.layer == y && b.layer == x); };
    const Piece& contact = a.layer == Layer::cont ? a : b;
    if (is(Layer::poly, Layer::cont)) return contact.on_poly ? -1 : rule.cont_to_poly;
    if (is(Layer::poly, Layer::activ)) return rule.poly_to_activ;
    if (is(Layer::cont, Layer::activ)) return contact.on_poly ? rule.gate_cont_to_activ : -1;
    return -1;
}

// Shapes of one layer and net may meet; every other meeting is a short.
// Access points of one pin are places the block's router may choose among,
// never drawn together, and a wall takes its track even from its own net's
// access points
Clash clash(const Piece& a, bool same_net, const Piece& b, const Spacings& rule) {
    if (a.access && b.access && same_net) return Clash::none;
    if (a.access != b.access) same_net = false;
    nm space = spacing(a, b, rule);
    if (space < 0) return Clash::none;
    bool joinable = a.layer == b.layer && (a.layer == Layer::metal1 || a.layer == Layer::poly || a.layer == Layer::metal2);
    if (touches(a.rect, b.rect)) {
        if (a.layer == Layer::cont && b.layer == Layer::cont && same_net && a.rect.x1 == b.rect.x1 &&
            a.rect.y1 == b.rect.y1 && a.rect.x2 == b.rect.x2 && a.rect.y2 == b.rect.y2)
            return Clash::none;
        return joinable && same_net ? Clash::none : Clash::short_circuit;
    }
    if (!too_close(a.rect, b.rect, space)) return Clash::none;
    return joinable && same_net ? Clash::notch : Clash::spacing;
}

bool inside_cell(const Piece& p, nm width, const Spacings& rule) {
    nm keep = p.layer == Layer::metal1   ? rule.metal_keepout
              : p.layer == Layer::poly   ? rule.poly_keepout
              : p.layer == Layer::via1   ? rule.via_keepout
              : p.layer == Layer::metal2 ? rule.metal2_keepout
                                         : 0;
    return p.rect.x1 >= keep && p.rect.x2 <= width - keep;
}

Piece fixed_piece(const NetRect& r) { return {r.layer, r.rect, false}; }

// Least width of a layer that may fill a notch
nm least_width(Layer layer, const Spacings& rule) {
    return layer == Layer::metal1 ? rule.metal_width : layer == Layer::metal2 ? rule.metal2_width : rule.poly_width;
}

// A shape that fills the gap of a notch between two shapes of one net
bool fills_notch(const Piece& r, const Piece& p, const Rect& q, const Spacings& rule) {
    nm least = least_width(p.layer, rule);
    return r.layer == p.layer && r.rect.contains(gap_box(p.rect, q)) && joined(r.rect, p.rect, least) &&
           joined(r.rect, q, least);
}

Rect reach(const Item& item, nm margin) {
    Rect r = item.pieces.front().rect;
    for (const auto& p : item.pieces) {
        r.x1 = std::min(r.x1, p.rect.x1);
        r.y1 = std::min(r.y1, p.rect.y1);
        r.x2 = std::max(r.x2, p.rect.x2);
        r.y2 = std::max(r.y2, p.rect.y2);
    }
    return Rect{r.x1 - margin, r.y1 - margin, r.x2 + margin, r.y2 + margin};
}

// Variables that decide an item; two items whose deciding variables share an
// exclusive group can never be drawn together
std::vector<int> deciders(const Item& item) {
    if (item.condition.empty()) return {item.var};
    std::vector<int> vars;
    for (int l : item.condition) vars.push_back(l > 0 ? l - 1 : -l - 1);
    return vars;
}

bool exclusive(const std::vector<int>& a, const std::vector<int>& b, const Logic& logic) {
    for (int u : a)
        for (int v : b)
            if (u != v && logic.group[u] >= 0 && logic.group[u] == logic.group[v]) return true;
    return false;
}

}  // namespace

// ----------------------------------------------------------------------------
// Conflicts
// ----------------------------------------------------------------------------

void compute_conflicts(RouteModel& model, const CellGeometry& geometry, const Template& tp) {
    auto& items = model.items;
    const Spacings rule(tp);

    // Options that meet a fixed shape, or leave the cell, are dropped
    for (auto& item : items) {
        for (const auto& p : item.pieces) {
            if (!inside_cell(p, geometry.width, rule)) {
                item.dropped = true;
                item.dropped_because = "outside the cell's keep-out";
                break;
            }
            for (const auto& f : model.fixed) {
                Clash c = clash(p, f.net == item.net, fixed_piece(f), rule);
                if (c == Clash::none) continue;
                // A notch to a fixed shape of the net that another piece of
                // the option fills, such as a pad drawn on to its stripe
                if (c == Clash::notch &&
                    std::any_of(item.pieces.begin(), item.pieces.end(),
                                [&](const Piece& r) { return fills_notch(r, p, f.rect, rule); }))
                    continue;
                item.dropped = true;
                item.dropped_because = std::string(c == Clash::short_circuit ? "touches" : "too close to") + " a fixed shape of " +
                                       (f.net.empty() ? std::string("no net") : f.net);
                break;
            }
            if (item.dropped) break;
        }
        if (item.dropped) {
            ++model.counts.dropped;
            model.logic.clauses.push_back({neg(item.var)});
        }
    }
    for (const auto& part : model.parts) {
        if (part.optional) continue;
        bool any = std::any_of(part.items.begin(), part.items.end(), [&](int i) { return !items[i].dropped; });
        if (any || part.items.empty()) continue;
        const Item& first = items[part.items.front()];
        std::string what = first.kind == ItemKind::contact ? "a diffusion contact" : "a gate pad";
        model.failures.push_back("no legal option is left for " + what + " of net " + first.net);
    }

    // Pairs, swept in x over each item's reach
    nm margin = std::max({rule.metal, rule.poly, rule.cont, rule.cont_to_poly, rule.via, rule.metal2});
    std::vector<std::size_t> order;
    std::vector<Rect> reaches(items.size());
    for (std::size_t i = 0; i < items.size(); ++i) {
        if (items[i].dropped || items[i].pieces.empty()) continue;
        reaches[i] = reach(items[i], margin);
        order.push_back(i);
    }
    std::sort(order.begin(), order.end(), [&](std::size_t a, std::size_t b) { return reaches[a].x1 < reaches[b].x1; });
    std::vector<std::pair<std::size_t, std::size_t>> pairs;
    for (std::size_t oi = 0; oi < order.size(); ++oi) {
        const Rect& ra = reaches[order[oi]];
        for (std::size_t oj = oi + 1; oj < order.size(); ++oj) {
            const Rect& rb = reaches[order[oj]];
            if (rb.x1 > ra.x2) break;
            if (rb.y1 > ra.y2 || ra.y1 > rb.y2) continue;
            pairs.push_back({order[oi], order[oj]});
        }
    }

    // Options of a part before the stubs that hang on them: a stub drawn
    // only with its option needs no clause where the option already has one
    std::vector<char> is_option(model.logic.size(), 0);
    for (const auto& item : items)
        if (item.condition.empty() || item.kind == ItemKind::segment) is_option[item.var] = 1;
    std::vector<int> item_of(model.logic.size(), -1);
    for (std::size_t i = 0; i < items.size(); ++i) item_of[items[i].var] = static_cast<int>(i);
    std::vector<std::vector<int>> owners(items.size()), decided(items.size());
    for (std::size_t i = 0; i < items.size(); ++i) decided[i] = deciders(items[i]);
    for (std::size_t i = 0; i < items.size(); ++i) {
        owners[i].push_back(items[i].var);
        for (int v = items[i].inner; v >= 0; v = item_of[v] >= 0 ? items[item_of[v]].inner : -1) owners[i].push_back(v);
        for (int v : decided[i])
            if (is_option[v] && std::find(owners[i].begin(), owners[i].end(), v) == owners[i].end()) owners[i].push_back(v);
    }
    std::vector<std::vector<std::pair<std::size_t, std::size_t>>> by_depth;
    for (const auto& p : pairs) {
        std::size_t depth = owners[p.first].size() + owners[p.second].size();
        if (by_depth.size() <= depth) by_depth.resize(depth + 1);
        by_depth[depth].push_back(p);
    }
    pairs.clear();
    for (const auto& bucket : by_depth) pairs.insert(pairs.end(), bucket.begin(), bucket.end());
    std::unordered_set<unsigned long long> clashing;
    auto key = [](int u, int v) {
        if (u > v) std::swap(u, v);
        return (static_cast<unsigned long long>(u) << 32) | static_cast<unsigned>(v);
    };

    std::map<std::string, std::vector<std::size_t>> by_net;
    for (auto i : order) by_net[items[i].net].push_back(i);
    std::vector<Rect> bounds(items.size());
    for (auto i : order) bounds[i] = reach(items[i], 0);

    for (const auto& [ia, ib] : pairs) {
        const Item& a = items[ia];
        const Item& b = items[ib];
        if (exclusive(decided[ia], decided[ib], model.logic)) continue;
        bool known = false;
        for (int u : owners[ia])
            for (int v : owners[ib]) known = known || clashing.count(key(u, v));
        if (known) continue;

        bool same = a.net == b.net;
        Clash worst = Clash::none;
        std::vector<std::pair<const Piece*, const Piece*>> notches;
        for (const auto& p : a.pieces)
            for (const auto& q : b.pieces) {
                Clash c = clash(p, same, q, rule);
                if (c == Clash::short_circuit) worst = c;
                else if (c == Clash::spacing && worst != Clash::short_circuit) worst = c;
                else if (c == Clash::notch) notches.push_back({&p, &q});
            }
        if (worst == Clash::short_circuit || worst == Clash::spacing) {
            model.logic.clauses.push_back({neg(a.var), neg(b.var)});
            clashing.insert(key(a.var, b.var));
            ++(worst == Clash::short_circuit ? model.counts.short_clauses : model.counts.spacing_clauses);
            continue;
        }

        // Shapes of one net too close to be legal apart: a third shape of
        // the net must fill the gap between them
        for (const auto& [p, q] : notches) {
            Rect gap = gap_box(p->rect, q->rect);
            std::vector<int> clause{neg(a.var), neg(b.var)};
            const auto& net_items = by_net[a.net];
            for (auto k : net_items) {
                if (k == ia || k == ib) continue;
                if (!bounds[k].contains(gap)) continue;
                const Item& c = items[k];
                bool fills = std::any_of(c.pieces.begin(), c.pieces.end(),
                                         [&](const Piece& r) { return fills_notch(r, *p, q->rect, rule); });
                if (fills) clause.push_back(pos(c.var));
            }
            model.logic.clauses.push_back(clause);
            ++model.counts.notch_clauses;
        }
    }
}

}  // namespace vialatch
