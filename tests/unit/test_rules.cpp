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

// Each bad supplement file is refused with a message holding the named text, and the kit's values stay.
TEST(RuleSupplement, BadFilesAreRefused) {
    const struct {
        const char *file, *named;
    } cases[] = {
        {"kit_key.toml", "M1_a"},          // a rule the kit's file already has
        {"text_value.toml", "Mn_c1"},      // a value that is text
        {"garbled.toml", "garbled.toml"},  // TOML that does not parse
        {"no_table.toml", "[rules]"},      // no [rules] table
        {"nosuchfile.toml", "nosuchfile.toml"},
    };
    for (const auto &c : cases) {
        Rules rules = Rules::load(pdk_root(), "ihp-sg13g2");
        const std::string path = source_dir() + "/tests/cases/rules/supplement/" + c.file;
        const std::string message = error_of<RuleError>([&] { rules.add_supplement(path); });
        EXPECT_NE(message.find(c.named), std::string::npos) << c.file << ": " << message;
        EXPECT_EQ(rules.nm("M1_a"), 160) << c.file;
    }
}
