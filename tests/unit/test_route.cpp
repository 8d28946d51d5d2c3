// The routing objective's order: the weakest pin's hit points first, then the total, then fewer Metal2 segments;
// and the space between two Metal1 pieces of one net.
#include <algorithm>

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

namespace {
// links of a small graph given as edges between element ids
std::vector<std::vector<int>> graph(int elements, const std::vector<std::pair<int, int>> &edges) {
    std::vector<std::vector<int>> links(elements);
    for (auto [a, b] : edges) {
        links[a].push_back(b);
        links[b].push_back(a);
    }
    return links;
}
}  // namespace

// Two roots at unequal distances from a member: lo is the nearer, hi the farther, whichever root comes first.
TEST(ReachBands, LeastAndGreatestStepsOverTheRootsInBothOrders) {
    const auto links = graph(5, {{0, 1}, {1, 2}, {2, 3}, {3, 4}});
    for (bool reversed : {false, true}) {
        std::vector<int> members{0, 1, 2, 3, 4};
        if (reversed) std::reverse(members.begin(), members.end());
        std::vector<bool> root(5, false);
        root[reversed ? 4 : 0] = true;  // element 0
        root[reversed ? 3 : 1] = true;  // element 1
        const std::vector<routing::Band> bands = routing::reach_bands(members, links, root);
        const routing::Band &of4 = bands[reversed ? 0 : 4];
        EXPECT_EQ(of4.lo, 3);
        EXPECT_EQ(of4.hi, 4);
        const routing::Band &of0 = bands[reversed ? 4 : 0];
        EXPECT_EQ(of0.lo, 0);
        EXPECT_EQ(of0.hi, 1);
    }
}

// A member that no root reaches, and one reached only across an element outside the members, have no band.
TEST(ReachBands, NoBandWithoutAWayThroughTheMembers) {
    const auto links = graph(5, {{0, 1}, {1, 2}, {3, 4}});
    const std::vector<routing::Band> bands = routing::reach_bands({0, 2, 3, 4}, links, {true, false, false, false});
    EXPECT_EQ(bands[0].lo, 0);
    for (int i : {1, 2, 3}) {
        EXPECT_EQ(bands[i].lo, -1);
        EXPECT_EQ(bands[i].hi, -1);
    }
}

// A target two steps from the root on the short way and four on the long one. With the short way closed, the
// target is reached at detour 2 and not at detour 1, one step short.
TEST(BandedReach, TheDetourBoundsTheWayJustPastItsLimit) {
    // 0 root, 1 the short way, 2 3 4 the long way, 5 the target
    const auto links = graph(6, {{0, 1}, {1, 5}, {0, 2}, {2, 3}, {3, 4}, {4, 5}});
    for (int detour : {1, 2}) {
        z3::context ctx;
        z3::solver s(ctx);
        std::vector<int> members{0, 1, 2, 3, 4, 5};
        std::vector<z3::expr> used, root;
        for (int e : members) {
            used.push_back(ctx.bool_const(("used" + std::to_string(e)).c_str()));
            root.push_back(e == 0 ? used.back() : ctx.bool_val(false));
        }
        routing::add_banded_reach(ctx, s, members, links, used, root, detour, "r");
        s.add(used[0] && !used[1] && used[5]);
        EXPECT_EQ(s.check(), detour == 2 ? z3::sat : z3::unsat) << "detour " << detour;
    }
}

// A used member with no way to a root is never reached, and a member off the way may stay unused.
TEST(BandedReach, AMemberWithoutAWayMustStayUnused) {
    const auto links = graph(3, {{0, 1}});
    z3::context ctx;
    z3::solver s(ctx);
    std::vector<z3::expr> used{ctx.bool_const("u0"), ctx.bool_const("u1"), ctx.bool_const("u2")};
    std::vector<z3::expr> root{used[0], ctx.bool_val(false), ctx.bool_val(false)};
    routing::add_banded_reach(ctx, s, {0, 1, 2}, links, used, root, 4, "r");
    s.push();
    s.add(used[2]);
    EXPECT_EQ(s.check(), z3::unsat);
    s.pop();
    s.add(used[0] && used[1] && !used[2]);
    EXPECT_EQ(s.check(), z3::sat);
}
