#include <toml++/toml.hpp>

#include "rules.h"

namespace beset {

void Rules::add_supplement(const std::string &path) {
    toml::table doc;
    try {
        doc = toml::parse_file(path);
    } catch (const toml::parse_error &e) {
        throw RuleError("cannot read rule supplement " + path + ": " + std::string(e.description()));
    }
    const toml::table *rules = doc["rules"].as_table();
    if (!rules) throw RuleError(path + ": no [rules] table");
    for (auto &&[key, value] : *rules) {
        std::string name(key.str());
        if (values_.count(name) || non_numbers_.count(name))
            throw RuleError(path + ": rule " + name + " is in the kit's rule file already; drop it here");
        auto v = value.value<double>();
        if (!v) throw RuleError(path + ": rule " + name + " is not a number");
        values_[name] = *v;
    }
}

}  // namespace beset
