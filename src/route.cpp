#include "route.h"

#include <cstdio>
#include <stdexcept>

#include "route_model.h"

namespace beset {

RouteResult route_cell(z3::context &ctx, Checker &checker, const Circuit &c, const DeviceLayout &L, const Sizes &z,
                       const Template &t, int width_sites, const std::string &stage, const Comparison *against) {
    // the model's counts are cardinality constraints, which the SMT core solves no faster than sums
    if (checker.core() != Core::Sat) throw std::logic_error("route_cell: the routing is solved on the SAT core (Core::Sat)");
    routing::Candidates k = routing::build_candidates(c, L, z, t, checker.settings().net_window);
    std::printf("route %s: %zu elements, %zu via sites, %zu nets\n", stage.c_str(), k.elems.size(), k.sites.size(),
                k.nets.size());

    routing::Model m(ctx, checker.solver(), k, L, z, checker.settings().detour, stage);
    if (!m.add_choices()) return RouteResult{};
    m.add_conflicts();
    m.add_connectivity();
    m.add_area();
    return routing::search_routing(m, checker, c, width_sites, against);
}

}  // namespace beset
