// The placer's ranking: placements come least span first, none twice, and the span of a known placement
// matches a hand calculation.
#include <algorithm>
#include <set>
#include <tuple>
#include <stdexcept>

#include <gtest/gtest.h>

#include "cdl.h"
#include "expect_error.h"
#include "place.h"
#include "solve.h"

using namespace beset;

namespace {

// four inverters in a chain; the devices are listed in the order given
std::string chain(bool reversed) {
    std::vector<std::string> lines = {
        "MP0 n1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1", "MN0 n1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1",
        "MP1 n2 n1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1", "MN1 n2 n1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1",
        "MP2 n3 n2 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1", "MN2 n3 n2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1",
        "MP3 Y n3 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1", "MN3 Y n3 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1"};
    if (reversed) std::reverse(lines.begin(), lines.end());
    std::string text = ".subckt inv4 A Y VDD VSS\n*.PININFO A:I Y:O VDD:B VSS:B\n";
    for (const std::string &l : lines) text += l + "\n";
    return text + ".ends\n";
}

int device(const Circuit &c, const std::string &name) {
    for (size_t i = 0; i < c.devices.size(); ++i)
        if (c.devices[i].name == name) return static_cast<int>(i);
    ADD_FAILURE() << "no device " << name;
    return -1;
}

// n1 [A] VSS VSS [n1] n2 | break | n3 [n2] VSS VSS [n3] Y in both rows
Placement known(const Circuit &c) {
    Placement p;
    p.columns = 5;
    p.nmos_at = {device(c, "MN0"), device(c, "MN1"), -1, device(c, "MN2"), device(c, "MN3")};
    p.pmos_at = {device(c, "MP0"), device(c, "MP1"), -1, device(c, "MP2"), device(c, "MP3")};
    p.flip.assign(c.devices.size(), false);
    // source (the supply) on the right for the first and third inverter
    for (const char *name : {"MN0", "MP0", "MN2", "MP2"}) p.flip[device(c, name)] = true;
    return p;
}

bool mirrors(const Placement &a, const Placement &b) {
    for (int col = 0; col < a.columns; ++col) {
        int m = a.columns - 1 - col;
        if (a.nmos_at[col] != b.nmos_at[m] || a.pmos_at[col] != b.pmos_at[m]) return false;
    }
    for (size_t d = 0; d < a.flip.size(); ++d)
        if (a.flip[d] == b.flip[d]) return false;
    return true;
}

std::vector<Placement> all_placements(const Circuit &c, int columns, std::vector<int> *bounds,
                                      SolveSettings settings = SolveSettings{}) {
    z3::context ctx;
    Checker checker(ctx, settings, c.name);
    Placer placer(ctx, checker, c, columns, -1);
    std::vector<Placement> out;
    Placement p;
    while (placer.next(p)) {
        EXPECT_LE(placement_span(c, p), placer.span_bound());
        if (bounds) bounds->push_back(placer.span_bound());
        out.push_back(p);
        if (out.size() > 2000) {
            ADD_FAILURE() << "the placer gave more than 2000 placements";
            break;
        }
    }
    return out;
}

}  // namespace

TEST(PlacementSpan, MatchesTheHandCount) {
    const Circuit c = read_cdl_text(chain(false), "test", "inv4");
    // n1: slot 0 to the gate of column 1 (3 half columns); n2: slot 4 to gate 7; n3: slot 6 to gate 9;
    // A and Y have one terminal position each
    EXPECT_EQ(placement_span(c, known(c)), 9);
}

TEST(PlacementSpan, CountsBothFlips) {
    const Circuit c = read_cdl_text(chain(false), "test", "inv4");
    Placement p = known(c);
    // the first inverter's output moves from slot 0 to slot 2, so n1 spans 2 to 3 (the rows then disagree at
    // slot 2, which the span does not check)
    p.flip[device(c, "MN0")] = false;
    p.flip[device(c, "MP0")] = false;
    EXPECT_EQ(placement_span(c, p), 7);
}

TEST(PlacementSpan, RefusesAGarbledPlacement) {
    const Circuit c = read_cdl_text(chain(false), "test", "inv4");
    Placement short_flips = known(c);
    short_flips.flip.pop_back();
    EXPECT_NE(error_of<std::invalid_argument>([&] { placement_span(c, short_flips); }).find("flips"), std::string::npos);
    Placement twice = known(c);
    twice.nmos_at[2] = twice.nmos_at[0];
    EXPECT_NE(error_of<std::invalid_argument>([&] { placement_span(c, twice); }).find("placed 2 times"), std::string::npos);
    Placement missing = known(c);
    missing.pmos_at[4] = -1;
    EXPECT_NE(error_of<std::invalid_argument>([&] { placement_span(c, missing); }).find("placed 0 times"), std::string::npos);
    Placement outside = known(c);
    outside.pmos_at[2] = 8;
    EXPECT_NE(error_of<std::invalid_argument>([&] { placement_span(c, outside); }).find("no device 8"), std::string::npos);
}

// The least span comes first and the spans never fall, whichever order the devices are listed in.
TEST(Placer, GivesTheLeastSpanFirstInBothDeviceOrders) {
    for (bool reversed : {false, true}) {
        const Circuit c = read_cdl_text(chain(reversed), "test", "inv4");
        std::vector<int> bounds;
        std::vector<Placement> all = all_placements(c, 5, &bounds);
        ASSERT_GT(all.size(), 4u);
        std::vector<int> spans;
        for (const Placement &p : all) spans.push_back(placement_span(c, p));
        EXPECT_TRUE(std::is_sorted(spans.begin(), spans.end())) << "reversed " << reversed;
        EXPECT_EQ(spans.front(), *std::min_element(spans.begin(), spans.end()));
        EXPECT_EQ(spans.front(), 9) << "reversed " << reversed;
        EXPECT_GT(spans.back(), spans.front());
        EXPECT_TRUE(std::is_sorted(bounds.begin(), bounds.end()));
    }
}

TEST(Placer, GivesEveryPlacementOnceWithItsMirrorImage) {
    const Circuit c = read_cdl_text(chain(false), "test", "inv4");
    std::vector<Placement> all = all_placements(c, 5, nullptr);
    for (size_t a = 0; a < all.size(); ++a)
        for (size_t b = a + 1; b < all.size(); ++b) {
            bool same = all[a].nmos_at == all[b].nmos_at && all[a].pmos_at == all[b].pmos_at && all[a].flip == all[b].flip;
            EXPECT_FALSE(same) << a << " and " << b;
        }
    // the known placement and its mirror image are both given, with one span
    Placement k = known(c);
    int given = 0, mirrored = 0;
    for (const Placement &p : all) {
        if (p.nmos_at == k.nmos_at && p.pmos_at == k.pmos_at && p.flip == k.flip) given++;
        if (mirrors(p, k)) {
            mirrored++;
            EXPECT_EQ(placement_span(c, p), placement_span(c, k));
        }
    }
    EXPECT_EQ(given, 1);
    EXPECT_EQ(mirrored, 1);
}

// With every bound on the span left undecided the ranking stops, but the placements are all still given, each
// once; only the unbounded check decides that none is left.
TEST(Placer, AnUndecidedBoundEndsTheRankingNotTheCell) {
    const Circuit c = read_cdl_text(chain(false), "test", "inv4");
    SolveSettings starved;
    starved.step_rlimit = 1;
    std::vector<Placement> ranked = all_placements(c, 5, nullptr), unranked = all_placements(c, 5, nullptr, starved);
    auto key = [](const Placement &p) { return std::make_tuple(p.nmos_at, p.pmos_at, p.flip); };
    std::set<decltype(key(ranked[0]))> a, b;
    for (const Placement &p : ranked) a.insert(key(p));
    for (const Placement &p : unranked) b.insert(key(p));
    EXPECT_EQ(unranked.size(), ranked.size());
    EXPECT_EQ(b.size(), unranked.size());
    EXPECT_TRUE(a == b);
}
