// z3 settings shared by every model, and the accounting of each check.
#pragma once

#include <stdexcept>
#include <string>
#include <vector>

#include <z3++.h>

#include "report.h"

namespace beset {

struct SolveFailure : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct SolveSettings {
    unsigned seed = 1;
    unsigned long long rlimit = 250000000;       // resource units for one check
    unsigned long long step_rlimit = 150000000;  // for one improvement of the routing objective
    unsigned long long search_rlimit = 0;        // for the whole search of one cell; 0 for no bound
    // for the layouts routed after the first routing is in hand, together; 0 compares none
    unsigned long long compare_rlimit = 40000000;
    // for the improvements of one layout's objective, together, each also under the step limit; 0 for no bound
    unsigned long long objective_rlimit = 60000000;
    int detour = 4;  // routing: steps a piece's way to its net's root may run beyond its longest shortest way
    long long net_window = 480;  // routing: nm that an inner net's wire may run in x beyond its terminals
};

// The z3 core that a model is solved on: the SMT core for the placement, whose spans are integers, and the SAT
// core for finite domains (QF_FD) for the routing, which is Boolean with its counts as cardinality constraints.
enum class Core { Smt, Sat };

// One z3 solver with a fixed seed, one thread and a resource limit for each check.
class Checker {
  public:
    Checker(z3::context &ctx, const SolveSettings &settings, std::string cell, Core core = Core::Smt);

    z3::solver &solver() { return solver_; }

    // Runs one check and records it. sat and unsat are answers; unknown (a spent limit or anything else)
    // throws SolveFailure naming the cell, the stage and the limit.
    z3::check_result check(const std::string &stage, int width_sites);
    z3::check_result check(const std::string &stage, int width_sites, const z3::expr_vector &assumptions);
    // A check of an improvement under its own limit, where unknown is an answer: the improvement was not found.
    // cap, where given, lowers the limit further; a cap of 0 is refused, since z3 reads an rlimit of 0 as none.
    z3::check_result check_step(const std::string &stage, int width_sites, const z3::expr_vector &assumptions,
                                unsigned long long cap = ~0ULL);

    const std::vector<SolveRecord> &records() const { return records_; }
    const std::string &cell() const { return cell_; }
    unsigned long long rlimit() const { return settings_.rlimit; }
    const SolveSettings &settings() const { return settings_; }
    Core core() const { return core_; }

  private:
    unsigned long long resource_count();
    z3::check_result run(const std::string &stage, int width_sites, const z3::expr_vector &assumptions,
                         unsigned long long limit);

    z3::context &ctx_;
    SolveSettings settings_;
    std::string cell_;
    Core core_;
    z3::solver solver_;
    std::vector<SolveRecord> records_;
};

}  // namespace beset
