// The layout search's ranking and its account of how far it went.
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "cdl.h"
#include "expect_error.h"
#include "search.h"

using namespace beset;

namespace {

// three inverters on one output, gates A, B and A
const char *three =
    ".subckt three A B Y VDD VSS\n*.PININFO A:I B:I Y:O VDD:B VSS:B\n"
    "MP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1\nMN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1\n"
    "MP1 Y B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1\nMN1 Y B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1\n"
    "MP2 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1\nMN2 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1\n.ends\n";

int device(const Circuit &c, const std::string &name) {
    for (size_t i = 0; i < c.devices.size(); ++i)
        if (c.devices[i].name == name) return static_cast<int>(i);
    ADD_FAILURE() << "no device " << name;
    return -1;
}

// the stages of three in the given columns, -1 for an empty column; pmos_only leaves a stage's NMOS out of its
// column and puts it in the last
Placement columns_of(const Circuit &c, const std::vector<int> &stages, int pmos_only = -1) {
    Placement p;
    p.columns = static_cast<int>(stages.size());
    p.flip.assign(c.devices.size(), false);
    for (int stage : stages) {
        p.nmos_at.push_back(stage < 0 || stage == pmos_only ? -1 : device(c, "MN" + std::to_string(stage)));
        p.pmos_at.push_back(stage < 0 ? -1 : device(c, "MP" + std::to_string(stage)));
    }
    if (pmos_only >= 0) p.nmos_at.back() = device(c, "MN" + std::to_string(pmos_only));
    return p;
}

}  // namespace

// A's two columns with B between are two islands, side by side one; an empty column between keeps them one
TEST(PlacementIslands, MatchTheHandCount) {
    Circuit c = read_cdl_text(three, "three", "three");
    EXPECT_EQ(placement_islands(c, columns_of(c, {0, 1, 2})), 3);
    EXPECT_EQ(placement_islands(c, columns_of(c, {0, 2, 1})), 2);
    EXPECT_EQ(placement_islands(c, columns_of(c, {1, 0, 2})), 2);
    EXPECT_EQ(placement_islands(c, columns_of(c, {0, -1, 2, 1})), 2);
}

// a column that holds a device of one row only still parts the islands on either side
TEST(PlacementIslands, AOneRowColumnPartsThem) {
    Circuit c = read_cdl_text(three, "three", "three");
    // MP1 in column 1 alone, MN1 moved to the last column: A's columns 0 and 2 are parted by MP1
    EXPECT_EQ(placement_islands(c, columns_of(c, {0, 1, 2, -1}, 1)), 4);
}

TEST(PlacementIslands, RefuseAGarbledPlacement) {
    Circuit c = read_cdl_text(three, "three", "three");
    Placement p = columns_of(c, {0, 1, 2});
    p.nmos_at[2] = p.nmos_at[0];
    EXPECT_NE(error_of<std::invalid_argument>([&] { placement_islands(c, p); }).find("placed 2 times"), std::string::npos);
}

TEST(RankLayouts, FewerIslandsFirstInBothOrders) {
    LayoutEstimate few{8, 4, 0, 30}, many{8, 5, 3, 20};
    EXPECT_EQ(rank_layouts({few, many}), (std::vector<size_t>{0, 1}));
    EXPECT_EQ(rank_layouts({many, few}), (std::vector<size_t>{1, 0}));
}

TEST(RankLayouts, TheNarrowerFirstWhateverItsIslands) {
    LayoutEstimate narrow{8, 6, 0, 40}, wide{9, 1, 3, 3};
    EXPECT_EQ(rank_layouts({wide, narrow}), (std::vector<size_t>{1, 0}));
    EXPECT_EQ(rank_layouts({narrow, wide}), (std::vector<size_t>{0, 1}));
}

TEST(RankLayouts, MoreSlotsNearTracksFirstBetweenEqualIslands) {
    LayoutEstimate near{8, 4, 3, 30}, far{8, 4, 2, 20};
    EXPECT_EQ(rank_layouts({near, far}), (std::vector<size_t>{0, 1}));
    EXPECT_EQ(rank_layouts({far, near}), (std::vector<size_t>{1, 0}));
}

TEST(RankLayouts, TheSpanThenTheOriginDecideTheRest) {
    LayoutEstimate short_nets{8, 4, 2, 17}, long_nets{8, 4, 2, 18};
    EXPECT_EQ(rank_layouts({long_nets, short_nets}), (std::vector<size_t>{1, 0}));
    EXPECT_EQ(rank_layouts({short_nets, long_nets}), (std::vector<size_t>{0, 1}));
    LayoutEstimate first{8, 4, 2, 17, 0}, second{8, 4, 2, 17, 1};
    EXPECT_EQ(rank_layouts({second, first}), (std::vector<size_t>{1, 0}));
    EXPECT_EQ(rank_layouts({first, second}), (std::vector<size_t>{0, 1}));
}

TEST(RankLayouts, EqualEstimatesKeepTheirOrder) {
    LayoutEstimate e{8, 4, 2, 19};
    EXPECT_EQ(rank_layouts({e, e, e}), (std::vector<size_t>{0, 1, 2}));
    EXPECT_TRUE(rank_layouts({}).empty());
}

TEST(SearchSummary, NamesEveryWidthAndWhatCameOfIt) {
    SearchRecord search;
    WidthRecord five;
    five.sites = 5;
    five.placements_tried = 1;
    five.origins_tried = 1;
    five.unroutable = 1;
    WidthRecord six;
    six.sites = 6;
    six.placements_tried = 4;
    six.origins_tried = 7;
    six.unroutable = 6;
    six.undecided = 1;
    six.untried = 1;
    six.all_placements_tried = false;
    six.all_origins_tried = false;
    search.widths = {five, six};
    EXPECT_EQ(search_summary(search),
              "widths tried: 5 sites, 1 layout of 1 placement tried: 0 routed, 1 unroutable, 0 undecided; "
              "6 sites, 7 layouts of 4 placements tried: 0 routed, 6 unroutable, 1 undecided, 1 layout left untried, "
              "further placements not tried, other origins on the grid not tried");
    EXPECT_EQ(search_summary(SearchRecord{}), "no width tried");
}
