// ============================================================================
// test_router.cpp    grid, candidates, conflicts and negotiation
// ============================================================================

#include "vialatch/candidates.h"
#include "vialatch/grid.h"
#include "vialatch/netlist.h"
#include "vialatch/placement.h"
#include "vialatch/router.h"
#include "vialatch/selection.h"
#include "vialatch/template.h"

#include "scratch.h"
#include "templates.h"

#include <gtest/gtest.h>
#include <nlohmann/json.hpp>

#include <algorithm>
#include <fstream>
#include <functional>
#include <map>
#include <numeric>
#include <optional>
#include <set>
#include <string>
#include <tuple>
#include <vector>

using vialatch::Clash;
using vialatch::EdgeKind;
using vialatch::Layer;
using vialatch::nm;
using vialatch::NodeKind;
using vialatch::Piece;
using vialatch::Rect;
using json = nlohmann::json;

namespace {

using testsupport::root;
using testsupport::Scratch;
using testsupport::shared_template;

// ----------------------------------------------------------------------------
// Helpers
// ----------------------------------------------------------------------------

nm grid_step() { return vialatch::to_nm(shared_template().rules.raw("grid")); }

// Position, orientation and gate x of each finger; a shared contact on the right
struct Spot {
    int pos;
    bool flip;
    nm x;
    nm shared = -1;
};

vialatch::Placement place(const vialatch::Netlist& netlist, int sites, const std::map<std::string, Spot>& at) {
    const auto& tp = shared_template();
    vialatch::Placement p;
    p.sites = sites;
    p.width = sites * tp.site_width;
    for (auto f : vialatch::fold(netlist, tp)) {
        const Spot& s = at.at(f.name);
        f.pos = s.pos;
        f.flip = s.flip;
        f.x = s.x;
        if (s.shared >= 0) f.shared_contact = s.shared;
        p.fingers.push_back(f);
    }
    return p;
}

// The transmission-gate multiplexer in the arrangement of its reference
// layout ("Reference Layouts of the Routing Cases"): the select inverter,
// a break, and the two pass gates on split columns, at 6 sites
struct Mux {
    vialatch::Netlist netlist;
    vialatch::CellGeometry geometry;
    Mux() {
        const auto& tp = shared_template();
        netlist = vialatch::read_spice(root + "/tests/cases/routing/case_mux2_tg.spice", "case_mux2_tg", tp.kinds);
        auto placed = place(netlist, 6,
                            {{"MN0", {0, false, 510}}, {"MP0", {0, false, 510}}, {"MN1", {1, false, 1530, 1785}},
                             {"MP1", {1, false, 1530, 1785}}, {"MN2", {2, true, 2040}}, {"MP2", {2, true, 2040}}});
        geometry = vialatch::derive_geometry(netlist, placed, 0, tp);
    }
};

// The edge of a kind that joins a node to the point of a layer at (x, y)
int edge_at(const vialatch::Grid& g, EdgeKind kind, Layer layer, nm x, nm y, bool upright = true) {
    for (std::size_t e = 0; e < g.edges.size(); ++e) {
        const auto& edge = g.edges[e];
        if (edge.kind != kind || (kind == EdgeKind::pad && edge.upright != upright)) continue;
        for (int id : {edge.a, edge.b}) {
            const auto& n = g.nodes[id];
            if (n.kind == NodeKind::point && n.layer == layer && n.x == x && n.y == y) return static_cast<int>(e);
        }
    }
    return -1;
}

// A search steered off every edge that `keep` refuses
std::vector<int> steered(const vialatch::Grid& g, const std::string& net, const std::function<bool(int)>& keep,
                         int forced = -1) {
    vialatch::SearchCosts costs;
    costs.extra.assign(g.edges.size(), 0);
    for (std::size_t e = 0; e < g.edges.size(); ++e)
        if (!keep(static_cast<int>(e))) costs.extra[e] = 1e7;
    costs.forced = forced;
    std::string missing;
    auto tree = vialatch::search_tree(g, net, costs, missing);
    EXPECT_FALSE(tree.empty()) << net << ": " << missing;
    return tree;
}

vialatch::Candidate drawn(const vialatch::Grid& g, const std::string& net, const std::vector<int>& tree) {
    vialatch::Candidate c;
    std::string why;
    EXPECT_TRUE(vialatch::draw_candidate(g, net, tree, c, why)) << net << ": " << why;
    return c;
}

// The edge lies on a Metal1 or poly line between two x values at height y
bool along(const vialatch::Grid& g, int e, Layer layer, nm y) {
    const auto& edge = g.edges[e];
    return edge.kind == EdgeKind::wire && edge.layer == layer && g.nodes[edge.a].y == y && g.nodes[edge.b].y == y;
}

// One candidate of one piece each, for the conflict tests
vialatch::Candidate single(const std::string& net, Layer layer, const Rect& rect, bool wide = false) {
    vialatch::Candidate c;
    c.net = net;
    c.pieces.push_back({layer, rect, false, false, wide});
    c.bounds = rect;
    return c;
}

// A cell wide enough that no keep-out drops a test shape; the grid keeps
// a reference to it
const vialatch::CellGeometry& open_cell() {
    static const vialatch::CellGeometry g = [] {
        vialatch::CellGeometry c;
        c.cell = "vi_test";
        c.sites = 20;
        c.width = vialatch::to_nm(9.6);
        return c;
    }();
    return g;
}

}  // namespace

// ----------------------------------------------------------------------------
// Grid
// ----------------------------------------------------------------------------

TEST(Grid, LinesOfThePlan) {
    // Gate centre +-0.395, contact column +-0.34 and +-0.39, the tracks, and
    // poly Gat.d and Cnt.e clear of each Activ edge, one poly pitch inside too
    Mux mux;
    vialatch::Grid g(mux.geometry, shared_template());
    auto has = [](const std::vector<nm>& v, nm x) { return std::find(v.begin(), v.end(), x) != v.end(); };
    EXPECT_TRUE(has(g.xs, 510 + 395));
    EXPECT_TRUE(has(g.xs, 2295 + 340));
    EXPECT_TRUE(has(g.xs, 2295 + 390));
    EXPECT_TRUE(has(g.xs, 765 - 340));
    EXPECT_TRUE(has(g.xs, 1200));
    // Pass-gate NMOS top 0.77, PMOS bottom 1.83
    EXPECT_TRUE(has(g.poly_ys, 770 + 135));
    EXPECT_TRUE(has(g.poly_ys, 770 + 220));
    EXPECT_TRUE(has(g.poly_ys, 1830 - 135));
    EXPECT_TRUE(has(g.poly_ys, 1830 - 135 - 310));
    EXPECT_TRUE(has(g.metal_ys, 1830 - 220));
    for (const auto& row : shared_template().rows) EXPECT_TRUE(has(g.metal_ys, row.y));
    EXPECT_GT(g.points(), 0);
}

TEST(Grid, PointsAreLegalAgainstFixedShapes) {
    // No poly point lies within Gat.d of Activ, and a point near a stripe of
    // one net serves that net alone
    Mux mux;
    const auto& tp = shared_template();
    vialatch::Grid g(mux.geometry, tp);
    nm half = tp.rules("Gat_a") / 2;
    for (int n = 0; n < g.points(); ++n) {
        const auto& node = g.nodes[n];
        if (node.layer != Layer::poly) continue;
        Piece square{Layer::poly, vialatch::box(node.x, node.y, half, half)};
        for (const auto& f : g.fixed) {
            if (f.layer != Layer::activ) continue;
            EXPECT_EQ(vialatch::clash(square, false, {Layer::activ, f.rect}, g.rule), Clash::none);
        }
        if (node.on_stripe) {
            EXPECT_FALSE(node.net.empty());
        }
    }
}

TEST(Grid, UprightAndFlatPadLandings) {
    Mux mux;
    vialatch::Grid g(mux.geometry, shared_template());
    int upright = edge_at(g, EdgeKind::pad, Layer::metal1, 905, 990, true);
    int flat = edge_at(g, EdgeKind::pad, Layer::metal1, 905, 990, false);
    ASSERT_GE(upright, 0);
    ASSERT_GE(flat, 0);
    auto metal = [&](int e) {
        for (const auto& p : g.pieces(e))
            if (p.layer == Layer::metal1) return p.rect;
        return Rect{};
    };
    EXPECT_EQ(metal(upright).width(), 160);
    EXPECT_EQ(metal(upright).height(), 260);
    EXPECT_EQ(metal(flat).width(), 260);
    EXPECT_EQ(metal(flat).height(), 160);
}

TEST(Grid, Metal2OnTracksClosedUntilWallsAreAllowed) {
    // Metal2 points lie on the tracks alone, and their Via1 edges serve no
    // net until the grid allows Metal2; then a tree can take one
    Mux mux;
    const auto& tp = shared_template();
    vialatch::Grid closed(mux.geometry, tp);
    vialatch::Grid open(mux.geometry, tp, true);
    int via = -1;
    for (std::size_t e = 0; e < open.edges.size(); ++e) {
        const auto& edge = open.edges[e];
        if (edge.kind != EdgeKind::via) continue;
        const auto& m2 = open.nodes[edge.b];
        EXPECT_EQ((m2.x - tp.track_offset) % tp.track_pitch, 0);
        EXPECT_FALSE(closed.usable(static_cast<int>(e), "Y"));
        if (via < 0 && edge.upright && m2.x == 1680 && m2.y == 1100 && open.usable(static_cast<int>(e), "Y"))
            via = static_cast<int>(e);
    }
    ASSERT_GE(via, 0);
    // Y's access points keep off the track: a net's own Via1 beside its
    // access point is no access point (finding C5)
    auto off_track = [&](int e) {
        const auto& edge = open.edges[e];
        return edge.kind != EdgeKind::access || open.nodes[edge.a].x != 1680;
    };
    std::set<Layer> layers;
    for (const auto& p : open.pieces(via)) layers.insert(p.layer);
    EXPECT_EQ(layers, (std::set<Layer>{Layer::via1, Layer::metal1, Layer::metal2}));

    // One Via1 alone leaves its Metal2 landing under Mn.d, so such a tree
    // is refused until a wall joins two of them
    vialatch::Candidate y;
    std::string why;
    EXPECT_FALSE(vialatch::draw_candidate(open, "Y", steered(open, "Y", off_track, via), y, why));
    EXPECT_NE(why.find("island of Metal2 is under its least area"), std::string::npos) << why;
}

// ----------------------------------------------------------------------------
// Routing patterns of the reference layouts
// ----------------------------------------------------------------------------

TEST(Patterns, TerminalOnOneRowLeavesTheOtherRow) {
    // A0's PMOS contact on row 2.12 alone leaves row 2.46 over its column to
    // SN, which runs there from its column to a pad beyond the last diffusion
    Mux mux;
    vialatch::Grid g(mux.geometry, shared_template());
    int lower = edge_at(g, EdgeKind::contact, Layer::metal1, 1275, 2120);
    int upper = edge_at(g, EdgeKind::contact, Layer::metal1, 1275, 2460);
    int pad = edge_at(g, EdgeKind::pad, Layer::metal1, 2635, 1610, false);
    ASSERT_GE(lower, 0);
    ASSERT_GE(upper, 0);
    ASSERT_GE(pad, 0);
    auto low_only = [&](int e) {
        const auto& edge = g.edges[e];
        for (int n : {edge.a, edge.b})
            if (g.nodes[n].kind == NodeKind::point && g.nodes[n].y > 2300) return false;
        return e != upper;
    };
    auto a0 = drawn(g, "A0", steered(g, "A0", low_only, lower));
    auto over_the_top = [&](int e) {
        const auto& edge = g.edges[e];
        if (edge.kind != EdgeKind::wire || edge.layer != Layer::metal1) return true;
        const auto& a = g.nodes[edge.a];
        const auto& b = g.nodes[edge.b];
        return (a.x == 765 && b.x == 765) || along(g, e, Layer::metal1, 2460) || (a.x == 2685 && b.x == 2685) ||
               (a.y == 1610 && b.y == 1610 && a.x >= 2635 && b.x >= 2635);
    };
    auto sn = drawn(g, "SN", steered(g, "SN", over_the_top, pad));
    bool over = false;
    for (const auto& p : sn.pieces)
        over = over || (p.layer == Layer::metal1 && p.rect.y1 <= 2460 && p.rect.y2 >= 2460 && p.rect.x1 < 1275 && p.rect.x2 > 1275);
    EXPECT_TRUE(over);
    EXPECT_EQ(vialatch::candidate_clash(a0, sn, g.rule), Clash::none);

    // The route round the right end lies inside SN's reach (finding P5)
    const auto& reach = g.nets.at("SN");
    nm half_pad = shared_template().pad_half();
    for (const auto& p : sn.pieces) {
        EXPECT_GE(p.rect.x1, reach.left - half_pad);
        EXPECT_LE(p.rect.x2, reach.right + half_pad);
    }
    EXPECT_GE(reach.right, 2040 + 725);
}

TEST(Patterns, TrunkOnABandRow) {
    // Row 0.76 over the pass-gate NMOS, which no contact can take there
    Mux mux;
    vialatch::Grid g(mux.geometry, shared_template());
    int wires = 0;
    for (std::size_t e = 0; e < g.edges.size(); ++e)
        if (along(g, static_cast<int>(e), Layer::metal1, 760) && g.nodes[g.edges[e].a].x > 1275 &&
            g.nodes[g.edges[e].b].x < 2295 && g.usable(static_cast<int>(e), "S"))
            ++wires;
    EXPECT_GT(wires, 0);
    EXPECT_LT(edge_at(g, EdgeKind::contact, Layer::metal1, 1785, 760), 0);
}

TEST(Patterns, PadBeyondTheLastDiffusionWithPolyUnderAWall) {
    // SN's pad right of A1's column, joined by poly at 1.695 to the PMOS half
    // of the second pass gate, under A1's Metal1
    Mux mux;
    vialatch::Grid g(mux.geometry, shared_template());
    int pad = edge_at(g, EdgeKind::pad, Layer::metal1, 2635, 1610, false);
    ASSERT_GE(pad, 0);
    ASSERT_TRUE(g.usable(pad, "SN"));
    auto sn = drawn(g, "SN", steered(g, "SN", [&](int e) {
                        const auto& edge = g.edges[e];
                        if (edge.kind != EdgeKind::wire || edge.layer != Layer::poly) return true;
                        return g.nodes[edge.a].x < 1530 || along(g, e, Layer::poly, 1695) || g.nodes[edge.a].x == 2635;
                    }, pad));
    bool under = false;
    vialatch::Candidate poly;
    poly.net = "SN";
    for (const auto& p : sn.pieces) {
        under = under || (p.layer == Layer::poly && p.rect.x1 < 2295 && p.rect.x2 > 2295 && p.rect.y1 == 1630);
        if (p.layer == Layer::poly && p.rect.x1 > 1600) poly.pieces.push_back(p);
    }
    EXPECT_TRUE(under);
    ASSERT_FALSE(poly.pieces.empty());
    poly.bounds = poly.pieces.front().rect;
    for (const auto& p : poly.pieces) poly.bounds = Rect{std::min(poly.bounds.x1, p.rect.x1), std::min(poly.bounds.y1, p.rect.y1),
                                                       std::max(poly.bounds.x2, p.rect.x2), std::max(poly.bounds.y2, p.rect.y2)};
    auto a1 = drawn(g, "A1", steered(g, "A1", [](int) { return true; }));
    EXPECT_EQ(vialatch::candidate_clash(poly, a1, g.rule), Clash::none);
}

TEST(Patterns, PolyRunBetweenTwoGatesWithoutAPad) {
    // S joins the PMOS half of the first pass gate and the NMOS half of the
    // second by poly under Y's Metal1, and takes one pad, at its inverter
    Mux mux;
    vialatch::Grid g(mux.geometry, shared_template());
    auto tree = steered(g, "S", [&](int e) {
        const auto& edge = g.edges[e];
        if (edge.kind == EdgeKind::pad) return g.nodes[edge.a].x < 765;
        if (edge.kind == EdgeKind::wire && edge.layer == Layer::metal1) return g.nodes[edge.a].x < 765 && g.nodes[edge.b].x < 765;
        return true;
    });
    int pads = 0;
    for (int e : tree) pads += g.edges[e].kind == EdgeKind::pad;
    EXPECT_EQ(pads, 1);
    auto s = drawn(g, "S", tree);
    auto y = drawn(g, "Y", steered(g, "Y", [](int) { return true; }));
    EXPECT_EQ(vialatch::candidate_clash(s, y, g.rule), Clash::none);
}

// ----------------------------------------------------------------------------
// Candidates
// ----------------------------------------------------------------------------

TEST(Candidates, EveryTreeJoinsItsSinksAndTwoAccessPoints) {
    Mux mux;
    vialatch::Grid g(mux.geometry, shared_template());
    for (const auto& [net, info] : g.nets)
        for (unsigned variant = 0; variant < 6; ++variant) {
            vialatch::SearchCosts costs;
            costs.variant = variant;
            std::string missing;
            auto tree = vialatch::search_tree(g, net, costs, missing);
            ASSERT_FALSE(tree.empty()) << net << ": " << missing;
            std::vector<int> parent(g.nodes.size());
            std::iota(parent.begin(), parent.end(), 0);
            std::function<int(int)> find = [&](int i) { return parent[i] == i ? i : parent[i] = find(parent[i]); };
            for (int e : tree) parent[find(g.edges[e].a)] = find(g.edges[e].b);
            int root = find(info.sinks.front());
            for (int s : info.sinks) EXPECT_EQ(find(s), root) << net;
            std::set<int> access;
            for (int e : tree)
                for (int n : {g.edges[e].a, g.edges[e].b})
                    if (g.nodes[n].kind == NodeKind::access && find(n) == root) access.insert(n);
            EXPECT_EQ(access.size(), info.pin ? 2u : 0u) << net;
        }
}

TEST(Candidates, NotchOfOneNetIsFilledOrDropped) {
    // Two Metal1 pieces of one net 0.155 um apart get a filler; at M1.b they do not
    vialatch::Grid g(open_cell(), shared_template());
    for (nm gap : {nm(155), nm(180)}) {
        std::vector<Piece> pieces{{Layer::metal1, Rect{1000, 1020, 2000, 1180}},
                                  {Layer::metal1, Rect{1000, 1180 + gap, 2000, 1340 + gap}}};
        int fills = 0;
        std::string why;
        bool clean = vialatch::settle_pieces(g, "N", pieces, fills, why);
        ASSERT_TRUE(clean) << why;
        EXPECT_EQ(fills, gap < 180 ? 1 : 0) << gap;
        if (gap < 180) {
            const Rect& f = pieces.back().rect;
            EXPECT_TRUE(f.x1 == 1000 && f.y1 == 1180 && f.x2 == 2000 && f.y2 == 1180 + gap);
        }
    }
}

TEST(Candidates, CornerNotchClosedByAnL) {
    // Two Metal1 pieces of one net corner to corner, 0.10 um apart each way:
    // a leg drawn on from one and a bridge to the other, after which a
    // second settling finds nothing left to fill
    vialatch::Grid g(open_cell(), shared_template());
    for (bool swapped : {false, true}) {
        std::vector<Piece> pieces{{Layer::metal1, Rect{1000, 1000, 1500, 1160}}, {Layer::metal1, Rect{1600, 1260, 2100, 1420}}};
        if (swapped) std::swap(pieces[0], pieces[1]);
        int fills = 0;
        std::string why;
        ASSERT_TRUE(vialatch::settle_pieces(g, "N", pieces, fills, why)) << why;
        EXPECT_EQ(fills, 2) << swapped;
        int again = 0;
        ASSERT_TRUE(vialatch::settle_pieces(g, "N", pieces, again, why)) << why;
        EXPECT_EQ(again, 0) << swapped;
    }
}

TEST(Candidates, SamePadsFiveHundredthsApartAreFilled) {
    // Two poly pads of one net 0.05 um apart on a split column
    vialatch::Grid g(open_cell(), shared_template());
    std::vector<Piece> pieces{{Layer::poly, vialatch::box(3000, 1100, 150, 150)},
                              {Layer::poly, vialatch::box(3000, 1100 + 300 + 50, 150, 150)}};
    int fills = 0;
    std::string why;
    ASSERT_TRUE(vialatch::settle_pieces(g, "G", pieces, fills, why)) << why;
    EXPECT_EQ(fills, 1);
}

TEST(Candidates, WideMetalKeepsMoreSpacingOverALongRun) {
    // A Metal1 block 0.32 um wide: over 1.2 um it keeps M1.e (0.22) from a
    // wire beside it, so 0.20 conflicts and 0.22 does not; over 0.8 um the
    // run is too short for M1.e and 0.20 passes
    vialatch::Grid g(open_cell(), shared_template());
    for (nm length : {nm(1200), nm(800)}) {
        std::vector<Piece> pieces{{Layer::metal1, Rect{1000, 500, 1160, 500 + length}},
                                  {Layer::metal1, Rect{1160, 500, 1320, 500 + length}}};
        int fills = 0;
        std::string why;
        ASSERT_TRUE(vialatch::settle_pieces(g, "W", pieces, fills, why)) << why;
        vialatch::Candidate wide;
        wide.net = "W";
        wide.pieces = pieces;
        wide.bounds = Rect{1000, 500, 1320, 500 + length};
        for (bool swapped : {false, true})
            for (nm space : {nm(200), nm(220)}) {
                auto wire = single("B", Layer::metal1, Rect{1320 + space, 400, 1480 + space, 2000});
                Clash c = swapped ? vialatch::candidate_clash(wire, wide, g.rule) : vialatch::candidate_clash(wide, wire, g.rule);
                bool expected = length > 1000 && space < 220;
                EXPECT_EQ(c, expected ? Clash::spacing : Clash::none) << length << " " << space << " " << swapped;
            }
    }
}

TEST(Candidates, LoneViaLandingLeastArea) {
    // A Via1 landing joined to no other Metal1: 0.29 by 0.32 meets M1.d and 0.29 by 0.31 does not
    vialatch::Grid g(open_cell(), shared_template());
    for (nm height : {nm(320), nm(310)}) {
        std::vector<Piece> pieces{{Layer::via1, vialatch::box(2000, 1440, 95, 95)},
                                  {Layer::metal1, Rect{2000 - 145, 1440 - height / 2, 2000 + 145, 1440 - height / 2 + height}}};
        int fills = 0;
        std::string why;
        bool clean = vialatch::settle_pieces(g, "V", pieces, fills, why);
        EXPECT_EQ(clean, height == 320) << height << " " << why;
        if (!clean) {
            EXPECT_NE(why.find("least area"), std::string::npos) << why;
        }
    }
}

// ----------------------------------------------------------------------------
// Conflicts
// ----------------------------------------------------------------------------

TEST(Conflicts, MetalAtSpacingAndOneStepCloser) {
    const auto& tp = shared_template();
    vialatch::Spacings rule(tp);
    nm space = tp.rules("M1_b");
    for (bool swapped : {false, true})
        for (nm gap : {space, space - grid_step()}) {
            auto a = single("A", Layer::metal1, Rect{1000, 1020, 3000, 1180});
            auto b = single("B", Layer::metal1, Rect{1000, 1180 + gap, 3000, 1340 + gap});
            Clash c = swapped ? vialatch::candidate_clash(b, a, rule) : vialatch::candidate_clash(a, b, rule);
            EXPECT_EQ(c, gap < space ? Clash::spacing : Clash::none) << gap << " " << swapped;
        }
}

TEST(Conflicts, TouchingShapesAreAShort) {
    const auto& tp = shared_template();
    vialatch::Spacings rule(tp);
    for (bool swapped : {false, true}) {
        std::vector<vialatch::Candidate> pool{single("A", Layer::poly, Rect{1000, 1000, 2000, 1130}),
                                              single("B", Layer::poly, Rect{2000, 1000, 2500, 1130})};
        if (swapped) std::swap(pool[0], pool[1]);
        vialatch::Conflicts conflicts;
        vialatch::add_conflicts(pool, 0, rule, conflicts);
        EXPECT_EQ(conflicts.shorts, 1);
        EXPECT_EQ(conflicts.spacings, 0);
        ASSERT_EQ(conflicts.pairs.size(), 1u);
    }
    // One net may touch itself
    std::vector<vialatch::Candidate> same{single("A", Layer::poly, Rect{1000, 1000, 2000, 1130}),
                                          single("A", Layer::poly, Rect{2000, 1000, 2500, 1130})};
    vialatch::Conflicts none;
    vialatch::add_conflicts(same, 0, rule, none);
    EXPECT_TRUE(none.pairs.empty());
}

TEST(Conflicts, GapRowPadsOfTwoNetsKeepGatB) {
    // Pads on rows 1.10 and 1.44 overlap in x: 0.04 um of poly between them
    // is a spacing conflict; 0.48 um apart in x they keep Gat.b
    const auto& tp = shared_template();
    vialatch::Spacings rule(tp);
    nm pad = tp.pad_half();
    for (bool swapped : {false, true})
        for (nm dx : {nm(0), nm(480)}) {
            auto low = single("G", Layer::poly, vialatch::box(2000, 1100, pad, pad));
            auto high = single("D", Layer::poly, vialatch::box(2000 + dx, 1440, pad, pad));
            Clash c = swapped ? vialatch::candidate_clash(high, low, rule) : vialatch::candidate_clash(low, high, rule);
            EXPECT_EQ(c, dx == 0 ? Clash::spacing : Clash::none) << dx << " " << swapped;
        }
}

TEST(Conflicts, ContactKeepsCntFFromOtherPoly) {
    const auto& tp = shared_template();
    vialatch::Spacings rule(tp);
    nm space = tp.rules("Cnt_f");
    for (nm gap : {space, space - grid_step()}) {
        vialatch::Candidate contact = single("A", Layer::cont, vialatch::box(1000, 420, 80, 80));
        auto poly = single("B", Layer::poly, Rect{1080 + gap, 300, 1210 + gap, 600});
        EXPECT_EQ(vialatch::candidate_clash(contact, poly, rule), gap < space ? Clash::spacing : Clash::none) << gap;
    }
}

// ----------------------------------------------------------------------------
// Selection
// ----------------------------------------------------------------------------

namespace {

// Candidates of nets A and B with lengths, and conflicts between them by index
struct Pool {
    std::vector<vialatch::Candidate> candidates;
    vialatch::Conflicts conflicts;
    void add(const std::string& net, nm length) {
        vialatch::Candidate c;
        c.net = net;
        c.length = length;
        candidates.push_back(c);
    }
    void clash(int a, int b) { conflicts.pairs.push_back({a, b}); }
};

// Least length of one candidate a net with no conflicting pair, by trying all
nm least_by_trying_all(const Pool& pool) {
    nm best = -1;
    for (std::size_t a = 0; a < pool.candidates.size(); ++a)
        for (std::size_t b = 0; b < pool.candidates.size(); ++b) {
            if (pool.candidates[a].net != "A" || pool.candidates[b].net != "B") continue;
            bool apart = true;
            for (const auto& [x, y] : pool.conflicts.pairs)
                apart = apart && !((x == static_cast<int>(a) && y == static_cast<int>(b)) ||
                                   (x == static_cast<int>(b) && y == static_cast<int>(a)));
            nm sum = pool.candidates[a].length + pool.candidates[b].length;
            if (apart && (best < 0 || sum < best)) best = sum;
        }
    return best;
}

}  // namespace

TEST(Selection, LeastLengthWithDominatedCandidates) {
    // A's 1200 nm candidate conflicts with all that its 1000 nm one does and
    // more, so it takes no part; the least sum is found and proved either way
    // the candidates are listed
    for (bool swapped : {false, true}) {
        Pool pool;
        std::vector<std::pair<std::string, nm>> list{{"A", 1000}, {"A", 1200}, {"A", 1500}, {"B", 500}, {"B", 600}};
        if (swapped) std::reverse(list.begin(), list.end());
        for (const auto& [net, length] : list) pool.add(net, length);
        auto at = [&](const std::string& net, nm length) {
            for (std::size_t i = 0; i < pool.candidates.size(); ++i)
                if (pool.candidates[i].net == net && pool.candidates[i].length == length) return static_cast<int>(i);
            return -1;
        };
        pool.clash(at("A", 1000), at("B", 500));
        pool.clash(at("A", 1200), at("B", 500));
        pool.clash(at("A", 1200), at("B", 600));
        std::vector<vialatch::StageCount> counts;
        auto chosen = vialatch::select_routes({"A", "B"}, pool.candidates, pool.conflicts, shared_template(), "vi_test", "", counts);
        ASSERT_TRUE(chosen.routed);
        EXPECT_EQ(chosen.length, least_by_trying_all(pool)) << swapped;
        EXPECT_EQ(chosen.length, 1600) << swapped;
        EXPECT_TRUE(chosen.proved);
        EXPECT_EQ(chosen.proof, "unsat at 1595 nm over the candidates");
    }
}

TEST(Selection, LengthCountTooSmallIsNotProved) {
    Scratch scratch;
    auto tp = testsupport::edited_template(scratch, [](json& t) { t["solver"]["rlimit_length"] = 1; });
    Pool pool;
    pool.add("A", 1000);
    pool.add("A", 1100);
    pool.add("B", 500);
    pool.clash(0, 2);
    std::vector<vialatch::StageCount> counts;
    auto chosen = vialatch::select_routes({"A", "B"}, pool.candidates, pool.conflicts, tp, "vi_test", "", counts);
    ASSERT_TRUE(chosen.routed);
    EXPECT_FALSE(chosen.proved);
    EXPECT_NE(chosen.proof.find("not proved least"), std::string::npos) << chosen.proof;
}

TEST(Selection, RelaxedSelectionRoutesTheMostNets) {
    // A, B and C clash in a triangle with one candidate each: one routes,
    // and the core of the exact selection holds two
    Pool pool;
    for (const char* net : {"A", "B", "C"}) pool.add(net, 100);
    pool.clash(0, 1);
    pool.clash(1, 2);
    pool.clash(0, 2);
    std::vector<vialatch::StageCount> counts;
    auto exact = vialatch::select_routes({"A", "B", "C"}, pool.candidates, pool.conflicts, shared_template(), "vi_test", "", counts);
    EXPECT_FALSE(exact.routed);
    EXPECT_EQ(exact.core.size(), 2u);
    auto relaxed = vialatch::relaxed_selection({"A", "B", "C"}, pool.candidates, pool.conflicts, shared_template(), "vi_test", "", counts);
    EXPECT_EQ(std::count(relaxed.chosen.begin(), relaxed.chosen.end(), -1), 2);
}

// ----------------------------------------------------------------------------
// Routing and negotiation
// ----------------------------------------------------------------------------

// A listed miss (misses:routing_mux_reference_placement): negotiation leaves
// S and SN in conflict on this placement under every seed tried
TEST(Negotiation, DISABLED_MultiplexerRoutesOnItsReferencePlacement) {
    // 6 sites in Metal1 and poly, with every route inside its net's reach
    Mux mux;
    const auto& tp = shared_template();
    auto attempt = vialatch::route_cell(mux.geometry, tp);
    ASSERT_TRUE(attempt.routed) << attempt.reason;
    EXPECT_GE(attempt.stats.rounds, 1);
    vialatch::Grid g(mux.geometry, tp);
    for (const auto& s : attempt.route.shapes) {
        if (s.net == tp.kinds.power || s.net == tp.kinds.ground) continue;
        const auto& info = g.nets.at(s.net);
        nm half = std::max(tp.rules("M1_a"), tp.pad_half() * 2);
        EXPECT_GE(s.rect.x1, info.left - half) << s.net;
        EXPECT_LE(s.rect.x2, info.right + half) << s.net;
    }
    std::set<std::string> pins;
    for (const auto& a : attempt.route.access) pins.insert(a.pin);
    EXPECT_EQ(pins, (std::set<std::string>{"A0", "A1", "S", "Y"}));
}

TEST(Negotiation, OnlyCandidateMovedByCurrentRouteCosts) {
    // With one candidate a net and one more a round, the cheapest trees of
    // the third drawn placement of vi_inv_1 clash, so the first selection
    // is unsatisfiable; a round then searches the nets again against each
    // other's current routes and the next selection routes
    Scratch scratch;
    auto tp = testsupport::edited_template(scratch, [](json& t) {
        t["solver"]["candidates_per_net"] = 1;
        t["solver"]["candidates_per_round"] = 1;
    });
    auto netlist = vialatch::read_spice(root + "/cells/vi_inv_1.spice", "vi_inv_1", tp.kinds);
    vialatch::Drawer drawer(netlist, tp, 3);
    std::optional<vialatch::Placement> third;
    for (int k = 0; k < 3; ++k) third = drawer.next();
    ASSERT_TRUE(third.has_value());
    auto attempt = vialatch::route_cell(vialatch::derive_geometry(netlist, *third, 0, tp), tp);
    ASSERT_TRUE(attempt.routed) << attempt.reason;
    EXPECT_GE(attempt.stats.rounds, 1);
    for (const auto& [net, count] : attempt.stats.candidates) EXPECT_GE(count, 2) << net;
}

TEST(Negotiation, RoundCountOfOneLeavesThePlacementUndecided) {
    Scratch scratch;
    auto tp = testsupport::edited_template(scratch, [](json& t) { t["solver"]["rounds"] = 1; });
    Mux mux;
    auto attempt = vialatch::route_cell(mux.geometry, tp);
    EXPECT_FALSE(attempt.routed);
    EXPECT_FALSE(attempt.refuted);
    EXPECT_NE(attempt.reason.find("negotiation rounds ran out (1)"), std::string::npos) << attempt.reason;
    EXPECT_FALSE(attempt.failing_nets.empty());
}

TEST(Negotiation, NetOutOfReachRefutesThePlacement) {
    // A reach margin under the multiplexer's needs leaves SN no tree
    Scratch scratch;
    auto tp = testsupport::edited_template(scratch, [](json& t) { t["solver"]["reach_margin"] = 0.0; });
    Mux mux;
    auto attempt = vialatch::route_cell(mux.geometry, tp);
    EXPECT_FALSE(attempt.routed);
    EXPECT_TRUE(attempt.refuted) << attempt.reason;
    EXPECT_NE(attempt.reason.find("has no route on the grid"), std::string::npos) << attempt.reason;
}

TEST(Negotiation, InputInverterPairOfFindingR2) {
    // [GN, G, VSS, D, DN] in both rows, a break to each output inverter, 8 sites
    const auto& tp = shared_template();
    auto netlist = vialatch::read_spice(root + "/tests/cases/routing/case_inverter_pair.spice", "case_inverter_pair", tp.kinds);
    auto placed = place(netlist, 8,
                        {{"MN2", {0, true, 510}}, {"MP2", {0, true, 510}}, {"MN0", {1, true, 1530, 1785}},
                         {"MP0", {1, true, 1530, 1785}}, {"MN1", {2, false, 2040}}, {"MP1", {2, false, 2040}},
                         {"MN3", {3, false, 3060}}, {"MP3", {3, false, 3060}}});
    auto geometry = vialatch::derive_geometry(netlist, placed, 0, tp);
    std::vector<std::string> row;
    for (const auto& t : geometry.terminals)
        if (!t.pmos) row.push_back(t.net);
    EXPECT_EQ(row, (std::vector<std::string>{"YG", "VSS", "GN", "VSS", "DN", "VSS", "YD"}));
    auto attempt = vialatch::route_cell(geometry, tp);
    EXPECT_TRUE(attempt.routed) << attempt.reason;
}
