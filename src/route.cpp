#include "route.h"

#include <cstdio>
#include <stdexcept>

#include "route_model.h"

namespace beset {

namespace {

// a layout's candidates and the model on them, which refers to them
struct Built {
    routing::Candidates k;
    routing::Model m;
    Built(z3::context &ctx, z3::solver &s, const Circuit &c, const DeviceLayout &L, const Sizes &z, const Template &t,
          const SolveSettings &settings, const std::string &stage)
        : k(routing::build_candidates(c, L, z, t, settings.net_window)), m(ctx, s, k, L, z, settings.detour, stage) {}
};

// every constraint of the routing model; false where some gate column can be reached by no contact and no strap
bool build_model(routing::Model &m) {
    if (!m.add_choices()) return false;
    m.add_conflicts();
    m.add_connectivity();
    m.add_crossings();
    m.add_area();
    return true;
}

}  // namespace

struct RoutingProblem::Parts : Built {
    using Built::Built;
};

RoutingProblem::RoutingProblem(z3::context &ctx, Checker &checker, const Circuit &c, const DeviceLayout &L,
                               const Sizes &z, const Template &t, const std::string &stage)
    : circuit_(c), checker_(checker) {
    // the model's counts are cardinality constraints, which the SMT core solves no faster than sums
    if (checker.core() != Core::Sat) throw std::logic_error("route_cell: the routing is solved on the SAT core (Core::Sat)");
    parts_ = std::make_unique<Parts>(ctx, checker.solver(), c, L, z, t, checker.settings(), stage);
    std::printf("route %s: %zu elements, %zu via sites, %zu nets\n", stage.c_str(), parts_->k.elems.size(),
                parts_->k.sites.size(), parts_->k.nets.size());
    buildable_ = build_model(parts_->m);
}

RoutingProblem::~RoutingProblem() = default;

RouteResult RoutingProblem::route(int width_sites, const Comparison *against, unsigned long long probe) {
    if (!buildable_) return RouteResult{};
    return routing::search_routing(parts_->m, checker_, circuit_, width_sites, against, probe);
}

z3::check_result screen_layout(z3::context &ctx, Checker &checker, const Circuit &c, const DeviceLayout &L,
                               const Sizes &z, const Template &t, int width_sites, const std::string &stage,
                               unsigned long long cap) {
    if (checker.core() != Core::Sat) throw std::logic_error("screen_layout: the routing is solved on the SAT core (Core::Sat)");
    Built parts(ctx, checker.solver(), c, L, z, t, checker.settings(), stage);
    routing::Model &m = parts.m;
    if (!m.add_choices()) return z3::unsat;
    m.add_conflicts();
    m.add_connectivity(false);
    m.add_crossings();
    m.add_area();
    return routing::screen_check(m, checker, width_sites, cap);
}

RouteResult route_cell(z3::context &ctx, Checker &checker, const Circuit &c, const DeviceLayout &L, const Sizes &z,
                       const Template &t, int width_sites, const std::string &stage, const Comparison *against) {
    RoutingProblem problem(ctx, checker, c, L, z, t, stage);
    return problem.route(width_sites, against);
}

}  // namespace beset
