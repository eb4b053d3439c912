// ============================================================================
// candidates.h    candidate routes of one net, searched and drawn
// ============================================================================
#pragma once

#include "vialatch/grid.h"

#include <string>
#include <vector>

namespace vialatch {

struct Candidate {
    std::string net;
    std::vector<int> edges;  // sorted
    std::vector<Piece> pieces;
    std::vector<AccessPoint> access;
    nm length = 0;
    Rect bounds;
    int fills = 0;  // notch fillers drawn
};

// Costs of one search: base costs with a noise of the variant, the present
// and history costs of the round, and a surcharge on edges that earlier
// candidates of the net took
struct SearchCosts {
    std::vector<double> extra;   // one for each grid edge, or empty
    std::vector<char> taken;     // one for each grid edge, or empty
    unsigned variant = 0;
    int forced = -1;             // a pad or contact edge the tree must hold, for variety
};

// A tree over the net's diffusion, gate and rail sinks, grown from one of
// them by adding the nearest other over a shortest path, then joined to
// two access points of a pin; empty where a sink or an access point is out
// of reach, and `missing` names it
std::vector<int> search_tree(const Grid& grid, const std::string& net, const SearchCosts& costs, std::string& missing);

// Makes the pieces of one net clean on their own: a notch between two of
// them, or against a fixed shape of the net, gets a filler; a piece outside
// the keep-out or against another net's fixed shape, a pair that cannot
// join, or an island under its least area leaves them unclean (false, with
// the reason); Metal1 wider than M1.e_w over a run past M1.e_cr is marked
bool settle_pieces(const Grid& grid, const std::string& net, std::vector<Piece>& pieces, int& fills, std::string& why);

// Draws a tree as shapes that are clean on their own: notches between
// shapes of the net filled, islands of the least area, Metal1 wider than
// M1.e_w marked; false with the reason where it is not
bool draw_candidate(const Grid& grid, const std::string& net, const std::vector<int>& edges, Candidate& out,
                    std::string& why);

}  // namespace vialatch
