// ============================================================================
// grid.cpp    lines, points, sinks and edges of one placement
// ============================================================================

#include "vialatch/grid.h"

#include <algorithm>
#include <functional>
#include <set>

namespace vialatch {

namespace {

void sorted_unique(std::vector<nm>& v) {
    std::sort(v.begin(), v.end());
    v.erase(std::unique(v.begin(), v.end()), v.end());
}

int layer_index(Layer layer) { return static_cast<int>(layer); }

}  // namespace

// ----------------------------------------------------------------------------
// Construction
// ----------------------------------------------------------------------------

Grid::Grid(const CellGeometry& g, const Template& t, bool with_metal2)
    : geometry(g), tp(t), rule(t), metal2(with_metal2) {
    nm rail = tp.rail_width / 2;
    fixed.push_back({Layer::metal1, Rect{0, -rail, g.width, rail}, tp.kinds.ground});
    fixed.push_back({Layer::metal1, Rect{0, tp.height - rail, g.width, tp.height + rail}, tp.kinds.power});
    for (const auto& f : g.fixed) fixed.push_back(f);

    build_lines();
    build_points();
    point_count_ = static_cast<int>(nodes.size());
    build_wires();
    build_sinks();

    for (std::size_t e = 0; e < edges.size(); ++e) pieces_.push_back(draw_edge(static_cast<int>(e)));
    base_cost.resize(edges.size());
    double contact = static_cast<double>(tp.rules("Cnt_a")), pad = static_cast<double>(2 * tp.pad_half());
    double via = static_cast<double>(4 * tp.rules("V1_a"));
    for (std::size_t e = 0; e < edges.size(); ++e) {
        const GridEdge& edge = edges[e];
        double length = static_cast<double>(edge.length);
        switch (edge.kind) {
            case EdgeKind::wire:
                base_cost[e] = length * (edge.layer == Layer::poly ? tp.solver.poly_weight : edge.layer == Layer::metal2 ? 2.0 : 1.0);
                break;
            case EdgeKind::strap: base_cost[e] = length; break;
            case EdgeKind::contact: base_cost[e] = contact; break;
            case EdgeKind::pad: base_cost[e] = pad; break;
            case EdgeKind::via: base_cost[e] = via; break;
            case EdgeKind::stripe:
            case EdgeKind::access: base_cost[e] = 0; break;
        }
    }
}

const std::vector<char>& Grid::usable_mask(const std::string& net) const {
    auto found = masks_.find(net);
    if (found != masks_.end()) return found->second;
    std::vector<char> mask(edges.size());
    for (std::size_t e = 0; e < edges.size(); ++e) mask[e] = serves(static_cast<int>(e), net) ? 1 : 0;
    return masks_[net] = std::move(mask);
}

// Vertical lines: columns, pad offsets, the lines where a pad keeps Gat.b
// from a stripe and where Metal1 passes a contact column's wire or its flat
// landing, and the Metal2 tracks. Horizontal lines: the rows, the heights
// where poly keeps Gat.d from each Activ edge and one poly pitch inside
// them, the template's pad heights, and Metal1 at every pad height
void Grid::build_lines() {
    nm pad = tp.pad_half();
    nm half_gate = tp.gate_length() / 2;
    nm past_wire = tp.rules("M1_a") + tp.rules("M1_b");
    nm past_landing = tp.rules("Cnt_a") / 2 + tp.rules("M1_c1") + tp.rules("M1_b") + tp.rules("M1_a") / 2;
    nm past_stripe = pad + tp.rules("Gat_b") + half_gate;

    for (const auto& t : geometry.terminals)
        for (nm d : {nm(0), past_wire, -past_wire, past_landing, -past_landing}) xs.push_back(t.x + d);
    for (const auto& [x, column] : geometry.gate_columns) {
        xs.push_back(x);
        for (nm d : tp.pad_offsets) xs.push_back(x + d);
        xs.push_back(x + past_stripe);
        xs.push_back(x - past_stripe);
    }
    for (nm t = tp.track_offset; t < geometry.width; t += tp.track_pitch) xs.push_back(t);
    xs.erase(std::remove_if(xs.begin(), xs.end(), [&](nm x) { return x < 0 || x > geometry.width; }), xs.end());
    sorted_unique(xs);

    // Poly: a wire Gat.d from an Activ edge, a pad Gat.d and Cnt.e from it,
    // and each one poly pitch further into the gap
    nm wire_clear = tp.rules("Gat_d") + half_gate;
    nm pad_clear = std::max(pad + tp.rules("Gat_d"), tp.rules("Cnt_a") / 2 + tp.rules("Cnt_e"));
    nm pitch = tp.rules("Gat_a") + tp.rules("Gat_b");
    std::vector<nm> pad_ys = tp.pad_heights;
    for (const auto& f : geometry.fixed) {
        if (f.layer != Layer::activ) continue;
        bool pmos = f.rect.y1 >= tp.well_edge;
        int side = pmos ? -1 : 1;
        nm edge = pmos ? f.rect.y1 : f.rect.y2;
        for (nm step : {nm(0), pitch}) {
            poly_ys.push_back(edge + side * (wire_clear + step));
            pad_ys.push_back(edge + side * (pad_clear + step));
        }
    }
    for (nm y : pad_ys) poly_ys.push_back(y);
    auto outside = [&](nm y) { return y <= tp.nmos_bottom || y >= tp.pmos_top; };
    poly_ys.erase(std::remove_if(poly_ys.begin(), poly_ys.end(), outside), poly_ys.end());
    sorted_unique(poly_ys);

    for (const auto& row : tp.rows) metal_ys.push_back(row.y);
    for (nm y : pad_ys)
        if (!outside(y)) metal_ys.push_back(y);
    sorted_unique(metal_ys);

    metal2_ys = tp.wall_via_rows;
    sorted_unique(metal2_ys);
}

int Grid::point(Layer layer, nm x, nm y) const {
    auto it = at_.find({layer_index(layer), x, y});
    return it == at_.end() ? -1 : it->second;
}

int Grid::add_node(GridNode node) {
    nodes.push_back(std::move(node));
    return static_cast<int>(nodes.size()) - 1;
}

void Grid::add_edge(EdgeKind kind, int a, int b, Layer layer, nm length, bool upright) {
    edges.push_back({kind, a, b, layer, length, upright});
    int e = static_cast<int>(edges.size()) - 1;
    nodes[a].edges.push_back(e);
    nodes[b].edges.push_back(e);
}

// ----------------------------------------------------------------------------
// Points
// ----------------------------------------------------------------------------

// A point is kept where the least square of its layer clashes with no
// fixed shape, or with those of one net only, which alone may use it
void Grid::build_points() {
    nm half_metal = tp.rules("M1_a") / 2, half_poly = tp.rules("Gat_a") / 2, half_metal2 = tp.rules("Mn_a") / 2;
    auto add = [&](Layer layer, nm x, nm y, nm half) {
        Piece square{layer, box(x, y, half, half)};
        if (!inside_cell(square, geometry.width, rule)) return;
        GridNode node;
        node.layer = layer;
        node.x = x;
        node.y = y;
        std::set<std::string> near;
        for (const auto& f : fixed) {
            Piece other{f.layer, f.rect};
            if (layer == Layer::poly && f.layer == Layer::poly && f.rect.x1 <= x - half_poly && f.rect.x2 >= x + half_poly &&
                f.rect.y1 <= y && f.rect.y2 >= y) {
                node.on_stripe = true;
                near.insert(f.net);
                continue;
            }
            if (clash(square, false, other, rule) == Clash::none) continue;
            // Poly over Activ or beside it is never drawn, whatever the nets
            if (f.layer == Layer::activ) return;
            near.insert(f.net);
        }
        if (node.on_stripe) {
            // A stripe point serves its own net through the stripe alone
            if (near.size() != 1) return;
        } else if (near.size() > 1) {
            return;
        }
        if (near.size() == 1) node.net = *near.begin();
        at_[{layer_index(layer), x, y}] = add_node(node);
    };
    for (nm x : xs) {
        for (nm y : poly_ys) add(Layer::poly, x, y, half_poly);
        for (nm y : metal_ys) add(Layer::metal1, x, y, half_metal);
    }
    for (nm t = tp.track_offset; t < geometry.width; t += tp.track_pitch)
        for (nm y : metal2_ys) add(Layer::metal2, t, y, half_metal2);
}

// ----------------------------------------------------------------------------
// Wires
// ----------------------------------------------------------------------------

void Grid::build_wires() {
    // Neighbouring points of one line; two points of one stripe are joined
    // by the stripe itself
    auto line = [&](Layer layer, const std::vector<nm>& along, const std::function<int(nm)>& at) {
        int previous = -1;
        for (nm v : along) {
            int p = at(v);
            if (p < 0) {
                previous = -1;
                continue;
            }
            if (previous >= 0) {
                const GridNode& a = nodes[previous];
                const GridNode& b = nodes[p];
                if (!(a.on_stripe && b.on_stripe && a.net == b.net))
                    add_edge(EdgeKind::wire, previous, p, layer, (b.x - a.x) + (b.y - a.y));
            }
            previous = p;
        }
    };
    auto run = [&](Layer layer, const std::vector<nm>& ys, bool across, bool along) {
        if (across)
            for (nm y : ys) line(layer, xs, [&](nm x) { return point(layer, x, y); });
        if (along)
            for (nm x : xs) line(layer, ys, [&](nm y) { return point(layer, x, y); });
    };
    run(Layer::poly, poly_ys, true, true);
    run(Layer::metal1, metal_ys, true, true);
    run(Layer::metal2, metal2_ys, false, true);

    // Pads and Via1 where two layers share a point
    for (int p = 0; p < point_count_; ++p) {
        const GridNode& n = nodes[p];
        if (n.layer == Layer::poly) {
            int m = point(Layer::metal1, n.x, n.y);
            if (m < 0) continue;
            add_edge(EdgeKind::pad, p, m, Layer::poly, 0, true);
            add_edge(EdgeKind::pad, p, m, Layer::poly, 0, false);
        }
        if (n.layer == Layer::metal2) {
            int m = point(Layer::metal1, n.x, n.y);
            if (m < 0) continue;
            add_edge(EdgeKind::via, m, p, Layer::via1, 0, true);
            add_edge(EdgeKind::via, m, p, Layer::via1, 0, false);
        }
    }
}

// ----------------------------------------------------------------------------
// Sinks
// ----------------------------------------------------------------------------

void Grid::build_sinks() {
    auto sink = [&](NodeKind kind, Layer layer, const std::string& net, nm x, nm y) {
        GridNode node;
        node.kind = kind;
        node.layer = layer;
        node.net = net;
        node.x = x;
        node.y = y;
        return add_node(node);
    };
    std::map<std::string, std::vector<nm>> spans;

    // Diffusion terminals, joined by a contact on each legal row
    for (std::size_t t = 0; t < geometry.terminals.size(); ++t) {
        const Terminal& term = geometry.terminals[t];
        int s = sink(NodeKind::diffusion, Layer::activ, term.net, term.x, (term.activ_bottom + term.activ_top) / 2);
        nodes[s].terminal = static_cast<int>(t);
        for (nm y : tp.contact_rows(term.pmos, term.activ_bottom, term.activ_top)) {
            int m = point(Layer::metal1, term.x, y);
            if (m >= 0) add_edge(EdgeKind::contact, s, m, Layer::cont, 0);
        }
        nets[term.net].sinks.push_back(s);
        spans[term.net].push_back(term.x);
    }

    // Gate stripes, joined to every poly point on them
    auto stripe = [&](nm x, const std::string& net) {
        int s = sink(NodeKind::gate, Layer::poly, net, x, 0);
        for (int p = 0; p < point_count_; ++p) {
            const GridNode& n = nodes[p];
            if (n.layer != Layer::poly || !n.on_stripe || n.net != net || n.x != x) continue;
            add_edge(EdgeKind::stripe, s, p, Layer::poly, 0);
        }
        nets[net].sinks.push_back(s);
        nets[net].gate = true;
        spans[net].push_back(x);
    };
    for (const auto& [x, column] : geometry.gate_columns) {
        if (column.through()) {
            stripe(x, column.nmos);
            continue;
        }
        if (!column.nmos.empty()) stripe(x, column.nmos);
        if (!column.pmos.empty()) stripe(x, column.pmos);
    }

    // Rails, joined by a strap from the outermost Metal1 line
    for (const auto* net : {&tp.kinds.ground, &tp.kinds.power}) {
        if (!nets.count(*net)) continue;
        bool ground = *net == tp.kinds.ground;
        nm y = ground ? metal_ys.front() : metal_ys.back();
        nm rail = ground ? 0 : tp.height;
        int s = sink(NodeKind::rail, Layer::metal1, *net, 0, rail);
        for (nm x : xs) {
            int m = point(Layer::metal1, x, y);
            if (m >= 0) add_edge(EdgeKind::strap, s, m, Layer::metal1, ground ? y - rail : rail - y);
        }
        nets[*net].sinks.push_back(s);
    }

    // Access points: a Via1 on a track and a row
    for (nm t = tp.track_offset; t < geometry.width; t += tp.track_pitch)
        for (const auto& row : tp.rows) {
            int m = point(Layer::metal1, t, row.y);
            if (m < 0) continue;
            int s = sink(NodeKind::access, Layer::via1, "", t, row.y);
            add_edge(EdgeKind::access, s, m, Layer::via1, 0);
            access_sinks.push_back(s);
        }

    for (const auto& pin : geometry.pins) nets[pin].pin = true;
    for (auto& [net, info] : nets) {
        auto& at = spans[net];
        if (at.empty()) continue;
        info.left = *std::min_element(at.begin(), at.end()) - tp.solver.reach_margin;
        info.right = *std::max_element(at.begin(), at.end()) + tp.solver.reach_margin;
    }
}

// ----------------------------------------------------------------------------
// Shapes and legality
// ----------------------------------------------------------------------------

std::vector<Piece> Grid::draw_edge(int e) const {
    const GridEdge& edge = edges[e];
    const GridNode& a = nodes[edge.a];
    const GridNode& b = nodes[edge.b];
    std::vector<Piece> out;
    nm cnt = tp.rules("Cnt_a") / 2;
    switch (edge.kind) {
        case EdgeKind::wire: {
            nm half = edge.layer == Layer::metal1 ? tp.rules("M1_a") / 2
                      : edge.layer == Layer::poly ? tp.rules("Gat_a") / 2
                                                  : tp.rules("Mn_a") / 2;
            out.push_back({edge.layer, Rect{std::min(a.x, b.x) - half, std::min(a.y, b.y) - half,
                                            std::max(a.x, b.x) + half, std::max(a.y, b.y) + half}});
            break;
        }
        case EdgeKind::contact: {
            const GridNode& m = a.kind == NodeKind::point ? a : b;
            out.push_back({Layer::cont, box(m.x, m.y, cnt, cnt)});
            out.push_back({Layer::metal1, box(m.x, m.y, cnt + tp.rules("M1_c1"), cnt)});
            break;
        }
        case EdgeKind::pad: {
            nm end = cnt + tp.rules("M1_c1");
            out.push_back({Layer::poly, box(a.x, a.y, tp.pad_half(), tp.pad_half())});
            out.push_back({Layer::cont, box(a.x, a.y, cnt, cnt), true});
            out.push_back({Layer::metal1, edge.upright ? box(a.x, a.y, cnt, end) : box(a.x, a.y, end, cnt)});
            break;
        }
        case EdgeKind::via: {
            nm half = tp.rules("V1_a") / 2, side = half + tp.rules("V1_c"), end = half + tp.rules("V1_c1");
            out.push_back({Layer::via1, box(a.x, a.y, half, half)});
            out.push_back({Layer::metal1, edge.upright ? box(a.x, a.y, side, end) : box(a.x, a.y, end, side)});
            out.push_back({Layer::metal2, box(a.x, a.y, tp.rules("Mn_a") / 2, tp.metal2_end())});
            break;
        }
        case EdgeKind::strap: {
            const GridNode& m = a.kind == NodeKind::point ? a : b;
            const GridNode& r = a.kind == NodeKind::point ? b : a;
            nm half = tp.rules("M1_a") / 2;
            out.push_back({Layer::metal1, Rect{m.x - half, std::min(m.y, r.y), m.x + half, std::max(m.y, r.y)}});
            break;
        }
        case EdgeKind::access: {
            const GridNode& m = a.kind == NodeKind::point ? a : b;
            nm half_v = tp.rules("V1_a") / 2;
            out.push_back({Layer::metal1, box(m.x, m.y, half_v + tp.rules("V1_c"), half_v + tp.rules("V1_c1"))});
            out.push_back({Layer::via1, box(m.x, m.y, half_v, half_v), false, true});
            out.push_back({Layer::metal2, box(m.x, m.y, tp.rules("Mn_a") / 2, tp.metal2_end()), false, true});
            break;
        }
        case EdgeKind::stripe: break;
    }
    return out;
}

Clash Grid::against_fixed(const Piece& p, const std::string& net, bool notches) const {
    Clash worst = Clash::none;
    for (const auto& f : fixed) {
        Clash c = clash(p, f.net == net, Piece{f.layer, f.rect}, rule);
        if (c == Clash::notch && !notches) continue;
        if (c == Clash::short_circuit) return c;
        if (c != Clash::none && worst == Clash::none) worst = c;
        if (c == Clash::spacing) worst = c;
    }
    return worst;
}

bool Grid::usable(int e, const std::string& net) const { return usable_mask(net)[e] != 0; }

bool Grid::serves(int e, const std::string& net) const {
    const GridEdge& edge = edges[e];
    auto found = nets.find(net);
    if (found == nets.end()) return false;
    const NetSinks& info = found->second;
    for (int id : {edge.a, edge.b}) {
        const GridNode& n = nodes[id];
        if (n.kind != NodeKind::point) {
            if (n.kind == NodeKind::access) {
                if (!info.pin) return false;
            } else if (n.net != net) {
                return false;
            }
            continue;
        }
        if (!n.net.empty() && n.net != net) return false;
        if (n.x < info.left || n.x > info.right) return false;
    }
    bool poly = edge.layer == Layer::poly || edge.kind == EdgeKind::pad;
    if (poly && !info.gate) return false;
    if (!metal2 && (edge.kind == EdgeKind::via || edge.layer == Layer::metal2)) return false;
    for (const auto& p : pieces(e)) {
        if (!inside_cell(p, geometry.width, rule)) return false;
        Clash c = against_fixed(p, net, false);
        if (c == Clash::short_circuit || c == Clash::spacing) return false;
    }
    return true;
}

}  // namespace vialatch
