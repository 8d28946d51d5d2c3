#include <algorithm>
#include <set>

#include "route_model.h"

namespace beset::routing {

Model::Model(z3::context &ctx_, z3::solver &s_, const Candidates &k_, const DeviceLayout &L_, const Sizes &z_,
             int tracks_, const std::string &stage_)
    : ctx(ctx_), s(s_), k(k_), L(L_), z(z_), tracks(tracks_), stage(stage_), u(k_.elems.size()), adjacent(k_.elems.size()) {
    const size_t E = k.elems.size();
    const int N = static_cast<int>(k.nets.size());
    for (size_t e = 0; e < E; ++e) {
        z3::expr_vector any(ctx);
        bool fixed = k.elems[e].kind == Kind::Fixed;
        for (int n = 0; n < N; ++n) {
            z3::expr v = ctx.bool_val(false);
            if (k.allowed[e][n]) {
                if (fixed) v = ctx.bool_val(true);
                else v = ctx.bool_const(("route_u" + std::to_string(e) + "_" + std::to_string(n)).c_str());
            }
            u[e].push_back(v);
            any.push_back(v);
        }
        if (fixed) used.push_back(ctx.bool_val(true));
        else if (k.elems[e].kind == Kind::Strip && k.net_index(k.elems[e].fixed_net) < 0)  // a supply strip, on no routed net
            used.push_back(ctx.bool_const(("route_s" + std::to_string(e)).c_str()));
        else used.push_back(any.empty() ? ctx.bool_val(false) : z3::mk_or(any));

        // one net an element
        if (!fixed) {
            z3::expr_vector live(ctx);
            for (int n = 0; n < N; ++n)
                if (k.allowed[e][n]) live.push_back(u[e][n]);
            if (live.size() > 1) s.add(z3::atmost(live, 1));
        }
    }
}

bool Model::add_choices() {
    std::map<int, z3::expr_vector> by_column, by_group;
    for (size_t e = 0; e < k.elems.size(); ++e) {
        const Element &el = k.elems[e];
        if (el.kind != Kind::Gate && el.kind != Kind::Strip) continue;
        auto &groups = el.kind == Kind::Gate ? by_column : by_group;
        int id = el.kind == Kind::Gate ? L.gate_options[el.option].column : L.strips[el.option].group;
        groups.emplace(id, z3::expr_vector(ctx));
        groups.at(id).push_back(used[e]);
    }
    std::set<int> columns, groups;
    for (const GateOption &o : L.gate_options) columns.insert(o.column);
    for (const StripOption &o : L.strips) groups.insert(o.group);
    for (int col : columns) {
        if (!by_column.count(col)) return false;
        s.add(z3::atmost(by_column.at(col), 1) && z3::atleast(by_column.at(col), 1));
    }
    for (int g : groups) {
        if (!by_group.count(g)) return false;
        s.add(z3::atmost(by_group.at(g), 1) && z3::atleast(by_group.at(g), 1));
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
            if (ea.kind == Kind::Strip && eb.kind == Kind::Strip && L.strips[ea.option].group == L.strips[eb.option].group) continue;
            if (ea.kind == Kind::Gate && eb.kind == Kind::Gate && L.gate_options[ea.option].column == L.gate_options[eb.option].column) continue;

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

// Every used element is joined to its net's root: the first contact group of the net, or its first gate column,
// of which exactly one option is used.
void Model::add_connectivity() {
    const size_t E = k.elems.size();
    const int N = static_cast<int>(k.nets.size());
    std::vector<int> root_group(N, -1), root_column(N, -1);
    for (const StripOption &o : L.strips) {
        int n = k.net_index(o.net);
        if (n >= 0 && root_group[n] < 0) root_group[n] = o.group;
    }
    for (const GateOption &o : L.gate_options) {
        int n = k.net_index(o.net);
        if (n >= 0 && root_group[n] < 0 && (root_column[n] < 0 || o.column < root_column[n])) root_column[n] = o.column;
    }
    auto is_root = [&](size_t e, int n) {
        const Element &el = k.elems[e];
        if (el.kind == Kind::Strip) return L.strips[el.option].group == root_group[n];
        if (el.kind == Kind::Gate) return root_group[n] < 0 && L.gate_options[el.option].column == root_column[n];
        return false;
    };

    // locally: a used element that is no root touches another of its net
    for (size_t e = 0; e < E; ++e) {
        if (k.elems[e].kind == Kind::Fixed) continue;
        for (int n = 0; n < N; ++n) {
            if (!k.allowed[e][n] || is_root(e, n)) continue;
            z3::expr_vector touch(ctx);
            for (int f : adjacent[e])
                if (k.allowed[f][n]) touch.push_back(u[f][n]);
            s.add(z3::implies(u[e][n], touch.empty() ? ctx.bool_val(false) : z3::mk_or(touch)));
            // no dangling piece of wire: it joins two others of its net, or it lands a via
            Kind kd = k.elems[e].kind;
            if ((kd == Kind::Bar || kd == Kind::Vertical) && !k.elems[e].landing)
                s.add(z3::implies(u[e][n], touch.size() >= 2 ? z3::atleast(touch, 2) : ctx.bool_val(false)));
        }
    }
    // In full: reach says that e is joined to its net's root within so many steps. A wire across the cell takes
    // a piece per vertical line and per track, so the bound grows with the cell.
    const int depth = std::max(16, static_cast<int>(k.vertical_x.size()) + tracks + 4);
    for (int n = 0; n < N; ++n) {
        std::vector<int> members;
        for (size_t e = 0; e < E; ++e)
            if (k.allowed[e][n]) members.push_back(static_cast<int>(e));
        std::vector<z3::expr> prev;
        std::map<int, int> index;
        for (size_t i = 0; i < members.size(); ++i) index[members[i]] = static_cast<int>(i);
        for (int e : members) prev.push_back(is_root(e, n) ? u[e][n] : ctx.bool_val(false));
        for (int step = 1; step <= depth; ++step) {
            std::vector<z3::expr> next;
            for (size_t i = 0; i < members.size(); ++i) {
                int e = members[i];
                z3::expr r = ctx.bool_const(("route_r" + std::to_string(n) + "_" + std::to_string(e) + "_" + std::to_string(step)).c_str());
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

void Model::add_area() {
    // a landing too short to meet the area joins Metal1 that meets it, so that no Metal1 island under a via is
    // too small
    for (size_t e = 0; e < k.elems.size(); ++e) {
        if (!k.elems[e].landing || k.elems[e].meets_area) continue;
        for (size_t n = 0; n < k.nets.size(); ++n) {
            if (!k.allowed[e][n]) continue;
            z3::expr_vector big(ctx);
            for (int f : adjacent[e])
                if (is_metal1(k.elems[f].kind) && k.elems[f].meets_area && k.allowed[f][n]) big.push_back(u[f][n]);
            s.add(z3::implies(u[e][n], big.empty() ? ctx.bool_val(false) : z3::mk_or(big)));
        }
    }

    // every net holds Metal1 that meets the area alone; with the rule above, every island of Metal1 does
    for (size_t n = 0; n < k.nets.size(); ++n) {
        z3::expr_vector any(ctx);
        for (size_t e = 0; e < k.elems.size(); ++e)
            if (k.elems[e].meets_area && k.allowed[e][n]) any.push_back(u[e][n]);
        s.add(any.empty() ? ctx.bool_val(false) : z3::mk_or(any));
    }
}

}  // namespace beset::routing
