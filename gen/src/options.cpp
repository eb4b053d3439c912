// ============================================================================
// options.cpp    route parts of each net and their options
// ============================================================================

#include "vialatch/route_parts.h"

#include <algorithm>
#include <map>
#include <set>
#include <tuple>

namespace vialatch {

// ----------------------------------------------------------------------------
// Boolean structure
// ----------------------------------------------------------------------------

int Logic::add(const std::string& name) {
    names.push_back(name);
    group.push_back(-1);
    return size() - 1;
}

void Logic::define_and(int v, const std::vector<int>& literals) {
    std::vector<int> back{pos(v)};
    for (int l : literals) {
        clauses.push_back({neg(v), l});
        back.push_back(-l);
    }
    clauses.push_back(back);
}

void Logic::define_or(int v, const std::vector<int>& vars) {
    std::vector<int> forth{neg(v)};
    for (int u : vars) {
        clauses.push_back({neg(u), pos(v)});
        forth.push_back(pos(u));
    }
    clauses.push_back(forth);
}

void Logic::exactly(const std::vector<int>& vars) {
    int id = static_cast<int>(exactly_one.size() + at_most_one.size());
    for (int v : vars) group[v] = id;
    exactly_one.push_back(vars);
}

void Logic::at_most(const std::vector<int>& vars) {
    int id = static_cast<int>(exactly_one.size() + at_most_one.size());
    for (int v : vars) group[v] = id;
    at_most_one.push_back(vars);
}

namespace {

// ----------------------------------------------------------------------------
// Builder
// ----------------------------------------------------------------------------

// Column, Metal1 span and centre-line span through which an option meets its stub
struct Attach {
    nm x = 0, low = 0, high = 0;
    nm line_low = 0, line_high = 0;
};

struct Element {
    std::string net, name;
    std::vector<int> options;  // item indices
    std::vector<Attach> at;    // one for each option
    bool optional = false;     // access point
    int present = -1;          // an option is chosen
    std::vector<int> attach;   // one for each trunk
    std::vector<bool> free;    // one for each option: needs no stub (poly bar)
};

struct Trunk {
    std::vector<int> row;      // one for each template row
    std::vector<int> at_least; // the row is this one or higher
    int used = -1;
    std::vector<int> left, right, cover;  // order encoding over the net's columns
};

class Builder {
  public:
    Builder(const CellGeometry& g, const Template& tp) : g_(g), tp_(tp) {
        m1_ = tp.rules("M1_a") / 2;
        cnt_ = tp.rules("Cnt_a") / 2;
        endcap_ = tp.rules("M1_c1");
        pad_ = tp.pad_half();
        via_ = tp.rules("V1_a") / 2;
        via_side_ = tp.rules("V1_c");
        via_end_ = tp.rules("V1_c1");
        half_gate_ = tp.gate_length() / 2;
        metal2_ = tp.rules("Mn_a") / 2;
        metal2_end_ = tp.metal2_end();
        metal2_area_ = to_nm(tp.rules.raw("Mn_d") / tp.rules.raw("Mn_a"));
    }

    RouteModel build();

  private:
    bool supply(const std::string& net) const { return net == tp_.kinds.power || net == tp_.kinds.ground; }
    int option(Element& e, ItemKind kind, const std::string& name, std::vector<Piece> pieces, Attach at, nm length,
               int missing);
    Piece strap(const std::string& net, nm x, nm low, nm high) const;
    void contact_element(const Terminal& t, std::size_t index);
    void pad_element(nm x, const std::string& net, int side);
    void neck(std::vector<Piece>& pieces, nm x, int side, nm y) const;
    void pad_to_stripe(std::vector<Piece>& pieces, nm x, int side, nm px, nm y) const;
    void poly_bars();
    void access_elements(const std::string& pin);
    void route_net(const std::string& net);
    bool wall_net(const std::string& net) const;
    void metal2_wall(const std::string& net, const std::vector<nm>& xs, const Trunk& low, const Trunk& high);
    int stub(const std::string& net, const std::string& name, const Rect& shape, nm length,
             const std::vector<int>& condition, ItemKind kind);
    void stub_pieces(const std::string& net, const std::string& name, const Attach& a, const Trunk& t,
                     const std::vector<int>& base, int reach);

    const CellGeometry& g_;
    const Template& tp_;
    RouteModel m_;
    std::vector<Element> elements_;
    int true_ = -1;
    std::vector<std::vector<int>> bars_;  // a bar needs its source column's own pad
    std::vector<std::tuple<std::size_t, nm, int>> pad_halves_;  // element, column, side
    nm m1_, cnt_, endcap_, pad_, via_, via_side_, via_end_, half_gate_;
    nm metal2_, metal2_end_, metal2_area_;  // half width, Via1 centre to end, least length
};

int Builder::option(Element& e, ItemKind kind, const std::string& name, std::vector<Piece> pieces, Attach at,
                    nm length, int missing) {
    Item item;
    item.kind = kind;
    item.net = e.net;
    item.name = name;
    item.pieces = std::move(pieces);
    item.length = length;
    item.missing = missing;
    item.var = m_.logic.add(name);
    m_.items.push_back(item);
    int index = static_cast<int>(m_.items.size()) - 1;
    e.options.push_back(index);
    e.at.push_back(at);
    e.free.push_back(false);
    return index;
}

// Vertical Metal1 from a contact or pad span to its supply rail
Piece Builder::strap(const std::string& net, nm x, nm low, nm high) const {
    if (net == tp_.kinds.ground) return {Layer::metal1, Rect{x - m1_, 0, x + m1_, high}};
    return {Layer::metal1, Rect{x - m1_, low, x + m1_, tp_.height}};
}

// ----------------------------------------------------------------------------
// Diffusion contacts: a run of legal rows, joined in the terminal's column
// ----------------------------------------------------------------------------

void Builder::contact_element(const Terminal& t, std::size_t index) {
    Element e;
    e.net = t.net;
    e.name = "contact " + std::to_string(index) + " of " + t.net;
    std::vector<nm> legal = tp_.contact_rows(t.pmos, t.activ_bottom, t.activ_top);
    if (legal.empty()) {
        m_.failures.push_back("the terminal of net " + t.net + " at x = " + std::to_string(to_um(t.x)) +
                              " um has no legal contact row");
        return;
    }
    for (std::size_t first = 0; first < legal.size(); ++first)
        for (std::size_t last = first; last < legal.size(); ++last) {
            std::vector<Piece> pieces;
            for (std::size_t r = first; r <= last; ++r) {
                pieces.push_back({Layer::cont, box(t.x, legal[r], cnt_, cnt_), false});
                pieces.push_back({Layer::metal1, box(t.x, legal[r], cnt_ + endcap_, m1_), false});
            }
            nm low = legal[first] - m1_, high = legal[last] + m1_;
            if (last > first) pieces.push_back({Layer::metal1, Rect{t.x - m1_, low, t.x + m1_, high}, false});
            nm length = legal[last] - legal[first];
            if (supply(t.net)) {
                Piece s = strap(t.net, t.x, low, high);
                pieces.push_back(s);
                length += t.net == tp_.kinds.ground ? legal[first] : tp_.height - legal[last];
            }
            std::string name = e.name + " rows " + std::to_string(to_um(legal[first])) + "-" + std::to_string(to_um(legal[last]));
            int missing = static_cast<int>(legal.size() - (last - first + 1));
            option(e, supply(t.net) ? ItemKind::strap : ItemKind::contact, name, pieces,
                   Attach{t.x, low, high, legal[first], legal[last]}, length, missing);
        }
    elements_.push_back(e);
}

// ----------------------------------------------------------------------------
// Gate pads: a height in the gap and an offset from the column, with a neck
// from a half column's stripe; side 0 a through column, 1 NMOS, 2 PMOS
// ----------------------------------------------------------------------------

// Poly from a half column's stripe to a height in the gap; side 1 NMOS, 2 PMOS
void Builder::neck(std::vector<Piece>& pieces, nm x, int side, nm y) const {
    const GateColumn& column = g_.gate_columns.at(x);
    if (side == 1 && y > column.nmos_end)
        pieces.push_back({Layer::poly, Rect{x - half_gate_, column.nmos_end, x + half_gate_, y}, false});
    if (side == 2 && y < column.pmos_end)
        pieces.push_back({Layer::poly, Rect{x - half_gate_, y, x + half_gate_, column.pmos_end}, false});
}

// A pad square that would end closer to its own half column's stripe than
// Gat.b, without meeting it, leaves a notch beside the neck; the pad is then
// drawn on down (or up) to the stripe's end instead
void Builder::pad_to_stripe(std::vector<Piece>& pieces, nm x, int side, nm px, nm y) const {
    const GateColumn& column = g_.gate_columns.at(x);
    nm space = tp_.rules("Gat_b");
    if (side == 1) {
        nm gap = y - pad_ - column.nmos_end;
        if (gap > 0 && gap < space) pieces.push_back({Layer::poly, Rect{px - pad_, column.nmos_end, px + pad_, y}, false});
    }
    if (side == 2) {
        nm gap = column.pmos_end - (y + pad_);
        if (gap > 0 && gap < space) pieces.push_back({Layer::poly, Rect{px - pad_, y, px + pad_, column.pmos_end}, false});
    }
}

void Builder::pad_element(nm x, const std::string& net, int side) {
    Element e;
    e.net = net;
    e.name = "pad of " + net + " at x = " + std::to_string(to_um(x));
    nm landing = cnt_ + endcap_;
    // The template's offsets, and any offset within them that puts the pad on a Metal2 track
    std::vector<nm> offsets = tp_.pad_offsets;
    nm most = 0;
    for (nm dx : offsets) most = std::max(most, dx < 0 ? -dx : dx);
    for (nm t = tp_.track_offset; t < g_.width; t += tp_.track_pitch)
        if (t - x >= -most && t - x <= most && std::find(offsets.begin(), offsets.end(), t - x) == offsets.end())
            offsets.push_back(t - x);
    // The landing is upright, or flat where the pad lies on a template row,
    // so that it takes that row alone and leaves the rows beside it free
    for (nm y : tp_.pad_heights)
        for (bool flat : {false, true}) {
            if (flat && std::none_of(tp_.rows.begin(), tp_.rows.end(), [&](const Row& r) { return r.y == y; })) continue;
            nm half_w = flat ? landing : m1_, half_h = flat ? m1_ : landing;
            for (nm dx : offsets) {
                nm px = x + dx;
                std::vector<Piece> pieces;
                pieces.push_back({Layer::poly, box(px, y, pad_, pad_), false});
                neck(pieces, x, side, y);
                pad_to_stripe(pieces, x, side, px, y);
                pieces.push_back({Layer::cont, box(px, y, cnt_, cnt_), true});
                pieces.push_back({Layer::metal1, box(px, y, half_w, half_h), false});
                nm length = dx < 0 ? -dx : dx;
                if (supply(net)) {
                    pieces.push_back(strap(net, px, y - half_h, y + half_h));
                    length += net == tp_.kinds.ground ? y : tp_.height - y;
                }
                std::string name = e.name + " y " + std::to_string(to_um(y)) + " dx " + std::to_string(to_um(dx)) +
                                   (flat ? " flat" : "");
                option(e, ItemKind::pad, name, pieces, Attach{px, y - half_h, y + half_h, y, y}, length, 0);
            }
        }
    elements_.push_back(e);
    pad_halves_.emplace_back(elements_.size() - 1, x, side);
}

// ----------------------------------------------------------------------------
// Poly bars: a gate column served in poly from a neighbouring column of its
// net, with no gate of another net between them, instead of by its own pad
// ----------------------------------------------------------------------------

void Builder::poly_bars() {
    // Gate column halves in x order: element, net, column, stripe end
    struct Half {
        std::size_t element;
        std::string net;
        nm x;
        int side;  // 0 through, 1 NMOS, 2 PMOS
    };
    std::vector<Half> halves;
    for (const auto& [e, x, side] : pad_halves_) halves.push_back({e, elements_[e].net, x, side});
    std::sort(halves.begin(), halves.end(), [](const Half& a, const Half& b) { return a.x < b.x; });

    nm half = half_gate_;
    for (std::size_t a = 0; a < halves.size(); ++a)
        for (std::size_t b = 0; b < halves.size(); ++b) {
            if (a == b || halves[a].net != halves[b].net || halves[a].x == halves[b].x) continue;
            nm left = std::min(halves[a].x, halves[b].x), right = std::max(halves[a].x, halves[b].x);
            const std::string& net = halves[a].net;
            bool clear = true;
            for (const auto& [cx, column] : g_.gate_columns)
                if (cx > left && cx < right && ((!column.nmos.empty() && column.nmos != net) ||
                                                (!column.pmos.empty() && column.pmos != net)))
                    clear = false;
            if (!clear) continue;

            // Column b is served from column a, whose own pad must then be drawn
            Element& served = elements_[halves[b].element];
            const Element& source = elements_[halves[a].element];
            for (nm y : tp_.pad_heights) {
                std::vector<Piece> pieces;
                pieces.push_back({Layer::poly, Rect{left - half, y - half, right + half, y + half}, false});
                for (const Half* h : {&halves[a], &halves[b]}) neck(pieces, h->x, h->side, y);
                std::string name = "poly bar of " + served.net + " from x = " + std::to_string(to_um(halves[a].x)) +
                                   " to x = " + std::to_string(to_um(halves[b].x)) + " y " + std::to_string(to_um(y));
                int index = option(served, ItemKind::bar, name, pieces, Attach{halves[b].x, y, y, y, y}, right - left, 0);
                served.free.back() = true;
                std::vector<int> drawn{neg(m_.items[index].var)};
                for (std::size_t j = 0; j < source.options.size(); ++j)
                    if (!source.free[j]) drawn.push_back(pos(m_.items[source.options[j]].var));
                bars_.push_back(drawn);
            }
        }
}

// ----------------------------------------------------------------------------
// Access points of a pin: a Via1 landing on a Metal2 track and a row
// ----------------------------------------------------------------------------

void Builder::access_elements(const std::string& pin) {
    std::vector<nm> heights;
    for (const auto& row : tp_.rows) heights.push_back(row.y);

    for (nm x = tp_.track_offset; x < g_.width; x += tp_.track_pitch) {
        int previous = -1;
        for (nm y : heights) {
            Element e;
            e.net = pin;
            e.optional = true;
            e.name = "access of " + pin + " at " + std::to_string(to_um(x)) + ", " + std::to_string(to_um(y));
            // Upright, so that landings on neighbouring rows of one track can merge
            Rect upright = box(x, y, via_ + via_side_, via_ + via_end_);
            // The Via1 and its Metal2 that the block's router would draw, so
            // that a Metal2 wall never takes the track (finding W1)
            std::vector<Piece> pieces{{Layer::metal1, upright, false},
                                      {Layer::via1, box(x, y, via_, via_), false, true},
                                      {Layer::metal2, box(x, y, metal2_, metal2_end_), false, true}};
            int k = option(e, ItemKind::access, e.name, pieces, Attach{x, upright.y1, upright.y2, y, y}, 0, 0);
            m_.items[k].gives_access = true;
            m_.items[k].access_x = x;
            m_.items[k].access_y = y;

            // Upright landings on neighbouring rows merge into one bar, with no notch between them
            int upright_here = m_.items[e.options.back()].var;
            if (previous >= 0 && m_.items[previous].pieces.front().rect.y2 < upright.y1) {
                const Item& below = m_.items[previous];
                Item bar;
                bar.kind = ItemKind::access;
                bar.net = pin;
                bar.name = e.name + " upright bar from the row below";
                bar.pieces.push_back({Layer::metal1, Rect{upright.x1, below.pieces.front().rect.y2, upright.x2, upright.y1}, false});
                bar.var = m_.logic.add(bar.name);
                bar.condition = {pos(below.var), pos(upright_here)};
                m_.logic.define_and(bar.var, bar.condition);
                m_.items.push_back(bar);
            }
            previous = e.options.back();
            elements_.push_back(e);
        }
    }
}

int Builder::stub(const std::string& net, const std::string& name, const Rect& shape, nm length,
                  const std::vector<int>& condition, ItemKind kind) {
    Item item;
    item.kind = kind;
    item.net = net;
    item.name = name;
    item.pieces.push_back({Layer::metal1, shape, false});
    item.length = length;
    item.var = m_.logic.add(name);
    item.condition = condition;
    m_.logic.define_and(item.var, condition);
    m_.items.push_back(item);
    return item.var;
}

// Stub pieces of one option or access point towards trunk k, one piece for
// each row passed, so that a longer stub reuses the pieces of a shorter one
void Builder::stub_pieces(const std::string& net, const std::string& name, const Attach& a, const Trunk& t,
                          const std::vector<int>& base, int reach) {
    const auto& rows = tp_.rows;
    int owner = base.front() > 0 ? base.front() - 1 : -1;
    nm previous = a.line_high;
    int inner = owner, passed = 0;
    for (std::size_t r = 0; r < rows.size() && passed < reach; ++r) {
        if (rows[r].y <= a.line_high) continue;
        std::vector<int> cond = base;
        cond.push_back(pos(t.at_least[r]));
        int v = stub(net, name + " up to " + std::to_string(to_um(rows[r].y)),
                     Rect{a.x - m1_, previous - m1_, a.x + m1_, rows[r].y + m1_}, rows[r].y - previous, cond, ItemKind::stub);
        m_.items.back().inner = inner;
        inner = v;
        previous = rows[r].y;
        ++passed;
    }
    previous = a.line_low;
    inner = owner;
    passed = 0;
    for (std::size_t r = rows.size(); r-- > 0 && passed < reach;) {
        if (rows[r].y >= a.line_low) continue;
        std::vector<int> cond = base;
        cond.push_back(neg(t.at_least[r + 1]));
        int v = stub(net, name + " down to " + std::to_string(to_um(rows[r].y)),
                     Rect{a.x - m1_, rows[r].y - m1_, a.x + m1_, previous + m1_}, previous - rows[r].y, cond, ItemKind::stub);
        m_.items.back().inner = inner;
        inner = v;
        previous = rows[r].y;
        ++passed;
    }
}

// ----------------------------------------------------------------------------
// Trunks of a signal net, the stubs that reach them and the doglegs
// ----------------------------------------------------------------------------

void Builder::route_net(const std::string& net) {
    std::vector<std::size_t> members;
    for (std::size_t e = 0; e < elements_.size(); ++e)
        if (elements_[e].net == net) members.push_back(e);
    if (members.empty()) return;

    // Columns that a trunk of this net may reach
    std::vector<nm> xs;
    for (auto e : members)
        for (std::size_t j = 0; j < elements_[e].at.size(); ++j)
            if (!elements_[e].free[j]) xs.push_back(elements_[e].at[j].x);
    // A wall net may also reach the Metal2 tracks, for a wall's Via1
    bool wall = g_.metal2_walls && wall_net(net);
    if (wall)
        for (nm t = tp_.track_offset; t < g_.width; t += tp_.track_pitch) xs.push_back(t);
    std::sort(xs.begin(), xs.end());
    xs.erase(std::unique(xs.begin(), xs.end()), xs.end());
    auto index = [&](nm x) { return static_cast<int>(std::lower_bound(xs.begin(), xs.end(), x) - xs.begin()); };
    int n = static_cast<int>(xs.size());
    int count = 1 + tp_.solver.doglegs + (wall ? 1 : 0);
    const auto& rows = tp_.rows;
    int levels = static_cast<int>(rows.size());

    std::vector<Trunk> trunks(count);
    for (int k = 0; k < count; ++k) {
        Trunk& t = trunks[k];
        std::string tag = net + " trunk " + std::to_string(k);
        std::vector<int> choice;
        for (const auto& row : rows) {
            t.row.push_back(m_.logic.add(tag + " row " + std::to_string(to_um(row.y))));
            choice.push_back(t.row.back());
        }
        if (k == 0) {
            t.used = true_;
        } else {
            int unused = m_.logic.add(tag + " unused");
            choice.push_back(unused);
            t.used = m_.logic.add(tag + " used");
            m_.logic.clauses.push_back({neg(t.used), neg(unused)});
            m_.logic.clauses.push_back({pos(t.used), pos(unused)});
            for (int r = 0; r < levels; ++r) m_.logic.clauses.push_back({neg(trunks[0].row[r]), neg(t.row[r])});
        }
        m_.logic.exactly(choice);

        // Row order: at_least[r] holds when the trunk's row is r or higher
        t.at_least.assign(levels + 1, -1);
        for (int r = 0; r <= levels; ++r) {
            t.at_least[r] = m_.logic.add(tag + " at or above row " + std::to_string(r));
            std::vector<int> higher;
            for (int q = r; q < levels; ++q) higher.push_back(t.row[q]);
            if (higher.empty()) m_.logic.clauses.push_back({neg(t.at_least[r])});
            else m_.logic.define_or(t.at_least[r], higher);
        }

        for (int i = 0; i < n; ++i) {
            t.left.push_back(m_.logic.add(tag + " left <= " + std::to_string(i)));
            t.right.push_back(m_.logic.add(tag + " right >= " + std::to_string(i)));
        }
        for (int i = 0; i + 1 < n; ++i) {
            m_.logic.implies(t.left[i], t.left[i + 1]);
            m_.logic.implies(t.right[i + 1], t.right[i]);
        }
        for (int i = 0; i < n; ++i) {
            t.cover.push_back(m_.logic.add(tag + " covers " + std::to_string(i)));
            m_.logic.define_and(t.cover.back(), {pos(t.left[i]), pos(t.right[i]), pos(t.used)});
        }

        // Segments between neighbouring columns on each row
        for (int r = 0; r < levels; ++r)
            for (int i = 0; i + 1 < n; ++i) {
                Item seg;
                seg.kind = ItemKind::segment;
                seg.net = net;
                seg.name = tag + " segment " + std::to_string(i) + " row " + std::to_string(to_um(rows[r].y));
                seg.pieces.push_back({Layer::metal1, Rect{xs[i] - m1_, rows[r].y - m1_, xs[i + 1] + m1_, rows[r].y + m1_}, false});
                seg.length = xs[i + 1] - xs[i];
                seg.var = m_.logic.add(seg.name);
                seg.condition = {pos(t.row[r]), pos(t.cover[i]), pos(t.cover[i + 1])};
                m_.logic.define_and(seg.var, seg.condition);
                m_.items.push_back(seg);
            }
    }

    // Each element reaches one trunk by a stub in its own column
    for (auto e : members) {
        Element& el = elements_[e];
        std::vector<int> reach;
        for (int k = 0; k < count; ++k) {
            if (count == 1) {
                el.attach.push_back(el.optional ? el.present : true_);
                continue;
            }
            el.attach.push_back(m_.logic.add(el.name + " reaches trunk " + std::to_string(k)));
            reach.push_back(el.attach.back());
            m_.logic.implies(el.attach.back(), trunks[k].used);
        }
        if (count > 1) {
            if (el.optional) {
                m_.logic.at_most(reach);
                for (int a : reach) m_.logic.implies(a, el.present);
                std::vector<int> any{neg(el.present)};
                for (int a : reach) any.push_back(pos(a));
                m_.logic.clauses.push_back(any);
            } else {
                m_.logic.exactly(reach);
            }
        }
        for (int k = 0; k < count; ++k) {
            const Trunk& t = trunks[k];
            std::string tag = " to trunk " + std::to_string(k);
            if (el.optional) {
                // Orientation does not move the stub, so it hangs on the point
                const Attach& a = el.at.front();
                m_.logic.clauses.push_back({neg(el.present), neg(el.attach[k]), pos(t.cover[index(a.x)])});
                std::vector<int> base{pos(el.present)};
                if (count > 1) base.push_back(pos(el.attach[k]));
                Attach centre{a.x, a.line_low - m1_, a.line_low + m1_, a.line_low, a.line_low};
                stub_pieces(net, el.name + tag, centre, t, base, tp_.solver.access_reach);

                // The trunk lies within the access stub's reach of the point
                std::vector<int> near{neg(el.present)};
                if (count > 1) near.push_back(neg(el.attach[k]));
                nm pitch = rows[1].y - rows[0].y;
                for (int r = 0; r < levels; ++r)
                    if (std::abs(rows[r].y - a.line_low) <= tp_.solver.access_reach * pitch) near.push_back(pos(t.row[r]));
                m_.logic.clauses.push_back(near);
                continue;
            }
            for (std::size_t j = 0; j < el.options.size(); ++j) {
                if (el.free[j]) continue;
                const Attach& a = el.at[j];
                int o = m_.items[el.options[j]].var;
                m_.logic.clauses.push_back({neg(o), neg(el.attach[k]), pos(t.cover[index(a.x)])});
                std::vector<int> base{pos(o)};
                if (count > 1) base.push_back(pos(el.attach[k]));
                stub_pieces(net, m_.items[el.options[j]].name + tag, a, t, base, levels);
            }
        }
    }

    // A dogleg joins trunk 0 by a stub in one column that both cover; the
    // stub passes between rows m and m + 1 where one trunk is above m and
    // the other is not
    for (int k = 1; k <= tp_.solver.doglegs; ++k) {
        std::vector<int> between;
        for (int m = 0; m + 1 < levels; ++m) {
            int a = trunks[0].at_least[m + 1], b = trunks[k].at_least[m + 1];
            int x = m_.logic.add(net + " dogleg " + std::to_string(k) + " passes " + std::to_string(m));
            m_.logic.clauses.push_back({neg(x), pos(a), pos(b)});
            m_.logic.clauses.push_back({neg(x), neg(a), neg(b)});
            m_.logic.clauses.push_back({pos(x), neg(a), pos(b)});
            m_.logic.clauses.push_back({pos(x), pos(a), neg(b)});
            between.push_back(x);
        }
        std::vector<int> joins;
        for (int i = 0; i < n; ++i) {
            int j = m_.logic.add(net + " dogleg " + std::to_string(k) + " joins at " + std::to_string(i));
            joins.push_back(j);
            m_.logic.implies(j, trunks[0].cover[i]);
            m_.logic.implies(j, trunks[k].cover[i]);
            for (int m = 0; m + 1 < levels; ++m)
                stub(net, net + " dogleg " + std::to_string(k) + " at " + std::to_string(i) + " passes " + std::to_string(m),
                     Rect{xs[i] - m1_, rows[m].y - m1_, xs[i] + m1_, rows[m + 1].y + m1_}, rows[m + 1].y - rows[m].y,
                     {pos(j), pos(between[m])}, ItemKind::join);
        }
        std::vector<int> any{neg(trunks[k].used)};
        for (int j : joins) any.push_back(pos(j));
        m_.logic.clauses.push_back(any);
        m_.logic.at_most(joins);
        for (int j : joins) m_.logic.implies(j, trunks[k].used);
    }

    // The last trunk of a wall net joins trunk 0 only through a Metal2 wall
    if (wall) metal2_wall(net, xs, trunks[0], trunks[count - 1]);
}

// A signal net with diffusion terminals in both rows
bool Builder::wall_net(const std::string& net) const {
    bool nmos = false, pmos = false;
    for (const auto& t : g_.terminals)
        if (t.net == net) (t.pmos ? pmos : nmos) = true;
    return nmos && pmos && !supply(net);
}

// ----------------------------------------------------------------------------
// Metal2 walls: a vertical Metal2 segment on one track, from a Via1 on the
// lower trunk's row to a Via1 on the upper trunk's row, each Via1 on a wall
// row of the template and landed on its trunk by Metal1 drawn flat, so that
// it reaches the rows beside it as little as the enclosures allow
// ----------------------------------------------------------------------------

void Builder::metal2_wall(const std::string& net, const std::vector<nm>& xs, const Trunk& low, const Trunk& high) {
    const auto& rows = tp_.rows;
    int levels = static_cast<int>(rows.size());
    std::vector<int> via_rows;
    for (int r = 0; r < levels; ++r)
        if (std::find(tp_.wall_via_rows.begin(), tp_.wall_via_rows.end(), rows[r].y) != tp_.wall_via_rows.end())
            via_rows.push_back(r);
    auto column = [&](nm x) { return static_cast<int>(std::lower_bound(xs.begin(), xs.end(), x) - xs.begin()); };

    // The upper trunk lies above the lower one
    for (int r = 0; r < levels; ++r) m_.logic.clauses.push_back({neg(high.row[r]), neg(low.at_least[r])});

    // Each end's Via1 row, on its trunk's row or beyond it away from the
    // gap's middle (a lower trunk on row 0.42 takes its Via1 on row 0.76 or
    // higher), and its shift by the template's step either way
    nm step = tp_.wall_via_shift();
    std::vector<nm> shifts{0, step, -step};
    std::vector<std::vector<int>> shift(2), via(2);
    const Trunk* trunks[2] = {&low, &high};
    for (std::size_t end = 0; end < 2; ++end) {
        std::string tag = net + (end == 0 ? " lower" : " upper") + " Via1";
        for (nm s : shifts) shift[end].push_back(m_.logic.add(tag + " shifted " + std::to_string(to_um(s))));
        m_.logic.exactly(shift[end]);
        for (int v : via_rows) via[end].push_back(m_.logic.add(tag + " on row " + std::to_string(to_um(rows[v].y))));
        m_.logic.exactly(via[end]);
        for (std::size_t k = 0; k < via_rows.size(); ++k)
            for (int r = 0; r < levels; ++r) {
                bool reach = end == 0 ? r <= via_rows[k] : r >= via_rows[k];
                if (!reach) m_.logic.clauses.push_back({neg(high.used), neg(via[end][k]), neg(trunks[end]->row[r])});
            }
    }

    std::vector<int> tracks;
    for (nm t = tp_.track_offset; t < g_.width; t += tp_.track_pitch) {
        int i = column(t);
        std::string tag = net + " Metal2 wall on track " + std::to_string(to_um(t));
        int w = m_.logic.add(tag);
        tracks.push_back(w);
        m_.logic.implies(w, low.cover[i]);
        m_.logic.implies(w, high.cover[i]);
        for (std::size_t end = 0; end < 2; ++end) {
            const Trunk* trunk = trunks[end];
            std::string side = end == 0 ? " lower" : " upper";
            for (std::size_t v = 0; v < via_rows.size(); ++v) {
                nm vy = rows[via_rows[v]].y;
                for (std::size_t k = 0; k < shifts.size(); ++k) {
                    nm y = vy + shifts[k];
                    Item landing;
                    landing.kind = ItemKind::wall;
                    landing.net = net;
                    landing.name = tag + side + " Via1 on row " + std::to_string(to_um(vy)) + " shifted " +
                                   std::to_string(to_um(shifts[k]));
                    landing.pieces.push_back({Layer::metal1, box(t, y, via_ + via_end_, via_ + via_side_), false});
                    landing.pieces.push_back({Layer::via1, box(t, y, via_, via_), false});
                    landing.pieces.push_back({Layer::metal2, box(t, y, metal2_, metal2_end_), false});
                    landing.var = m_.logic.add(landing.name);
                    landing.condition = {pos(w), pos(via[end][v]), pos(shift[end][k])};
                    m_.logic.define_and(landing.var, landing.condition);
                    m_.items.push_back(landing);
                }
                // Metal1 on the track from the trunk's row to the Via1's row
                for (int r = 0; r < levels; ++r) {
                    bool beyond = end == 0 ? rows[r].y < vy : rows[r].y > vy;
                    if (!beyond) continue;
                    nm a = std::min(rows[r].y, vy), b = std::max(rows[r].y, vy);
                    stub(net, tag + side + " riser from row " + std::to_string(to_um(rows[r].y)) + " to " + std::to_string(to_um(vy)),
                         Rect{t - m1_, a - m1_, t + m1_, b + m1_}, b - a, {pos(w), pos(via[end][v]), pos(trunk->row[r])},
                         ItemKind::wall);
                }
            }
        }
        // The Metal2 between the Via1 rows; the ends around the vias come
        // with the landings, and a short wall is lengthened to Mn.d
        for (std::size_t a = 0; a < via_rows.size(); ++a)
            for (std::size_t b = 0; b < via_rows.size(); ++b) {
                nm ya = rows[via_rows[a]].y, yb = rows[via_rows[b]].y;
                if (yb <= ya) continue;
                nm bottom = ya, top = yb;
                nm short_by = metal2_area_ - (top - bottom);
                if (short_by > 0) {
                    nm grid = to_nm(tp_.rules.raw("grid"));
                    nm each = (short_by / 2 + grid - 1) / grid * grid;
                    bottom -= each;
                    top += each;
                }
                Item segment;
                segment.kind = ItemKind::wall;
                segment.net = net;
                segment.name = tag + " Metal2 from " + std::to_string(to_um(ya)) + " to " + std::to_string(to_um(yb));
                segment.pieces.push_back({Layer::metal2, Rect{t - metal2_, bottom, t + metal2_, top}, false});
                segment.length = yb - ya;
                segment.var = m_.logic.add(segment.name);
                segment.condition = {pos(w), pos(via[0][a]), pos(via[1][b])};
                m_.logic.define_and(segment.var, segment.condition);
                m_.items.push_back(segment);
            }
    }
    // The upper Via1 lies above the lower one
    for (std::size_t a = 0; a < via_rows.size(); ++a)
        for (std::size_t b = 0; b <= a; ++b) m_.logic.clauses.push_back({neg(high.used), neg(via[0][a]), neg(via[1][b])});
    m_.logic.at_most(tracks);
    m_.logic.define_or(high.used, tracks);
    m_.walls.push_back({net, high.used});
    if (std::find(g_.forced_walls.begin(), g_.forced_walls.end(), net) != g_.forced_walls.end())
        m_.logic.clauses.push_back({pos(high.used)});
}

RouteModel Builder::build() {
    true_ = m_.logic.add("true");
    m_.logic.clauses.push_back({pos(true_)});

    // Fixed shapes
    nm rail = tp_.rail_width / 2;
    m_.fixed.push_back({Layer::metal1, Rect{0, -rail, g_.width, rail}, tp_.kinds.ground});
    m_.fixed.push_back({Layer::metal1, Rect{0, tp_.height - rail, g_.width, tp_.height + rail}, tp_.kinds.power});
    for (const auto& f : g_.fixed) m_.fixed.push_back(f);

    // Elements of every net
    for (std::size_t t = 0; t < g_.terminals.size(); ++t) contact_element(g_.terminals[t], t);
    for (const auto& [x, column] : g_.gate_columns) {
        if (column.through()) {
            pad_element(x, column.nmos, 0);
            continue;
        }
        if (!column.nmos.empty()) pad_element(x, column.nmos, 1);
        if (!column.pmos.empty()) pad_element(x, column.pmos, 2);
    }
    poly_bars();
    for (const auto& pin : g_.pins) access_elements(pin);

    // Parts: exactly one option of each element, at most one of an access point
    for (auto& e : elements_) {
        std::vector<int> vars;
        for (int i : e.options) vars.push_back(m_.items[i].var);
        Part part{e.net, e.name, e.options, e.optional};
        m_.parts.push_back(part);
        if (e.optional) {
            m_.logic.at_most(vars);
            e.present = m_.logic.add(e.name + " present");
            m_.logic.define_or(e.present, vars);
        } else {
            m_.logic.exactly(vars);
        }
    }

    for (const auto& clause : bars_) m_.logic.clauses.push_back(clause);

    // Trunks of the signal nets
    for (const auto& net : g_.nets)
        if (!supply(net)) route_net(net);

    // Two access points for each pin
    for (const auto& pin : g_.pins) {
        Logic::AtLeast least;
        least.count = 2;
        for (const auto& e : elements_)
            if (e.optional && e.net == pin) least.vars.push_back(e.present);
        m_.logic.at_least.push_back(least);
    }

    m_.counts.parts = static_cast<int>(m_.parts.size());
    for (const auto& p : m_.parts) m_.counts.options += static_cast<int>(p.items.size());
    m_.counts.items = static_cast<int>(m_.items.size());
    m_.counts.variables = m_.logic.size();
    m_.counts.structure_clauses = static_cast<int>(m_.logic.clauses.size());
    return std::move(m_);
}

}  // namespace

RouteModel build_options(const CellGeometry& geometry, const Template& tp) { return Builder(geometry, tp).build(); }

}  // namespace vialatch
