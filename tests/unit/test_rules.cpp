#include <cstdlib>

#include <gtest/gtest.h>

#include "expect_error.h"
#include "rules.h"

using beset::RuleError;
using beset::Rules;

namespace {

std::string pdk_root() {
    const char *root = std::getenv("PDK_ROOT");
    return root && *root ? root : "/opt/pdk";
}

const std::string kit_file = "/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json";

}  // namespace

TEST(Rules, ReadsTheKitFile) {
    const Rules rules = Rules::load(pdk_root(), "ihp-sg13g2");
    EXPECT_EQ(rules.nm("M1_a"), 160);
    EXPECT_DOUBLE_EQ(rules.um("M1_a"), 0.16);
    EXPECT_EQ(rules.grid(), 5);
    EXPECT_EQ(rules.source(), pdk_root() + "/ihp-sg13g2" + kit_file);
}

TEST(Rules, MissingKeyIsNamed) {
    const Rules rules = Rules::load(pdk_root(), "ihp-sg13g2");
    EXPECT_FALSE(rules.has("M1_nosuchrule"));
    const std::string message = error_of<RuleError>([&] { rules.nm("M1_nosuchrule"); });
    EXPECT_NE(message.find("M1_nosuchrule"), std::string::npos) << message;
}

TEST(Rules, StringValueOfTheKitIsRefused) {
    const Rules rules = Rules::load(pdk_root(), "ihp-sg13g2");
    const std::string message = error_of<RuleError>([&] { rules.um("LBE_h"); });
    EXPECT_NE(message.find("LBE_h"), std::string::npos) << message;
    EXPECT_NE(message.find("not a number"), std::string::npos) << message;
}

TEST(Rules, WrongKitNamesThePath) {
    const std::string message = error_of<RuleError>([] { Rules::load(pdk_root(), "nokit"); });
    EXPECT_NE(message.find(pdk_root() + "/nokit" + kit_file), std::string::npos) << message;
}

TEST(Rules, MissingFileNamesThePath) {
    const std::string root = source_dir() + "/tests/cases";
    const std::string message = error_of<RuleError>([&] { Rules::load(root, "rules"); });
    EXPECT_NE(message.find(root + "/rules" + kit_file), std::string::npos) << message;
}

TEST(Rules, GarbledFileNamesThePath) {
    const std::string root = source_dir() + "/tests/cases/rules";
    const std::string message = error_of<RuleError>([&] { Rules::load(root, "garbled"); });
    EXPECT_NE(message.find(root + "/garbled" + kit_file), std::string::npos) << message;
    EXPECT_NE(message.find("not a JSON"), std::string::npos) << message;
}

TEST(Rules, WrongShapeIsRefused) {
    error_of<RuleError>([] { Rules::from_json_text(R"({"rules": {"M1_a": 0.16}})", "inline"); });
    error_of<RuleError>([] { Rules::from_json_text(R"({"drc_rules": [0.16]})", "inline"); });
    error_of<RuleError>([] { Rules::from_json_text("", "inline"); });
}

TEST(Rules, OnlyNumbersAreKept) {
    const Rules rules = Rules::from_json_text(
        R"({"drc_rules": {"a": 0.16, "b": "No value", "c": true, "d": null, "e": 2}})", "inline");
    EXPECT_EQ(rules.nm("a"), 160);
    EXPECT_EQ(rules.nm("e"), 2000);
    for (const char *key : {"b", "c", "d"}) {
        const std::string message = error_of<RuleError>([&] { rules.um(key); });
        EXPECT_NE(message.find(std::string("rule ") + key), std::string::npos) << message;
    }
}

TEST(Rules, WholeNanometresOnly) {
    const Rules rules = Rules::from_json_text(
        R"({"drc_rules": {"half": 0.1605, "past": 0.160000002, "within": 0.1600000005, "negative": -0.075}})",
        "inline");
    for (const char *key : {"half", "past"}) {
        const std::string message = error_of<RuleError>([&] { rules.nm(key); });
        EXPECT_NE(message.find(key), std::string::npos) << message;
        EXPECT_NE(message.find("whole number of nm"), std::string::npos) << message;
    }
    EXPECT_EQ(rules.nm("within"), 160);
    EXPECT_EQ(rules.nm("negative"), -75);
}

TEST(Rules, SnapUp) {
    EXPECT_EQ(beset::snap_up(160, 5), 160);
    EXPECT_EQ(beset::snap_up(161, 5), 165);
    EXPECT_EQ(beset::snap_up(164, 5), 165);
}

// the supplement: rules of the layout rules document that the kit's rule file lacks

TEST(RuleSupplement, AddsTheProjectFile) {
    Rules rules = Rules::load(pdk_root(), "ihp-sg13g2");
    EXPECT_FALSE(rules.has("Mn_c1"));
    rules.add_supplement(source_dir() + "/tech/rules_supplement.toml");
    EXPECT_EQ(rules.nm("Mn_c1"), 50);
}

TEST(RuleSupplement, KeyOfTheKitIsRefused) {
    Rules rules = Rules::load(pdk_root(), "ihp-sg13g2");
    const std::string message = error_of<RuleError>(
        [&] { rules.add_supplement(source_dir() + "/tests/cases/rules/supplement/kit_key.toml"); });
    EXPECT_NE(message.find("M1_a"), std::string::npos) << message;
    EXPECT_EQ(rules.nm("M1_a"), 160);
}

TEST(RuleSupplement, TextValueIsRefused) {
    Rules rules = Rules::load(pdk_root(), "ihp-sg13g2");
    const std::string message = error_of<RuleError>(
        [&] { rules.add_supplement(source_dir() + "/tests/cases/rules/supplement/text_value.toml"); });
    EXPECT_NE(message.find("Mn_c1"), std::string::npos) << message;
}

TEST(RuleSupplement, GarbledFileIsRefused) {
    Rules rules = Rules::load(pdk_root(), "ihp-sg13g2");
    const std::string message = error_of<RuleError>(
        [&] { rules.add_supplement(source_dir() + "/tests/cases/rules/supplement/garbled.toml"); });
    EXPECT_NE(message.find("garbled.toml"), std::string::npos) << message;
}

TEST(RuleSupplement, MissingTableOrFileIsRefused) {
    Rules rules = Rules::load(pdk_root(), "ihp-sg13g2");
    std::string message = error_of<RuleError>(
        [&] { rules.add_supplement(source_dir() + "/tests/cases/rules/supplement/no_table.toml"); });
    EXPECT_NE(message.find("[rules]"), std::string::npos) << message;
    message = error_of<RuleError>(
        [&] { rules.add_supplement(source_dir() + "/tests/cases/rules/supplement/nosuchfile.toml"); });
    EXPECT_NE(message.find("nosuchfile.toml"), std::string::npos) << message;
}
