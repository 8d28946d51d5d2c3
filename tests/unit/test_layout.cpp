// Contact options of the layout, and a routed inverter and NAND2 held to the Metal1 rules by a raster of their shapes.
#include <algorithm>
#include <cstdlib>
#include <map>
#include <set>

#include <gtest/gtest.h>

#include "expect_error.h"
#include "layout.h"
#include "route.h"
#include "solve.h"

using namespace beset;

namespace {

std::string pdk_root() {
    const char *root = std::getenv("PDK_ROOT");
    return root && *root ? root : "/opt/pdk";
}

struct Fixture {
    Rules rules = Rules::load(pdk_root(), "ihp-sg13g2");
    Template t = Template::load(source_dir() + "/tech/template.toml");
    Sizes z;
    Circuit c;

    explicit Fixture(const std::string &text, const std::string &top) {
        rules.add_supplement(source_dir() + "/tech/rules_supplement.toml");
        c = read_cdl_text(text, "test", top);
        z = Sizes::from(rules, c.devices.front().l_nm);
    }

    int device(const std::string &name) const {
        for (size_t i = 0; i < c.devices.size(); ++i)
            if (c.devices[i].name == name) return static_cast<int>(i);
        ADD_FAILURE() << "no device " << name;
        return -1;
    }
};

const char *inverter = R"(
.subckt inv A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
.ends
)";

const char *nand2 = R"(
.subckt nand2 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MP1 Y B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MN0 Y A n1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN1 n1 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
.ends
)";

// one column, source on the left
DeviceLayout inverter_layout(const Fixture &f, Coord width) {
    Placement p;
    p.columns = 1;
    p.nmos_at = {f.device("MN0")};
    p.pmos_at = {f.device("MP0")};
    p.flip = {false, false};
    return build_devices(f.c, p, width, left_extent(f.z), f.z, f.t);
}

// B then A in both rows: VSS | B | n1 | A | Y below, VDD | B | Y | A | VDD above
DeviceLayout nand2_layout(const Fixture &f, Coord width, Coord x0) {
    Placement p;
    p.columns = 2;
    p.nmos_at = {f.device("MN1"), f.device("MN0")};
    p.pmos_at = {f.device("MP1"), f.device("MP0")};
    p.flip.assign(4, false);
    p.flip[f.device("MP0")] = true;
    return build_devices(f.c, p, width, x0, f.z, f.t);
}

std::map<int, std::vector<const StripOption *>> groups(const DeviceLayout &L) {
    std::map<int, std::vector<const StripOption *>> g;
    for (const StripOption &o : L.strips) g[o.group].push_back(&o);
    return g;
}

}  // namespace

TEST(Layout, ContactRunsPerSlot) {
    Fixture f(inverter, "inv");
    DeviceLayout L = inverter_layout(f, 3 * f.t.site_width);
    auto g = groups(L);
    ASSERT_EQ(g.size(), 4u);
    std::map<std::string, std::vector<size_t>> counts;  // net -> option counts of its groups
    for (auto &[id, options] : g) counts[options.front()->net].push_back(options.size());
    // two NMOS contacts: both, lower, upper; three PMOS contacts: all, two runs from each end, minus the repeat
    EXPECT_EQ(counts["VSS"], std::vector<size_t>{2});
    EXPECT_EQ(counts["VDD"], std::vector<size_t>{3});
    std::vector<size_t> y = counts["Y"];
    std::sort(y.begin(), y.end());
    EXPECT_EQ(y, (std::vector<size_t>{3, 5}));
}

TEST(Layout, LowerContactFreesTheTrackAbove) {
    Fixture f(inverter, "inv");
    DeviceLayout L = inverter_layout(f, 3 * f.t.site_width);
    const Coord track_bottom = f.t.m1_track_y(3) - f.z.bar_half_height;
    const StripOption *lower = nullptr, *full = nullptr;
    for (const StripOption &o : L.strips) {
        if (o.net != "Y" || o.metal.y1 > f.t.m1_track_y(4)) continue;  // the NMOS drain
        if (o.contacts.size() == 2) full = &o;
        if (o.contacts.size() == 1 && (!lower || o.contacts.front().y0 < lower->contacts.front().y0)) lower = &o;
    }
    ASSERT_TRUE(lower && full);
    EXPECT_GE(track_bottom - lower->metal.y1, f.z.m1_space);
    EXPECT_LT(track_bottom - full->metal.y1, f.z.m1_space);
}

TEST(Layout, SupplyStripsReachTheirRail) {
    Fixture f(inverter, "inv");
    DeviceLayout L = inverter_layout(f, 3 * f.t.site_width);
    for (const StripOption &o : L.strips) {
        if (o.net == "VSS") {
            EXPECT_EQ(o.metal.y0, -f.t.rail_half_width);
        }
        if (o.net == "VDD") {
            EXPECT_EQ(o.metal.y1, f.t.height + f.t.rail_half_width);
        }
        if (o.net == "VSS" || o.net == "VDD") {
            EXPECT_TRUE(o.meets_area);
        }
    }
}

TEST(Layout, GateHeightsAreTheExtremesOfTheChannel) {
    Fixture f(inverter, "inv");
    DeviceLayout L = inverter_layout(f, 3 * f.t.site_width);
    ASSERT_EQ(L.pad_heights.size(), 3u);
    const Coord nmos_top = f.t.nmos_activ_y0 + 740, pmos_bottom = f.t.pmos_activ_y1 - 1120;
    const Coord low = L.pad_heights.front(), high = L.pad_heights.back();
    // at the rule, and one grid step further would break it
    EXPECT_GE(low - f.z.cont / 2 - nmos_top, f.z.poly_cont_to_activ);
    EXPECT_GE(low - f.z.poly_pad_half - nmos_top, f.z.poly_to_activ);
    EXPECT_TRUE(low - f.z.grid - f.z.cont / 2 - nmos_top < f.z.poly_cont_to_activ ||
                low - f.z.grid - f.z.poly_pad_half - nmos_top < f.z.poly_to_activ);
    EXPECT_GE(pmos_bottom - high - f.z.cont / 2, f.z.poly_cont_to_activ);
    EXPECT_GE(pmos_bottom - high - f.z.poly_pad_half, f.z.poly_to_activ);
    EXPECT_TRUE(pmos_bottom - high - f.z.grid - f.z.cont / 2 < f.z.poly_cont_to_activ ||
                pmos_bottom - high - f.z.grid - f.z.poly_pad_half < f.z.poly_to_activ);
    EXPECT_EQ(L.pad_heights[1], f.t.m1_track_y(4));
}

TEST(Layout, ShiftedNarrowPadKeepsPolySpacing) {
    Fixture f(nand2, "nand2");
    DeviceLayout L = nand2_layout(f, 4 * f.t.site_width, f.t.m2_pitch);
    const Coord gate_a = L.slot_x[3], gate_b = L.slot_x[1];
    int toward = 0;
    for (const GateOption &o : L.gate_options) {
        if (o.wide) continue;
        Coord other = o.column == 0 ? gate_a : gate_b;
        Coord gap = std::llabs(other - o.xc) - f.z.gate_length / 2 - f.z.poly_pad_half;
        EXPECT_GE(gap, f.z.poly_space) << "option at x " << o.xc;
        if (gap == f.z.poly_space) ++toward;  // shifted toward the other gate, exactly at the rule
    }
    EXPECT_EQ(toward, 2 * static_cast<int>(L.pad_heights.size()));
    // a wide pad on the slot between the gates would come too close to the other gate, so there is none
    for (const GateOption &o : L.gate_options) {
        if (o.wide) {
            EXPECT_NE(o.xc, L.slot_x[2]);
        }
    }
}

namespace {

// Metal1 of a routed cell on a 5 nm raster: each net's islands, and the gap between nets
struct Raster {
    Coord x0, y0, step;
    int nx, ny;
    std::vector<int> owner;  // net index + 1, 0 empty, -1 two nets
    std::vector<std::string> nets;

    Raster(const std::vector<Shape> &shapes, Coord width, Coord height, Coord margin, Coord grid)
        : x0(-margin), y0(-margin), step(grid), nx(static_cast<int>((width + 2 * margin) / grid)),
          ny(static_cast<int>((height + 2 * margin) / grid)), owner(static_cast<size_t>(nx) * ny, 0) {
        for (const Shape &s : shapes) {
            if (s.layer != "Metal1" || s.purpose != "drawing") continue;
            auto it = std::find(nets.begin(), nets.end(), s.net);
            int id = static_cast<int>(it - nets.begin()) + 1;
            if (it == nets.end()) nets.push_back(s.net);
            for (Coord y = std::max(s.rect.y0, y0); y < std::min(s.rect.y1, y0 + ny * step); y += step)
                for (Coord x = std::max(s.rect.x0, x0); x < std::min(s.rect.x1, x0 + nx * step); x += step) {
                    int &o = owner[static_cast<size_t>((y - y0) / step) * nx + (x - x0) / step];
                    o = o == 0 || o == id ? id : -1;
                }
        }
    }
};

std::vector<Shape> route_and_collect(const Fixture &f, const DeviceLayout &L, int sites) {
    z3::context ctx;
    SolveSettings settings;
    Checker checker(ctx, settings, f.c.name);
    RouteResult r = route_cell(ctx, checker, f.c, L, f.z, f.t, sites, "test");
    EXPECT_TRUE(r.routed);
    std::vector<Shape> shapes = L.base;
    shapes.insert(shapes.end(), r.shapes.begin(), r.shapes.end());
    return shapes;
}

struct Findings {
    int shorts = 0, close = 0;
    std::vector<std::string> small;  // nets with an island under the minimum area
};

Findings metal1_findings(const Fixture &f, const std::vector<Shape> &shapes, Coord width) {
    Findings found;
    Raster r(shapes, width, f.t.height, 300, f.z.grid);
    for (int o : r.owner) found.shorts += o < 0;

    // islands of each net: area and spacing to other nets (the rails run past the cell, so they are left out)
    std::vector<int> island(r.owner.size(), -1);
    int islands = 0;
    for (size_t start = 0; start < r.owner.size(); ++start) {
        if (r.owner[start] <= 0 || island[start] >= 0) continue;
        std::vector<size_t> stack{start}, cells;
        island[start] = islands;
        while (!stack.empty()) {
            size_t i = stack.back();
            stack.pop_back();
            cells.push_back(i);
            int x = static_cast<int>(i % r.nx), y = static_cast<int>(i / r.nx);
            for (auto [dx, dy] : {std::pair{1, 0}, {-1, 0}, {0, 1}, {0, -1}}) {
                int xn = x + dx, yn = y + dy;
                if (xn < 0 || yn < 0 || xn >= r.nx || yn >= r.ny) continue;
                size_t j = static_cast<size_t>(yn) * r.nx + xn;
                if (r.owner[j] == r.owner[start] && island[j] < 0) {
                    island[j] = islands;
                    stack.push_back(j);
                }
            }
        }
        const std::string &net = r.nets[r.owner[start] - 1];
        bool supply = net == "VDD" || net == "VSS";
        if (!supply && static_cast<Coord>(cells.size()) * r.step * r.step < f.z.m1_area_nm2) found.small.push_back(net);
        ++islands;
    }

    // no two islands closer than the spacing (checked along x and y on the raster)
    const int reach = static_cast<int>(f.z.m1_space / r.step);
    for (int y = 0; y < r.ny; ++y)
        for (int x = 0; x < r.nx; ++x) {
            size_t i = static_cast<size_t>(y) * r.nx + x;
            if (r.owner[i] <= 0) continue;
            // a pixel of another island d pixels away leaves a gap of d - 1 pixels
            for (auto [dx, dy] : {std::pair{1, 0}, {0, 1}}) {
                for (int d = 1; d <= reach; ++d) {
                    int xn = x + dx * d, yn = y + dy * d;
                    if (xn >= r.nx || yn >= r.ny) break;
                    size_t j = static_cast<size_t>(yn) * r.nx + xn;
                    if (island[j] == island[i]) break;
                    if (r.owner[j] != 0) {
                        ++found.close;
                        break;
                    }
                }
            }
        }
    return found;
}

void expect_metal1_rules(const Fixture &f, const std::vector<Shape> &shapes, Coord width) {
    Findings found = metal1_findings(f, shapes, width);
    EXPECT_EQ(found.shorts, 0);
    EXPECT_EQ(found.close, 0);
    EXPECT_TRUE(found.small.empty()) << "an island of " << (found.small.empty() ? "" : found.small.front());
}

}  // namespace

TEST(Routing, InverterMeetsMetal1Rules) {
    Fixture f(inverter, "inv");
    const Coord width = 3 * f.t.site_width;
    DeviceLayout L = inverter_layout(f, width);
    expect_metal1_rules(f, route_and_collect(f, L, 3), width);
}

TEST(Routing, Nand2MeetsMetal1Rules) {
    Fixture f(nand2, "nand2");
    const Coord width = 4 * f.t.site_width;
    DeviceLayout L = nand2_layout(f, width, f.t.m2_pitch);
    expect_metal1_rules(f, route_and_collect(f, L, 4), width);
}

// A layout's routing does not hang on the stage name, which holds the rank of its placement: two stages, one
// NAND2 layout, the same shapes.
TEST(Routing, OneLayoutOneRoutingWhateverItsStage) {
    Fixture f(nand2, "nand2");
    const Coord width = 4 * f.t.site_width;
    DeviceLayout L = nand2_layout(f, width, f.t.m2_pitch);
    std::vector<std::vector<Shape>> runs;
    for (const char *stage : {"routing/columns=2/placement=1/x0=480", "routing/columns=2/placement=4/x0=480"}) {
        z3::context ctx;
        SolveSettings settings;
        settings.step_rlimit = 3000000;  // a short search: some improvements stay undecided, as in the builds
        Checker checker(ctx, settings, f.c.name);
        RouteResult r = route_cell(ctx, checker, f.c, L, f.z, f.t, 4, stage);
        ASSERT_TRUE(r.routed) << stage;
        runs.push_back(r.shapes);
    }
    ASSERT_EQ(runs[0].size(), runs[1].size());
    for (size_t i = 0; i < runs[0].size(); ++i) {
        EXPECT_EQ(runs[0][i].layer, runs[1][i].layer) << i;
        EXPECT_EQ(runs[0][i].net, runs[1][i].net) << i;
        EXPECT_TRUE(runs[0][i].rect == runs[1][i].rect) << i;
    }
}

// the raster's own limits: an island one step under the area, and two islands one step under the spacing
TEST(Routing, RasterFindsAnIslandTooSmall) {
    Fixture f(inverter, "inv");
    std::vector<Shape> shapes{{"Metal1", "drawing", {0, 0, 160, 560}, "A"}};  // 89600 nm2
    EXPECT_EQ(metal1_findings(f, shapes, 1000).small, std::vector<std::string>{"A"});
    std::vector<Shape> enough{{"Metal1", "drawing", {0, 0, 160, 565}, "A"}};  // 90400 nm2
    expect_metal1_rules(f, enough, 1000);
}

TEST(Routing, RasterFindsAGapTooNarrow) {
    Fixture f(inverter, "inv");
    std::vector<Shape> close{{"Metal1", "drawing", {0, 0, 160, 600}, "A"}, {"Metal1", "drawing", {335, 0, 495, 600}, "Y"}};
    EXPECT_GT(metal1_findings(f, close, 1000).close, 0);
    std::vector<Shape> apart{{"Metal1", "drawing", {0, 0, 160, 600}, "A"}, {"Metal1", "drawing", {340, 0, 500, 600}, "Y"}};
    expect_metal1_rules(f, apart, 1000);
}
