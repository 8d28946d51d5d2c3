#include <algorithm>
#include <set>

#include "route_model.h"

namespace beset::routing {

namespace {

// hit points of each pin and the Metal2 segments, as Booleans whose counts the search bounds with cardinality
// constraints (z3::atleast, z3::atmost) on the SAT core, and the value of a model
struct Objective {
    z3::context &ctx;
    std::vector<z3::expr_vector> pin_hits;  // one Boolean a via site, per pin
    z3::expr_vector all_hits;
    z3::expr_vector metal2_used;

    Objective(Model &m) : ctx(m.ctx), all_hits(m.ctx), metal2_used(m.ctx) {
        const Candidates &k = m.k;
        for (const std::string &pin : k.pins) {
            int n = k.net_index(pin);
            z3::expr_vector hits(ctx);
            for (const Site &st : k.sites) {
                z3::expr_vector pad(ctx);
                for (int e : st.metal1)
                    if (k.allowed[e][n]) pad.push_back(m.u[e][n]);
                if (pad.empty()) continue;
                z3::expr_vector clear(ctx);
                for (int e : st.metal2_near) clear.push_back(!m.used[e]);
                z3::expr h = z3::mk_or(pad) && (clear.empty() ? ctx.bool_val(true) : z3::mk_and(clear));
                hits.push_back(h);
                all_hits.push_back(h);
            }
            pin_hits.push_back(hits);
        }
        for (size_t e = k.first_metal2; e < k.end_metal2; ++e)
            if (k.elems[e].kind == Kind::Metal2) metal2_used.push_back(m.used[e]);
    }

    // at least n of v; a pin without a site holds no hit point
    z3::expr at_least(const z3::expr_vector &v, int n) const {
        if (n <= 0) return ctx.bool_val(true);
        if (static_cast<int>(v.size()) < n) return ctx.bool_val(false);
        return z3::atleast(v, static_cast<unsigned>(n));
    }
    z3::expr at_most(const z3::expr_vector &v, int n) const {
        if (n < 0) return ctx.bool_val(false);
        if (static_cast<int>(v.size()) <= n) return ctx.bool_val(true);
        return z3::atmost(v, static_cast<unsigned>(n));
    }
    z3::expr every_pin_at_least(int n) const {
        z3::expr_vector all(ctx);
        for (const z3::expr_vector &v : pin_hits) all.push_back(at_least(v, n));
        return all.empty() ? ctx.bool_val(true) : z3::mk_and(all);
    }

    static int count(const z3::model &model, const z3::expr_vector &v) {
        int c = 0;
        for (unsigned i = 0; i < v.size(); ++i) c += model.eval(v[i], true).is_true() ? 1 : 0;
        return c;
    }

    RouteObjective value(const z3::model &model) const {
        RouteObjective o;
        o.min_pin_hits = 1 << 30;
        for (const z3::expr_vector &v : pin_hits) o.min_pin_hits = std::min(o.min_pin_hits, count(model, v));
        if (pin_hits.empty()) o.min_pin_hits = 0;
        o.total_hits = count(model, all_hits);
        o.metal2_segments = count(model, metal2_used);
        return o;
    }
};

// Each solution is split into its pieces, and every piece of a net that does not hold the net's root gets a cut
// (a wire must leave it, or it must go). A connected routing joins such a piece to the root outside it, so every
// cut holds for it. The reach encoding makes every answer connected already, so a cut here means a fault in that
// encoding.
class ConnectedCheck {
  public:
    ConnectedCheck(Model &m, Checker &checker, const Circuit &c, int width_sites, const Comparison *against,
                   unsigned long long probe)
        : m_(m), checker_(checker), circuit_(c), width_sites_(width_sites), against_(against), probe_(probe),
          first_record_(checker.records().size()) {}

    // A check whose sat answer is connected; cuts stay, since every connected routing satisfies them. An
    // improvement runs under the step limit, and a spent limit there is remembered, not thrown. In a comparison
    // every check is an improvement, within the units that the layout has left.
    bool operator()(const std::string &step, const z3::expr_vector &assume, z3::model *out, bool improvement = false) {
        while (true) {
            std::string stage = m_.stage + "/" + step;
            z3::check_result r;
            if (against_) {
                unsigned long long left = units_left();
                r = left == 0 ? z3::unknown : checker_.check_step(stage, width_sites_, assume, left);
            } else if (improvement) {
                // the improvements of one layout share the objective's units
                unsigned long long budget = checker_.settings().objective_rlimit;
                if (budget == 0) {
                    r = checker_.check_step(stage, width_sites_, assume);
                } else if (improving_ >= budget) {
                    r = z3::unknown;
                } else {
                    r = checker_.check_step(stage, width_sites_, assume, budget - improving_);
                    improving_ += checker_.records().back().rlimit_used;
                }
            } else if (probe_ > 0) {
                // a first check under the probe's cap: unknown is an answer, the layout is left undecided
                r = checker_.check_step(stage, width_sites_, assume, std::min(probe_, checker_.rlimit()));
            } else {
                r = checker_.check(stage, width_sites_, assume);
            }
            if (r == z3::unknown) undecided.push_back(step);
            if (r != z3::sat) return false;
            z3::model model = m_.s.get_model();
            if (add_cuts(model) == 0) {
                *out = model;
                return true;
            }
            if (++rounds_ > max_rounds)
                throw SolveFailure("cell " + circuit_.name + ": stage " + m_.stage + "/" + step + " at width " +
                                   std::to_string(width_sites_) + " sites needed more than " +
                                   std::to_string(max_rounds) + " connectivity cut rounds");
        }
    }

    std::vector<std::string> undecided;  // improvements whose check spent the step limit

  private:
    unsigned long long units_left() const {
        unsigned long long used = 0;
        const std::vector<SolveRecord> &records = checker_.records();
        for (size_t i = first_record_; i < records.size(); ++i) used += records[i].rlimit_used;
        return used >= against_->units ? 0 : against_->units - used;
    }

    int add_cuts(const z3::model &model) {
        const Candidates &k = m_.k;
        const size_t E = k.elems.size();
        const int N = static_cast<int>(k.nets.size());
        int added = 0;
        std::vector<int> net_of(E, -1);
        // pieces in metal; poly joins no metal (the model's connectivity)
        for (size_t e = 0; e < E; ++e) {
            if (is_poly(k.elems[e].kind)) continue;
            for (int n = 0; n < N; ++n)
                if (k.allowed[e][n] && model.eval(m_.u[e][n], true).is_true()) net_of[e] = n;
        }
        std::vector<int> piece(E, -1);
        int pieces = 0;
        for (int n = 0; n < N; ++n) {
            // pieces of net n
            std::vector<std::vector<int>> members;
            for (size_t e0 = 0; e0 < E; ++e0) {
                if (net_of[e0] != n || piece[e0] >= 0) continue;
                std::vector<int> stack{static_cast<int>(e0)}, list;
                piece[e0] = pieces;
                while (!stack.empty()) {
                    int e = stack.back();
                    stack.pop_back();
                    list.push_back(e);
                    for (int f : m_.adjacent[e])
                        if (net_of[f] == n && piece[f] < 0) {
                            piece[f] = pieces;
                            stack.push_back(f);
                        }
                }
                members.push_back(list);
                ++pieces;
            }
            if (members.size() <= 1) continue;
            for (size_t i = 0; i < members.size(); ++i) {
                bool rooted = false;
                for (int e : members[i]) rooted = rooted || model.eval(m_.root_of(e, n), true).is_true();
                if (rooted) continue;
                std::set<int> inside(members[i].begin(), members[i].end());
                z3::expr_vector cut(m_.ctx);
                for (int e : members[i]) {
                    for (int f : m_.adjacent[e])
                        if (!inside.count(f) && k.allowed[f][n]) cut.push_back(m_.u[f][n]);
                    if (k.elems[e].kind != Kind::Fixed) cut.push_back(!m_.u[e][n]);
                }
                m_.s.add(cut.empty() ? m_.ctx.bool_val(false) : z3::mk_or(cut));
                ++added;
            }
        }
        return added;
    }

    static constexpr int max_rounds = 400;
    Model &m_;
    Checker &checker_;
    const Circuit &circuit_;
    int width_sites_;
    const Comparison *against_;
    unsigned long long probe_;
    unsigned long long improving_ = 0;  // units of the improvements so far
    size_t first_record_;
    int rounds_ = 0;
};

RouteResult shapes_of(const Model &m, const z3::model &best, const RouteObjective &obj) {
    const Candidates &k = m.k;
    const int N = static_cast<int>(k.nets.size());
    RouteResult result;
    result.outcome = RouteOutcome::Routed;
    result.objective = obj;
    std::set<Coord> tracks;
    for (size_t e = 0; e < k.elems.size(); ++e) {
        if (k.elems[e].kind == Kind::Fixed) continue;
        if (k.elems[e].kind == Kind::Strip) {
            if (!best.eval(m.used[e], true).is_true()) continue;
            const StripOption &o = m.L.strips[k.elems[e].option];
            for (const Rect &r : o.contacts) result.shapes.push_back({"Cont", "drawing", r, o.net});
            result.shapes.push_back({"Metal1", "drawing", o.metal, o.net});
            continue;
        }
        int net = -1;
        for (int n = 0; n < N; ++n)
            if (k.allowed[e][n] && best.eval(m.u[e][n], true).is_true()) net = n;
        if (net < 0) continue;
        const Element &el = k.elems[e];
        Shape sh;
        sh.net = k.nets[net];
        sh.rect = el.rect;
        switch (el.kind) {
        case Kind::Bar:
        case Kind::Vertical:
            sh.layer = "Metal1";
            result.shapes.push_back(sh);
            break;
        case Kind::Gate: {
            const GateOption &o = m.L.gate_options[el.option];
            result.shapes.push_back({"GatPoly", "drawing", o.poly, o.net});
            result.shapes.push_back({"Cont", "drawing", o.cont, o.net});
            result.shapes.push_back({"Metal1", "drawing", o.metal, o.net});
            break;
        }
        case Kind::Poly:
            for (const Rect &r : m.L.poly_straps[el.option].poly) result.shapes.push_back({"GatPoly", "drawing", r, sh.net});
            break;
        case Kind::Metal2:
            sh.layer = "Metal2";
            result.shapes.push_back(sh);
            tracks.insert(el.track_x);
            break;
        case Kind::Via:
            sh.layer = "Via1";
            result.shapes.push_back(sh);
            break;
        default:
            break;
        }
    }
    result.metal2_tracks.assign(tracks.begin(), tracks.end());

    for (const std::string &pin : k.pins) {
        int n = k.net_index(pin);
        for (const Site &st : k.sites) {
            bool pad = false, clear = true;
            for (int e : st.metal1)
                if (k.allowed[e][n] && best.eval(m.u[e][n], true).is_true()) pad = true;
            for (int e : st.metal2_near)
                if (best.eval(m.used[e], true).is_true()) clear = false;
            if (pad && clear) result.hit_points[pin].push_back({st.x, st.y});
        }
    }
    return result;
}

}  // namespace

z3::check_result screen_check(Model &m, Checker &checker, int width_sites, unsigned long long cap) {
    Objective objective(m);
    z3::expr_vector none(m.ctx);
    m.s.add(objective.every_pin_at_least(1));
    return checker.check_step(m.stage + "/screen", width_sites, none, std::min(cap, checker.rlimit()));
}

RouteResult search_routing(Model &m, Checker &checker, const Circuit &c, int width_sites, const Comparison *against,
                           unsigned long long probe) {
    Objective objective(m);
    ConnectedCheck connected_check(m, checker, c, width_sites, against, probe);
    int guard_id = 0;
    auto guarded = [&](const z3::expr &bound) {
        z3::expr g = m.ctx.bool_const(("route_bound" + std::to_string(guard_id++)).c_str());
        m.s.add(z3::implies(g, bound));
        z3::expr_vector a(m.ctx);
        a.push_back(g);
        return a;
    };

    // lexicographic search by plain checks with tightening bounds, from any routing or from one that beats the
    // incumbent
    z3::model best(m.ctx);
    RouteResult none;
    if (!against) {
        if (!connected_check("feasible", guarded(objective.every_pin_at_least(1)), &best)) {
            if (!connected_check.undecided.empty()) none.outcome = RouteOutcome::Undecided;
            return none;
        }
    } else {
        const RouteObjective &in = against->incumbent;
        z3::expr beats = objective.every_pin_at_least(in.min_pin_hits + 1) ||
                         (objective.every_pin_at_least(in.min_pin_hits) &&
                          (objective.at_least(objective.all_hits, in.total_hits + 1) ||
                           (objective.at_least(objective.all_hits, in.total_hits) &&
                            objective.at_most(objective.metal2_used, in.metal2_segments - 1))));
        std::string step = "beats(min_pin_hits=" + std::to_string(in.min_pin_hits) + ",total_hits=" +
                           std::to_string(in.total_hits) + ",metal2_segments=" + std::to_string(in.metal2_segments) + ")";
        if (!connected_check(step, guarded(beats), &best)) {
            none.outcome = connected_check.undecided.empty() ? RouteOutcome::NotBetter : RouteOutcome::Undecided;
            return none;
        }
    }
    RouteObjective obj = objective.value(best);

    // the weakest pin
    while (true) {
        z3::model model(m.ctx);
        if (!connected_check("min_pin_hits>=" + std::to_string(obj.min_pin_hits + 1),
                             guarded(objective.every_pin_at_least(obj.min_pin_hits + 1)), &model, true))
            break;
        best = model;
        obj = objective.value(best);
    }
    m.s.add(objective.every_pin_at_least(obj.min_pin_hits));

    // every pin
    while (true) {
        z3::model model(m.ctx);
        if (!connected_check("total_hits>=" + std::to_string(obj.total_hits + 1),
                             guarded(objective.at_least(objective.all_hits, obj.total_hits + 1)), &model, true))
            break;
        best = model;
        obj = objective.value(best);
    }
    m.s.add(objective.at_least(objective.all_hits, obj.total_hits));

    // fewer Metal2 segments
    while (obj.metal2_segments > 0) {
        z3::model model(m.ctx);
        if (!connected_check("metal2_segments<=" + std::to_string(obj.metal2_segments - 1),
                             guarded(objective.at_most(objective.metal2_used, obj.metal2_segments - 1)), &model, true))
            break;
        best = model;
        obj = objective.value(best);
    }

    RouteResult result = shapes_of(m, best, obj);
    result.undecided_steps = connected_check.undecided;
    return result;
}

}  // namespace beset::routing
