// ============================================================================
// test_geometry.cpp    rectangle distance, joins, gaps and areas
// ============================================================================

#include "vialatch/common.h"
#include "vialatch/router.h"

#include <gtest/gtest.h>

#include <vector>

using vialatch::Rect;

namespace {

// Metal1 minimum width, nm
constexpr vialatch::nm wire = 160;

}  // namespace

// ----------------------------------------------------------------------------
// Units
// ----------------------------------------------------------------------------

TEST(Units, MicronsToNanometres) {
    EXPECT_EQ(vialatch::to_nm(0.13), 130);
    EXPECT_EQ(vialatch::to_nm(0.005), 5);
    EXPECT_EQ(vialatch::to_nm(-0.24), -240);
    EXPECT_DOUBLE_EQ(vialatch::to_um(480), 0.48);
}

// ----------------------------------------------------------------------------
// Distance
// ----------------------------------------------------------------------------

TEST(Distance, TouchingAndOverlappingAreZero) {
    Rect first{0, 0, 100, 100};
    EXPECT_EQ(vialatch::distance(first, Rect{100, 0, 200, 100}), 0.0);
    EXPECT_EQ(vialatch::distance(first, Rect{100, 100, 200, 200}), 0.0);
    EXPECT_EQ(vialatch::distance(first, Rect{50, 50, 150, 150}), 0.0);
}

TEST(Distance, OneStepApart) {
    Rect first{0, 0, 100, 100};
    EXPECT_EQ(vialatch::distance(first, Rect{101, 0, 200, 100}), 1.0);
    EXPECT_EQ(vialatch::distance(first, Rect{0, -181, 100, -1}), 1.0);
}

TEST(Distance, DiagonalIsEuclidean) {
    // dx 30, dy 40
    Rect first{0, 0, 100, 100};
    Rect second{130, 140, 200, 200};
    EXPECT_DOUBLE_EQ(vialatch::distance(first, second), 50.0);
    EXPECT_DOUBLE_EQ(vialatch::distance(second, first), 50.0);
}

// ----------------------------------------------------------------------------
// Joins
// ----------------------------------------------------------------------------

TEST(Joined, WiresMeetingEndToEnd) {
    Rect first{0, 0, 1000, wire};
    Rect second{1000, 0, 2000, wire};
    EXPECT_TRUE(vialatch::joined(first, second, wire));
    EXPECT_TRUE(vialatch::joined(second, first, wire));
}

TEST(Joined, CornerOnlyContact) {
    Rect first{0, 0, 1000, wire};
    Rect second{1000, wire, 2000, 2 * wire};
    EXPECT_FALSE(vialatch::joined(first, second, wire));
}

TEST(Joined, SliverBelowMinimumWidth) {
    // Shared edge 60 nm
    Rect first{0, 0, 1000, wire};
    Rect second{1000, 100, 2000, 100 + wire};
    EXPECT_FALSE(vialatch::joined(first, second, wire));
}

TEST(Joined, SharedEdgeAtTheLimit) {
    // Exactly the minimum width
    Rect first{0, 0, 1000, 2 * wire};
    Rect second{1000, wire, 2000, 2 * wire + wire};
    EXPECT_TRUE(vialatch::joined(first, second, wire));

    // One nanometre short
    Rect third{1000, wire + 1, 2000, 2 * wire + wire};
    EXPECT_FALSE(vialatch::joined(first, third, wire));
}

TEST(Joined, SeparatedWires) {
    Rect first{0, 0, 1000, wire};
    Rect second{1001, 0, 2000, wire};
    EXPECT_FALSE(vialatch::joined(first, second, wire));
    EXPECT_FALSE(vialatch::joined(first, second, 0));
}

// ----------------------------------------------------------------------------
// Gap boxes
// ----------------------------------------------------------------------------

TEST(GapBox, SideBySide) {
    Rect gap = vialatch::gap_box(Rect{0, 0, 100, 100}, Rect{300, 20, 400, 120});
    EXPECT_EQ(gap.x1, 100);
    EXPECT_EQ(gap.x2, 300);
    EXPECT_EQ(gap.y1, 20);
    EXPECT_EQ(gap.y2, 100);
}

TEST(GapBox, DiagonalCorners) {
    Rect gap = vialatch::gap_box(Rect{300, 300, 400, 400}, Rect{0, 0, 100, 100});
    EXPECT_EQ(gap.x1, 100);
    EXPECT_EQ(gap.y1, 100);
    EXPECT_EQ(gap.x2, 300);
    EXPECT_EQ(gap.y2, 300);
}

TEST(GapBox, StackedShapes) {
    Rect gap = vialatch::gap_box(Rect{0, 0, 200, 100}, Rect{50, 250, 300, 350});
    EXPECT_EQ(gap.x1, 50);
    EXPECT_EQ(gap.x2, 200);
    EXPECT_EQ(gap.y1, 100);
    EXPECT_EQ(gap.y2, 250);
}

TEST(GapBox, TouchingShapesLeaveEmptyGap) {
    Rect gap = vialatch::gap_box(Rect{0, 0, 100, 100}, Rect{100, 0, 200, 100});
    EXPECT_EQ(gap.width(), 0);
    EXPECT_EQ(gap.height(), 100);
}

// ----------------------------------------------------------------------------
// Union area
// ----------------------------------------------------------------------------

TEST(UnionArea, OverlappingRectangles) {
    // 1 + 1 - 0.5 * 0.5 square microns
    std::vector<Rect> rects{{0, 0, 1000, 1000}, {500, 500, 1500, 1500}};
    EXPECT_NEAR(vialatch::union_area(rects), 1.75, 1e-12);
}

TEST(UnionArea, ContainedAndDisjoint) {
    std::vector<Rect> inside{{0, 0, 1000, 1000}, {200, 200, 400, 400}};
    EXPECT_NEAR(vialatch::union_area(inside), 1.0, 1e-12);

    std::vector<Rect> apart{{0, 0, 160, 1000}, {1000, 0, 1160, 1000}};
    EXPECT_NEAR(vialatch::union_area(apart), 0.32, 1e-12);

    EXPECT_EQ(vialatch::union_area({}), 0.0);
}
