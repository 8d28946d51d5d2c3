// Placement model: a column and a flip for every transistor, in two rows.
#pragma once

#include <string>
#include <vector>

#include "cdl.h"
#include "solve.h"

namespace beset {

struct Placement {
    int columns = 0;                   // gate columns; diffusion slots lie between and around them
    std::vector<int> nmos_at, pmos_at;  // device index per column, -1 where the row has a break
    std::vector<bool> flip;            // per device: false puts the source on the left
};

// the device's net on the left or right of its gate column
std::string left_net(const Mos &m, bool flip);
std::string right_net(const Mos &m, bool flip);

bool is_supply(const std::string &net);
// a transistor whose gate is a supply net (one half of a transmission gate held on)
bool is_tie(const Mos &m);

// Columns needed by the wider row: devices plus the diffusion breaks that the diffusion graph forces.
int column_lower_bound(const Circuit &c);

class Placer {
  public:
    Placer(z3::context &ctx, Checker &checker, const Circuit &c, int columns, int width_sites);
    // the next placement at this width; false once every placement has been found
    bool next(Placement &out);

  private:
    z3::context &ctx_;
    Checker &checker_;
    const Circuit &circuit_;
    int columns_;
    int width_sites_;
    int found_ = 0;
    std::vector<z3::expr> column_, flip_;
};

}  // namespace beset
