#include <set>

#include "route_model.h"

namespace beset::routing {

Model::Model(z3::context &ctx_, z3::solver &s_, const Candidates &k_, const DeviceLayout &L_, const Sizes &z_,
             const std::string &stage_)
    : ctx(ctx_), s(s_), k(k_), L(L_), z(z_), stage(stage_), u(k_.elems.size()), adjacent(k_.elems.size()) {
    const size_t E = k.elems.size();
    const int N = static_cast<int>(k.nets.size());
    for (size_t e = 0; e < E; ++e) {
        z3::expr_vector any(ctx);
        bool fixed = k.elems[e].kind == Kind::Fixed;
        for (int n = 0; n < N; ++n) {
            z3::expr v = ctx.bool_val(false);
            if (k.allowed[e][n]) {
                if (fixed) v = ctx.bool_val(true);
                else v = ctx.bool_const((stage + "_u" + std::to_string(e) + "_" + std::to_string(n)).c_str());
            }
            u[e].push_back(v);
            any.push_back(v);
        }
        used.push_back(fixed ? ctx.bool_val(true) : (any.empty() ? ctx.bool_val(false) : z3::mk_or(any)));

        // one net an element
        if (!fixed) {
            z3::expr_vector live(ctx);
            for (int n = 0; n < N; ++n)
                if (k.allowed[e][n]) live.push_back(u[e][n]);
            if (live.size() > 1) s.add(z3::atmost(live, 1));
        }
    }
}

bool Model::add_gate_choice() {
    std::map<int, z3::expr_vector> by_column;
    for (size_t e = 0; e < k.elems.size(); ++e)
        if (k.elems[e].kind == Kind::Gate) {
            int col = L.gate_options[k.elems[e].option].column;
            by_column.emplace(col, z3::expr_vector(ctx));
            by_column.at(col).push_back(used[e]);
        }
    std::set<int> columns_with_gates;
    for (const GateOption &o : L.gate_options) columns_with_gates.insert(o.column);
    for (int col : columns_with_gates) {
        if (!by_column.count(col)) return false;
        s.add(z3::atmost(by_column.at(col), 1) && z3::atleast(by_column.at(col), 1));
    }
    return true;
}

void Model::add_conflicts() {
    const size_t E = k.elems.size();
    const int N = static_cast<int>(k.nets.size());
    for (size_t a = 0; a < E; ++a) {
        for (size_t b = a + 1; b < E; ++b) {
            const Element &ea = k.elems[a], &eb = k.elems[b];
            if (ea.kind == Kind::Fixed && eb.kind == Kind::Fixed) continue;

            // Metal1 against Metal1: too close, or joined (then of one net)
            if (is_metal1(ea.kind) && is_metal1(eb.kind)) {
                Relation r = relate(ea.rect, eb.rect, z.m1_space, z.m1_wide_space, z.m1_wide_width, z.m1_wide_run);
                if (r == Relation::Conflict) s.add(!used[a] || !used[b]);
                if (r == Relation::Connect) {
                    for (int n = 0; n < N; ++n) {
                        if (k.allowed[a][n]) s.add(z3::implies(u[a][n] && used[b], u[b][n]));
                        if (k.allowed[b][n]) s.add(z3::implies(u[b][n] && used[a], u[a][n]));
                    }
                    adjacent[a].push_back(static_cast<int>(b));
                    adjacent[b].push_back(static_cast<int>(a));
                }
            }

            // gate poly of two columns
            if (ea.kind == Kind::Gate && eb.kind == Kind::Gate) {
                const GateOption &oa = L.gate_options[ea.option], &ob = L.gate_options[eb.option];
                if (oa.column != ob.column &&
                    (rects_overlap(oa.poly, ob.poly) || rect_gap(oa.poly, ob.poly) < z.poly_space))
                    s.add(!used[a] || !used[b]);
            }

            // Metal2 line ends on one track
            if (ea.kind == Kind::Metal2 && eb.kind == Kind::Metal2 && ea.track_x == eb.track_x) {
                if (rects_overlap(ea.rect, eb.rect) || rect_gap(ea.rect, eb.rect) < z.m2_space) s.add(!used[a] || !used[b]);
            }
        }
    }

    // a via stands on Metal1 and Metal2 of its net
    for (size_t e = 0; e < E; ++e) {
        if (k.elems[e].kind != Kind::Via) continue;
        const Site &st = k.sites[k.elems[e].site];
        for (int n = 0; n < N; ++n) {
            if (!k.allowed[e][n]) continue;
            z3::expr_vector m1(ctx), m2(ctx);
            for (int m : st.metal1)
                if (k.allowed[m][n]) m1.push_back(u[m][n]);
            for (int m : st.metal2) m2.push_back(u[m][n]);
            s.add(z3::implies(u[e][n], z3::mk_or(m1) && z3::mk_or(m2)));
        }
        for (int m : st.metal1) {
            adjacent[e].push_back(m);
            adjacent[m].push_back(static_cast<int>(e));
        }
        for (int m : st.metal2) {
            adjacent[e].push_back(m);
            adjacent[m].push_back(static_cast<int>(e));
        }
    }
}

void Model::add_connectivity() {
    const size_t E = k.elems.size();
    const int N = static_cast<int>(k.nets.size());

    // locally: a used element that is no terminal touches another of its net
    for (size_t e = 0; e < E; ++e) {
        if (k.elems[e].kind == Kind::Fixed) continue;
        for (int n = 0; n < N; ++n) {
            if (!k.allowed[e][n]) continue;
            z3::expr_vector touch(ctx);
            for (int f : adjacent[e])
                if (k.allowed[f][n]) touch.push_back(u[f][n]);
            s.add(z3::implies(u[e][n], touch.empty() ? ctx.bool_val(false) : z3::mk_or(touch)));
        }
    }

    // in full: reach[e][k] says that e is joined to its net's root within k steps
    const int depth = 16;
    std::vector<int> root(N, -1), root_column(N, -1);
    for (size_t e = 0; e < E; ++e)
        if (k.elems[e].kind == Kind::Fixed) {
            int n = k.net_index(k.elems[e].fixed_net);
            if (n >= 0 && root[n] < 0) root[n] = static_cast<int>(e);
        }
    for (int n = 0; n < N; ++n)
        if (root[n] < 0)
            for (const GateOption &o : L.gate_options)
                if (o.net == k.nets[n] && (root_column[n] < 0 || o.column < root_column[n])) root_column[n] = o.column;
    for (int n = 0; n < N; ++n) {
        std::vector<int> members;
        for (size_t e = 0; e < E; ++e)
            if (k.allowed[e][n]) members.push_back(static_cast<int>(e));
        std::vector<z3::expr> prev;
        std::map<int, int> index;
        for (size_t i = 0; i < members.size(); ++i) index[members[i]] = static_cast<int>(i);
        for (int e : members) {
            bool is_root = root[n] == e || (k.elems[e].kind == Kind::Gate && root[n] < 0 &&
                                            L.gate_options[k.elems[e].option].column == root_column[n]);
            prev.push_back(is_root ? u[e][n] : ctx.bool_val(false));
        }
        for (int step = 1; step <= depth; ++step) {
            std::vector<z3::expr> next;
            for (size_t i = 0; i < members.size(); ++i) {
                int e = members[i];
                z3::expr r = ctx.bool_const((stage + "_r" + std::to_string(n) + "_" + std::to_string(e) + "_" + std::to_string(step)).c_str());
                z3::expr_vector from(ctx);
                from.push_back(prev[i]);
                for (int f : adjacent[e])
                    if (index.count(f)) from.push_back(prev[index[f]]);
                s.add(z3::implies(r, u[e][n] && z3::mk_or(from)));
                next.push_back(r);
            }
            prev = next;
        }
        for (size_t i = 0; i < members.size(); ++i) s.add(z3::implies(u[members[i]][n], prev[i]));
    }
}

}  // namespace beset::routing
