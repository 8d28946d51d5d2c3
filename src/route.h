// Routing model: Metal1 tracks and stubs, Via1 and Metal2 on the placement found.
#pragma once

#include <map>
#include <string>
#include <vector>

#include "cdl.h"
#include "layout.h"
#include "solve.h"

namespace beset {

struct RouteObjective {
    int min_pin_hits = -1;  // hit points on the pin with the fewest
    int total_hits = -1;
    int metal2_segments = 0;

    // better: more on the weakest pin, then more in all, then fewer Metal2 segments
    bool better_than(const RouteObjective &o) const {
        if (min_pin_hits != o.min_pin_hits) return min_pin_hits > o.min_pin_hits;
        if (total_hits != o.total_hits) return total_hits > o.total_hits;
        return metal2_segments < o.metal2_segments;
    }
};

// between two routed layouts: the narrower, then the better objective
inline bool better_layout(int sites, const RouteObjective &objective, int other_sites, const RouteObjective &other) {
    if (sites != other_sites) return sites < other_sites;
    return objective.better_than(other);
}

// A layout tried after a routing is in hand is compared with that routing: its first check asks for a routing
// that beats it, and every check of the layout runs under the step limit and within the units left.
struct Comparison {
    RouteObjective incumbent;
    unsigned long long units = 0;  // resource units that this layout's checks may spend together
};

// routed: a routing and its objective, every step decided or listed (in a comparison, one that beats the
// incumbent); unroutable: no routing at all; not_better: none that beats the incumbent; undecided: the first
// check of a comparison spent its units
enum class RouteOutcome { Routed, Unroutable, NotBetter, Undecided };

struct RouteResult {
    RouteOutcome outcome = RouteOutcome::Unroutable;
    bool routed() const { return outcome == RouteOutcome::Routed; }
    RouteObjective objective;
    std::vector<Shape> shapes;  // routed Metal1, Via1, Metal2 and the chosen gate contacts
    std::map<std::string, std::vector<std::pair<Coord, Coord>>> hit_points;
    std::vector<Coord> metal2_tracks;
    std::vector<std::string> undecided_steps;  // improvements of the objective left unproved at the step limit
};

// Routes every signal net of the cell on the fixed layout; routed is false when no routing exists, or, with a
// comparison, when none beats the incumbent or the comparison's units ran out first. Without a comparison, probe
// caps the first check's units where it is above 0, and a first check that spends them gives outcome Undecided
// instead of stopping the cell.
RouteResult route_cell(z3::context &ctx, Checker &checker, const Circuit &c, const DeviceLayout &L,
                       const Sizes &z, const Template &t, int width_sites, const std::string &stage,
                       const Comparison *against = nullptr, unsigned long long probe = 0);

// A cheap necessary check before the full one: the routing model without the reach of each net to its root, with
// crossing constraints in its place (every net that has metal on both sides of a vertical line meets the line).
// Every routing of the full model is one of this model, so unsat proves the layout unroutable. sat says nothing,
// and unknown (cap spent) neither.
z3::check_result screen_layout(z3::context &ctx, Checker &checker, const Circuit &c, const DeviceLayout &L,
                               const Sizes &z, const Template &t, int width_sites, const std::string &stage,
                               unsigned long long cap);

}  // namespace beset
