#include "solve.h"

#include <algorithm>
#include <chrono>
#include <sstream>

namespace beset {

namespace {

z3::solver make_solver(z3::context &ctx, Core core) {
    if (core == Core::Sat) return z3::solver(ctx, "QF_FD");
    return z3::tactic(ctx, "smt").mk_solver();
}

}  // namespace

Checker::Checker(z3::context &ctx, const SolveSettings &settings, std::string cell, Core core)
    : ctx_(ctx), settings_(settings), cell_(std::move(cell)), core_(core), solver_(make_solver(ctx, core)) {
    z3::params p(ctx_);
    p.set("random_seed", settings_.seed);
    p.set("threads", 1u);
    solver_.set(p);
}

unsigned long long Checker::resource_count() {
    z3::stats st = solver_.statistics();
    for (unsigned i = 0; i < st.size(); ++i) {
        if (st.key(i) == "rlimit count") {
            return st.is_uint(i) ? st.uint_value(i) : static_cast<unsigned long long>(st.double_value(i));
        }
    }
    return 0;
}

z3::check_result Checker::check(const std::string &stage, int width_sites) {
    z3::expr_vector none(ctx_);
    return check(stage, width_sites, none);
}

z3::check_result Checker::check(const std::string &stage, int width_sites, const z3::expr_vector &assumptions) {
    z3::check_result r = run(stage, width_sites, assumptions, settings_.rlimit);
    if (r == z3::unknown) {
        std::ostringstream msg;
        msg << "cell " << cell_ << ": stage " << stage;
        if (width_sites >= 0) msg << " at width " << width_sites << " sites";
        msg << " ended undecided (" << solver_.reason_unknown() << ") with rlimit " << settings_.rlimit;
        throw SolveFailure(msg.str());
    }
    return r;
}

z3::check_result Checker::check_step(const std::string &stage, int width_sites, const z3::expr_vector &assumptions,
                                     unsigned long long cap) {
    if (cap == 0) throw std::logic_error("check_step: a cap of 0 units would run " + stage + " without a limit");
    return run(stage, width_sites, assumptions, std::min({settings_.step_rlimit, settings_.rlimit, cap}));
}

z3::check_result Checker::run(const std::string &stage, int width_sites, const z3::expr_vector &assumptions,
                              unsigned long long limit) {
    unsigned long long before = resource_count();
    z3::params p(ctx_);
    // z3 counts the limit from where the running total stands when the check starts
    p.set("rlimit", static_cast<unsigned>(limit > 0xffffffffULL ? 0xffffffffULL : limit));
    solver_.set(p);

    auto t0 = std::chrono::steady_clock::now();
    z3::check_result r = assumptions.empty() ? solver_.check() : solver_.check(assumptions);
    double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
    unsigned long long used = resource_count() - before;

    SolveRecord rec;
    rec.stage = stage;
    rec.width_sites = width_sites;
    rec.status = r == z3::sat ? "sat" : r == z3::unsat ? "unsat" : "unknown";
    rec.core = core_ == Core::Sat ? "sat" : "smt";
    rec.rlimit_used = used;
    rec.rlimit_limit = limit;
    rec.wall_seconds = seconds;
    records_.push_back(rec);

    std::ostringstream line;
    line << "solve " << cell_ << " " << stage << " core=" << rec.core << " width=" << (width_sites < 0 ? std::string("open") : std::to_string(width_sites)) << " status=" << rec.status
         << " rlimit_used=" << used << " rlimit=" << limit << " wall_s=" << seconds;
    std::fprintf(stdout, "%s\n", line.str().c_str());
    std::fflush(stdout);
    return r;
}

}  // namespace beset
