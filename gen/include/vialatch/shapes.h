// ============================================================================
// shapes.h    drawn pieces, kit spacings and the clash tests
// ============================================================================
#pragma once

#include "vialatch/router.h"
#include "vialatch/template.h"

#include <vector>

namespace vialatch {

// ----------------------------------------------------------------------------
// Pieces
// ----------------------------------------------------------------------------

struct Piece {
    Layer layer = Layer::metal1;
    Rect rect;
    bool on_poly = false;   // a contact on a gate pad rather than on Activ
    bool modelled = false;  // Via1 and Metal2 of an access point: held in the model, never drawn
    bool wide = false;      // Metal1 of a region wider than M1.e_w, which keeps M1.e
};

// Two shapes that touch or overlap; of different nets, a short
bool touches(const Rect& a, const Rect& b);

// Two shapes that do not touch but lie closer than the spacing
bool too_close(const Rect& a, const Rect& b, nm spacing);

// ----------------------------------------------------------------------------
// Rule values read once
// ----------------------------------------------------------------------------

struct Spacings {
    nm metal, metal_wide, poly, cont, cont_to_poly, poly_to_activ, gate_cont_to_activ;
    nm metal_width, poly_width, via, metal2, metal2_width;
    nm metal_keepout, poly_keepout, via_keepout, metal2_keepout;
    nm wide_above;  // a Metal1 region wider than this keeps M1.e
    explicit Spacings(const Template& tp);

    // Largest distance that any rule asks between two pieces
    nm reach() const;
};

// ----------------------------------------------------------------------------
// Clash tests
// ----------------------------------------------------------------------------

enum class Clash { none, short_circuit, spacing, notch };

// Least distance that the kit asks between two pieces of different nets, or
// -1 where no rule applies
nm spacing(const Piece& a, const Piece& b, const Spacings& rule);

// Shapes of one layer and net may meet, and too close they form a notch;
// every other meeting is a short. Modelled access pieces of one net never
// clash with each other, and a drawn piece takes its place even from the
// modelled pieces of its own net
Clash clash(const Piece& a, bool same_net, const Piece& b, const Spacings& rule);

// Inside the cell's keep-out at both side edges
bool inside_cell(const Piece& p, nm width, const Spacings& rule);

// Least width of a layer that may fill a notch
nm least_width(Layer layer, const Spacings& rule);

// Shapes that may fill the gap between two shapes of one net and layer, in
// the order to try. Where the two overlap by the least width along one
// axis, one rectangle over the gap joins both. Otherwise each option draws
// one shape on from one of them, the least width wide, until it overlaps
// the other's extent by the least width, which leaves a side-by-side gap
// for a second fill
std::vector<Rect> notch_fillers(const Rect& a, const Rect& b, nm least);

}  // namespace vialatch
