// ============================================================================
// test_routing.cpp    route-part conflicts, gate pads and pin access
// ============================================================================

#include "vialatch/common.h"
#include "vialatch/netlist.h"
#include "vialatch/placement.h"
#include "vialatch/route_parts.h"
#include "vialatch/router.h"
#include "vialatch/template.h"

#include "scratch.h"
#include "spacing.h"

#include <gtest/gtest.h>

#include <algorithm>
#include <set>
#include <string>
#include <utility>
#include <vector>

using vialatch::ItemKind;
using vialatch::Layer;
using vialatch::nm;
using vialatch::Rect;

namespace {

using testsupport::root;

// ----------------------------------------------------------------------------
// Helpers
// ----------------------------------------------------------------------------

const vialatch::Template& shared_template() {
    static const vialatch::Template cell_template = vialatch::read_template(root + "/tech/template.json");
    return cell_template;
}

nm grid() { return vialatch::to_nm(shared_template().rules.raw("grid")); }

// A cell wide enough that no keep-out drops a test shape
vialatch::CellGeometry wide_cell() {
    vialatch::CellGeometry geometry;
    geometry.cell = "vi_test";
    geometry.width = vialatch::to_nm(10.0);
    return geometry;
}

struct Shape {
    ItemKind kind;
    std::string net;
    std::vector<vialatch::Piece> pieces;
};

vialatch::Piece metal(const Rect& rect) { return {Layer::metal1, rect, false}; }

// Horizontal Metal1 between two column centres on one row
Rect along_row(nm left, nm right, nm y) {
    nm half = shared_template().rules("M1_a") / 2;
    return Rect{left - half, y - half, right + half, y + half};
}

// Gate pad as the option builder draws it: poly square, contact, upright landing
std::vector<vialatch::Piece> pad_pieces(nm x, nm y) {
    const auto& tp = shared_template();
    nm pad = (tp.rules("Cnt_a") + 2 * tp.rules("Cnt_d")) / 2;
    nm contact = tp.rules("Cnt_a") / 2;
    nm wire = tp.rules("M1_a") / 2;
    nm landing = contact + tp.rules("M1_c1");
    return {{Layer::poly, vialatch::box(x, y, pad, pad), false},
            {Layer::cont, vialatch::box(x, y, contact, contact), true},
            {Layer::metal1, vialatch::box(x, y, wire, landing), false}};
}

// One free option for each shape, each with its own variable
vialatch::RouteModel conflicts_of(const std::vector<Shape>& shapes) {
    vialatch::RouteModel model;
    for (const auto& shape : shapes) {
        vialatch::Item item;
        item.kind = shape.kind;
        item.net = shape.net;
        item.name = shape.net + " shape " + std::to_string(model.items.size());
        item.pieces = shape.pieces;
        item.var = model.logic.add(item.name);
        model.items.push_back(item);
    }
    vialatch::compute_conflicts(model, wide_cell(), shared_template());
    return model;
}

bool same(const Rect& a, const Rect& b) { return a.x1 == b.x1 && a.y1 == b.y1 && a.x2 == b.x2 && a.y2 == b.y2; }

using testsupport::has_clause;

// Gap rows of the template, bottom first
std::vector<std::size_t> gap_rows() {
    std::vector<std::size_t> rows;
    const auto& tp = shared_template();
    for (std::size_t r = 0; r < tp.rows.size(); ++r)
        if (tp.rows[r].band == vialatch::Band::gap) rows.push_back(r);
    return rows;
}

// Two through gate columns with their stripes drawn as derive_geometry draws them
vialatch::CellGeometry two_columns(nm left, nm pitch) {
    const auto& tp = shared_template();
    vialatch::CellGeometry geometry = wide_cell();
    nm half = tp.gate_length() / 2;
    nm endcap = tp.rules("Gat_c");
    for (const auto& [x, net] : {std::pair<nm, std::string>{left, "A"}, {left + pitch, "B"}}) {
        geometry.gate_columns[x].nmos = net;
        geometry.gate_columns[x].pmos = net;
        geometry.fixed.push_back(
            {Layer::poly, Rect{x - half, tp.nmos_bottom - endcap, x + half, tp.pmos_top + endcap}, net});
    }
    return geometry;
}

}  // namespace

// ----------------------------------------------------------------------------
// Touch and spacing tests
// ----------------------------------------------------------------------------

TEST(ConflictHelpers, TouchesAndTooClose) {
    nm space = shared_template().rules("M1_b");
    Rect first{0, 0, 100, 100};

    // Side by side
    EXPECT_FALSE(vialatch::too_close(first, Rect{100 + space, 0, 400, 100}, space));
    EXPECT_TRUE(vialatch::too_close(first, Rect{100 + space - 1, 0, 400, 100}, space));

    // Diagonal, dx 30 and dy 40
    EXPECT_FALSE(vialatch::too_close(first, Rect{130, 140, 200, 200}, 50));
    EXPECT_TRUE(vialatch::too_close(first, Rect{129, 140, 200, 200}, 50));

    // Corner and edge contact
    Rect corner{100, 100, 200, 200};
    Rect edge{100, 0, 200, 100};
    EXPECT_TRUE(vialatch::touches(first, corner));
    EXPECT_TRUE(vialatch::touches(corner, first));
    EXPECT_TRUE(vialatch::touches(first, edge));
    EXPECT_FALSE(vialatch::touches(first, Rect{101, 101, 200, 200}));
    EXPECT_FALSE(vialatch::too_close(first, corner, space));
    EXPECT_FALSE(vialatch::too_close(first, edge, space));
}

// ----------------------------------------------------------------------------
// Metal1 pairs
// ----------------------------------------------------------------------------

TEST(ConflictSpacing, MetalAtSpacingAndOneStepCloser) {
    const auto& tp = shared_template();
    nm space = tp.rules("M1_b");
    Rect left = along_row(1000, 1500, 1100);
    auto shifted = [&](nm gap) { return Rect{left.x2 + gap, left.y1, left.x2 + gap + 500, left.y2}; };

    testsupport::expect_spacing_limit(
        [&](bool swapped, nm gap) {
            std::vector<Shape> shapes{{ItemKind::segment, "A", {metal(left)}},
                                      {ItemKind::segment, "B", {metal(shifted(gap))}}};
            if (swapped) std::swap(shapes[0], shapes[1]);
            return conflicts_of(shapes);
        },
        space, grid(), "Metal1");
}

TEST(ConflictShort, TouchingShapesShortOnlyAcrossNets) {
    Rect left = along_row(1000, 1500, 1100);
    Rect touching{left.x2, left.y1, left.x2 + 500, left.y2};
    Rect apart{left.x2 + grid(), left.y1, left.x2 + grid() + 500, left.y2};

    // Different nets
    auto shorted = conflicts_of({{ItemKind::segment, "A", {metal(left)}}, {ItemKind::segment, "B", {metal(touching)}}});
    EXPECT_EQ(shorted.counts.short_clauses, 1);
    EXPECT_EQ(shorted.counts.spacing_clauses, 0);
    EXPECT_TRUE(has_clause(shorted, 0, 1));

    auto spaced = conflicts_of({{ItemKind::segment, "A", {metal(left)}}, {ItemKind::segment, "B", {metal(apart)}}});
    EXPECT_EQ(spaced.counts.short_clauses, 0);
    EXPECT_EQ(spaced.counts.spacing_clauses, 1);

    // One net
    auto joined = conflicts_of({{ItemKind::segment, "A", {metal(left)}}, {ItemKind::segment, "A", {metal(touching)}}});
    EXPECT_EQ(joined.counts.short_clauses, 0);
    EXPECT_EQ(joined.counts.spacing_clauses, 0);
    EXPECT_EQ(joined.counts.notch_clauses, 0);
    EXPECT_TRUE(joined.logic.clauses.empty());
}

TEST(ConflictCrossing, StubAcrossTrunkSegment) {
    const auto& tp = shared_template();
    nm x = 1500;
    nm half = tp.rules("M1_a") / 2;
    nm space = tp.rules("M1_b");
    Rect trunk = along_row(1000, 2000, tp.rows[2].y);
    Rect across{x - half, tp.rows[1].y - half, x + half, tp.rows[3].y + half};
    auto short_of = [&](nm top) { return Rect{x - half, tp.rows[0].y - half, x + half, top}; };

    auto crossing = conflicts_of({{ItemKind::stub, "A", {metal(across)}}, {ItemKind::segment, "B", {metal(trunk)}}});
    EXPECT_EQ(crossing.counts.short_clauses, 1);
    EXPECT_TRUE(has_clause(crossing, 0, 1));

    // Stub ending below the trunk
    auto clear = conflicts_of({{ItemKind::stub, "A", {metal(short_of(trunk.y1 - space))}},
                               {ItemKind::segment, "B", {metal(trunk)}}});
    EXPECT_EQ(clear.counts.short_clauses + clear.counts.spacing_clauses, 0);

    auto near = conflicts_of({{ItemKind::stub, "A", {metal(short_of(trunk.y1 - space + grid()))}},
                              {ItemKind::segment, "B", {metal(trunk)}}});
    EXPECT_EQ(near.counts.spacing_clauses, 1);
}

// ----------------------------------------------------------------------------
// Gate pads
// ----------------------------------------------------------------------------

TEST(RoutingPads, OffsetWithinGatBOfNeighbourStripeDropped) {
    const auto& tp = shared_template();
    nm pad = (tp.rules("Cnt_a") + 2 * tp.rules("Cnt_d")) / 2;
    nm stripe = tp.gate_length() / 2;
    nm space = tp.rules("Gat_b");
    nm step = 0, most = 0;
    for (nm dx : tp.pad_offsets)
        if (dx > 0) {
            step = step == 0 ? dx : std::min(step, dx);
            most = std::max(most, dx);
        }
    ASSERT_GT(most, step);

    // At this pitch the smallest offset towards the neighbour keeps Gat.b exactly
    nm left = 1000;
    nm limit = stripe + space + pad + step;
    for (nm pitch : {limit, limit - grid()}) {
        auto geometry = two_columns(left, pitch);
        auto model = vialatch::build_options(geometry, tp);
        vialatch::compute_conflicts(model, geometry, tp);

        std::set<std::pair<std::string, nm>> dropped, kept;
        for (const auto& item : model.items) {
            if (item.kind != ItemKind::pad) continue;
            const Rect& square = item.pieces.front().rect;
            bool is_left = item.net == "A";
            nm column = is_left ? left : left + pitch;
            nm towards = is_left ? (square.x1 + square.x2) / 2 - column : column - (square.x1 + square.x2) / 2;
            nm gap = is_left ? left + pitch - stripe - square.x2 : square.x1 - (left + stripe);
            EXPECT_EQ(item.dropped, gap < space) << item.name << ", pitch " << pitch;
            if (item.dropped) {
                std::string neighbour = is_left ? "B" : "A";
                EXPECT_NE(item.dropped_because.find("fixed shape of " + neighbour), std::string::npos)
                    << item.dropped_because;
            }
            (item.dropped ? dropped : kept).insert({item.net, towards});
        }

        EXPECT_TRUE(kept.count({"A", 0}) && kept.count({"B", 0}));
        EXPECT_TRUE(kept.count({"A", -most}) && kept.count({"B", -most}));
        EXPECT_TRUE(dropped.count({"A", most}) && dropped.count({"B", most}));
        EXPECT_EQ(dropped.count({"A", step}), pitch < limit ? 1u : 0u) << "pitch " << pitch;
        EXPECT_EQ(dropped.count({"B", step}), pitch < limit ? 1u : 0u) << "pitch " << pitch;
    }
}

TEST(RoutingPads, GapRowPadsOfDifferentNetsKeepGatB) {
    const auto& tp = shared_template();
    auto rows = gap_rows();
    ASSERT_GE(rows.size(), 2u);
    nm low = tp.rows[rows[0]].y, high = tp.rows[rows[1]].y;
    nm square = tp.rules("Cnt_a") + 2 * tp.rules("Cnt_d");
    nm space = tp.rules("Gat_b");
    nm x = 1000;

    // Poly squares are 0.04 apart in y, so any conflict is the diagonal poly spacing.
    // Metal1 also clashes at zero gap, but a pair of items gives one clause at most.
    for (nm gap : {nm(0), space - grid(), space}) {
        auto model = conflicts_of({{ItemKind::pad, "A", pad_pieces(x, low)},
                                   {ItemKind::pad, "B", pad_pieces(x + square + gap, high)}});
        int expected = gap < space ? 1 : 0;
        EXPECT_EQ(model.counts.spacing_clauses, expected) << "gap " << gap;
        EXPECT_EQ(model.counts.short_clauses, 0) << "gap " << gap;
        EXPECT_EQ(has_clause(model, 0, 1), expected == 1) << "gap " << gap;
    }
}

TEST(RoutingPads, UprightLandingBlocksNeighbourRows) {
    const auto& tp = shared_template();
    auto rows = gap_rows();
    ASSERT_FALSE(rows.empty());
    std::size_t pad_row = rows.front();
    ASSERT_TRUE(pad_row >= 1 && pad_row + 2 < tp.rows.size());
    nm x = 1500;

    auto blocked = [&](std::size_t row) {
        auto model = conflicts_of({{ItemKind::pad, "A", pad_pieces(x, tp.rows[pad_row].y)},
                                   {ItemKind::segment, "B", {metal(along_row(x - 500, x + 500, tp.rows[row].y))}}});
        return model.counts.spacing_clauses + model.counts.short_clauses;
    };
    EXPECT_EQ(blocked(pad_row + 1), 1);
    EXPECT_EQ(blocked(pad_row - 1), 1);
    EXPECT_EQ(blocked(pad_row + 2), 0);
}

// ----------------------------------------------------------------------------
// Pin access
// ----------------------------------------------------------------------------

TEST(RoutingAccess, OneColumnPinTwoPointsOnOneTrack) {
    const auto& tp = shared_template();
    auto netlist = vialatch::read_spice(root + "/cells/vi_inv_1.spice", "vi_inv_1", tp.kinds);
    auto solve = vialatch::solve_placement(netlist, tp, 3);
    ASSERT_FALSE(solve.candidates.empty());
    auto geometry = vialatch::derive_geometry(netlist, solve.candidates.front(), 0, tp);
    auto base = vialatch::build_options(geometry, tp);
    vialatch::compute_conflicts(base, geometry, tp);

    std::set<nm> tracks;
    for (const auto& item : base.items)
        if (item.gives_access && item.net == "A") tracks.insert(item.access_x);
    ASSERT_FALSE(tracks.empty());

    int joined_tracks = 0;
    for (nm track : tracks) {
        auto model = base;
        for (const auto& item : model.items)
            if (item.gives_access && item.net == "A" && item.access_x != track)
                model.logic.clauses.push_back({vialatch::neg(item.var)});
        auto attempt = vialatch::select_route(model, geometry, tp);
        if (!attempt.routed) continue;

        std::set<nm> heights;
        for (const auto& point : attempt.route.access)
            if (point.pin == "A") {
                EXPECT_EQ(point.x, track);
                heights.insert(point.y);
            }
        EXPECT_GE(heights.size(), 2u) << "track " << track;
        if (heights.size() < 2) continue;

        // Metal1 of A on the track covers the span between the lowest and highest point
        std::vector<std::pair<nm, nm>> spans;
        for (const auto& shape : attempt.route.shapes)
            if (shape.layer == Layer::metal1 && shape.net == "A" && shape.rect.x1 <= track && shape.rect.x2 >= track)
                spans.push_back({shape.rect.y1, shape.rect.y2});
        std::sort(spans.begin(), spans.end());
        nm reached = *heights.begin();
        for (const auto& [bottom, top] : spans)
            if (bottom <= reached) reached = std::max(reached, top);
        EXPECT_GE(reached, *heights.rbegin()) << "track " << track;

        // An access stub of A in the track's column is among the shapes
        bool stub_drawn = false;
        for (const auto& item : model.items) {
            if (item.kind != ItemKind::stub || item.net != "A" || item.name.rfind("access of A at ", 0) != 0) continue;
            const Rect& piece = item.pieces.front().rect;
            if ((piece.x1 + piece.x2) / 2 != track) continue;
            for (const auto& shape : attempt.route.shapes)
                stub_drawn = stub_drawn || (shape.net == "A" && same(shape.rect, piece));
        }
        EXPECT_TRUE(stub_drawn) << "track " << track;
        if (reached >= *heights.rbegin() && stub_drawn) ++joined_tracks;
    }
    EXPECT_GE(joined_tracks, 1);
}

// ----------------------------------------------------------------------------
// Poly bars
// ----------------------------------------------------------------------------

namespace {

// Through columns of the given nets at a pitch of 1 um
vialatch::CellGeometry columns(const std::vector<std::string>& nets) {
    const auto& tp = shared_template();
    vialatch::CellGeometry geometry = wide_cell();
    nm half = tp.gate_length() / 2;
    nm endcap = tp.rules("Gat_c");
    nm x = 1000;
    for (const auto& net : nets) {
        geometry.gate_columns[x].nmos = net;
        geometry.gate_columns[x].pmos = net;
        geometry.fixed.push_back(
            {Layer::poly, Rect{x - half, tp.nmos_bottom - endcap, x + half, tp.pmos_top + endcap}, net});
        x += 1000;
    }
    return geometry;
}

int bars_of(const vialatch::RouteModel& model, const std::string& net) {
    int count = 0;
    for (const auto& item : model.items) count += item.kind == ItemKind::bar && item.net == net;
    return count;
}

}  // namespace

TEST(RoutingBars, OnlyBetweenColumnsWithNoOtherGate) {
    // A, A: a bar each way at every pad height; A, B, A: the B stripe stands
    // between, so none
    const auto& tp = shared_template();
    int heights = static_cast<int>(tp.pad_heights.size());
    auto open = vialatch::build_options(columns({"A", "A"}), tp);
    EXPECT_EQ(bars_of(open, "A"), 2 * heights);
    auto blocked = vialatch::build_options(columns({"A", "B", "A"}), tp);
    EXPECT_EQ(bars_of(blocked, "A"), 0);

    // A bar is a poly run of gate length from stripe to stripe, at a pad height
    for (const auto& item : open.items) {
        if (item.kind != ItemKind::bar) continue;
        const Rect& run = item.pieces.front().rect;
        EXPECT_EQ(item.pieces.front().layer, Layer::poly);
        EXPECT_EQ(run.y2 - run.y1, tp.gate_length());
        EXPECT_EQ(run.x1, 1000 - tp.gate_length() / 2);
        EXPECT_EQ(run.x2, 2000 + tp.gate_length() / 2);
        EXPECT_NE(std::find(tp.pad_heights.begin(), tp.pad_heights.end(), (run.y1 + run.y2) / 2), tp.pad_heights.end());
    }
}

// ----------------------------------------------------------------------------
// Pads of split columns and flat landings
// ----------------------------------------------------------------------------

namespace {

// One split column: NMOS gate of net A with its stripe ending Gat.c past an
// NMOS of the given width, PMOS gate of net B likewise
vialatch::CellGeometry split_column(nm x, nm nmos_width, nm pmos_width) {
    const auto& tp = shared_template();
    vialatch::CellGeometry geometry = wide_cell();
    nm half = tp.gate_length() / 2, endcap = tp.rules("Gat_c");
    auto& column = geometry.gate_columns[x];
    column.nmos = "A";
    column.pmos = "B";
    column.nmos_end = tp.nmos_bottom + nmos_width + endcap;
    column.pmos_end = tp.pmos_top - pmos_width - endcap;
    geometry.fixed.push_back({Layer::poly, Rect{x - half, tp.nmos_bottom - endcap, x + half, column.nmos_end}, "A"});
    geometry.fixed.push_back({Layer::poly, Rect{x - half, column.pmos_end, x + half, tp.pmos_top + endcap}, "B"});
    return geometry;
}

const vialatch::Item* pad_option(const vialatch::RouteModel& model, const std::string& net, nm y, nm dx, bool flat) {
    std::string tail = " y " + std::to_string(vialatch::to_um(y)) + " dx " + std::to_string(vialatch::to_um(dx)) +
                       (flat ? " flat" : "");
    for (const auto& item : model.items)
        if (item.kind == ItemKind::pad && item.net == net && item.name.size() >= tail.size() &&
            item.name.compare(item.name.size() - tail.size(), tail.size(), tail) == 0)
            return &item;
    return nullptr;
}

}  // namespace

// A split column of a 0.40 um NMOS and a 0.50 um PMOS: the NMOS stripe ends
// at 0.85 and the PMOS stripe starts at 1.95, so a pad square at 1.10 (from
// 0.95) or at 1.78 (up to 1.93) would leave a notch under Gat.b beside its
// neck. The pad is drawn on to the stripe's end instead and kept; at 1.25
// the NMOS half's pad is 0.25 clear of its stripe and needs no more poly
TEST(RoutingPads, SplitPadDrawnOnToItsStripe) {
    const auto& tp = shared_template();
    nm x = 2000;
    auto geometry = split_column(x, 400, 500);
    auto model = vialatch::build_options(geometry, tp);
    vialatch::compute_conflicts(model, geometry, tp);
    nm pad = tp.pad_half();
    for (bool flat : {false, true}) {
        const auto* low = pad_option(model, "A", 1100, 0, flat);
        const auto* high = pad_option(model, "B", 1780, 0, flat);
        ASSERT_NE(low, nullptr);
        ASSERT_NE(high, nullptr);
        EXPECT_FALSE(low->dropped) << low->dropped_because;
        EXPECT_FALSE(high->dropped) << high->dropped_because;
        bool low_filled = false, high_filled = false;
        for (const auto& p : low->pieces)
            low_filled = low_filled || (p.layer == Layer::poly && p.rect.y1 == 850 && p.rect.x2 - p.rect.x1 == 2 * pad);
        for (const auto& p : high->pieces)
            high_filled = high_filled || (p.layer == Layer::poly && p.rect.y2 == 1950 && p.rect.x2 - p.rect.x1 == 2 * pad);
        EXPECT_TRUE(low_filled);
        EXPECT_TRUE(high_filled);
    }
    const auto* clear = pad_option(model, "A", 1250, 0, false);
    ASSERT_NE(clear, nullptr);
    EXPECT_FALSE(clear->dropped) << clear->dropped_because;
    for (const auto& p : clear->pieces) {
        bool wide = p.layer == Layer::poly && p.rect.x2 - p.rect.x1 == 2 * pad;
        if (wide) {
            EXPECT_EQ(p.rect.y1, 1250 - pad);  // the pad square alone, no poly drawn on below it
        }
    }
}

// A pad on a template row has a flat landing (M1.c1 at its sides), which
// takes that row alone; a pad between rows has the upright landing only
TEST(RoutingPads, FlatLandingOnlyOnARow) {
    const auto& tp = shared_template();
    auto geometry = two_columns(2000, 1000);
    auto model = vialatch::build_options(geometry, tp);
    nm wire = tp.rules("M1_a") / 2, landing = tp.rules("Cnt_a") / 2 + tp.rules("M1_c1");
    const auto* flat = pad_option(model, "A", 1100, 0, true);
    ASSERT_NE(flat, nullptr);
    bool drawn = false;
    for (const auto& p : flat->pieces)
        if (p.layer == Layer::metal1)
            drawn = p.rect.x2 - p.rect.x1 == 2 * landing && p.rect.y2 - p.rect.y1 == 2 * wire;
    EXPECT_TRUE(drawn);
    EXPECT_EQ(pad_option(model, "A", 1250, 0, true), nullptr);
    EXPECT_NE(pad_option(model, "A", 1250, 0, false), nullptr);
}
