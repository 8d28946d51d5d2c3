#include <nlohmann/json.hpp>

#include <gtest/gtest.h>

#include "report.h"

using namespace beset;

namespace {

CellReport small_report() {
    CellReport r;
    r.cell = "beset_test_1";
    r.width_sites = 3;
    r.width_nm = 1440;
    r.hit_points = {{"Y", 4}, {"A", 2}};
    r.hit_point_xy = {{"A", {{480, 1680}, {960, 1680}}}};
    r.metal2_tracks_used = {960, 480};
    r.metal2_segments = 1;
    r.row_order_nmos = {"MN0", "", "MN1"};
    r.row_order_pmos = {"MP0", "MP1"};
    r.solves = {{"placement", 3, "sat", "smt", 1234, 100000, 0.25}, {"routing/min_pin_hits>=3", 3, "unsat", "sat", 99, 5000, 0.5}};
    r.stage_seconds = {{"routing", 0.5}, {"placement", 0.25}};
    return r;
}

}  // namespace

TEST(Report, KeysValuesAndOrder) {
    const std::string text = report_json(small_report());
    EXPECT_EQ(text, report_json(small_report()));
    EXPECT_EQ(text.back(), '\n');

    const auto doc = nlohmann::json::parse(text);
    EXPECT_EQ(doc["cell"], "beset_test_1");
    EXPECT_TRUE(doc["width_nm"].is_number_integer());
    EXPECT_EQ(doc["width_nm"], 1440);
    EXPECT_EQ(doc["hit_points"]["A"], 2);
    EXPECT_EQ(doc["hit_point_xy"]["A"][1], nlohmann::json({960, 1680}));
    EXPECT_EQ(doc["metal2_tracks_used"], nlohmann::json({960, 480}));
    EXPECT_EQ(doc["row_order_nmos"][1], "");
    EXPECT_EQ(doc["solves"][1]["stage"], "routing/min_pin_hits>=3");
    EXPECT_EQ(doc["solves"][1]["status"], "unsat");
    EXPECT_EQ(doc["solves"][0]["core"], "smt");
    EXPECT_EQ(doc["solves"][1]["core"], "sat");
    EXPECT_EQ(doc["solves"][0]["rlimit_used"], 1234);
    EXPECT_EQ(doc["solves"][0]["rlimit_limit"], 100000);
    EXPECT_EQ(doc["stage_seconds"]["routing"], 0.5);

    // map keys come out sorted whatever order they went in
    EXPECT_LT(text.find("\"A\": 2"), text.find("\"Y\": 4"));
    EXPECT_LT(text.find("\"placement\": 0.25"), text.find("\"routing\": 0.5"));
    EXPECT_LT(text.find("\"cell\""), text.find("\"width_nm\""));
}

TEST(Report, SearchRecord) {
    CellReport r = small_report();
    r.outcome = "no route";
    r.message = "cell beset_test_1: no placement routes";
    r.undecided_steps = {"total_hits>=5"};
    r.chosen_layout = "routing/columns=2/placement=1/x0=260";
    r.search.lower_bound_columns = 2;
    r.search.lower_bound_sites = 4;
    WidthRecord narrow, wide;
    narrow.sites = 4;
    narrow.placements_tried = 2;
    narrow.unroutable = 6;
    wide.sites = 5;
    wide.all_placements_tried = false;
    wide.undecided = 1;
    r.search.widths = {narrow, wide};

    const auto doc = nlohmann::json::parse(report_json(r));
    EXPECT_EQ(doc["outcome"], "no route");
    EXPECT_EQ(doc["undecided_steps"][0], "total_hits>=5");
    EXPECT_EQ(doc["chosen_layout"], "routing/columns=2/placement=1/x0=260");
    EXPECT_EQ(doc["search"]["lower_bound_sites"], 4);
    EXPECT_EQ(doc["search"]["widths"][0]["sites"], 4);
    EXPECT_EQ(doc["search"]["widths"][0]["unroutable"], 6);
    EXPECT_EQ(doc["search"]["widths"][0]["all_placements_tried"], true);
    EXPECT_EQ(doc["search"]["widths"][1]["all_placements_tried"], false);
    EXPECT_EQ(doc["search"]["widths"][1]["undecided"], 1);
}

TEST(Report, Shapes) {
    CellGeometry c;
    c.name = "beset_test_1";
    c.width = 960;
    c.height = 3780;
    c.shapes = {{"Metal2", "drawing", {385, 100, 575, 900}, "A"}, {"Metal1", "pin", {0, -220, 960, 220}, "VSS"}};
    c.labels = {{"Metal1", 480, 0, "VSS"}};
    const std::string text = shapes_json(c);
    EXPECT_EQ(text, shapes_json(c));

    const auto doc = nlohmann::json::parse(text);
    EXPECT_EQ(doc["cell"], "beset_test_1");
    EXPECT_EQ(doc["width"], 960);
    EXPECT_EQ(doc["height"], 3780);
    ASSERT_EQ(doc["shapes"].size(), 2u);
    EXPECT_EQ(doc["shapes"][0]["layer"], "Metal2");
    EXPECT_EQ(doc["shapes"][1]["purpose"], "pin");
    EXPECT_EQ(doc["shapes"][1]["net"], "VSS");
    EXPECT_EQ(doc["shapes"][1]["rect"], nlohmann::json::array({0, -220, 960, 220}));
    EXPECT_EQ(doc["labels"][0], nlohmann::json({{"layer", "Metal1"}, {"x", 480}, {"y", 0}, {"text", "VSS"}}));
}
