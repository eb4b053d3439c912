// ============================================================================
// shapes.cpp    kit spacings and the clash tests
// ============================================================================

#include "vialatch/shapes.h"

#include <algorithm>

namespace vialatch {

// ----------------------------------------------------------------------------
// The two tests
// ----------------------------------------------------------------------------

bool touches(const Rect& a, const Rect& b) { return a.x1 <= b.x2 && b.x1 <= a.x2 && a.y1 <= b.y2 && b.y1 <= a.y2; }

bool too_close(const Rect& a, const Rect& b, nm spacing) { return !touches(a, b) && distance(a, b) < spacing; }

// ----------------------------------------------------------------------------
// Rule values
// ----------------------------------------------------------------------------

Spacings::Spacings(const Template& tp)
    : metal(tp.rules("M1_b")), metal_wide(tp.rules("M1_e")), poly(tp.rules("Gat_b")), cont(tp.rules("Cnt_b")),
      cont_to_poly(tp.rules("Cnt_f")), poly_to_activ(tp.rules("Gat_d")), gate_cont_to_activ(tp.rules("Cnt_e")),
      metal_width(tp.rules("M1_a")), poly_width(tp.rules("Gat_a")), via(tp.rules("V1_b")), metal2(tp.rules("Mn_b")),
      metal2_width(tp.rules("Mn_a")), metal_keepout(tp.metal_keepout()), poly_keepout(tp.poly_keepout()),
      via_keepout(tp.rules("V1_b") / 2), metal2_keepout(tp.rules("Mn_b") / 2), wide_above(tp.rules("M1_e_w")) {}

nm Spacings::reach() const {
    return std::max({metal, metal_wide, poly, cont, cont_to_poly, poly_to_activ, gate_cont_to_activ, via, metal2});
}

// ----------------------------------------------------------------------------
// Clashes
// ----------------------------------------------------------------------------

nm spacing(const Piece& a, const Piece& b, const Spacings& rule) {
    if (a.layer == b.layer) {
        switch (a.layer) {
            case Layer::metal1: return a.wide || b.wide ? rule.metal_wide : rule.metal;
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

Clash clash(const Piece& a, bool same_net, const Piece& b, const Spacings& rule) {
    if (a.modelled && b.modelled && same_net) return Clash::none;
    if (a.modelled != b.modelled) same_net = false;
    nm space = spacing(a, b, rule);
    if (space < 0) return Clash::none;
    bool joinable = a.layer == b.layer && (a.layer == Layer::metal1 || a.layer == Layer::poly || a.layer == Layer::metal2);
    if (touches(a.rect, b.rect)) {
        bool equal = a.rect.x1 == b.rect.x1 && a.rect.y1 == b.rect.y1 && a.rect.x2 == b.rect.x2 && a.rect.y2 == b.rect.y2;
        if (same_net && a.layer == b.layer && equal) return Clash::none;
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

nm least_width(Layer layer, const Spacings& rule) {
    return layer == Layer::metal1 ? rule.metal_width : layer == Layer::metal2 ? rule.metal2_width : rule.poly_width;
}

// ----------------------------------------------------------------------------
// Notch fillers
// ----------------------------------------------------------------------------

std::vector<Rect> notch_fillers(const Rect& a, const Rect& b, nm least) {
    nm over_x = std::min(a.x2, b.x2) - std::max(a.x1, b.x1);
    nm over_y = std::min(a.y2, b.y2) - std::max(a.y1, b.y1);
    Rect gap = gap_box(a, b);
    if (over_x >= least) return {Rect{std::max(a.x1, b.x1), gap.y1, std::min(a.x2, b.x2), gap.y2}};
    if (over_y >= least) return {Rect{gap.x1, std::max(a.y1, b.y1), gap.x2, std::min(a.y2, b.y2)}};

    // From `from` towards `to`: up or down at its side nearest `to`, or
    // left or right at its edge nearest `to`
    auto drawn_on = [&](const Rect& from, const Rect& to, bool vertical) {
        bool right = to.x1 + to.x2 > from.x1 + from.x2;
        bool above = to.y1 + to.y2 > from.y1 + from.y2;
        if (vertical) {
            nm x1 = right ? std::max(from.x1, from.x2 - least) : from.x1;
            nm x2 = right ? from.x2 : std::min(from.x2, from.x1 + least);
            return above ? Rect{x1, from.y2, x2, to.y1 + least} : Rect{x1, to.y2 - least, x2, from.y1};
        }
        nm y1 = above ? std::max(from.y1, from.y2 - least) : from.y1;
        nm y2 = above ? from.y2 : std::min(from.y2, from.y1 + least);
        return right ? Rect{from.x2, y1, to.x1 + least, y2} : Rect{to.x2 - least, y1, from.x1, y2};
    };
    std::vector<Rect> out;
    for (const auto& [from, to] : {std::pair<Rect, Rect>{a, b}, std::pair<Rect, Rect>{b, a}})
        for (bool vertical : {true, false}) {
            Rect r = drawn_on(from, to, vertical);
            if (r.width() > 0 && r.height() > 0) out.push_back(r);
        }
    return out;
}

}  // namespace vialatch
