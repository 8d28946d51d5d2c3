#include "route.h"

#include <cstdio>
#include <stdexcept>

#include "route_model.h"

namespace beset {

namespace {

// the model's counts are cardinality constraints, which the SMT core solves no faster than sums
Checker &on_sat_core(Checker &checker, const std::string &stage) {
    if (checker.core() != Core::Sat) throw std::logic_error("routing " + stage + ": solved on the SAT core (Core::Sat)");
    return checker;
}

// a layout's candidates and the model on them; with reach false, the screen's model (no reach to the roots)
struct Built {
    routing::Candidates k;
    routing::Model m;
    bool buildable;  // false where some gate column can be reached by no contact and no strap

    Built(z3::context &ctx, Checker &checker, const Circuit &c, const DeviceLayout &L, const Sizes &z, const Template &t,
          const std::string &stage, bool reach)
        : k(routing::build_candidates(c, L, z, t, on_sat_core(checker, stage).settings().net_window)),
          m(ctx, checker.solver(), k, L, z, checker.settings().detour, stage) {
        buildable = m.add_choices();
        if (!buildable) return;
        m.add_conflicts();
        m.add_connectivity(reach);
        m.add_crossings();
        m.add_area();
    }
};

}  // namespace

z3::check_result screen_layout(z3::context &ctx, Checker &checker, const Circuit &c, const DeviceLayout &L,
                               const Sizes &z, const Template &t, int width_sites, const std::string &stage,
                               unsigned long long cap) {
    Built parts(ctx, checker, c, L, z, t, stage, false);
    if (!parts.buildable) return z3::unsat;
    return routing::screen_check(parts.m, checker, width_sites, cap);
}

RouteResult route_cell(z3::context &ctx, Checker &checker, const Circuit &c, const DeviceLayout &L, const Sizes &z,
                       const Template &t, int width_sites, const std::string &stage, const Comparison *against,
                       unsigned long long probe) {
    Built parts(ctx, checker, c, L, z, t, stage, true);
    std::printf("route %s: %zu elements, %zu via sites, %zu nets\n", stage.c_str(), parts.k.elems.size(),
                parts.k.sites.size(), parts.k.nets.size());
    if (!parts.buildable) return RouteResult{};
    return routing::search_routing(parts.m, checker, c, width_sites, against, probe);
}

}  // namespace beset
