#include "rules.h"

#include <cmath>
#include <filesystem>
#include <fstream>
#include <sstream>

#include <nlohmann/json.hpp>

namespace beset {

namespace fs = std::filesystem;

Rules Rules::load(const std::string &pdk_root, const std::string &kit) {
    const fs::path kit_dir = fs::path(pdk_root) / kit;
    const fs::path file = kit_dir / "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json";

    std::error_code ec;
    if (!fs::is_directory(kit_dir, ec))
        throw RuleError("kit folder " + kit_dir.string() + " does not exist, so there is no rule file " +
                        file.string());

    std::ifstream in(file, std::ios::binary);
    if (!in)
        throw RuleError("cannot read rule file " + file.string());
    std::ostringstream text;
    text << in.rdbuf();
    if (in.bad())
        throw RuleError("cannot read rule file " + file.string());
    return from_json_text(text.str(), file.string());
}

Rules Rules::from_json_text(const std::string &text, const std::string &source) {
    nlohmann::json doc;
    try {
        doc = nlohmann::json::parse(text);
    } catch (const nlohmann::json::parse_error &e) {
        throw RuleError(source + ": not a JSON rule file: " + e.what());
    }

    if (!doc.is_object() || !doc.contains("drc_rules") || !doc["drc_rules"].is_object())
        throw RuleError(source + ": no \"drc_rules\" object");

    Rules rules;
    rules.source_ = source;
    for (const auto &[key, value] : doc["drc_rules"].items()) {
        if (value.is_number())
            rules.values_[key] = value.get<double>();
        else
            rules.non_numbers_[key] = value.dump();
    }
    return rules;
}

double Rules::um(const std::string &key) const {
    auto it = values_.find(key);
    if (it != values_.end())
        return it->second;

    auto text = non_numbers_.find(key);
    if (text != non_numbers_.end())
        throw RuleError("rule " + key + " in " + source_ + " is not a number (" + text->second + ")");
    throw RuleError("rule " + key + " is missing from " + source_);
}

Coord Rules::nm(const std::string &key) const {
    const double value = um(key) * 1000.0;
    const double whole = std::round(value);
    if (!std::isfinite(value) || std::fabs(value - whole) > 1e-6) {
        std::ostringstream msg;
        msg.precision(12);
        msg << "rule " << key << " = " << um(key) << " um in " << source_ << " is not a whole number of nm";
        throw RuleError(msg.str());
    }
    return static_cast<Coord>(whole);
}

}  // namespace beset
