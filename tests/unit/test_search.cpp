// The layout search's ranking and its account of how far it went.
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "cdl.h"
#include "expect_error.h"
#include "search.h"

using namespace beset;

namespace {

const char *chain =
    ".subckt inv4 A Y VDD VSS\n*.PININFO A:I Y:O VDD:B VSS:B\n"
    "MP0 n1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1\nMN0 n1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1\n"
    "MP1 n2 n1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1\nMN1 n2 n1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1\n"
    "MP2 n3 n2 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1\nMN2 n3 n2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1\n"
    "MP3 Y n3 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1\nMN3 Y n3 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1\n.ends\n";

int device(const Circuit &c, const std::string &name) {
    for (size_t i = 0; i < c.devices.size(); ++i)
        if (c.devices[i].name == name) return static_cast<int>(i);
    ADD_FAILURE() << "no device " << name;
    return -1;
}

// the chain in the given column order, every device with its source on the side that flips name
Placement in_order(const Circuit &c, const std::vector<int> &stages, const std::vector<bool> &flips) {
    Placement p;
    p.columns = static_cast<int>(stages.size());
    p.flip.assign(c.devices.size(), false);
    for (int stage : stages) {
        p.nmos_at.push_back(stage < 0 ? -1 : device(c, "MN" + std::to_string(stage)));
        p.pmos_at.push_back(stage < 0 ? -1 : device(c, "MP" + std::to_string(stage)));
    }
    for (size_t col = 0; col < stages.size(); ++col)
        if (stages[col] >= 0 && flips[col]) {
            p.flip[device(c, "MN" + std::to_string(stages[col]))] = true;
            p.flip[device(c, "MP" + std::to_string(stages[col]))] = true;
        }
    return p;
}

}  // namespace

// n1 [A] VSS VSS [n1] n2 | break | n3 [n2] VSS VSS [n3] Y: n1 spans half columns 0 to 3, n2 4 to 7, n3 6 to 9,
// so n2 and n3 both cross the gap between 6 and 7 and no gap has three
TEST(PlacementDensity, MatchesTheHandCount) {
    Circuit c = read_cdl_text(chain, "chain", "inv4");
    EXPECT_EQ(placement_density(c, in_order(c, {0, 1, -1, 2, 3}, {true, false, false, true, false})), 2);
}

// stages 0, 2, 1, 3: n1 runs from stage 0 to stage 1's gate over stage 2, which n2 and n3 also cross
TEST(PlacementDensity, CountsEveryNetOverTheBusiestGap) {
    Circuit c = read_cdl_text(chain, "chain", "inv4");
    EXPECT_EQ(placement_density(c, in_order(c, {0, -1, 2, -1, 1, -1, 3}, {false, false, false, false, false, false, false})), 3);
}

TEST(PlacementDensity, RefusesAGarbledPlacement) {
    Circuit c = read_cdl_text(chain, "chain", "inv4");
    Placement p = in_order(c, {0, 1, -1, 2, 3}, {false, false, false, false, false});
    p.nmos_at[4] = p.nmos_at[0];
    EXPECT_NE(error_of<std::invalid_argument>([&] { placement_density(c, p); }).find("placed 2 times"), std::string::npos);
}

TEST(RankLayouts, TheLowerDensityFirstInBothOrders) {
    LayoutEstimate calm{8, 2, 19}, busy{8, 3, 17};
    EXPECT_EQ(rank_layouts({calm, busy}), (std::vector<size_t>{0, 1}));
    EXPECT_EQ(rank_layouts({busy, calm}), (std::vector<size_t>{1, 0}));
}

TEST(RankLayouts, TheNarrowerFirstWhateverItsDensity) {
    LayoutEstimate narrow{8, 5, 40}, wide{9, 1, 3};
    EXPECT_EQ(rank_layouts({wide, narrow}), (std::vector<size_t>{1, 0}));
    EXPECT_EQ(rank_layouts({narrow, wide}), (std::vector<size_t>{0, 1}));
}

TEST(RankLayouts, TheSpanDecidesBetweenEqualDensities) {
    LayoutEstimate short_nets{8, 2, 17}, long_nets{8, 2, 18};
    EXPECT_EQ(rank_layouts({long_nets, short_nets}), (std::vector<size_t>{1, 0}));
    EXPECT_EQ(rank_layouts({short_nets, long_nets}), (std::vector<size_t>{0, 1}));
}

// two placements of equal density and span at two origins each: the first origins of both come first, so that a
// column count that gives up after two unroutable layouts has tried two placements
TEST(RankLayouts, EveryPlacementsFirstOriginBeforeAnySecond) {
    LayoutEstimate first_at_0{8, 2, 19, 0}, first_at_1{8, 2, 19, 1}, second_at_0{8, 2, 19, 0}, second_at_1{8, 2, 19, 1};
    EXPECT_EQ(rank_layouts({first_at_0, first_at_1, second_at_0, second_at_1}), (std::vector<size_t>{0, 2, 1, 3}));
    EXPECT_EQ(rank_layouts({first_at_1, first_at_0, second_at_1, second_at_0}), (std::vector<size_t>{1, 3, 0, 2}));
    // a first origin comes before a second one of a calmer placement, and the density decides among first origins
    LayoutEstimate calm_at_0{8, 1, 19, 0}, calm_at_1{8, 1, 19, 1};
    EXPECT_EQ(rank_layouts({calm_at_1, first_at_0}), (std::vector<size_t>{1, 0}));
    EXPECT_EQ(rank_layouts({first_at_0, calm_at_1, calm_at_0, first_at_1}), (std::vector<size_t>{2, 0, 1, 3}));
}

TEST(RankLayouts, EqualEstimatesKeepTheirOrder) {
    LayoutEstimate e{8, 2, 19};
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
