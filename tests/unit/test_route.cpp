// The routing objective's order: the weakest pin's hit points first, then the total, then fewer Metal2 segments;
// and the space between two Metal1 pieces of one net.
#include <gtest/gtest.h>

#include "route.h"
#include "route_model.h"

using beset::Rect;
using beset::RouteObjective;
namespace routing = beset::routing;

namespace {
RouteObjective objective(int min_pin_hits, int total_hits, int metal2_segments) {
    RouteObjective o;
    o.min_pin_hits = min_pin_hits;
    o.total_hits = total_hits;
    o.metal2_segments = metal2_segments;
    return o;
}
}  // namespace

TEST(RouteObjective, WeakestPinComesFirstInBothOrders) {
    const RouteObjective a = objective(2, 5, 3), b = objective(1, 9, 0);
    EXPECT_TRUE(a.better_than(b));
    EXPECT_FALSE(b.better_than(a));
}

TEST(RouteObjective, TotalDecidesBetweenEqualWeakestPins) {
    const RouteObjective a = objective(1, 7, 2), b = objective(1, 6, 0);
    EXPECT_TRUE(a.better_than(b));
    EXPECT_FALSE(b.better_than(a));
}

TEST(RouteObjective, FewerMetal2SegmentsDecideLast) {
    const RouteObjective a = objective(1, 6, 0), b = objective(1, 6, 1);
    EXPECT_TRUE(a.better_than(b));
    EXPECT_FALSE(b.better_than(a));
    EXPECT_FALSE(a.better_than(a));
}

TEST(RouteObjective, NarrowerLayoutWinsWhateverItsObjective) {
    const RouteObjective weak = objective(1, 3, 2), strong = objective(4, 12, 0);
    EXPECT_TRUE(beset::better_layout(4, weak, 5, strong));
    EXPECT_FALSE(beset::better_layout(5, strong, 4, weak));
    EXPECT_TRUE(beset::better_layout(4, strong, 4, weak));
    EXPECT_FALSE(beset::better_layout(4, weak, 4, strong));
}

// A wire along a track that turns onto a vertical line: its second piece lies 95 nm from the line, within the
// Metal1 spacing, and the first piece covers that space, so the two leave no notch.
TEST(GapBetween, ThePieceBetweenCoversTheTurn) {
    const Rect line{1675, 1155, 1835, 1785}, second{1930, 1155, 2345, 1365}, first{1675, 1155, 2090, 1365};
    const Rect gap = routing::gap_between(line, second);
    EXPECT_TRUE(gap == (Rect{1835, 1155, 1930, 1365}));
    EXPECT_TRUE(gap == routing::gap_between(second, line));  // either order
    EXPECT_TRUE(routing::rect_contains(first, gap));
    // a first piece one grid step short of the second leaves part of the space open
    EXPECT_FALSE(routing::rect_contains(Rect{1675, 1155, 1925, 1365}, gap));
}

// Two vertical lines side by side: a track piece between them covers only its own height of the space.
TEST(GapBetween, ATrackPieceDoesNotCloseTwoParallelLines) {
    const Rect left{1675, 1155, 1835, 1785}, right{1930, 1155, 2090, 1785}, piece{1675, 1155, 2090, 1365};
    EXPECT_FALSE(routing::rect_contains(piece, routing::gap_between(left, right)));
}

// Shapes apart both ways: the corner box between them.
TEST(GapBetween, CornerBoxWhereApartBothWays) {
    const Rect a{0, 0, 100, 100}, b{150, 160, 300, 300};
    EXPECT_TRUE(routing::gap_between(a, b) == (Rect{100, 100, 150, 160}));
    EXPECT_TRUE(routing::gap_between(b, a) == (Rect{100, 100, 150, 160}));
}
