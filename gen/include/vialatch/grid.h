// ============================================================================
// grid.h    routing grid of one placement
// ============================================================================
#pragma once

#include "vialatch/router.h"
#include "vialatch/shapes.h"
#include "vialatch/template.h"

#include <map>
#include <string>
#include <vector>

namespace vialatch {

// ----------------------------------------------------------------------------
// Nodes and edges
// ----------------------------------------------------------------------------

// A point of one layer, or a sink: a diffusion terminal, a gate stripe, a
// rail or an access point, which its edges join to the points
enum class NodeKind { point, diffusion, gate, rail, access };

struct GridNode {
    NodeKind kind = NodeKind::point;
    Layer layer = Layer::metal1;
    nm x = 0, y = 0;
    std::string net;    // a sink's net; the only net that may use a point near its own fixed shape
    int terminal = -1;  // diffusion terminal of a diffusion sink
    bool on_stripe = false;  // a poly point inside the stripe of `net`
    std::vector<int> edges;
};

enum class EdgeKind { wire, contact, pad, via, strap, stripe, access };

struct GridEdge {
    EdgeKind kind = EdgeKind::wire;
    int a = 0, b = 0;     // a point and a point or sink
    Layer layer = Layer::metal1;
    nm length = 0;        // wire length it adds
    bool upright = false; // a pad's or Via1's Metal1 landing stands on it; else it lies flat
};

struct NetSinks {
    std::vector<int> sinks;  // diffusion, gate and rail sinks to join
    nm left = 0, right = 0;  // reach: the terminals' span widened by the template's margin
    bool pin = false;
    bool gate = false;       // the net has a gate and may use poly
};

// ----------------------------------------------------------------------------
// Grid
// ----------------------------------------------------------------------------

class Grid {
  public:
    Grid(const CellGeometry& geometry, const Template& tp, bool metal2 = false);

    const CellGeometry& geometry;
    const Template& tp;
    const Spacings rule;
    bool metal2;  // Via1 and Metal2 edges may be used

    std::vector<nm> xs, poly_ys, metal_ys, metal2_ys;
    std::vector<GridNode> nodes;
    std::vector<GridEdge> edges;
    std::vector<NetRect> fixed;  // rails, Activ and gate stripes
    std::map<std::string, NetSinks> nets;
    std::vector<int> access_sinks;

    int points() const { return point_count_; }
    int other(int edge, int node) const { return edges[edge].a == node ? edges[edge].b : edges[edge].a; }

    // The edge may be drawn for the net: its points are the net's or free,
    // inside its reach, and its shapes clash with no fixed shape of another
    // net (a notch against the net's own shapes is left for the fill)
    bool usable(int edge, const std::string& net) const;

    // Every edge's usability for one net, worked out once
    const std::vector<char>& usable_mask(const std::string& net) const;

    // Search cost of each edge: its wire length, poly weighed by the
    // template's factor, and a fixed cost for a contact, a pad or a Via1
    std::vector<double> base_cost;

    // Shapes that an edge draws
    const std::vector<Piece>& pieces(int edge) const { return pieces_[edge]; }

    // Pieces against the fixed shapes: the worst clash, ignoring notches
    // against the net's own shapes when `notches` is false
    Clash against_fixed(const Piece& p, const std::string& net, bool notches) const;

    bool supply(const std::string& net) const { return net == tp.kinds.power || net == tp.kinds.ground; }

  private:
    int point(Layer layer, nm x, nm y) const;
    int add_node(GridNode node);
    void add_edge(EdgeKind kind, int a, int b, Layer layer, nm length, bool upright = false);
    void build_lines();
    void build_points();
    void build_wires();
    void build_sinks();
    std::vector<Piece> draw_edge(int edge) const;
    bool serves(int edge, const std::string& net) const;

    std::map<std::tuple<int, nm, nm>, int> at_;
    int point_count_ = 0;
    mutable std::map<std::string, std::vector<char>> masks_;
    std::vector<std::vector<Piece>> pieces_;
};

}  // namespace vialatch
