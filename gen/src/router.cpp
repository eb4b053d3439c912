// ============================================================================
// router.cpp    z3 routing on columns and template rows
// ============================================================================

#include "vialatch/router.h"
#include "vialatch/z3util.h"

#include <algorithm>
#include <functional>
#include <numeric>
#include <set>
#include <cstdio>
#include <cstdlib>

namespace vialatch {

// ----------------------------------------------------------------------------
// Geometry of a placement
// ----------------------------------------------------------------------------

CellGeometry derive_geometry(const Netlist& netlist, const Placement& placement, nm offset, const Template& tp) {
    CellGeometry g;
    g.cell = netlist.cell;
    g.sites = placement.sites;
    g.width = placement.width;
    g.offset = offset;

    nm half = tp.gate_length() / 2;
    nm contact = tp.contact_offset();
    nm end = tp.end_extension();
    nm pad_half = (tp.rules("Cnt_a") + 2 * tp.rules("Cnt_d")) / 2;
    nm gat_d = tp.rules("Gat_d");
    nm grid = to_nm(tp.rules.raw("grid"));

    auto band = [&](bool pmos, nm width) {
        return pmos ? std::pair<nm, nm>{tp.pmos_top - width, tp.pmos_top}
                    : std::pair<nm, nm>{tp.nmos_bottom, tp.nmos_bottom + width};
    };
    auto activ = [&](bool pmos, nm x1, nm x2, nm width, const std::string& net) {
        auto [y1, y2] = band(pmos, width);
        g.fixed.push_back({Layer::activ, Rect{x1, y1, x2, y2}, net});
    };
    auto terminal = [&](bool pmos, const std::string& net, nm x, nm width) {
        auto [y1, y2] = band(pmos, width);
        g.terminals.push_back({pmos, net, x, y1, y2});
    };

    for (const auto& f : placement.fingers) {
        auto& column = g.gate_columns[f.x + offset];
        (f.pmos ? column.pmos : column.nmos) = f.gate;
    }

    for (bool row : {false, true}) {
        std::vector<Finger> fs;
        for (auto f : placement.fingers)
            if (f.pmos == row) {
                f.x += offset;
                fs.push_back(f);
            }
        std::sort(fs.begin(), fs.end(), [](const Finger& a, const Finger& b) { return a.pos < b.pos; });
        auto plain = plain_nets(netlist, placement.fingers);
        for (std::size_t k = 0; k < fs.size(); ++k) {
            const Finger& f = fs[k];
            activ(row, f.x - half, f.x + half, f.width, f.gate);

            // Gate stripe, reaching the gate row or, in a split column, its jog
            bool split = g.gate_columns[f.x].split();
            nm low_end = split ? tp.jog_high_bottom : tp.gate_row - pad_half;
            nm high_end = split ? tp.jog_low_top : tp.gate_row + pad_half;
            Rect stripe = row ? Rect{f.x - half, low_end, f.x + half, tp.pmos_top + tp.rules("Gat_c")}
                              : Rect{f.x - half, tp.nmos_bottom - tp.rules("Gat_c"), f.x + half, high_end};
            g.fixed.push_back({Layer::poly, stripe, f.gate});

            if (k == 0) {
                activ(row, f.x - half - end, f.x - half, f.width, f.left());
                terminal(row, f.left(), f.x - contact, f.width);
            }
            if (k + 1 == fs.size()) {
                activ(row, f.x + half, f.x + half + end, f.width, f.right());
                terminal(row, f.right(), f.x + contact, f.width);
                continue;
            }
            const Finger& h = fs[k + 1];
            if (f.right() != h.left()) {
                activ(row, f.x + half, f.x + half + end, f.width, f.right());
                terminal(row, f.right(), f.x + contact, f.width);
                activ(row, h.x - half - end, h.x - half, h.width, h.left());
                terminal(row, h.left(), h.x - contact, h.width);
                continue;
            }

            // Shared diffusion; a wider neighbour keeps Gat.d from the narrower gate
            nm narrow = std::min(f.width, h.width);
            activ(row, f.x + half, h.x - half, narrow, f.right());
            if (f.width < h.width) activ(row, f.x + half + gat_d, h.x - half, h.width, f.right());
            if (h.width < f.width) activ(row, f.x + half, h.x - half - gat_d, f.width, f.right());
            bool is_plain = std::find(plain.begin(), plain.end(), f.right()) != plain.end();
            if (!is_plain) {
                nm middle = (f.x + h.x) / 2;
                middle -= middle % grid;
                terminal(row, f.right(), middle, narrow);
            }
        }
    }

    std::set<std::string> nets;
    for (const auto& r : g.fixed)
        if (r.layer == Layer::poly) nets.insert(r.net);
    for (const auto& t : g.terminals) nets.insert(t.net);
    for (const auto& p : netlist.ports) nets.insert(p);
    g.nets.assign(nets.begin(), nets.end());
    for (const auto& p : netlist.ports)
        if (p != tp.kinds.power && p != tp.kinds.ground) g.pins.push_back(p);
    return g;
}

// ----------------------------------------------------------------------------
// Area of a union of rectangles
// ----------------------------------------------------------------------------

double union_area(const std::vector<Rect>& rects) {
    std::vector<nm> xs, ys;
    for (const auto& r : rects) {
        xs.insert(xs.end(), {r.x1, r.x2});
        ys.insert(ys.end(), {r.y1, r.y2});
    }
    std::sort(xs.begin(), xs.end());
    xs.erase(std::unique(xs.begin(), xs.end()), xs.end());
    std::sort(ys.begin(), ys.end());
    ys.erase(std::unique(ys.begin(), ys.end()), ys.end());
    double area = 0;
    for (std::size_t i = 0; i + 1 < xs.size(); ++i)
        for (std::size_t j = 0; j + 1 < ys.size(); ++j) {
            Rect cell{xs[i], ys[j], xs[i + 1], ys[j + 1]};
            for (const auto& r : rects)
                if (r.contains(cell)) {
                    area += to_um(cell.width()) * to_um(cell.height());
                    break;
                }
        }
    return area;
}

// ----------------------------------------------------------------------------
// Routing model
// ----------------------------------------------------------------------------

namespace {

struct Shape {
    Layer layer;
    Rect rect;
    z3::expr used;
    z3::expr net;
    bool fixed;
    std::string what;
};

struct Vertex {
    z3::expr net;
    bool fixed;
    int fixed_net;
    std::vector<std::pair<int, int>> edges;  // (edge index, other vertex)
};

struct Edge {
    z3::expr used;
    int a, b;
    nm length;
};

class Router {
  public:
    Router(const CellGeometry& g, const Template& tp, z3::context& ctx, z3::solver& s)
        : g_(g), tp_(tp), ctx_(ctx), s_(s), wire_(ctx.int_val(0)), missing_(ctx.int_val(0)) {}

    void build();
    Route extract(const z3::model& m) const;
    std::vector<z3::expr> area_repairs(const z3::model& m) const;

    z3::expr wire() const { return wire_; }
    z3::expr missing() const { return missing_; }

  private:
    int net_index(const std::string& net) const {
        auto it = std::find(g_.nets.begin(), g_.nets.end(), net);
        return static_cast<int>(it - g_.nets.begin()) + 1;
    }
    int add_vertex(const z3::expr& net, bool fixed, int fixed_net) {
        vertices_.push_back({net, fixed, fixed_net, {}});
        return static_cast<int>(vertices_.size()) - 1;
    }
    int add_edge(int a, int b, nm length, const std::string& name) {
        z3::expr used = ctx_.bool_const(name.c_str());
        edges_.push_back({used, a, b, length});
        int e = static_cast<int>(edges_.size()) - 1;
        vertices_[a].edges.push_back({e, b});
        vertices_[b].edges.push_back({e, a});
        s_.add(z3::implies(used, vertices_[a].net == vertices_[b].net && vertices_[a].net != 0));
        return e;
    }
    bool inside(Layer layer, const Rect& r) const {
        nm keep = layer == Layer::metal1 ? tp_.metal_keepout() : tp_.poly_keepout();
        return r.x1 >= keep && r.x2 <= g_.width - keep;
    }
    nm min_width(Layer layer) const {
        if (layer == Layer::metal1) return tp_.rules("M1_a");
        if (layer == Layer::poly) return tp_.rules("Gat_a");
        return tp_.rules("Cnt_a");
    }
    nm spacing(Layer layer) const {
        if (layer == Layer::metal1) return tp_.rules("M1_b");
        if (layer == Layer::poly) return tp_.rules("Gat_b");
        return tp_.rules("Cnt_b");
    }
    void conflicts();
    void connectivity();

    const CellGeometry& g_;
    const Template& tp_;
    z3::context& ctx_;
    z3::solver& s_;

    std::vector<nm> columns_;
    std::vector<bool> is_track_;
    std::vector<std::vector<int>> node_;  // [column][row] vertex index, -1 when outside
    int vertical_edge(std::size_t c, std::size_t r) const {
        auto it = vertical_.find({c, r});
        return it == vertical_.end() ? -1 : it->second;
    }
    std::map<std::pair<std::size_t, std::size_t>, int> vertical_;
    std::vector<std::pair<std::size_t, int>> pad_links_;  // (column, edge) joined only through a pad
    std::vector<Vertex> vertices_;
    std::vector<Edge> edges_;
    std::vector<Shape> shapes_;
    std::vector<std::pair<z3::expr, AccessPoint>> access_;
    struct Emitted { z3::expr used; z3::expr net; NetRect shape; };
    std::vector<Emitted> emitted_;  // shapes written when used
    z3::expr wire_, missing_;
};

void Router::build() {
    nm m1 = tp_.rules("M1_a") / 2;
    nm cnt = tp_.rules("Cnt_a") / 2;
    nm endcap = tp_.rules("M1_c1");
    nm pad_half = (tp_.rules("Cnt_a") + 2 * tp_.rules("Cnt_d")) / 2;
    nm via_half = tp_.rules("V1_a") / 2;
    nm via_side = tp_.rules("V1_c");
    nm via_end = tp_.rules("V1_c1");
    int nets = static_cast<int>(g_.nets.size());

    // Columns: contacts, gates and Metal2 tracks
    std::set<nm> cols;
    for (const auto& t : g_.terminals) cols.insert(t.x);
    for (const auto& [x, column] : g_.gate_columns) cols.insert(x);
    std::set<nm> tracks;
    for (nm x = tp_.track_offset; x < g_.width; x += tp_.track_pitch) {
        cols.insert(x);
        tracks.insert(x);
    }
    columns_.assign(cols.begin(), cols.end());
    for (nm x : columns_) is_track_.push_back(tracks.count(x) > 0);
    const auto& rows = tp_.rows;
    int gate_row = -1;
    for (std::size_t r = 0; r < rows.size(); ++r)
        if (rows[r].band == Band::gate) gate_row = static_cast<int>(r);

    // Metal1 nodes; a gate column takes Metal1 only at its pad
    std::vector<bool> gate_only(columns_.size(), false);
    std::set<nm> contact_columns;
    for (const auto& t : g_.terminals) contact_columns.insert(t.x);
    for (std::size_t c = 0; c < columns_.size(); ++c)
        gate_only[c] = g_.gate_columns.count(columns_[c]) && !contact_columns.count(columns_[c]) && !is_track_[c];
    node_.assign(columns_.size(), std::vector<int>(rows.size(), -1));
    for (std::size_t c = 0; c < columns_.size(); ++c)
        for (std::size_t r = 0; r < rows.size(); ++r) {
            Rect sq = box(columns_[c], rows[r].y, m1, m1);
            if (!inside(Layer::metal1, sq)) continue;
            if (gate_only[c] && static_cast<int>(r) != gate_row) continue;
            z3::expr n = ctx_.int_const(("m_" + std::to_string(c) + "_" + std::to_string(r)).c_str());
            s_.add(n >= 0 && n <= nets);
            node_[c][r] = add_vertex(n, false, 0);
            shapes_.push_back({Layer::metal1, sq, n != 0, n, false, "node"});
        }

    // Metal1 segments
    for (std::size_t c = 0; c < columns_.size(); ++c)
        for (std::size_t r = 0; r < rows.size(); ++r) {
            int a = node_[c][r];
            if (a < 0) continue;
            std::size_t next = c + 1;
            while (next < columns_.size() && node_[next][r] < 0) ++next;
            if (next < columns_.size()) {
                Rect seg{columns_[c] - m1, rows[r].y - m1, columns_[next] + m1, rows[r].y + m1};
                int e = add_edge(a, node_[next][r], columns_[next] - columns_[c],
                                 "h_" + std::to_string(c) + "_" + std::to_string(r));
                shapes_.push_back({Layer::metal1, seg, edges_[e].used, vertices_[a].net, false, "hseg"});
                emitted_.push_back({edges_[e].used, shapes_.back().net, {Layer::metal1, seg, ""}});
                wire_ = wire_ + z3::ite(edges_[e].used, ctx_.int_val(static_cast<int>(edges_[e].length)), ctx_.int_val(0));
            }
            if (r + 1 < rows.size() && node_[c][r + 1] >= 0) {
                Rect seg{columns_[c] - m1, rows[r].y - m1, columns_[c] + m1, rows[r + 1].y + m1};
                vertical_[{c, r}] = static_cast<int>(edges_.size());
                int e = add_edge(a, node_[c][r + 1], rows[r + 1].y - rows[r].y,
                                 "v_" + std::to_string(c) + "_" + std::to_string(r));
                shapes_.push_back({Layer::metal1, seg, edges_[e].used, vertices_[a].net, false, "vseg"});
                emitted_.push_back({edges_[e].used, shapes_.back().net, {Layer::metal1, seg, ""}});
                wire_ = wire_ + z3::ite(edges_[e].used, ctx_.int_val(static_cast<int>(edges_[e].length)), ctx_.int_val(0));
            }
        }

    // Rails and their straps
    nm rail = tp_.rail_width / 2;
    int vss = net_index(tp_.kinds.ground), vdd = net_index(tp_.kinds.power);
    bool has_vss = std::find(g_.nets.begin(), g_.nets.end(), tp_.kinds.ground) != g_.nets.end();
    bool has_vdd = std::find(g_.nets.begin(), g_.nets.end(), tp_.kinds.power) != g_.nets.end();
    int rail_vss = add_vertex(ctx_.int_val(has_vss ? vss : 0), true, has_vss ? vss : 0);
    int rail_vdd = add_vertex(ctx_.int_val(has_vdd ? vdd : 0), true, has_vdd ? vdd : 0);
    shapes_.push_back({Layer::metal1, Rect{0, -rail, g_.width, rail}, ctx_.bool_val(true), ctx_.int_val(vss), true, "rail"});
    shapes_.push_back({Layer::metal1, Rect{0, tp_.height - rail, g_.width, tp_.height + rail}, ctx_.bool_val(true),
                       ctx_.int_val(vdd), true, "rail"});
    for (std::size_t c = 0; c < columns_.size(); ++c) {
        struct Strap { int vertex; std::size_t row; bool present; };
        for (Strap st : {Strap{rail_vss, 0, has_vss}, Strap{rail_vdd, rows.size() - 1, has_vdd}}) {
            if (!st.present || node_[c][st.row] < 0) continue;
            nm y = rows[st.row].y;
            Rect strap = st.row == 0 ? Rect{columns_[c] - m1, 0, columns_[c] + m1, y + m1}
                                     : Rect{columns_[c] - m1, y - m1, columns_[c] + m1, tp_.height};
            int e = add_edge(st.vertex, node_[c][st.row], st.row == 0 ? y : tp_.height - y,
                             "strap_" + std::to_string(c) + "_" + std::to_string(st.row));
            shapes_.push_back({Layer::metal1, strap, edges_[e].used, vertices_[st.vertex].net, false, "strap"});
            emitted_.push_back({edges_[e].used, shapes_.back().net, {Layer::metal1, strap, ""}});
            wire_ = wire_ + z3::ite(edges_[e].used, ctx_.int_val(static_cast<int>(edges_[e].length)), ctx_.int_val(0));
        }
    }

    // Fixed gate poly
    for (const auto& f : g_.fixed)
        if (f.layer == Layer::poly)
            shapes_.push_back({Layer::poly, f.rect, ctx_.bool_val(true), ctx_.int_val(net_index(f.net)), true, "stripe"});

    // Poly rows of the gap: the low jog, the pad row and the high jog
    struct PolyRow { nm y1, y2; const char* name; };
    const PolyRow prow[3] = {{tp_.jog_low_bottom, tp_.jog_low_top, "low"},
                             {tp_.gate_row - pad_half, tp_.gate_row + pad_half, "bar"},
                             {tp_.jog_high_bottom, tp_.jog_high_top, "high"}};
    int rows_in_use = tp_.split_gates ? 3 : 1;
    int first_row = tp_.split_gates ? 0 : 1;
    std::vector<std::vector<int>> poly(3, std::vector<int>(columns_.size(), -1));
    for (std::size_t c = 0; c < columns_.size(); ++c) {
        auto gate = g_.gate_columns.find(columns_[c]);
        for (int k = first_row; k < first_row + rows_in_use; ++k) {
            if (gate != g_.gate_columns.end()) {
                const GateColumn& column = gate->second;
                if (column.split() && k == 1) continue;
                std::string net = column.split() ? (k == 0 ? column.nmos : column.pmos) : column.net();
                int n = net_index(net);
                poly[k][c] = add_vertex(ctx_.int_val(n), true, n);
            } else {
                z3::expr n = ctx_.int_const(("p" + std::to_string(k) + "_" + std::to_string(c)).c_str());
                s_.add(n >= 0 && n <= nets);
                poly[k][c] = add_vertex(n, false, 0);
            }
        }
        // A stripe joins its rows; elsewhere only a pad does
        for (int k : {0, 2}) {
            if (poly[k][c] < 0 || poly[1][c] < 0) continue;
            int e = add_edge(poly[k][c], poly[1][c], 0, std::string("link_") + prow[k].name + "_" + std::to_string(c));
            if (gate != g_.gate_columns.end()) s_.add(edges_[e].used);
            else pad_links_.push_back({c, e});
        }
    }
    for (int k = first_row; k < first_row + rows_in_use; ++k)
        for (std::size_t c = 0; c + 1 < columns_.size(); ++c) {
            if (poly[k][c] < 0 || poly[k][c + 1] < 0) continue;
            Rect bar{columns_[c], prow[k].y1, columns_[c + 1], prow[k].y2};
            if (!inside(Layer::poly, bar)) continue;
            int e = add_edge(poly[k][c], poly[k][c + 1], columns_[c + 1] - columns_[c],
                             std::string(prow[k].name) + "_" + std::to_string(c));
            shapes_.push_back({Layer::poly, bar, edges_[e].used, vertices_[poly[k][c]].net, false, prow[k].name});
            emitted_.push_back({edges_[e].used, shapes_.back().net, {Layer::poly, bar, ""}});
            wire_ = wire_ + z3::ite(edges_[e].used, ctx_.int_val(static_cast<int>(edges_[e].length)), ctx_.int_val(0));
        }
    std::set<std::size_t> padded;
    for (std::size_t c = 0; c < columns_.size(); ++c) {
        int node = node_[c][gate_row];
        Rect pad = box(columns_[c], tp_.gate_row, pad_half, pad_half);
        Rect metal = box(columns_[c], tp_.gate_row, cnt + endcap, m1);
        if (node < 0 || poly[1][c] < 0 || !inside(Layer::poly, pad) || !inside(Layer::metal1, metal)) continue;
        int e = add_edge(poly[1][c], node, 2 * pad_half, "pad_" + std::to_string(c));
        padded.insert(c);
        for (const auto& [column, link] : pad_links_)
            if (column == c) s_.add(z3::implies(edges_[link].used, edges_[e].used));
        wire_ = wire_ + z3::ite(edges_[e].used, ctx_.int_val(static_cast<int>(2 * pad_half)), ctx_.int_val(0));
        z3::expr net = vertices_[node].net;
        shapes_.push_back({Layer::poly, pad, edges_[e].used, net, false, "pad"});
        shapes_.push_back({Layer::cont, box(columns_[c], tp_.gate_row, cnt, cnt), edges_[e].used, net, false, "gcont"});
        shapes_.push_back({Layer::metal1, metal, edges_[e].used, net, false, "gpad"});
        emitted_.push_back({edges_[e].used, shapes_.back().net, {Layer::poly, pad, ""}});
        emitted_.push_back({edges_[e].used, shapes_.back().net, {Layer::cont, box(columns_[c], tp_.gate_row, cnt, cnt), ""}});
        emitted_.push_back({edges_[e].used, shapes_.back().net, {Layer::metal1, metal, ""}});
    }

    for (const auto& [column, link] : pad_links_)
        if (!padded.count(column)) s_.add(!edges_[link].used);

    // Diffusion terminals and their contacts
    for (std::size_t t = 0; t < g_.terminals.size(); ++t) {
        const Terminal& term = g_.terminals[t];
        int n = net_index(term.net);
        int vertex = add_vertex(ctx_.int_val(n), true, n);
        std::size_t c = std::find(columns_.begin(), columns_.end(), term.x) - columns_.begin();
        z3::expr_vector any(ctx_);
        std::vector<std::pair<std::size_t, z3::expr>> rows_used;
        nm enclosure = tp_.rules("Cnt_c");
        for (std::size_t r = 0; r < rows.size(); ++r) {
            Band band = term.pmos ? Band::pmos : Band::nmos;
            if (rows[r].band != band) continue;
            if (rows[r].y - cnt < term.activ_bottom + enclosure || rows[r].y + cnt > term.activ_top - enclosure) continue;
            Rect metal = box(term.x, rows[r].y, cnt + endcap, m1);
            if (node_[c][r] < 0 || !inside(Layer::metal1, metal)) continue;
            int e = add_edge(vertex, node_[c][r], 0, "cnt_" + std::to_string(t) + "_" + std::to_string(r));
            Rect cut = box(term.x, rows[r].y, cnt, cnt);
            shapes_.push_back({Layer::cont, cut, edges_[e].used, ctx_.int_val(n), false, "dcont"});
            shapes_.push_back({Layer::metal1, metal, edges_[e].used, ctx_.int_val(n), false, "dpad"});
            emitted_.push_back({edges_[e].used, shapes_.back().net, {Layer::cont, cut, ""}});
            emitted_.push_back({edges_[e].used, shapes_.back().net, {Layer::metal1, metal, ""}});
            any.push_back(edges_[e].used);
            rows_used.push_back({r, edges_[e].used});
            missing_ = missing_ + z3::ite(edges_[e].used, ctx_.int_val(0), ctx_.int_val(1));
        }
        // Contacts of one terminal form one Metal1 piece, so none is left under the minimum area
        for (std::size_t k = 0; k + 1 < rows_used.size(); ++k) {
            std::size_t r0 = rows_used[k].first, r1 = rows_used[k + 1].first;
            for (std::size_t r = r0; r < r1; ++r) {
                int e = vertical_edge(c, r);
                if (e < 0) throw Error(g_.cell + ": two contact rows of a terminal cannot be joined in Metal1");
                s_.add(z3::implies(rows_used[k].second && rows_used[k + 1].second, edges_[e].used));
            }
        }
        if (any.empty())
            throw Error(g_.cell + ": the terminal of net " + term.net + " at x = " + std::to_string(to_um(term.x)) +
                        " um has no legal contact position in the template");
        s_.add(z3::mk_or(any));
    }

    // Access points of the pins, on Metal2 tracks
    z3::expr_vector pin_nets(ctx_);
    for (const auto& p : g_.pins) pin_nets.push_back(ctx_.int_val(net_index(p)));
    std::map<std::string, z3::expr> counted;
    for (const auto& p : g_.pins) counted.emplace(p, ctx_.int_val(0));
    for (std::size_t c = 0; c < columns_.size(); ++c) {
        if (!is_track_[c]) continue;
        for (std::size_t r = 0; r < rows.size(); ++r) {
            int node = node_[c][r];
            if (node < 0 || g_.pins.empty()) continue;
            z3::expr net = vertices_[node].net;
            z3::expr_vector either(ctx_);
            for (int o = 0; o < 2; ++o) {
                Rect pad = o == 0 ? box(columns_[c], rows[r].y, via_half + via_end, via_half + via_side)
                                  : box(columns_[c], rows[r].y, via_half + via_side, via_half + via_end);
                if (!inside(Layer::metal1, pad)) continue;
                z3::expr a = ctx_.bool_const(("acc_" + std::to_string(c) + "_" + std::to_string(r) + "_" + std::to_string(o)).c_str());
                z3::expr_vector is_pin(ctx_);
                for (const auto& pn : pin_nets) is_pin.push_back(net == pn);
                s_.add(z3::implies(a, z3::mk_or(is_pin)));
                shapes_.push_back({Layer::metal1, pad, a, net, false, "access"});
                emitted_.push_back({a, shapes_.back().net, {Layer::metal1, pad, ""}});
                either.push_back(a);
            }
            if (either.empty()) continue;
            z3::expr used = z3::mk_or(either);
            for (const auto& p : g_.pins) {
                z3::expr here = used && net == net_index(p);
                counted.at(p) = counted.at(p) + z3::ite(here, ctx_.int_val(1), ctx_.int_val(0));
                access_.push_back({here, AccessPoint{p, columns_[c], rows[r].y}});
            }
        }
    }
    for (const auto& p : g_.pins) s_.add(counted.at(p) >= 2);

    conflicts();
    connectivity();
}

void Router::conflicts() {
    for (std::size_t i = 0; i < shapes_.size(); ++i)
        for (std::size_t j = i + 1; j < shapes_.size(); ++j) {
            const Shape& a = shapes_[i];
            const Shape& b = shapes_[j];
            if (a.layer != b.layer || (a.fixed && b.fixed)) continue;
            double d = distance(a.rect, b.rect);
            nm space = spacing(a.layer);
            if (a.layer == Layer::cont) {
                if (d < space) s_.add(!(a.used && b.used));
                continue;
            }
            if (joined(a.rect, b.rect, min_width(a.layer))) {
                s_.add(z3::implies(a.used && b.used, a.net == b.net));
                continue;
            }
            if (d >= space) continue;
            Rect gap = gap_box(a.rect, b.rect);
            z3::expr_vector bridges(ctx_);
            for (std::size_t k = 0; k < shapes_.size(); ++k) {
                const Shape& c = shapes_[k];
                if (k == i || k == j || c.layer != a.layer || !c.rect.contains(gap)) continue;
                if (!joined(c.rect, a.rect, min_width(a.layer)) || !joined(c.rect, b.rect, min_width(a.layer))) continue;
                bridges.push_back(c.used && c.net == a.net);
            }
            z3::expr bridged = bridges.empty() ? ctx_.bool_val(false) : z3::mk_or(bridges);
            s_.add(z3::implies(a.used && b.used, a.net == b.net && bridged));
        }
}

void Router::connectivity() {
    int count = static_cast<int>(vertices_.size());
    std::map<int, int> root;
    for (int v = 0; v < count; ++v)
        if (vertices_[v].fixed && vertices_[v].fixed_net > 0 && !root.count(vertices_[v].fixed_net))
            root[vertices_[v].fixed_net] = v;
    std::vector<z3::expr> level;
    for (int v = 0; v < count; ++v) {
        level.push_back(ctx_.int_const(("lvl_" + std::to_string(v)).c_str()));
        s_.add(level[v] >= 0 && level[v] < count);
    }
    for (int v = 0; v < count; ++v) {
        const Vertex& vx = vertices_[v];
        if (vx.fixed && vx.fixed_net == 0) continue;
        if (vx.fixed && root[vx.fixed_net] == v) {
            s_.add(level[v] == 0);
            continue;
        }
        z3::expr_vector parents(ctx_);
        for (const auto& [e, other] : vx.edges) parents.push_back(edges_[e].used && level[other] < level[v]);
        z3::expr has_parent = parents.empty() ? ctx_.bool_val(false) : z3::mk_or(parents);
        if (vx.fixed) s_.add(has_parent);
        else s_.add(z3::implies(vx.net != 0, has_parent));
    }
}

Route Router::extract(const z3::model& m) const {
    Route route;
    for (const auto& e : emitted_) {
        if (!m.eval(e.used, true).is_true()) continue;
        NetRect shape = e.shape;
        int n = m.eval(e.net, true).get_numeral_int();
        shape.net = n > 0 ? g_.nets[n - 1] : "";
        route.shapes.push_back(shape);
    }
    for (const auto& [used, point] : access_)
        if (m.eval(used, true).is_true()) route.access.push_back(point);
    route.wire_length = m.eval(wire_, true).get_numeral_int64();
    route.missing_contacts = m.eval(missing_, true).get_numeral_int();
    return route;
}

// Islands of Metal1 under the kit's minimum area, each with the clause that grows it
std::vector<z3::expr> Router::area_repairs(const z3::model& m) const {
    std::vector<std::size_t> used;
    for (std::size_t i = 0; i < shapes_.size(); ++i)
        if (shapes_[i].layer == Layer::metal1 && m.eval(shapes_[i].used, true).is_true()) used.push_back(i);
    std::vector<std::size_t> parent(used.size());
    std::iota(parent.begin(), parent.end(), 0);
    std::function<std::size_t(std::size_t)> find = [&](std::size_t i) { return parent[i] == i ? i : parent[i] = find(parent[i]); };
    for (std::size_t i = 0; i < used.size(); ++i)
        for (std::size_t j = i + 1; j < used.size(); ++j)
            if (joined(shapes_[used[i]].rect, shapes_[used[j]].rect, 0)) parent[find(i)] = find(j);

    std::map<std::size_t, std::vector<std::size_t>> islands;
    for (std::size_t i = 0; i < used.size(); ++i) islands[find(i)].push_back(used[i]);
    std::vector<z3::expr> repairs;
    double least = tp_.rules.raw("M1_d");
    for (const auto& [id, members] : islands) {
        (void)id;
        bool rail = false;
        std::vector<Rect> rects;
        for (auto s : members) {
            rail = rail || shapes_[s].fixed;
            rects.push_back(shapes_[s].rect);
        }
        if (rail || union_area(rects) >= least - 1e-9) continue;
        if (std::getenv("VIALATCH_DEBUG"))
            for (auto s : members) fprintf(stderr, "small island: %s %lld %lld %lld %lld\n", shapes_[s].what.c_str(), (long long)shapes_[s].rect.x1, (long long)shapes_[s].rect.y1, (long long)shapes_[s].rect.x2, (long long)shapes_[s].rect.y2);
        z3::expr_vector grow(ctx_);
        for (std::size_t k = 0; k < shapes_.size(); ++k) {
            if (shapes_[k].layer != Layer::metal1 || shapes_[k].fixed) continue;
            if (std::find(members.begin(), members.end(), k) != members.end()) continue;
            for (auto s : members)
                if (joined(shapes_[k].rect, shapes_[s].rect, 0)) {
                    grow.push_back(shapes_[k].used);
                    break;
                }
        }
        z3::expr_vector same(ctx_);
        for (auto s : members) same.push_back(shapes_[s].used);
        repairs.push_back(z3::implies(z3::mk_and(same), grow.empty() ? ctx_.bool_val(false) : z3::mk_or(grow)));
    }
    return repairs;
}

}  // namespace

// ----------------------------------------------------------------------------
// Solving
// ----------------------------------------------------------------------------

RouteAttempt route_cell(const CellGeometry& geometry, const Template& tp) {
    RouteAttempt out;
    z3::context ctx;
    z3::solver s(ctx);
    unsigned rlimit = tp.solver.rlimit_routing;
    configure(s, rlimit, tp.solver.seed);
    Router router(geometry, tp, ctx, s);
    router.build();
    std::string where = " at " + std::to_string(geometry.sites) + " sites, offset " +
                        std::to_string(to_um(geometry.offset)) + " um";

    // Staged: every legal contact first, which settles the first objective at
    // zero wherever it routes at all
    s.push();
    s.add(router.missing() == 0);
    bool every_contact = counted_check(s, geometry.cell, "routing with every contact" + where, rlimit, out.counts) == z3::sat;
    s.pop();
    if (every_contact) s.add(router.missing() == 0);

    for (int round = 0; round <= tp.solver.area_rounds; ++round) {
        if (counted_check(s, geometry.cell, "routing" + where, rlimit, out.counts) != z3::sat) return out;
        z3::model best = s.get_model();
        int missing = best.eval(router.missing(), true).get_numeral_int();
        nm wire = best.eval(router.wire(), true).get_numeral_int64();

        // Contacts first, then wire length, each closed by unsat one step below
        auto improve = [&](const std::string& stage, const z3::expr& bound) {
            s.push();
            s.add(bound);
            bool better = counted_check(s, geometry.cell, stage + where, rlimit, out.counts) == z3::sat;
            if (better) best = s.get_model();
            s.pop();
            return better;
        };
        // z3's optimiser finds each optimum; a plain check one step below proves it
        auto minimise = [&](const std::string& stage, const z3::expr& objective, const z3::expr& keep, long long& value) {
            z3::optimize opt(ctx);
            z3::params p(ctx);
            p.set("rlimit", rlimit);
            opt.set(p);
            for (const auto& a : s.assertions()) opt.add(a);
            opt.add(keep);
            opt.minimize(objective);
            if (counted_check(opt, geometry.cell, stage + where, rlimit, out.counts) == z3::sat) {
                best = opt.get_model();
                value = best.eval(objective, true).get_numeral_int64();
            }
            while (value > 0 && improve(stage + " proof", objective <= static_cast<int>(value - 1) && keep))
                value = best.eval(objective, true).get_numeral_int64();
        };
        long long missing_value = missing, wire_value = wire;
        if (!every_contact) minimise("contacts", router.missing(), ctx.bool_val(true), missing_value);
        minimise("wire length", router.wire(), router.missing() <= static_cast<int>(missing_value), wire_value);
        missing = static_cast<int>(missing_value);
        wire = wire_value;

        auto repairs = router.area_repairs(best);
        if (repairs.empty()) {
            out.routed = true;
            out.route = router.extract(best);
            out.route.contact_proof = missing == 0 ? "no contact is missing"
                                                   : "unsat at " + std::to_string(missing - 1) + " missing contacts";
            out.route.wire_proof = "unsat at " + std::to_string(wire - 1) + " nm";
            return out;
        }
        for (const auto& r : repairs) s.add(r);
    }
    throw Error(geometry.cell + ": Metal1 islands stay under the minimum area after " +
                std::to_string(tp.solver.area_rounds) + " rounds" + where);
}

}  // namespace vialatch
