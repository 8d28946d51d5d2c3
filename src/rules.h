// Design rule values read from the kit's rule file.
#pragma once

#include <map>
#include <stdexcept>
#include <string>

#include "geometry.h"

namespace beset {

struct RuleError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

class Rules {
  public:
    // reads libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json under pdk_root/kit;
    // throws RuleError naming the file when it is missing or not JSON
    static Rules load(const std::string &pdk_root, const std::string &kit);
    static Rules from_json_text(const std::string &text, const std::string &source);

    // value in um; throws RuleError with the key's name when absent or not a number
    double um(const std::string &key) const;
    // the same in nm, which must be a whole number of nm
    Coord nm(const std::string &key) const;
    // the manufacturing grid in nm (key "grid")
    Coord grid() const { return nm("grid"); }
    bool has(const std::string &key) const { return values_.count(key) != 0; }
    const std::string &source() const { return source_; }

    // Adds the rules of tech/rules_supplement.toml that the kit's rule file lacks. A key that the kit's file
    // has is an error, so the kit's own value always rules.
    void add_supplement(const std::string &path);

  private:
    std::map<std::string, double> values_;
    std::map<std::string, std::string> non_numbers_;  // key -> the value as written, for the error
    std::string source_;
};

// rounds up to the next multiple of step
inline Coord snap_up(Coord v, Coord step) { return ((v + step - 1) / step) * step; }

}  // namespace beset
