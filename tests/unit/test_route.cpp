// The routing objective's order: the weakest pin's hit points first, then the total, then fewer Metal2 segments.
#include <gtest/gtest.h>

#include "route.h"

using beset::RouteObjective;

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
